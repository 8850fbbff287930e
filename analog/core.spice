* NYARC oscillator core

.subckt nyarc_core vdda vdd vss vbp vbpc vt en ir ia ib inja injb cua cub dth0 dth1 ref out_a out_b

* reference, dithered in the array
xref vdda vdd vss vbp vbpc vt en ir c1r c2r ref nyarc_osc

* A and B, injected on C1
xa vdda vdd vss vbp vbpc vt en ia inja c2a out_a nyarc_osc
xb vdda vdd vss vbp vbpc vt en ib injb c2b out_b nyarc_osc

* capacitor array
xarray vdd vss c1r c2r inja c2a injb c2b cua cub dth0 dth1 nyarc_caparray
.ends nyarc_core
