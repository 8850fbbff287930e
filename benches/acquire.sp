NYARC acquisition from enable
.include bridge.inc
.include ../analog/core.spice
.include ../analog/nyarc.spice
.include logic.inc
.param vin=0.04 tsign=0 tsteps=0 tlater=0 tswitch=1
.include analog.inc

* host: reset, then start
vrst rsts 0 pwl(0 0 200n 0 201n {vdd})
rrst rsts rst_n 1k
vstart starts 0 pwl(0 0 400n 0 401n {vdd})
rstart starts start 1k

* logic drives en; dither held off so that each period's code is steady
xlogic vdd 0 rst_n start ref out_a out_b en ldth0 ldth1 valid busy error
+ code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 nyarc_logic

* Hold dither low through the logic's 1 kohm output, not with kit tie cells. With tie cells the
* operating point at slow_cold and +40 mV failed gmin and source stepping and the transient op.
vdth dthl 0 0
rdth0 dthl dth0 1k
rdth1 dthl dth1 1k

.control
save v(ref) v(out_a) v(out_b) v(en)
* 14 us leave about 21 REF periods after en at slow_cold (611 ns), and the measure needs 4 settled
* periods at the end, so a lock later than about 17 periods fails the bench instead of passing.
* benches/whole.py shortens the stop at the faster corners to as many of their periods.
tran 0.1n 14u 0 2n
let simulated_us = time[length(time) - 1] * 1e6
print simulated_us
wrdata acquire.txt v(ref) v(out_a) v(out_b) v(en)
.endc
