* NYARC phase latch

.subckt nyarc_phase vdd vss en a b phase

* set on A's rise
xset phase phaseb a vdd clear vdd vss sg13g2_dfrbp_1

* clear pulse on B's rise, and clear while en is low
; B's edge is turned into a pulse, so a B edge that comes first leaves no state behind
xdly bd b vdd vss sg13g2_dlygate4sd1_1
xbdn bdn bd vdd vss sg13g2_inv_1
xedge edgeb b bdn vdd vss sg13g2_nand2_1
xclear clear edgeb en vdd vss sg13g2_and2_1
.ends nyarc_phase
