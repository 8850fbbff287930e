Bias start-up on a vdda ramp
* vdd is up and en low, so the whole analog top loads the bias lines. One extra unit into 0.5 V
* reads the unit current, and REF's comparator sinks are the lv nodes nearest the hv side.

.include bridge.inc
.include ../analog/core.spice
.include ../analog/nyarc.spice

* vdda from zero to its value in 2 us
vvdda vdda 0 pwl(0 0 0.5u 0 2.5u {vdda})
vvdd vdd 0 {vdd}

* bridge, reference, trim pins, en and dither low
xbr inp inn 0 bench_bridge vcm={vcm} vin=0
xref vref 0 bench_vref
xpins trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 bench_trim
ren en 0 1k
rdth0 dth0 0 1k
rdth1 dth1 0 1k
xdut vdda vdd 0 inp inn vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 en dth0 dth1 ref out_a out_b
+ nyarc_analog

* unit probe
xpu pu xdut.vbp vdda vdda sg13_hv_pmos w=4u l=4u
xpc pd xdut.vbpc pu vdda sg13_hv_pmos w=4u l=1u
vpu pd 0 0.5

.control
save v(xdut.vt) v(xdut.xbias.vr) i(vpu) v(xdut.xcore.xref.xcmp1.out) v(xdut.xcore.xref.xcmp2.out)
tran 1n 20u 0 2n

* peaks against the values at 20 us
let unit = i(vpu)
let sink = max(v(xdut.xcore.xref.xcmp1.out), v(xdut.xcore.xref.xcmp2.out))
meas tran unit_peak max unit
meas tran unit_settled find unit at=20u
meas tran vt_peak max v(xdut.vt)
meas tran vt_settled find v(xdut.vt) at=20u
meas tran lv_peak max sink
meas tran vr_peak max v(xdut.xbias.vr)

* time from the end of the ramp until vt stays within 1%
let vt_error = abs(v(xdut.vt) - vt_settled) - 0.01 * vt_settled
meas tran vt_last when vt_error=0 fall=last
let unit_ratio = unit_peak / unit_settled
let vt_ratio = vt_peak / vt_settled
let vt_settle_us = (vt_last - 2.5u) * 1e6
print unit_ratio vt_ratio vt_settle_us
.endc
.end
