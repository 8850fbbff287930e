NYARC one-shot pulse, charge and bias kicks

* The one-shot runs on nyarc_bias with the transconductor, the trim and the six oscillator
* comparator tails drawing from vbp and vbpc as in the macro. REF's out is a 2 MHz stimulus
* through a logic buffer. A's target is held at 0.6 V for the second A pulse and at 1.0 V for
* the third, so one channel gives both charges; B's target is held at 0.8 V. The first pulse
* after en is left out of the charges.

.include $ROOT/benches/bridge.inc

* supplies, bridge and reference
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
xbridge inp inn 0 bench_bridge vcm={vcm} vin=0
xref vref 0 bench_vref

* bias, with its op-amp loop closed
xbias vdda vdd 0 vref vbp vbp vbpc vt vddok nyarc_bias

* transconductor and trim as loads on the bias lines
; the charge outputs are held at 0.5 V by sources standing in for the oscillators, and
; REF's charge current through vhr is I_R
xgm vdda 0 inp inn vbp vbpc vddok la la lb lb lr lr ia ib ir tsa tsb nyarc_gm
xtrim vdda vdd 0 vbp vbpc 0 0 0 0 0 0 0 tsa tsb nyarc_trim
vha ia 0 0.5
vhb ib 0 0.5
vhr ir 0 0.5

* comparator tails and bleeds of REF, A and B
xtails 0 vbp vdda vdda sg13_hv_pmos w=48u l=4u ng=12
xbleeds 0 vbp vdda vdda sg13_hv_pmos w=6u l=8u ng=12

* wire loads of the bias lines across the macro
xwbp vbp 0 cparasitic c=40f
xwbpc vbpc 0 cparasitic c=40f
xwvt vt 0 cparasitic c=40f

* enable and REF's out through logic buffers
xen en vdd 0 bench_en ton=20n
vrefsrc refs 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rrefsrc refs refa 1k
xrefbuf ref refa vdd 0 sg13g2_buf_2
xrefload refl ref vdd 0 sg13g2_buf_1

* one-shot and its timing units
xos vdda vdd 0 vbp vbpc vt en vddok ref cua cub inja injb nyarc_oneshot
xcua cua 0 cap_cmim w=14.23u l=14.23u
xcub cub 0 cap_cmim w=14.23u l=14.23u

* target nodes
vtga inja 0 pwl(0 0.6 1000n 0.6 1020n 1.0)
vtgb injb 0 0.8

.control
save i(vtga) i(vtgb) i(vhr) v(vbp) v(vbpc) v(vt) v(cua) v(xos.open)
tran 0.1n 1.45u 0 1n
rusage cputime

* pulse width and I_P over the lag window, on the 0.6 V pulse
meas tran start when i(vtga)=3.6u rise=2
meas tran stop when i(vtga)=3.6u fall=2
let tp = stop - start
let lag_end = start + tp / 2
meas tran charge_lag integ i(vtga) from=$&start to=$&lag_end
meas tran ir_mean avg i(vhr) from=590n to=1090n
let ip_lag = charge_lag / (lag_end - start)
let kp_eff = ip_lag / ir_mean
let tp_ns = tp * 1e9
let ip_lag_ua = ip_lag * 1e6
let ir_ua = ir_mean * 1e6

* charges at 0.6 V and 1.0 V
meas tran charge06 integ i(vtga) from=590n to=890n
meas tran charge10 integ i(vtga) from=1090n to=1390n
let charge_pc = charge06 * 1e12
let charge_ratio_pct = abs(100 * (charge06 - charge10) / charge10)

* bias kicks over A's and B's pulses, against the level just before A's
meas tran vbp0 find v(vbp) at=595n
meas tran vbpmax max v(vbp) from=595n to=1090n
meas tran vbpmin min v(vbp) from=595n to=1090n
meas tran vbpc0 find v(vbpc) at=595n
meas tran vbpcmax max v(vbpc) from=595n to=1090n
meas tran vbpcmin min v(vbpc) from=595n to=1090n
meas tran vt0 find v(vt) at=595n
meas tran vtmax max v(vt) from=595n to=1090n
meas tran vtmin min v(vt) from=595n to=1090n
let kick_vbp_mv = 1e3 * max(abs(vbpmax - vbp0), abs(vbpmin - vbp0))
let kick_vbpc_mv = 1e3 * max(abs(vbpcmax - vbpc0), abs(vbpcmin - vbpc0))
let kick_vt_mv = 1e3 * max(abs(vtmax - vt0), abs(vtmin - vt0))

* latch enable pulses, the block's only asynchronous pulses
meas tran open1 trig v(xos.open) val=0.6 rise=1 targ v(xos.open) val=0.6 fall=2
meas tran open2 trig v(xos.open) val=0.6 rise=2 targ v(xos.open) val=0.6 fall=3
meas tran open3 trig v(xos.open) val=0.6 rise=3 targ v(xos.open) val=0.6 fall=4
meas tran open4 trig v(xos.open) val=0.6 rise=4 targ v(xos.open) val=0.6 fall=5
let narrowest_pulse_ns = 1e9 * min(min(open1, open2), min(open3, open4))

echo "tp_ns = $&tp_ns"
echo "ip_lag_ua = $&ip_lag_ua"
echo "ir_ua = $&ir_ua"
echo "kp_eff = $&kp_eff"
echo "charge_pc = $&charge_pc"
echo "charge_ratio_pct = $&charge_ratio_pct"
echo "kick_vbp_mv = $&kick_vbp_mv"
echo "kick_vbpc_mv = $&kick_vbpc_mv"
echo "kick_vt_mv = $&kick_vt_mv"
echo "narrowest_pulse_ns = $&narrowest_pulse_ns"
.endc
.end
