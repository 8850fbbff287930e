* NYARC phase latch

.subckt nyarc_phase vdd vss en a b phase

* set and clear flops
xseta phase phaseb a vdd clear vdd vss sg13g2_dfrbp_1
xsetb done doneb b vdd clear vdd vss sg13g2_dfrbp_1

* clear when both are set, or while en is low
xenb enb en vdd vss sg13g2_inv_1
xclear clear phase done enb vdd vss sg13g2_a21oi_1
.ends nyarc_phase
