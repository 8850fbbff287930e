Charge-current noise into code noise
* The charge outputs are held at 0.5 V by sources, standing in for the
* oscillators' steering switches, and a current-controlled source reads the
* difference of A's and B's currents as a voltage of 1 V per A. The kit's rppd
* makes thermal noise in .noise (a 25k || 75k divider gives 17.65 nV/rtHz, as
* 4kTR does), so R_G's share is counted.

.include benches/bridge.inc

* supplies and inputs
vdda vdda 0 {vdda}
vdd vdd 0 {vdd}
xbr inp inn 0 bench_bridge vcm={vcm} vin=0
xref vref 0 bench_vref
rtrim trim 0 1k

* bias, transconductor and trim at zero
xbias vdda vdd 0 vref vbp vbp vbpc vt vddok nyarc_bias
xgm vdda 0 inp inn vbp vbpc vddok la la lb lb lr lr ia ib ir tsa tsb nyarc_gm
xtrim vdda vdd 0 vbp vbpc trim trim trim trim trim trim trim tsa tsb nyarc_trim
vha ia 0 0.5
vhb ib 0 0.5
vhr ir 0 0.5

* I_A - I_B as a voltage
ha na 0 vha 1
hb nb 0 vhb 1
edif diff 0 na nb 1
rdif diff 0 1meg

* a noise input for the analysis; its gain is not used
vexc xin 0 dc 0 ac 1
rexc xin 0 1k

.control
noise v(diff) vexc dec 20 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
