Phase latch from A's rise to B's rise
* A and B come from pulse sources through 1 kOhm and kit buffers. In the
* second run B's first rise comes before A's, as it does at -40 mV when B's
* larger current reaches its threshold first after en.

.include bridge.inc
.param bfirst=0

* supplies; the bridge is unused here but sets the corner's common mode
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
xbr inp inn 0 bench_bridge vcm={vcm} vin=0

* en, A and B at 2 MHz, B 300 ns after A, or first by 100 ns
ven ens 0 pwl(0 0 50n 0 51n {vdd})
va as 0 pulse(0 {vdd} 200n 1n 1n 250n 500n)
vb bs 0 pulse(0 {vdd} {bfirst ? 100n : 500n} 1n 1n 250n 500n)
ren ens enr 1k
ra as ar 1k
rb bs br 1k
xben en enr vdd 0 sg13g2_buf_2
xba a ar vdd 0 sg13g2_buf_2
xbb b br vdd 0 sg13g2_buf_2

xdut vdd 0 en a b phase nyarc_phase
xload lphase phase vdd 0 sg13g2_buf_1

.control
save v(phase) v(a) v(b) v(vdd) v(xdut.setb) v(xdut.clearb)
tran 0.1n 3u 0 1n
meas tran up when v(phase)=0.5*v(vdd) rise=4
meas tran down when v(phase)=0.5*v(vdd) fall=4
meas tran arise when v(a)=0.5*v(vdd) rise=4
meas tran brise when v(b)=0.5*v(vdd) rise=4
let normal = abs((down - up) - (brise - arise)) * 1e9
set normal_err = "$&normal"
* set and clear pulse widths
meas tran set_start when v(xdut.setb)=0.5*v(vdd) fall=4
meas tran set_end when v(xdut.setb)=0.5*v(vdd) rise=4
meas tran clear_start when v(xdut.clearb)=0.5*v(vdd) fall=4
meas tran clear_end when v(xdut.clearb)=0.5*v(vdd) rise=4
let set_ns = (set_end - set_start) * 1e9
let clear_ns = (clear_end - clear_start) * 1e9
let narrowest_ns = min(set_ns, clear_ns)
set set_pulse = "$&set_ns"
set clear_pulse = "$&clear_ns"
set narrowest_pulse = "$&narrowest_ns"
alterparam bfirst=1
reset
tran 0.1n 3u 0 1n
meas tran up2 when v(phase)=0.5*v(vdd) rise=4
meas tran down2 when v(phase)=0.5*v(vdd) fall=4
meas tran arise2 when v(a)=0.5*v(vdd) rise=4
meas tran brise2 when v(b)=0.5*v(vdd) rise=5
let early = abs((down2 - up2) - (brise2 - arise2)) * 1e9
echo "normal_error_ns = $normal_err"
echo "b_first_error_ns = $&early"
echo "set_pulse_ns = $set_pulse"
echo "clear_pulse_ns = $clear_pulse"
echo "narrowest_pulse_ns = $narrowest_pulse"
let worst = max(early, $normal_err)
echo "phase_error_ns = $&worst"
.endc
