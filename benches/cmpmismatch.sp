NYARC oscillator comparator trip point with mismatch

.include $ROOT/benches/bridge.inc

* supplies, bridge and reference
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
xbridge inp inn 0 bench_bridge vcm={vcm} vin=0
xvref vref 0 bench_vref

* half-rail reference for the output edge
rhalf0 vdd half 1meg
rhalf1 half 0 1meg

* bias with its op-amp loop closed
xbias vdda vdd 0 vref vbp vbp vbpc vt vddok nyarc_bias
xwbp vbp 0 cparasitic c=40f
xwbpc vbpc 0 cparasitic c=40f
xwvt vt 0 cparasitic c=40f

* one comparator on its oscillator's sink bias, input through a source resistance
xsinkbias vdda 0 vbp vbpc vbn nyarc_osc_sinkbias
xcmp vdda vdd 0 vbp vbn cin vt outb nyarc_osc_comparator
vin src 0 1.0
rsrc src cin 1k

* a second oscillator held in reset, as a neighbour on vbp and vt
xosc vdda vdd 0 vbp vbpc vt 0 ich c1 c2 out nyarc_osc
rc1 c1 0 1g
rc2 c2 0 1g

* next-stage load
xload lb outb vdd 0 sg13g2_inv_1

.control
save v(vt) v(outb) v(half)

* sweep the input 30 mV either side of vt
op
let vt_op = v(vt)
set vt_volts = "$&vt_op"
let low = vt_op - 0.03
let high = vt_op + 0.03
dc vin $&low $&high 0.1m
meas dc trip when v(outb)=v(half) fall=1
let trip_offset_mv = (trip - $vt_volts) * 1e3
echo "trip_offset_mv = $&trip_offset_mv"
.endc
.end
