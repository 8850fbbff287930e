NYARC reference oscillator free-running

* The bias block is not used yet: a diode-connected unit finger fed 0.8 uA makes vbp, a cascode
* finger stacked on it makes vbpc, and vt comes from a 1.0 V source through a kit resistor. I_R
* comes from five cascoded unit fingers in place of the transconductor's replica half.

.include $ROOT/benches/bridge.inc

* supplies and bridge
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
xbridge inp inn 0 bench_bridge vcm={vcm} vin=0

* half-rail reference for the output edge
rhalf0 vdd half 1meg
rhalf1 half 0 1meg

* bias fixture
ibias vbpc 0 0.8u
xbiasu vbp vbp vdda vdda sg13_hv_pmos w=4u l=4u
xbiasc vbpc vbpc vbp vdda sg13_hv_pmos w=4u l=1u
xwbp vbp 0 cparasitic c=40f
xwbpc vbpc 0 cparasitic c=40f
vtsrc vts 0 1.0
xrt vts vt 0 rppd w=1u l=10u
xcvt vt 0 cap_cmim w=35u l=35u

* I_R, five units
xsu su vbp vdda vdda sg13_hv_pmos w=4u l=4u m=5
xsc ir vbpc su vdda sg13_hv_pmos w=4u l=1u m=5

* enable and dither bits through logic buffers
* Each dither setting is held for a whole run, so the periods need no timing of their own.
.param bit0=0 bit1=0
ven enr 0 pwl(0 0 20n 0 21n {vdd})
vd0 d0r 0 {bit0*vdd}
vd1 d1r 0 {bit1*vdd}
xenbuf en enr vdd 0 sg13g2_buf_1
xd0buf dth0 d0r vdd 0 sg13g2_buf_1
xd1buf dth1 d1r vdd 0 sg13g2_buf_1

* REF and the array
xref vdda vdd 0 vbp vbpc vt en ir c1r c2r dth0 dth1 dc1_0 dc1_1 dc2_0 dc2_1 ref nyarc_osc
* A, B and one-shot units of the array are unused here and held at ground
xarray 0 c1r c2r 0 0 0 0 0 0 dc1_0 dc1_1 dc2_0 dc2_1 nyarc_caparray

* next-stage loads: one-shot clock and logic input
xl0 l0 ref vdd 0 sg13g2_inv_1
xl1 l1 ref vdd 0 sg13g2_inv_1

.control
save v(ref) v(half)

* undithered period and duty
tran 0.1n 2.2u 0 2n
meas tran rise2 when v(ref)=v(half) rise=2
meas tran fall2 when v(ref)=v(half) fall=2
meas tran rise3 when v(ref)=v(half) rise=3
let period_ns = (rise3 - rise2) * 1e9
let duty = (fall2 - rise2) / (rise3 - rise2)
let period_clocks = period_ns / 3.90625
echo "period_ns = $&period_ns"
echo "duty = $&duty"
echo "period_clocks = $&period_clocks"
set undithered = "$&period_ns"

* each dither bit alone
alterparam bit0=1
reset
tran 0.1n 2.2u 0 2n
meas tran d0rise2 when v(ref)=v(half) rise=2
meas tran d0rise3 when v(ref)=v(half) rise=3
let period_d0_ns = (d0rise3 - d0rise2) * 1e9
set dithered0 = "$&period_d0_ns"
alterparam bit0=0
alterparam bit1=1
reset
tran 0.1n 2.2u 0 2n
meas tran d1rise2 when v(ref)=v(half) rise=2
meas tran d1rise3 when v(ref)=v(half) rise=3
let period_d1_ns = (d1rise3 - d1rise2) * 1e9
let step_d0_clocks = ($dithered0 - $undithered) / 3.90625
let step_d1_clocks = (period_d1_ns - $undithered) / 3.90625
echo "period_d0_ns = $dithered0"
echo "period_d1_ns = $&period_d1_ns"
echo "step_d0_clocks = $&step_d0_clocks"
echo "step_d1_clocks = $&step_d1_clocks"
.endc
.end
