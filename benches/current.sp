NYARC supply current
.include bridge.inc
.include ../analog/core.spice
.include ../analog/nyarc.spice
.param vin=0 tsign=0 tsteps=0 tlater=0 tswitch=1
.include analog.inc
.include loads.inc

* enable from the logic rising at 100 ns with the bridges' 50 ps edge, dither off; these sources
* are not vvdd, which feeds the macro alone
ven sen 0 pwl(0 0 100n 0 100.05n {vdd})
vdth0 sdth0 0 0
vdth1 sdth1 0 0

.control
save v(ref) i(vvdda) i(vvdd)
tran 0.1n 11u 0 2n
let simulated_us = time[length(time) - 1] * 1e6
print simulated_us
meas tran t0 when v(ref)=0.6 rise=10
meas tran t1 when v(ref)=0.6 rise=20
meas tran qa integ i(vvdda) from=t0 to=t1
meas tran qd integ i(vvdd) from=t0 to=t1
let vdda_ua = -qa / (t1 - t0) * 1e6
let vdd_ua = -qd / (t1 - t0) * 1e6
print vdda_ua vdd_ua
.endc
