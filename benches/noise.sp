Charge-current noise into code noise
* The charge outputs are held at 0.5 V by sources, standing in for the
* oscillators' steering switches, and a current-controlled source reads the
* difference of A's and B's currents as a voltage of 1 V per A. The kit's rppd
* makes thermal noise in .noise (a 25k || 75k divider gives 17.65 nV/rtHz, as
* 4kTR does), so R_G's share is counted.
* REF and the one-shot run on the same bias for a few periods after the .noise, so that T_L, I_P
* and T_R/T_L come from this corner. REF takes a copy of I_R from vhr, which keeps the replica
* half at the operating point of the noise analysis.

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

* REF on a copy of I_R, with the array and dither low
xen en vdd 0 bench_en ton=20n
rhalf0 vdd half 1meg
rhalf1 half 0 1meg
fir 0 ichr vhr 1
xosc vdda vdd 0 vbp vbpc vt en ichr c1r c2r ref nyarc_osc
xarray vdd 0 c1r c2r inja 0 injb 0 cua cub 0 0 nyarc_caparray

* one-shot on REF, A's and B's C1 held as in the oneshot bench
xos vdda vdd 0 vbp vbpc vt en vddok ref cua cub inja injb nyarc_oneshot
vtga inja 0 0.6
vtgb injb 0 0.8

.control
noise v(diff) vexc dec 20 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum

* REF's period and ramp, and I_P over the lag window of A's second pulse
* The ramp's slope between 0.25 and 0.75 V gives T_R = 2 V_T / slope with the parasitics
* included. 1.15 us holds the second pulse's lag window at slow_cold.
save v(ref) v(half) v(c1r) v(vt) i(vtga)
tran 0.1n 1.15u 0 2n
meas tran rise1 when v(ref)=v(half) rise=1
meas tran rise2 when v(ref)=v(half) rise=2
meas tran low when v(c1r)=0.25 rise=2
meas tran high when v(c1r)=0.75 rise=2
meas tran vt_level avg v(vt) from=rise1 to=rise2
meas tran start when i(vtga)=3.0u rise=2
meas tran stop when i(vtga)=3.0u fall=2
let lag_end = start + (stop - start) / 2
meas tran charge_lag integ i(vtga) from=$&start to=$&lag_end
let ref_period_ns = (rise2 - rise1) * 1e9
let ramp_share = 2 * vt_level * (high - low) / 0.5 / (rise2 - rise1)
let ip_lag_ua = charge_lag / (lag_end - start) * 1e6
echo "ref_period_ns = $&ref_period_ns"
echo "ramp_share = $&ramp_share"
echo "ip_lag_ua = $&ip_lag_ua"
.endc
