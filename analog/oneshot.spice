* NYARC one-shot injector

* Timing comparator, output on vdd
* outb falls when inp rises through vt. One tail unit is enough, because the delay only
* lengthens the pulse.
.subckt nyarc_oneshot_comparator vdda vdd vss vbp inp vt outb

* tail
xtail tail vbp vdda vdda sg13_hv_pmos w=4u l=4u

* input pair
xpair0 d0 inp tail vdda sg13_hv_pmos w=1.5u l=0.45u
xpair1 d1 vt tail vdda sg13_hv_pmos w=1.5u l=0.45u

* diode loads and mirrors onto vdd
xload0 d0 d0 vss vss sg13_lv_nmos w=0.3u l=1u
xload1 d1 d1 vss vss sg13_lv_nmos w=0.3u l=1u
xsink0 out d0 vss vss sg13_lv_nmos w=0.3u l=1u
xsink1 up d1 vss vss sg13_lv_nmos w=0.3u l=1u
xup0 up up vdd vdd sg13_lv_pmos w=0.3u l=1u
xup1 out up vdd vdd sg13_lv_pmos w=0.3u l=1u

* skewed inverter
xinvn outb out vss vss sg13_lv_nmos w=0.6u l=0.13u
xinvp outb out vdd vdd sg13_lv_pmos w=0.15u l=0.5u
.ends nyarc_oneshot_comparator


* One channel
* The sources are switched between each unit bank and its cascodes. The injected node then
* sees only the cascode drains, which stay joined to C1, and the charge of the switched node
* passes through the cascodes whatever C1's voltage. Between pulses a weak NMOS holds each
* switched node at vdd, below the cascode gates, so the node never floats towards C1 and every
* pulse starts from the same charge.
.subckt nyarc_oneshot_channel vdda vdd vss vbp vbpc vt en vddok clk cu inj

* pulse flip-flop, cleared at the crossing
xflop pulse pulseb clk vdd clear vdd vss sg13g2_dfrbp_1
xclear clear cmpb en vdd vss sg13g2_and2_1

* drive shifted up to vdda, held idle while vddok is low
xlsn0 gate pulse gatedn vss sg13_hv_nmos w=1u l=0.45u
xlsok gatedn vddok vss vss sg13_hv_nmos w=1u l=0.45u
xlsn1 gateb pulseb vss vss sg13_hv_nmos w=1u l=0.45u
xlsp0 gate gateb vdda vdda sg13_hv_pmos w=0.3u l=1u
xlsp1 gateb gate vdda vdda sg13_hv_pmos w=0.3u l=1u
xlsoff gate vddok vdda vdda sg13_hv_pmos w=0.3u l=0.45u

* timing current, 5 units
xut ut vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=5
xst uts gate ut vdda sg13_hv_pmos w=1u l=0.45u
xct cu vbpc uts vdda sg13_hv_pmos w=20u l=1u ng=5
; hold at vdd between pulses, weak for the overlap with xst
xkt uts gate vdd vss sg13_hv_nmos w=0.3u l=0.45u

* timing reset and comparator
xrst cu gate vss vss sg13_hv_nmos w=1u l=0.45u
xcmp vdda vdd vss vbp cu vt cmpb nyarc_oneshot_comparator

* I_P, 9 units
xup up vbp vdda vdda sg13_hv_pmos w=36u l=4u ng=9
xsp ups gate up vdda sg13_hv_pmos w=2u l=0.45u
xcp inj vbpc ups vdda sg13_hv_pmos w=36u l=1u ng=9
; weak, so the overlap with xsp at the pulse edges draws little from up
xkp ups gate vdd vss sg13_hv_nmos w=0.3u l=0.45u

* wire load of the injected node
xwinj inj vss cparasitic c=2f
.ends nyarc_oneshot_channel


.subckt nyarc_oneshot vdda vdd vss vbp vbpc vt en vddok ref cua cub inja injb

* A fires on ref's rise, B on its fall
xrefb refb ref vdd vss sg13g2_inv_1
xa vdda vdd vss vbp vbpc vt en vddok ref cua inja nyarc_oneshot_channel
xb vdda vdd vss vbp vbpc vt en vddok refb cub injb nyarc_oneshot_channel
.ends nyarc_oneshot
