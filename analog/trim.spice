* NYARC offset trim

.subckt nyarc_trim vdda vdd vss vbp vbpc trim6 trim5 trim4 trim3 trim2 trim1 trim0 tsa tsb

* reference, one unit into 84 fingers
; one finger then carries I_R/420, which is the 9.5 nA step, at gm/ID 19
xtu tu vbp vdda vdda sg13_hv_pmos w=4u l=4u
xtc tvn vbpc tu vdda sg13_hv_pmos w=4u l=1u
xtd tvn tvn vss vss sg13_hv_nmos w=42u l=8u ng=84

* binary sinks
; whole fingers of the reference device, so the model gives exact ratios
xs0 n0 tvn vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xs1 n1 tvn vss vss sg13_hv_nmos w=1u l=8u ng=2
xs2 n2 tvn vss vss sg13_hv_nmos w=2u l=8u ng=4
xs3 n3 tvn vss vss sg13_hv_nmos w=4u l=8u ng=8
xs4 n4 tvn vss vss sg13_hv_nmos w=8u l=8u ng=16
xs5 n5 tvn vss vss sg13_hv_nmos w=16u l=8u ng=32

* bit switches, gates on the 1.2 V pins
; half the sink's width, and they cascode the sinks near 0.4 V
xw0 sum trim0 n0 vss sg13_hv_nmos w=0.5u l=1u
xw1 sum trim1 n1 vss sg13_hv_nmos w=0.5u l=1u
xw2 sum trim2 n2 vss sg13_hv_nmos w=1u l=1u
xw3 sum trim3 n3 vss sg13_hv_nmos w=2u l=1u
xw4 sum trim4 n4 vss sg13_hv_nmos w=4u l=1u
xw5 sum trim5 n5 vss sg13_hv_nmos w=8u l=1u

* sign switch, trim6 high steers the sum to B
xpa tsa sel_a sum vss sg13_hv_nmos w=8u l=1u
xpb tsb trim6 sum vss sg13_hv_nmos w=8u l=1u
xip sel_a trim6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin sel_a trim6 vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire loads
xwsum sum vss cparasitic c=10f

.ends nyarc_trim
