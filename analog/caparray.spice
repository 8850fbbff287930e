* NYARC capacitor array

.subckt nyarc_caparray vdd vss c1r c2r c1a c2a c1b c2b cua cub dth0 dth1

* units by plan rows, dummy ring outside
* row 0
xdummy_1 vss vss cap_cmim w=14.23u l=14.23u
xdummy_2 vss vss cap_cmim w=14.23u l=14.23u
xdummy_3 vss vss cap_cmim w=14.23u l=14.23u
xdummy_4 vss vss cap_cmim w=14.23u l=14.23u
xdummy_5 vss vss cap_cmim w=14.23u l=14.23u
xdummy_6 vss vss cap_cmim w=14.23u l=14.23u
xdummy_7 vss vss cap_cmim w=14.23u l=14.23u

* row 1
xdummy_8 vss vss cap_cmim w=14.23u l=14.23u
xc1a_1 c1a vss cap_cmim w=14.23u l=14.23u
xc1b_1 c1b vss cap_cmim w=14.23u l=14.23u
xc1r_1 c1r vss cap_cmim w=14.23u l=14.23u
xc2b_1 c2b vss cap_cmim w=14.23u l=14.23u
xc2a_1 c2a vss cap_cmim w=14.23u l=14.23u
xdummy_9 vss vss cap_cmim w=14.23u l=14.23u

* row 2
xdummy_10 vss vss cap_cmim w=14.23u l=14.23u
xc1r_2 c1r vss cap_cmim w=14.23u l=14.23u
xc2a_2 c2a vss cap_cmim w=14.23u l=14.23u
xcua_1 cua vss cap_cmim w=14.23u l=14.23u
xc1b_2 c1b vss cap_cmim w=14.23u l=14.23u
xc2r_1 c2r vss cap_cmim w=14.23u l=14.23u
xdummy_11 vss vss cap_cmim w=14.23u l=14.23u

* row 3
xdummy_12 vss vss cap_cmim w=14.23u l=14.23u
xc1r_3 c1r vss cap_cmim w=14.23u l=14.23u
xc2b_2 c2b vss cap_cmim w=14.23u l=14.23u
xcub_1 cub vss cap_cmim w=14.23u l=14.23u
xc1a_2 c1a vss cap_cmim w=14.23u l=14.23u
xc2r_2 c2r vss cap_cmim w=14.23u l=14.23u
xdummy_13 vss vss cap_cmim w=14.23u l=14.23u

* row 4
xdummy_14 vss vss cap_cmim w=14.23u l=14.23u
xc1a_3 c1a vss cap_cmim w=14.23u l=14.23u
xc1b_3 c1b vss cap_cmim w=14.23u l=14.23u
xc2r_3 c2r vss cap_cmim w=14.23u l=14.23u
xc2b_3 c2b vss cap_cmim w=14.23u l=14.23u
xc2a_3 c2a vss cap_cmim w=14.23u l=14.23u
xdummy_15 vss vss cap_cmim w=14.23u l=14.23u

* row 5
xdummy_16 vss vss cap_cmim w=14.23u l=14.23u
xdummy_17 vss vss cap_cmim w=14.23u l=14.23u
xdummy_18 vss vss cap_cmim w=14.23u l=14.23u
xdummy_19 vss vss cap_cmim w=14.23u l=14.23u
xdummy_20 vss vss cap_cmim w=14.23u l=14.23u
xdummy_21 vss vss cap_cmim w=14.23u l=14.23u
xdummy_22 vss vss cap_cmim w=14.23u l=14.23u

* dither units, bottom plates switched in REF
xdither_c1_0 c1r dc1_0 cap_cmim w=1.14u l=1.14u
xdither_c2_0 c2r dc2_0 cap_cmim w=1.14u l=1.14u
xdither_c1_1 c1r dc1_1 cap_cmim w=1.58u l=1.58u
xdither_c2_1 c2r dc2_1 cap_cmim w=1.58u l=1.58u

* dither switches
xswitch vdd vss c1r c2r dth0 dth1 dc1_0 dc1_1 dc2_0 dc2_1 nyarc_caparray_dither
.ends nyarc_caparray


* REF's dither switches
* A high bit grounds the bottom plates of its two units. A low bit ties each plate to its own
* capacitor, so the unit holds no charge and no plate is left floating.
.subckt nyarc_caparray_dither vdd vss c1 c2 dth0 dth1 dc1_0 dc1_1 dc2_0 dc2_1

* bit complements
xinv0n dthb0 dth0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv0p dthb0 dth0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinv1n dthb1 dth1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv1p dthb1 dth1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* plate switches to vss
xgnd0 dc1_0 dth0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgnd1 dc1_1 dth1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgnd2 dc2_0 dth0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgnd3 dc2_1 dth1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* plate switches to their capacitor
xtie0n dc1_0 dthb0 c1 vss sg13_lv_nmos w=0.15u l=0.13u
xtie0p dc1_0 dth0 c1 vdd sg13_lv_pmos w=0.15u l=0.13u
xtie1n dc1_1 dthb1 c1 vss sg13_lv_nmos w=0.15u l=0.13u
xtie1p dc1_1 dth1 c1 vdd sg13_lv_pmos w=0.15u l=0.13u
xtie2n dc2_0 dthb0 c2 vss sg13_lv_nmos w=0.15u l=0.13u
xtie2p dc2_0 dth0 c2 vdd sg13_lv_pmos w=0.15u l=0.13u
xtie3n dc2_1 dthb1 c2 vss sg13_lv_nmos w=0.15u l=0.13u
xtie3p dc2_1 dth1 c2 vdd sg13_lv_pmos w=0.15u l=0.13u
.ends nyarc_caparray_dither
