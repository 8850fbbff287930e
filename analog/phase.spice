* NYARC phase latch

.subckt nyarc_phase vdd vss en a b phase

* set pulse on A's rise
; the long pull-down holds the delayed copy high for over 1 ns at fast_hot,
; which sets the width of the set pulse
xadp ad a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xadn ad a vss vss sg13_lv_nmos w=0.15u l=10u
xsetp0 setb a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsetp1 setb ad vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsetn0 setb a sn vss sg13_lv_nmos w=0.3u l=0.13u
xsetn1 sn ad vss vss sg13_lv_nmos w=0.3u l=0.13u

* clear pulse on B's rise
xbdp bd b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbdn bd b vss vss sg13_lv_nmos w=0.15u l=10u
xclrp0 clearb b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xclrp1 clearb bd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xclrn0 clearb b cn vss sg13_lv_nmos w=0.3u l=0.13u
xclrn1 cn bd vss vss sg13_lv_nmos w=0.3u l=0.13u

* set-reset latch, held clear while en is low
xqp0 q setb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xqp1 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xqn0 q setb qn vss sg13_lv_nmos w=0.3u l=0.13u
xqn1 qn qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xqbp0 qb clearb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xqbp1 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xqbp2 qb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xqbn0 qb clearb qbn0 vss sg13_lv_nmos w=0.45u l=0.13u
xqbn1 qbn0 q qbn1 vss sg13_lv_nmos w=0.45u l=0.13u
xqbn2 qbn1 en vss vss sg13_lv_nmos w=0.45u l=0.13u

* output
xop phase qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xon phase qb vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire loads
xwph phase vss cparasitic c=5f
.ends nyarc_phase
