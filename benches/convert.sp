NYARC whole-circuit conversion
.include bridge.inc
.include ../analog/core.spice
.include ../analog/nyarc.spice
.include logic.inc
.param vin=0 tsign=0 tsteps=0 tlater=0 tswitch=1
.include analog.inc

* host: reset, then start held high through the conversion
vrst rsts 0 pwl(0 0 200n 0 201n {vdd})
rrst rsts rst_n 1k
vstart starts 0 pwl(0 0 400n 0 401n {vdd})
rstart starts start 1k

* parameter probes for the control block
vpvin pvin 0 {vin}
vpvdd pvdd 0 {vdd}

* conversion logic in cosimulation
xlogic vdd 0 rst_n start ref out_a out_b en dth0 dth1 valid busy error
+ code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 nyarc_logic

.control
save v(pvin) v(pvdd) v(ref) v(out_a) v(out_b) v(en) v(valid) v(error) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)

* run until valid, then 30 ns more for the code to be read
stop when v(valid) > 0.6
tran 0.1n 70u 0 2n
let tvalid = time[length(time) - 1]
let tread = tvalid + 30n
delete all
stop when time > $&tread
resume
let simulated_us = time[length(time) - 1] * 1e6
print simulated_us
let tread = tvalid + 20n
let vdd = v(pvdd)[0]
let half = vdd / 2
meas tran b0 find v(code0) at=$&tread
meas tran b1 find v(code1) at=$&tread
meas tran b2 find v(code2) at=$&tread
meas tran b3 find v(code3) at=$&tread
meas tran b4 find v(code4) at=$&tread
meas tran b5 find v(code5) at=$&tread
meas tran b6 find v(code6) at=$&tread
meas tran b7 find v(code7) at=$&tread
meas tran b8 find v(code8) at=$&tread
meas tran b9 find v(code9) at=$&tread
meas tran b10 find v(code10) at=$&tread
meas tran b11 find v(code11) at=$&tread
meas tran b12 find v(code12) at=$&tread
meas tran err find v(error) at=$&tread
meas tran tref0 when v(ref)=$&half rise=2
meas tran tref1 when v(ref)=$&half rise=66
* ngspice reads > as a redirection in a control line, so the comparisons use gt
let code = (b0 gt half)*1 + (b1 gt half)*2 + (b2 gt half)*4 + (b3 gt half)*8 + (b4 gt half)*16 + (b5 gt half)*32 + (b6 gt half)*64 + (b7 gt half)*128 + (b8 gt half)*256 + (b9 gt half)*512 + (b10 gt half)*1024 + (b11 gt half)*2048 + (b12 gt half)*4096
let ideal = 4096 + v(pvin)[0] * 1770 / 0.08
let code_error = abs(code - ideal) + 100000 * (err gt half)
let period = (tref1 - tref0) / 64
let clocks = period / 3.90625n
let dither_residue = 64 * (clocks - floor(clocks))
print code ideal code_error
print period clocks dither_residue
print tvalid
wrdata convert.txt v(ref) v(out_a) v(out_b)
.endc
