NYARC one-shot pulse and charge

* The bias block is not used yet: a diode-connected unit finger fed 0.8 uA makes vbp, a cascode
* finger stacked on it makes vbpc, and vt comes from a 1.0 V source through a kit resistor.
* REF's out is a 2 MHz stimulus through a logic buffer. A's target node is held by a source at
* 0.6 V for the first pulse and 1.0 V for the second, so one channel gives both charges.

.include $ROOT/benches/bridge.inc

* supplies and bridge
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
xbridge inp inn 0 bench_bridge vcm={vcm} vin=0

* bias fixture
ibias vbpc 0 0.8u
xbiasu vbp vbp vdda vdda sg13_hv_pmos w=4u l=4u
xbiasc vbpc vbpc vbp vdda sg13_hv_pmos w=4u l=1u
xwbp vbp 0 cparasitic c=40f
xwbpc vbpc 0 cparasitic c=40f
vtsrc vts 0 1.0
xrt vts vt 0 rppd w=1u l=10u
xcvt vt 0 cap_cmim w=35u l=35u
vok okr 0 {vdda}
rok okr vddok 10k

* enable and REF stimulus through logic buffers
ven enr 0 pwl(0 0 20n 0 21n {vdd})
vref refr 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
xenbuf en enr vdd 0 sg13g2_buf_1
xrefbuf ref refr vdd 0 sg13g2_buf_1

* one-shot and its timing units
xos vdda vdd 0 vbp vbpc vt en vddok ref cua cub inja injb nyarc_oneshot
xcua cua 0 cap_cmim w=14.78u l=14.78u
xcub cub 0 cap_cmim w=14.78u l=14.78u

* target nodes
vtga inja 0 pwl(0 0.6 400n 0.6 420n 1.0)
vtgb injb 0 0.8

.control
save i(vtga) i(vtgb) v(cua)
tran 0.1n 1.0u 0 1n
meas tran start when i(vtga)=3.6u rise=1
meas tran stop when i(vtga)=3.6u fall=1
meas tran charge06 integ i(vtga) from=90n to=390n
meas tran charge10 integ i(vtga) from=590n to=890n
let tp_ns = (stop - start) * 1e9
let charge_pc = charge06 * 1e12
let charge_ratio_pct = abs(100 * (charge06 - charge10) / charge10)
echo "tp_ns = $&tp_ns"
echo "charge_pc = $&charge_pc"
echo "charge_ratio_pct = $&charge_ratio_pct"
.endc
.end
