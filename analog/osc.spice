* NYARC relaxation oscillator

* Capacitor-node comparator, output on vdd
* The output is a current comparison on the 1.2 V rail, which is the down-shift. outb falls when inp
* rises through vt.
.subckt nyarc_osc_comparator vdda vdd vss vbp inp vt outb

* tail, two unit fingers
xtail tail vbp vdda vdda sg13_hv_pmos w=8u l=4u ng=2

* input pair
xpair0 d0 inp tail vdda sg13_hv_pmos w=2.5u l=0.45u
xpair1 d1 vt tail vdda sg13_hv_pmos w=2.5u l=0.45u

* diode loads
xload0 d0 d0 vss vss sg13_lv_nmos w=0.3u l=1u
xload1 d1 d1 vss vss sg13_lv_nmos w=0.3u l=1u
; a sixteenth of a unit keeps the idle side's diode and mirror from floating
xbleed0 d0 vbp vdda vdda sg13_hv_pmos w=0.5u l=8u
xbleed1 d1 vbp vdda vdda sg13_hv_pmos w=0.5u l=8u

* mirrors onto vdd, gain 2 for speed
; 1 um lengths hold the early trip from unequal drain voltages to a few mV at 125 C
xsink0 out d0 vss vss sg13_lv_nmos w=0.6u l=1u
xsink1 up d1 vss vss sg13_lv_nmos w=0.6u l=1u
xup0 up up vdd vdd sg13_lv_pmos w=0.7u l=1u
xup1 out up vdd vdd sg13_lv_pmos w=0.7u l=1u

* skewed inverter
; a strong pull-down trips near 0.35 V, so the rising output needs half a swing
xinvn outb out vss vss sg13_lv_nmos w=0.6u l=0.13u
xinvp outb out vdd vdd sg13_lv_pmos w=0.15u l=0.5u
.ends nyarc_osc_comparator


.subckt nyarc_osc vdda vdd vss vbp vbpc vt en ich c1 c2 dth0 dth1 dc1_0 dc1_1 dc2_0 dc2_1 out

* comparators
xcmp1 vdda vdd vss vbp c1 vt s1b nyarc_osc_comparator
xcmp2 vdda vdd vss vbp c2 vt s2b nyarc_osc_comparator

* reset-dominant latch
xres r s2b en vdd vss sg13g2_nand2_1
xlatch q s1b qb r vdd vss sg13g2_a21oi_1
xlatchb qb q vdd vss sg13g2_inv_1
xout out qb vdd vss sg13g2_inv_2

* reset drives
xrst1 rst1 qb en vdd vss sg13g2_nand2_1

* reset switches
xsw1 c1 rst1 vss vss sg13_hv_nmos w=2u l=0.45u
xsw2 c2 qb vss vss sg13_hv_nmos w=2u l=0.45u

* steering drive, shifted up to vdda
xlsn0 hq qb vss vss sg13_hv_nmos w=1u l=0.45u
xlsn1 hqb q vss vss sg13_hv_nmos w=1u l=0.45u
xlsp0 hq hqb vdda vdda sg13_hv_pmos w=0.3u l=1u
xlsp1 hqb hq vdda vdda sg13_hv_pmos w=0.3u l=1u

* steering switches
xst1 c1 hqb ich vss sg13_hv_nmos w=1u l=0.45u
xst2 c2 hq ich vss sg13_hv_nmos w=1u l=0.45u

* dither switches
xdt0 dc1_0 dth0 vss vss sg13_hv_nmos w=0.5u l=0.45u
xdt1 dc1_1 dth1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xdt2 dc2_0 dth0 vss vss sg13_hv_nmos w=0.5u l=0.45u
xdt3 dc2_1 dth1 vss vss sg13_hv_nmos w=0.5u l=0.45u

* wire loads
xwc1 c1 vss cparasitic c=15f
xwc2 c2 vss cparasitic c=15f
xwich ich vss cparasitic c=5f
xwout out vss cparasitic c=5f
.ends nyarc_osc
