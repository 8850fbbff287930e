* NYARC transconductor

.subckt nyarc_gm vdda vss inp inn vbp vbpc vddok la_o la_i lb_o lb_i lr_o lr_i ia ib ir tsa tsb

* A half: follower, local loop, shunt device
; one unit on top, a quarter unit through the follower, 0.6 uA in the shunt
xta ta vbp vdda vdda sg13_hv_pmos w=4u l=4u
xtca sa vbpc ta vdda sg13_hv_pmos w=4u l=1u
; weak inversion at 0.2 uA and body on the source, so sa follows inp
xm1a la_o inp sa sa sg13_hv_pmos w=20u l=4u
; cascoded quarter-unit sink keeps the loop gain above 55 dB at 125 C
xka ka vbn vss vss sg13_hv_nmos w=1u l=8u
xkca la_o vbnc ka vss sg13_hv_nmos w=1u l=2u
; long and at gm/ID 10, so the copy below is within about 0.5%, and cascoded so
; the copy sees the same drain. Its gate capacitance sets the local crossover.
xm2a m2a la_i vss vss sg13_hv_nmos w=8u l=16u
xm2ca sa vbnc m2a vss sg13_hv_nmos w=8u l=1u

* A half: shunt copy, sunk at tsa
xm3a m3a la_i vss vss sg13_hv_nmos w=8u l=16u
xm3ca tsa vbnc m3a vss sg13_hv_nmos w=8u l=1u

* B half, as A
xtb tb vbp vdda vdda sg13_hv_pmos w=4u l=4u
xtcb sb vbpc tb vdda sg13_hv_pmos w=4u l=1u
xm1b lb_o inn sb sb sg13_hv_pmos w=20u l=4u
xkb kb vbn vss vss sg13_hv_nmos w=1u l=8u
xkcb lb_o vbnc kb vss sg13_hv_nmos w=1u l=2u
xm2b m2b lb_i vss vss sg13_hv_nmos w=8u l=16u
xm2cb sb vbnc m2b vss sg13_hv_nmos w=8u l=1u

* B half: shunt copy, sunk at tsb
xm3b m3b lb_i vss vss sg13_hv_nmos w=8u l=16u
xm3cb tsb vbnc m3b vss sg13_hv_nmos w=8u l=1u

* R_G, 4 segments between the follower sources
xrg0 sa rg1 vss rppd w=1u l=48u b=1
xrg1 rg1 rg2 vss rppd w=1u l=48u b=1
xrg2 rg2 rg3 vss rppd w=1u l=48u b=1
xrg3 rg3 sb vss rppd w=1u l=48u b=1

* input common mode for the replica, 12 segments a side
; 300 kOhm a side costs 0.2% of the bridge's differential signal
xrcp0 inp cp1 vss rppd w=1u l=48u b=1
xrcp1 cp1 cp2 vss rppd w=1u l=48u b=1
xrcp2 cp2 cp3 vss rppd w=1u l=48u b=1
xrcp3 cp3 cp4 vss rppd w=1u l=48u b=1
xrcp4 cp4 cp5 vss rppd w=1u l=48u b=1
xrcp5 cp5 cp6 vss rppd w=1u l=48u b=1
xrcp6 cp6 cp7 vss rppd w=1u l=48u b=1
xrcp7 cp7 cp8 vss rppd w=1u l=48u b=1
xrcp8 cp8 cp9 vss rppd w=1u l=48u b=1
xrcp9 cp9 cp10 vss rppd w=1u l=48u b=1
xrcp10 cp10 cp11 vss rppd w=1u l=48u b=1
xrcp11 cp11 cm vss rppd w=1u l=48u b=1
xrcn0 inn cn1 vss rppd w=1u l=48u b=1
xrcn1 cn1 cn2 vss rppd w=1u l=48u b=1
xrcn2 cn2 cn3 vss rppd w=1u l=48u b=1
xrcn3 cn3 cn4 vss rppd w=1u l=48u b=1
xrcn4 cn4 cn5 vss rppd w=1u l=48u b=1
xrcn5 cn5 cn6 vss rppd w=1u l=48u b=1
xrcn6 cn6 cn7 vss rppd w=1u l=48u b=1
xrcn7 cn7 cn8 vss rppd w=1u l=48u b=1
xrcn8 cn8 cn9 vss rppd w=1u l=48u b=1
xrcn9 cn9 cn10 vss rppd w=1u l=48u b=1
xrcn10 cn10 cn11 vss rppd w=1u l=48u b=1
xrcn11 cn11 cm vss rppd w=1u l=48u b=1

* replica half
; two units on top and a unit through the follower leave 0.8 uA in the shunt,
; so six output units give I_R
xtr tr vbp vdda vdda sg13_hv_pmos w=8u l=4u ng=2
xtcr sr vbpc tr vdda sg13_hv_pmos w=8u l=1u ng=2
xm1r lr_o cm sr sr sg13_hv_pmos w=20u l=4u
xkr kr vbn vss vss sg13_hv_nmos w=4u l=8u ng=4
xkcr lr_o vbnc kr vss sg13_hv_nmos w=4u l=2u ng=4
xm2r m2r lr_i vss vss sg13_hv_nmos w=8u l=16u
xm2cr sr vbnc m2r vss sg13_hv_nmos w=8u l=1u

* replica shunt copy
xm3r m3r lr_i vss vss sg13_hv_nmos w=8u l=16u
xm3cr tsr vbnc m3r vss sg13_hv_nmos w=8u l=1u

* A output, 5 units less the shunt copy
xoa tsa vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=5
xoca xa vbpc tsa vdda sg13_hv_pmos w=20u l=1u ng=5
; NMOS switches with vdda gates pass the 0 to 1.2 V ramp
xsa ia vddok xa vss sg13_hv_nmos w=2u l=0.45u
xda vss vddok_n xa vss sg13_hv_nmos w=2u l=0.45u

* B output
xob tsb vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=5
xocb xb vbpc tsb vdda sg13_hv_pmos w=20u l=1u ng=5
xsb ib vddok xb vss sg13_hv_nmos w=2u l=0.45u
xdb vss vddok_n xb vss sg13_hv_nmos w=2u l=0.45u

* replica output, 6 units less its shunt copy
xor tsr vbp vdda vdda sg13_hv_pmos w=24u l=4u ng=6
xocr xr vbpc tsr vdda sg13_hv_pmos w=24u l=1u ng=6
xsr ir vddok xr vss sg13_hv_nmos w=2u l=0.45u
xdr vss vddok_n xr vss sg13_hv_nmos w=2u l=0.45u

* sink bias, one unit into four fingers
xnu nu vbp vdda vdda sg13_hv_pmos w=4u l=4u
xnc vbn vbpc nu vdda sg13_hv_pmos w=4u l=1u
xnr vbn vbn vss vss sg13_hv_nmos w=4u l=8u ng=4

* NMOS cascode line
; a quarter unit into a 1/32 diode puts vbnc near 1.0 V, low enough for the
; sink cascodes at 125 C
xcu vbnc vbp vdda vdda sg13_hv_pmos w=1u l=4u
xcd vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=16u

* inverted vddok
xip vddok_n vddok vdda vdda sg13_hv_pmos w=1u l=0.45u
xin vddok_n vddok vss vss sg13_hv_nmos w=1u l=0.45u

* wire loads
xwsa sa vss cparasitic c=10f
xwsb sb vss cparasitic c=10f
xwia ia vss cparasitic c=20f
xwib ib vss cparasitic c=20f
xwir ir vss cparasitic c=20f
xwta tsa vss cparasitic c=10f
xwtb tsb vss cparasitic c=10f

.ends nyarc_gm
