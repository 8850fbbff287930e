* NYARC relaxation oscillator

* Capacitor-node comparator
* outb falls when inp rises through vt. The pair's inp side is compared against a static sink of
* half the tail at out, so no signal mirror sets the trip point. Before the crossing the excess
* current leaves out through the follower, which the gain inverter holds just on.
.subckt nyarc_osc_comparator vdda vdd vss vbp vbn inp vt outb

* tail
xtail tail vbp vdda vdda sg13_hv_pmos w=12u l=4u ng=3

* input pair, wells on vdda
; area for the trip point's spread and gm/ID near 20 for speed. The drain goes straight to out:
; a cascode there starves the pair while C1 is low, and the tail then stops following C1, which
; adds the whole gate to C1.
; The wells sit on vdda, not on the tail. The tail swings by a volt at each reset of C1, and a
; well on the tail coupled that swing into vt through the off device's gate (30 mV kicks).
xpair0 out inp tail vdda sg13_hv_pmos w=30u l=1u ng=6
xpair1 vss vt tail vdda sg13_hv_pmos w=30u l=1u ng=6

* half-tail sink
; long and in strong inversion, because its current error counts twice at the trip point
xsink out vbn vss vss sg13_lv_nmos w=3u l=20u ng=3

* excess path and gain
; The well on out lowers the follower's threshold. The follower is narrow and long, so it needs
; more gate drive for the excess current and out rests near 0.65 V. The gain inverter's PMOS,
; which sets this stage's class-A current, then draws about 0.55 uA in place of 1.6 uA.
xfol vss amp out out sg13_lv_pmos w=0.15u l=0.5u
xampn amp out vss vss sg13_lv_nmos w=0.15u l=0.5u
xampp amp out vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* output inverter
xinvn outb amp vss vss sg13_lv_nmos w=0.6u l=0.13u
; least width, for a lower threshold and less load on amp
xinvp outb amp vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* wire loads
xwtail tail vss cparasitic c=2f
xwout out vss cparasitic c=2f
xwamp amp vss cparasitic c=2f
xwoutb outb vss cparasitic c=2f
.ends nyarc_osc_comparator


* Sink bias for an oscillator's two comparators, two units
.subckt nyarc_osc_sinkbias vdda vss vbp vbpc vbn
; two units, because the error of this current moves the trip point of both comparators
xnu nu vbp vdda vdda sg13_hv_pmos w=8u l=4u ng=2
xnc vbn vbpc nu vdda sg13_hv_pmos w=8u l=1u ng=2
xnd vbn vbn vss vss sg13_lv_nmos w=4u l=20u ng=4
xwvbn vbn vss cparasitic c=2f
.ends nyarc_osc_sinkbias


.subckt nyarc_osc vdda vdd vss vbp vbpc vt en ich c1 c2 out

* comparators and their sink bias
xbias vdda vss vbp vbpc vbn nyarc_osc_sinkbias
xcmp1 vdda vdd vss vbp vbn c1 vt s1b nyarc_osc_comparator
xcmp2 vdda vdd vss vbp vbn c2 vt s2b nyarc_osc_comparator

* reset-dominant latch
* set is high while C1 is held and ich goes to C2, reset the other way round. en low forces the
* reset state and holds C1 as well.
xsetn0 set s1b sn vss sg13_lv_nmos w=0.5u l=0.13u
xsetn1 sn reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xsetp0 set s1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsetp1 set reset vdd vdd sg13_lv_pmos w=0.3u l=0.13u
; set drives the device at reset, so rn1 sits at 0 V through s2b's and en's devices while C1
; charges instead of floating near 0.7 V (doc/failures/osc-latch-stack-node.rst)
xresn0 reset set rn1 vss sg13_lv_nmos w=0.5u l=0.13u
xresn1 rn1 s2b rn2 vss sg13_lv_nmos w=0.5u l=0.13u
xresn2 rn2 en vss vss sg13_lv_nmos w=0.5u l=0.13u
xresp0 reset s2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xresp1 reset set vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xresp2 reset en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* C1 hold, set or en low
xholdn0 hold reset hn vss sg13_lv_nmos w=0.5u l=0.13u
xholdn1 hn en vss vss sg13_lv_nmos w=0.5u l=0.13u
xholdp0 hold reset vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xholdp1 hold en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output driver
xoutn out reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xoutp out reset vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset switches
; 0.5 um lengths keep the off leakage at 125 C far below the charge current
xrst1 c1 hold vss vss sg13_lv_nmos w=1u l=0.5u
xrst2 c2 reset vss vss sg13_lv_nmos w=1u l=0.5u

* steering, make-before-break
; the latch output that rises first turns on the NMOS of the capacitor at 0 V, so ich always
; has a path and stays within 0 to 1.2 V
xst1n c1 reset ich vss sg13_lv_nmos w=0.5u l=0.5u
xst1p c1 set ich vdd sg13_lv_pmos w=1u l=0.5u
xst2n c2 set ich vss sg13_lv_nmos w=0.5u l=0.5u
xst2p c2 reset ich vdd sg13_lv_pmos w=1u l=0.5u

* wire loads
xwc1 c1 vss cparasitic c=15f
xwc2 c2 vss cparasitic c=15f
xwich ich vss cparasitic c=5f
xwset set vss cparasitic c=2f
xwreset reset vss cparasitic c=2f
xwhold hold vss cparasitic c=2f
xwout out vss cparasitic c=5f
.ends nyarc_osc

