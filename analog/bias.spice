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

* V_T copy, 2 units
xut ut vbp vdda vdda sg13_hv_pmos w=8u l=4u ng=2
xct vt vbpc ut vdda sg13_hv_pmos w=8u l=1u ng=2

* R_T, 25 segments
xrt0 vt rt1 vss rppd w=1u l=48u b=1
xrt1 rt1 rt2 vss rppd w=1u l=48u b=1
xrt2 rt2 rt3 vss rppd w=1u l=48u b=1
xrt3 rt3 rt4 vss rppd w=1u l=48u b=1
xrt4 rt4 rt5 vss rppd w=1u l=48u b=1
xrt5 rt5 rt6 vss rppd w=1u l=48u b=1
xrt6 rt6 rt7 vss rppd w=1u l=48u b=1
xrt7 rt7 rt8 vss rppd w=1u l=48u b=1
xrt8 rt8 rt9 vss rppd w=1u l=48u b=1
xrt9 rt9 rt10 vss rppd w=1u l=48u b=1
xrt10 rt10 rt11 vss rppd w=1u l=48u b=1
xrt11 rt11 rt12 vss rppd w=1u l=48u b=1
xrt12 rt12 rt13 vss rppd w=1u l=48u b=1
xrt13 rt13 rt14 vss rppd w=1u l=48u b=1
xrt14 rt14 rt15 vss rppd w=1u l=48u b=1
xrt15 rt15 rt16 vss rppd w=1u l=48u b=1
xrt16 rt16 rt17 vss rppd w=1u l=48u b=1
xrt17 rt17 rt18 vss rppd w=1u l=48u b=1
xrt18 rt18 rt19 vss rppd w=1u l=48u b=1
xrt19 rt19 rt20 vss rppd w=1u l=48u b=1
xrt20 rt20 rt21 vss rppd w=1u l=48u b=1
xrt21 rt21 rt22 vss rppd w=1u l=48u b=1
xrt22 rt22 rt23 vss rppd w=1u l=48u b=1
xrt23 rt23 rt24 vss rppd w=1u l=48u b=1
xrt24 rt24 vss vss rppd w=1u l=48u b=1

* V_T decoupling
; one 1.8 pF unit against 625 kOhm settles vt within 1% about 6 us after a
; vdda ramp, and holds the comparator kicks under 5 mV peak to peak
xcvt0 vt vss cap_cmim w=35u l=35u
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
; pull the cascode line down too, so that vr answers vbp from the start
xskc vbpc st vss vss sg13_hv_nmos w=1u l=1u

* slew aid
; While vdda ramps, a copy of the Miller capacitor feeds this mirror, which
; draws from n1 the charge that the Miller capacitor puts there as lo follows
; vdda. Without it n1 rises, the second stage holds vbp down and every unit
; overshoots. The mirror carries no current once vdda is steady.
xcs vdda sx cap_cmim w=32u l=32u
xsd sx sx vss vss sg13_hv_nmos w=2u l=1u
xsm n1 sx vss vss sg13_hv_nmos w=2u l=1u
; Empty the aid's capacitor after the ramp. Through its diode alone the capacitor
; discharges as 1/t, and the mirror's tail of a few nA into n1 held vr 1 to 4 mV
; low for over 10 us. The bleed draws nothing once sx is at vss.
xsb sx vbn vss vss sg13_hv_nmos w=0.5u l=8u

* overshoot clamp
; above about 0.8 V on vr at fast_hot (1.2 V at slow_cold) the sense device
; beats its long load and the PMOS pulls lo to vdda. The load draws current only
; while the clamp acts.
xsan sg vr vss vss sg13_hv_nmos w=1u l=2u
xsap sg vss vdda vdda sg13_hv_pmos w=0.5u l=10u
xsa lo sg vdda vdda sg13_hv_pmos w=2u l=0.45u

* vdd-good detector
; a quarter-unit load against two long NMOS in series, one on vdd and one on
; the vdda sense, so vddok waits for both rails
xdu dd_u vbp vdda vdda sg13_hv_pmos w=1u l=4u
xdn dd_u vdd dd_m vss sg13_hv_nmos w=0.5u l=8u
xdv dd_m vs vss vss sg13_hv_nmos w=1u l=2u
xip vddok dd_u vdda vdda sg13_hv_pmos w=1u l=0.45u
xin vddok dd_u vss vss sg13_hv_nmos w=1u l=0.45u

* vdda sense
; two PMOS diodes on a 0.1 uA sink put vs about 1.6 V under vdda, so xdv
; conducts only once vdda passes about 2.4 V
xvs0 vs1 vs1 vdda vdda sg13_hv_pmos w=1u l=2u
xvs1 vs vs vs1 vdda sg13_hv_pmos w=1u l=2u
xvsn vs vdd vss vss sg13_hv_nmos w=0.5u l=50u

* vbp rides vdda
; the ramp of vdda pulls vbp up through this capacitor faster than the second
; stage's 1.6 uA can, so the units stay near their current while vdda rises
xcr vbp vdda cap_cmim w=37u l=37u

* wire loads
xwbp vbp vss cparasitic c=50f
xwbc vbpc vss cparasitic c=50f

.ends nyarc_bias
