* NYARC capacitor array

.subckt nyarc_caparray vss c1r c2r c1a c2a c1b c2b cua cub dc1_0 dc1_1 dc2_0 dc2_1

* units by plan rows, dummy ring outside
* row 0
xdummy_1 vss vss cap_cmim w=14.78u l=14.78u
xdummy_2 vss vss cap_cmim w=14.78u l=14.78u
xdummy_3 vss vss cap_cmim w=14.78u l=14.78u
xdummy_4 vss vss cap_cmim w=14.78u l=14.78u
xdummy_5 vss vss cap_cmim w=14.78u l=14.78u
xdummy_6 vss vss cap_cmim w=14.78u l=14.78u
xdummy_7 vss vss cap_cmim w=14.78u l=14.78u

* row 1
xdummy_8 vss vss cap_cmim w=14.78u l=14.78u
xc1a_1 c1a vss cap_cmim w=14.78u l=14.78u
xc1b_1 c1b vss cap_cmim w=14.78u l=14.78u
xc1r_1 c1r vss cap_cmim w=14.78u l=14.78u
xc2b_1 c2b vss cap_cmim w=14.78u l=14.78u
xc2a_1 c2a vss cap_cmim w=14.78u l=14.78u
xdummy_9 vss vss cap_cmim w=14.78u l=14.78u

* row 2
xdummy_10 vss vss cap_cmim w=14.78u l=14.78u
xc1r_2 c1r vss cap_cmim w=14.78u l=14.78u
xc2a_2 c2a vss cap_cmim w=14.78u l=14.78u
xcua_1 cua vss cap_cmim w=14.78u l=14.78u
xc1b_2 c1b vss cap_cmim w=14.78u l=14.78u
xc2r_1 c2r vss cap_cmim w=14.78u l=14.78u
xdummy_11 vss vss cap_cmim w=14.78u l=14.78u

* row 3
xdummy_12 vss vss cap_cmim w=14.78u l=14.78u
xc1r_3 c1r vss cap_cmim w=14.78u l=14.78u
xc2b_2 c2b vss cap_cmim w=14.78u l=14.78u
xcub_1 cub vss cap_cmim w=14.78u l=14.78u
xc1a_2 c1a vss cap_cmim w=14.78u l=14.78u
xc2r_2 c2r vss cap_cmim w=14.78u l=14.78u
xdummy_13 vss vss cap_cmim w=14.78u l=14.78u

* row 4
xdummy_14 vss vss cap_cmim w=14.78u l=14.78u
xc1a_3 c1a vss cap_cmim w=14.78u l=14.78u
xc1b_3 c1b vss cap_cmim w=14.78u l=14.78u
xc2r_3 c2r vss cap_cmim w=14.78u l=14.78u
xc2b_3 c2b vss cap_cmim w=14.78u l=14.78u
xc2a_3 c2a vss cap_cmim w=14.78u l=14.78u
xdummy_15 vss vss cap_cmim w=14.78u l=14.78u

* row 5
xdummy_16 vss vss cap_cmim w=14.78u l=14.78u
xdummy_17 vss vss cap_cmim w=14.78u l=14.78u
xdummy_18 vss vss cap_cmim w=14.78u l=14.78u
xdummy_19 vss vss cap_cmim w=14.78u l=14.78u
xdummy_20 vss vss cap_cmim w=14.78u l=14.78u
xdummy_21 vss vss cap_cmim w=14.78u l=14.78u
xdummy_22 vss vss cap_cmim w=14.78u l=14.78u

* dither units, bottom plates switched in REF
xdither_c1_0 c1r dc1_0 cap_cmim w=1.14u l=1.14u
xdither_c2_0 c2r dc2_0 cap_cmim w=1.14u l=1.14u
xdither_c1_1 c1r dc1_1 cap_cmim w=1.58u l=1.58u
xdither_c2_1 c2r dc2_1 cap_cmim w=1.58u l=1.58u
.ends nyarc_caparray
