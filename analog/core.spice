* NYARC oscillator core

.subckt nyarc_core vdda vdd vss vbp vbpc vt en ir ia ib inja injb cua cub dth0 dth1 ref out_a out_b

* reference, with the dither units
xref vdda vdd vss vbp vbpc vt en ir c1r c2r dth0 dth1 dc1_0 dc1_1 dc2_0 dc2_1 ref nyarc_osc

* A and B, injected on C1
xa vdda vdd vss vbp vbpc vt en ia inja c2a vss vss vss vss vss vss out_a nyarc_osc
xb vdda vdd vss vbp vbpc vt en ib injb c2b vss vss vss vss vss vss out_b nyarc_osc

* capacitor array
xarray vss c1r c2r inja c2a injb c2b cua cub dc1_0 dc1_1 dc2_0 dc2_1 nyarc_caparray
.ends nyarc_core
