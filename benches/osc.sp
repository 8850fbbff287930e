NYARC reference oscillator free-running

.include $ROOT/benches/bridge.inc
.include $ROOT/analog/core.spice

* supplies, bridge and reference
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
xbridge inp inn 0 bench_bridge vcm={vcm} vin=0
xvref vref 0 bench_vref

* half-rail reference for the output edge
rhalf0 vdd half 1meg
rhalf1 half 0 1meg

* bias with its op-amp loop closed, and the transconductor for I_R, I_A and I_B
xbias vdda vdd 0 vref vbp vbp vbpc vt vddok nyarc_bias
xgm vdda 0 inp inn vbp vbpc vddok la la lb lb lr lr ia ib ir tsa tsb nyarc_gm
xwbp vbp 0 cparasitic c=40f
xwbpc vbpc 0 cparasitic c=40f
xwvt vt 0 cparasitic c=40f

* enable and dither bits through logic buffers
* Each dither setting is held for a whole run, so the periods need no timing of their own.
.param bit0=0 bit1=0
xen en vdd 0 bench_en ton=20n
vd0 d0r 0 {bit0*vdd}
vd1 d1r 0 {bit1*vdd}
xd0buf dth0 d0r vdd 0 sg13g2_buf_1
xd1buf dth1 d1r vdd 0 sg13g2_buf_1

* REF, A and B with the array, A and B free-running without the one-shot
xcore vdda vdd 0 vbp vbpc vt en ir ia ib inja injb cua cub dth0 dth1 ref out_a out_b nyarc_core
rcua cua 0 1g
rcub cub 0 1g

* next-stage loads: one-shot clock and logic inputs
xl0 l0 ref vdd 0 sg13g2_inv_1
xl1 l1 ref vdd 0 sg13g2_buf_1
xla la_l out_a vdd 0 sg13g2_buf_1
xlb lb_l out_b vdd 0 sg13g2_buf_1

.control
save v(ref) v(half) v(vt) v(xcore.c1r) v(xcore.xref.s1b) v(xcore.xref.s2b)

* undithered period, duty, ramp peak and delay
tran 0.1n 1.35u 0 2n
meas tran rise1 when v(ref)=v(half) rise=1
meas tran fall1 when v(ref)=v(half) fall=1
meas tran rise2 when v(ref)=v(half) rise=2
meas tran cross2 when v(xcore.c1r)=v(vt) rise=2
meas tran ramp_peak_v max v(xcore.c1r) from=rise1 to=rise2
let period_ns = (rise2 - rise1) * 1e9
let duty = (fall1 - rise1) / (rise2 - rise1)
let period_clocks = period_ns / 3.90625
let td_ns = (rise2 - cross2) * 1e9
echo "period_ns = $&period_ns"
echo "duty = $&duty"
echo "period_clocks = $&period_clocks"
echo "ramp_peak_v = $&ramp_peak_v"
echo "td_ns = $&td_ns"

* set and reset pulses from the comparators, narrowest of the two
meas tran setlow when v(xcore.xref.s1b)=v(half) fall=2
meas tran sethigh when v(xcore.xref.s1b)=v(half) rise=2
meas tran resetlow when v(xcore.xref.s2b)=v(half) fall=1
meas tran resethigh when v(xcore.xref.s2b)=v(half) rise=1
let set_pulse_ns = (sethigh - setlow) * 1e9
let reset_pulse_ns = (resethigh - resetlow) * 1e9
let latch_pulse_ns = min(set_pulse_ns, reset_pulse_ns)
echo "latch_pulse_ns = $&latch_pulse_ns"
set undithered = "$&period_ns"

* each dither bit alone
alterparam bit0=1
reset
tran 0.1n 1.35u 0 2n
meas tran d0rise1 when v(ref)=v(half) rise=1
meas tran d0rise2 when v(ref)=v(half) rise=2
let period_d0_ns = (d0rise2 - d0rise1) * 1e9
set dithered0 = "$&period_d0_ns"
alterparam bit0=0
alterparam bit1=1
reset
tran 0.1n 1.35u 0 2n
meas tran d1rise1 when v(ref)=v(half) rise=1
meas tran d1rise2 when v(ref)=v(half) rise=2
let period_d1_ns = (d1rise2 - d1rise1) * 1e9
let step_d0_clocks = ($dithered0 - $undithered) / 3.90625
let step_d1_clocks = (period_d1_ns - $undithered) / 3.90625
echo "period_d0_ns = $dithered0"
echo "period_d1_ns = $&period_d1_ns"
echo "step_d0_clocks = $&step_d0_clocks"
echo "step_d1_clocks = $&step_d1_clocks"
rusage all
.endc
.end
