NYARC span of the analog core
.include bridge.inc
.include ../analog/core.spice
.include ../analog/nyarc.spice
.param vin=-0.04 tsign=0 tsteps=0 tlater=0 tswitch=1
.include analog.inc
.include loads.inc

* enable from the logic's buffer, dither off
xen en vdd 0 bench_en ton=100n
xd0 dth0 vdd 0 sg13g2_tielo
xd1 dth1 vdd 0 sg13g2_tielo

.control
save v(ref) v(phase) v(out_a) v(out_b)
tran 0.1n 12u 0 2n
wrdata span_low.txt v(ref) v(phase) v(out_a) v(out_b)
alterparam vin=0.04
reset
tran 0.1n 12u 0 2n
wrdata span_high.txt v(ref) v(phase) v(out_a) v(out_b)
.endc
