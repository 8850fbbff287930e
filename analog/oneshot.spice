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


* A pulse runs from each ref edge until cua crosses vt, as ref against done, a copy of ref
* taken while the comparator is tripped. A's pulses lie in ref's high half and B's in its low
* half, so both channels share the banks, the timing unit and the comparator.
.subckt nyarc_oneshot vdda vdd vss vbp vbpc vt en vddok ref cua cub inja injb

* I_P bank, 9 units
xup ipu vbp vdda vdda sg13_hv_pmos w=36u l=4u ng=9
xcp ip vbpc ipu vdda sg13_hv_pmos w=36u l=1u ng=9

* I_P steering into A, B or the dump
; source-coupled and saturated, so ip sits near 1.5 V whichever branch is on and shares no
; charge that depends on C1's voltage
xsa inja gatea ip vdda sg13_hv_pmos w=2u l=0.45u
xsb injb gateb ip vdda sg13_hv_pmos w=2u l=0.45u
xsd vss pulse ip vdda sg13_hv_pmos w=2u l=0.45u

* timing bank, 5 units, always into C_u
xut tu vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=5
xct cua vbpc tu vdda sg13_hv_pmos w=20u l=1u ng=5

* C_u reset, which is also the timing bank's dump
xrst cua pulseb vss vss sg13_lv_nmos w=1u l=0.13u
xcmp vdda vdd vss vbp cua vt cmpb nyarc_oneshot_comparator

* spare timing unit
xspare cub vdda vss vss sg13_hv_nmos w=0.3u l=0.45u

* banks to vss while vdd is absent
xokp okb vddok vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xokn okb vddok vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffp ip okb vss vss sg13_hv_nmos w=1u l=0.45u
xofft cua okb vss vss sg13_hv_nmos w=1u l=0.45u

* ref complement
xrefbn refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u
xrefbp refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u

* latch enable, high while the comparator is tripped or en is low
xenn0 open cmpb mid vss sg13_lv_nmos w=0.5u l=0.13u
xenn1 mid en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp0 open cmpb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenp1 open en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xopenbn openb open vss vss sg13_lv_nmos w=0.5u l=0.13u
xopenbp openb open vdd vdd sg13_lv_pmos w=1u l=0.13u

* done latch, follows ref while open
xdin0 done refb din vss sg13_lv_nmos w=0.5u l=0.13u
xdin1 din open vss vss sg13_lv_nmos w=0.5u l=0.13u
xdip0 done refb dip vdd sg13_lv_pmos w=1u l=0.13u
xdip1 dip openb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdonebn doneb done vss vss sg13_lv_nmos w=0.5u l=0.13u
xdonebp doneb done vdd vdd sg13_lv_pmos w=1u l=0.13u
xdkn0 done doneb dkn vss sg13_lv_nmos w=0.3u l=0.13u
xdkn1 dkn openb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdkp0 done doneb dkp vdd sg13_lv_pmos w=0.5u l=0.13u
xdkp1 dkp open vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* pulse = ref xor done
; pulse follows refb while done is low and ref while it is high, so it rises only after the
; other channel's select has fallen and the channel gates see no race
xpn0 pulse ref pna vss sg13_lv_nmos w=0.5u l=0.13u
xpn1 pna done vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn2 pulse refb pnb vss sg13_lv_nmos w=0.5u l=0.13u
xpn3 pnb doneb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp0 pp ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xpp1 pp done vdd vdd sg13_lv_pmos w=1u l=0.13u
xpp2 pulse refb pp vdd sg13_lv_pmos w=1u l=0.13u
xpp3 pulse doneb pp vdd sg13_lv_pmos w=1u l=0.13u
xpulsebn pulseb pulse vss vss sg13_lv_nmos w=0.5u l=0.13u
xpulsebp pulseb pulse vdd vdd sg13_lv_pmos w=1u l=0.13u

* channel gates, one gate after the dump
xgan0 gatea pulse gan vss sg13_lv_nmos w=0.5u l=0.13u
xgan1 gan ref vss vss sg13_lv_nmos w=0.5u l=0.13u
xgap0 gatea pulse vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgap1 gatea ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgbn0 gateb pulse gbn vss sg13_lv_nmos w=0.5u l=0.13u
xgbn1 gbn refb vss vss sg13_lv_nmos w=0.5u l=0.13u
xgbp0 gateb pulse vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgbp1 gateb refb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* wire loads
xwip ip vss cparasitic c=5f
xwcu cua vss cparasitic c=2f
xwpulse pulse vss cparasitic c=1f
.ends nyarc_oneshot
