* NYARC bias

.subckt nyarc_bias vdda vdd vss vref lo vbp vbpc vt vddok

* R_B source, 5 units
; unit fingers, each with its cascode finger, as every source on vbp
xub ub vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=5
xcb vr vbpc ub vdda sg13_hv_pmos w=20u l=1u ng=5

* R_B, 5 segments
; segments of 25 kOhm shared with R_T and R_G, so the ratios hold
xrb0 vr rb1 vss rppd w=1u l=48u b=1
xrb1 rb1 rb2 vss rppd w=1u l=48u b=1
xrb2 rb2 rb3 vss rppd w=1u l=48u b=1
xrb3 rb3 rb4 vss rppd w=1u l=48u b=1
xrb4 rb4 vss vss rppd w=1u l=48u b=1

* V_T copy, 5 units
xut ut vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=5
xct vt vbpc ut vdda sg13_hv_pmos w=20u l=1u ng=5

* R_T, 10 segments
xrt0 vt rt1 vss rppd w=1u l=48u b=1
xrt1 rt1 rt2 vss rppd w=1u l=48u b=1
xrt2 rt2 rt3 vss rppd w=1u l=48u b=1
xrt3 rt3 rt4 vss rppd w=1u l=48u b=1
xrt4 rt4 rt5 vss rppd w=1u l=48u b=1
xrt5 rt5 rt6 vss rppd w=1u l=48u b=1
xrt6 rt6 rt7 vss rppd w=1u l=48u b=1
xrt7 rt7 rt8 vss rppd w=1u l=48u b=1
xrt8 rt8 rt9 vss rppd w=1u l=48u b=1
xrt9 rt9 vss vss rppd w=1u l=48u b=1

* V_T decoupling
; two 1.8 pF units hold the comparator kicks to about 1 mV
xcvt0 vt vss cap_cmim w=35u l=35u
xcvt1 vt vss cap_cmim w=35u l=35u
xwvt vt vss cparasitic c=40f

* op-amp tail, one unit
xua tail_u vbp vdda vdda sg13_hv_pmos w=4u l=4u
xca tail vbpc tail_u vdda sg13_hv_pmos w=4u l=1u

* input pair, vr on the output side
; l=8u at gm/ID 5.5 keeps gm low, so the Miller capacitor stays at 2.5 pF
xm1 n0 vref tail vdda sg13_hv_pmos w=2u l=8u
xm2 n1 vr tail vdda sg13_hv_pmos w=2u l=8u
; mirror at gm/ID 12
xm3 n0 n0 vss vss sg13_hv_nmos w=2u l=4u
xm4 n1 n0 vss vss sg13_hv_nmos w=2u l=4u

* second stage, 1.6 uA
; four times the mirror device for zero systematic offset, and twice a unit
; for the load, so the output pole clears the crossover with about 6 pF on vbp
xm6 lo n1 vss vss sg13_hv_nmos w=8u l=4u
xm7 lo vb2 vdda vdda sg13_hv_pmos w=8u l=4u

* Miller capacitor with nulling resistor
; 50 kOhm is about 1/gm of the second stage, which cancels the right-half-plane zero
xcc n1 nz cap_cmim w=41u l=41u
xrz0 nz rz1 vss rppd w=1u l=48u b=1
xrz1 rz1 lo vss rppd w=1u l=48u b=1

* NMOS bias line, one unit
xun nb_u vbp vdda vdda sg13_hv_pmos w=4u l=4u
xcn vbn vbpc nb_u vdda sg13_hv_pmos w=4u l=1u
xm10 vbn vbn vss vss sg13_hv_nmos w=2u l=4u

* second-stage load bias, 0.4 uA
xm9 vb2 vbn vss vss sg13_hv_nmos w=1u l=4u
xm8 vb2 vb2 vdda vdda sg13_hv_pmos w=2u l=4u

* cascode line, 0.4 uA
; w=0.5u l=8u puts vbpc about 0.45 V under the unit gate, which leaves the
; units 0.4 V across them at slow_cold
xm11 vbpc vbn vss vss sg13_hv_nmos w=1u l=4u
xmbc vbpc vbpc vdda vdda sg13_hv_pmos w=0.5u l=8u

* start-up
; st stays high until vbn carries current and pulls vbp down meanwhile.
; The 200 um leaker chain costs 0.23 uA once running.
xsp0 st0 vss vdda vdda sg13_hv_pmos w=0.5u l=50u
xsp1 st1 vss st0 vdda sg13_hv_pmos w=0.5u l=50u
xsp2 st2 vss st1 vdda sg13_hv_pmos w=0.5u l=50u
xsp3 st vss st2 vdda sg13_hv_pmos w=0.5u l=50u
xsn st vbn vss vss sg13_hv_nmos w=2u l=1u
xsk lo st vss vss sg13_hv_nmos w=1u l=1u

* vdd-good detector
; a quarter-unit load against a long NMOS trips near 0.87 V at typ and 0.93 V
; at slow_cold
xdu dd_u vbp vdda vdda sg13_hv_pmos w=1u l=4u
xdn dd_u vdd vss vss sg13_hv_nmos w=0.5u l=8u
xip vddok dd_u vdda vdda sg13_hv_pmos w=1u l=0.45u
xin vddok dd_u vss vss sg13_hv_nmos w=1u l=0.45u

* wire loads
xwbp vbp vss cparasitic c=50f
xwbc vbpc vss cparasitic c=50f

.ends nyarc_bias
