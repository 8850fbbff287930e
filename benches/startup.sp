NYARC start-up from both supply orders
.include bridge.inc
.include ../analog/core.spice
.include ../analog/nyarc.spice
.include logic.inc
.param vin=0 tsign=0 tsteps=0
.param tfirst=1u tsecond=21u
.param tda=tfirst tdd=tsecond
.param tlast={max(tda, tdd) + 2u}

* rails ramp from zero in 2 us, one 20 us after the other
vvdda vdda 0 pwl(0 0 {tda} 0 {tda + 2u} {vdda})
vvdd vdd 0 pwl(0 0 {tdd} 0 {tdd + 2u} {vdd})

* bridge, reference and trim pins
xbr inp inn 0 bench_bridge vcm={vcm} vin={vin}
xref vref 0 bench_vref
xpins trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 bench_trim sign={tsign} steps={tsteps} later={tsteps} tswitch=1
xdut vdda vdd 0 inp inn vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 en dth0 dth1 ref phase out_a out_b
+ nyarc_analog

* host releases reset 0.5 us after the last rail, then starts
vrst rsts 0 pwl(0 0 {tlast + 0.5u} 0 {tlast + 0.501u} {vdd})
rrst rsts rst_n 1k
vstart starts 0 pwl(0 0 {tlast + 0.7u} 0 {tlast + 0.701u} {vdd})
rstart starts start 1k
xlogic vdd 0 rst_n start ref phase out_a out_b en dth0 dth1 valid busy error
+ code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 nyarc_logic

* The run ends 14 us after the last rail is up, so a start-up slower than that fails the bench. At
* slow_cold vt settles with a time constant of about 1.6 us, and 11 us left it too close to the end
* for the drift test.
.control
save v(xdut.vt) v(ref) v(out_a) v(out_b) v(en) v(xdut.xbias.vr)
+ v(xdut.xcore.c1r) v(xdut.xcore.c2r) v(xdut.inja) v(xdut.xcore.c2a) v(xdut.injb) v(xdut.xcore.c2b) v(xdut.cua)
+ v(xdut.ir) v(xdut.ia) v(xdut.ib) v(xdut.xos.ip)
+ v(xdut.xcore.xref.xcmp1.out) v(xdut.xcore.xref.xcmp2.out) v(xdut.xcore.xa.xcmp1.out) v(xdut.xcore.xa.xcmp2.out)
+ v(xdut.xcore.xb.xcmp1.out) v(xdut.xcore.xb.xcmp2.out) v(xdut.xos.xcmp.d0) v(xdut.xos.xcmp.d1)
tran 0.1n 37u 0 2n
let simulated_us = time[length(time) - 1] * 1e6
print simulated_us
rusage time
wrdata startup_vdda_first.txt v(xdut.vt) v(ref) v(out_a) v(out_b) v(en) v(xdut.xbias.vr) v(xdut.xcore.c1r) v(xdut.xcore.c2r) v(xdut.inja) v(xdut.xcore.c2a) v(xdut.injb) v(xdut.xcore.c2b) v(xdut.cua) v(xdut.ir) v(xdut.ia) v(xdut.ib) v(xdut.xos.ip) v(xdut.xcore.xref.xcmp1.out) v(xdut.xcore.xref.xcmp2.out) v(xdut.xcore.xa.xcmp1.out) v(xdut.xcore.xa.xcmp2.out) v(xdut.xcore.xb.xcmp1.out) v(xdut.xcore.xb.xcmp2.out) v(xdut.xos.xcmp.d0) v(xdut.xos.xcmp.d1)
alterparam tda=21u
alterparam tdd=1u
reset
tran 0.1n 37u 0 2n
let simulated_us = time[length(time) - 1] * 1e6
print simulated_us
rusage time
wrdata startup_vdd_first.txt v(xdut.vt) v(ref) v(out_a) v(out_b) v(en) v(xdut.xbias.vr) v(xdut.xcore.c1r) v(xdut.xcore.c2r) v(xdut.inja) v(xdut.xcore.c2a) v(xdut.injb) v(xdut.xcore.c2b) v(xdut.cua) v(xdut.ir) v(xdut.ia) v(xdut.ib) v(xdut.xos.ip) v(xdut.xcore.xref.xcmp1.out) v(xdut.xcore.xref.xcmp2.out) v(xdut.xcore.xa.xcmp1.out) v(xdut.xcore.xa.xcmp2.out) v(xdut.xcore.xb.xcmp1.out) v(xdut.xcore.xb.xcmp2.out) v(xdut.xos.xcmp.d0) v(xdut.xos.xcmp.d1)
.endc
