* Bench sources

* Sensor bridge, set for vcm and vin
* The bridge is off the die, so its resistors are ideal and follow no die corner or temperature.
.subckt bench_bridge inp inn vss vcm=0.6 vin=0
vexc exc vss 1.2
r1 exc inp {2k*(1 - (vcm + vin/2)/1.2)}
r2 inp vss {2k*(vcm + vin/2)/1.2}
r3 exc inn {2k*(1 - (vcm - vin/2)/1.2)}
r4 inn vss {2k*(vcm - vin/2)/1.2}
.ends bench_bridge

* Reference at 0.5 V through its source resistance
.subckt bench_vref vref vss
vsrc src vss 0.5
rsrc src vref 1k
.ends bench_vref

* Tester driving the trim pins through its source resistance
* sign 1 trims B, 0 trims A; steps is the magnitude, 0 to 63, changing to later at tswitch
.subckt bench_trim t6 t5 t4 t3 t2 t1 t0 vss sign=0 steps=0 later=0 tswitch=1
v6 s6 vss {vdd*sign}
v5 s5 vss pwl(0 {vdd*(floor(steps/32) - 2*floor(steps/64))} {tswitch} {vdd*(floor(steps/32) - 2*floor(steps/64))} {tswitch+1n} {vdd*(floor(later/32) - 2*floor(later/64))})
v4 s4 vss pwl(0 {vdd*(floor(steps/16) - 2*floor(steps/32))} {tswitch} {vdd*(floor(steps/16) - 2*floor(steps/32))} {tswitch+1n} {vdd*(floor(later/16) - 2*floor(later/32))})
v3 s3 vss pwl(0 {vdd*(floor(steps/8) - 2*floor(steps/16))} {tswitch} {vdd*(floor(steps/8) - 2*floor(steps/16))} {tswitch+1n} {vdd*(floor(later/8) - 2*floor(later/16))})
v2 s2 vss pwl(0 {vdd*(floor(steps/4) - 2*floor(steps/8))} {tswitch} {vdd*(floor(steps/4) - 2*floor(steps/8))} {tswitch+1n} {vdd*(floor(later/4) - 2*floor(later/8))})
v1 s1 vss pwl(0 {vdd*(floor(steps/2) - 2*floor(steps/4))} {tswitch} {vdd*(floor(steps/2) - 2*floor(steps/4))} {tswitch+1n} {vdd*(floor(later/2) - 2*floor(later/4))})
v0 s0 vss pwl(0 {vdd*(steps - 2*floor(steps/2))} {tswitch} {vdd*(steps - 2*floor(steps/2))} {tswitch+1n} {vdd*(later - 2*floor(later/2))})
r6 s6 t6 1k
r5 s5 t5 1k
r4 s4 t4 1k
r3 s3 t3 1k
r2 s2 t2 1k
r1 s1 t1 1k
r0 s0 t0 1k
.ends bench_trim

* Enable as the logic's output buffer drives it, rising at ton
.subckt bench_en en vdd vss ton=100n
vsrc s vss pwl(0 0 {ton} 0 {ton+1n} {vdd})
rsrc s a 1k
xbuf en a vdd vss sg13g2_buf_2
.ends bench_en
