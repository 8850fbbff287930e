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
* dth0 is set for one period after the third rise, dth1 after the fifth.
ven enr 0 pwl(0 0 20n 0 21n {vdd})
vd0 d0r 0 pwl(0 0 1.4u 0 1.401u {vdd} 2.4u {vdd} 2.401u 0)
vd1 d1r 0 pwl(0 0 2.4u 0 2.401u {vdd})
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
tran 0.1n 3.5u 0 2n
meas tran rise2 when v(ref)=v(half) rise=2
meas tran fall2 when v(ref)=v(half) fall=2
meas tran rise3 when v(ref)=v(half) rise=3
meas tran rise4 when v(ref)=v(half) rise=4
meas tran rise5 when v(ref)=v(half) rise=5
meas tran rise6 when v(ref)=v(half) rise=6
meas tran rise7 when v(ref)=v(half) rise=7
let period_ns = (rise3 - rise2) * 1e9
let duty = (fall2 - rise2) / (rise3 - rise2)
let period_clocks = period_ns / 3.90625
let period_d0_ns = (rise5 - rise4) * 1e9
let period_d1_ns = (rise7 - rise6) * 1e9
echo "period_ns = $&period_ns"
echo "duty = $&duty"
echo "period_clocks = $&period_clocks"
echo "period_d0_ns = $&period_d0_ns"
echo "period_d1_ns = $&period_d1_ns"
.endc
.end
