NYARC start-up from both supply orders
.include bridge.inc
.include ../analog/core.spice
.include ../analog/nyarc.spice
.include logic.inc
.param vin=0 tsign=0 tsteps=0
.param tfirst=1u tsecond=7u
.param tda=tfirst tdd=tsecond
.param tlast={max(tda, tdd) + 2u}

* rails ramp from zero in 2 us, one 6 us after the other
vvdda vdda 0 pwl(0 0 {tda} 0 {tda + 2u} {vdda})
vvdd vdd 0 pwl(0 0 {tdd} 0 {tdd + 2u} {vdd})

* bridge, reference and trim pins
xbr inp inn 0 bench_bridge vcm={vcm} vin={vin}
xref vref 0 bench_vref
xpins trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 bench_trim sign={tsign} steps={tsteps} later={tsteps} tswitch=1
xdut vdda vdd 0 inp inn vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 en dth0 dth1 ref out_a out_b
+ nyarc_analog

* host releases reset 0.5 us after the last rail, then starts
vrst rsts 0 pwl(0 0 {tlast + 0.5u} 0 {tlast + 0.501u} {vdd})
rrst rsts rst_n 1k
vstart starts 0 pwl(0 0 {tlast + 0.7u} 0 {tlast + 0.701u} {vdd})
rstart starts start 1k
xlogic vdd 0 rst_n start ref out_a out_b en dth0 dth1 valid busy error
+ code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 nyarc_logic

* The second rail starts 6 us after the first. On the first rail alone every peak came within 2.2 us
* of its ramp's start, and the last plateau (vbn at slow_cold) within 3.9 us, so 2 us are left.
* The run ends 14 us after the last rail is up. vt settles last with vdd first at slow_cold (8.2 us),
* and the drift test passed from 12.5 us there, so the tail keeps 1.5 us. A start-up slower than the
* row's 10 us then fails by its figure, or by the drift test once it is slower than the run.
.control
save v(xdut.vt) v(ref) v(out_a) v(out_b) v(en) v(xdut.xbias.vr)
+ v(xdut.xcore.c1r) v(xdut.xcore.c2r) v(xdut.inja) v(xdut.xcore.c2a) v(xdut.injb) v(xdut.xcore.c2b) v(xdut.cua)
+ v(xdut.ir) v(xdut.ia) v(xdut.ib) v(xdut.xos.ip)
+ v(xdut.xcore.xref.xcmp1.out) v(xdut.xcore.xref.xcmp2.out) v(xdut.xcore.xa.xcmp1.out) v(xdut.xcore.xa.xcmp2.out)
+ v(xdut.xcore.xb.xcmp1.out) v(xdut.xcore.xb.xcmp2.out) v(xdut.xos.xcmp.d0) v(xdut.xos.xcmp.d1)
+ v(xdut.xcore.xref.vbn) v(xdut.xcore.xa.vbn) v(xdut.xcore.xb.vbn)
tran 0.1n 23u 0 2n
let simulated_us = time[length(time) - 1] * 1e6
print simulated_us
wrdata startup_vdda_first.txt v(xdut.vt) v(ref) v(out_a) v(out_b) v(en) v(xdut.xbias.vr) v(xdut.xcore.c1r) v(xdut.xcore.c2r) v(xdut.inja) v(xdut.xcore.c2a) v(xdut.injb) v(xdut.xcore.c2b) v(xdut.cua) v(xdut.ir) v(xdut.ia) v(xdut.ib) v(xdut.xos.ip) v(xdut.xcore.xref.xcmp1.out) v(xdut.xcore.xref.xcmp2.out) v(xdut.xcore.xa.xcmp1.out) v(xdut.xcore.xa.xcmp2.out) v(xdut.xcore.xb.xcmp1.out) v(xdut.xcore.xb.xcmp2.out) v(xdut.xos.xcmp.d0) v(xdut.xos.xcmp.d1) v(xdut.xcore.xref.vbn) v(xdut.xcore.xa.vbn) v(xdut.xcore.xb.vbn)
alterparam tda=7u
alterparam tdd=1u
reset
tran 0.1n 23u 0 2n
let simulated_us = time[length(time) - 1] * 1e6
print simulated_us
wrdata startup_vdd_first.txt v(xdut.vt) v(ref) v(out_a) v(out_b) v(en) v(xdut.xbias.vr) v(xdut.xcore.c1r) v(xdut.xcore.c2r) v(xdut.inja) v(xdut.xcore.c2a) v(xdut.injb) v(xdut.xcore.c2b) v(xdut.cua) v(xdut.ir) v(xdut.ia) v(xdut.ib) v(xdut.xos.ip) v(xdut.xcore.xref.xcmp1.out) v(xdut.xcore.xref.xcmp2.out) v(xdut.xcore.xa.xcmp1.out) v(xdut.xcore.xa.xcmp2.out) v(xdut.xcore.xb.xcmp1.out) v(xdut.xcore.xb.xcmp2.out) v(xdut.xos.xcmp.d0) v(xdut.xos.xcmp.d1) v(xdut.xcore.xref.vbn) v(xdut.xcore.xa.vbn) v(xdut.xcore.xb.vbn)
.endc
