NYARC lock of A and B to REF

* The bias and transconductor blocks are not used yet: a diode-connected unit finger fed 0.8 uA
* makes vbp, a cascode finger stacked on it makes vbpc, and vt comes from a 1.0 V source through
* a kit resistor. I_R comes from five cascoded unit fingers. I_A and I_B are stimulus currents of
* 0.85 I_R +- 0.4 uA, each fed through a cascode finger like the transconductor's outputs. Three
* cores run side by side at -40, 0 and +40 mV of detuning.

.include $ROOT/benches/bridge.inc
.include $ROOT/analog/core.spice

.param unit=0.8u detune=0.4u

* supplies and bridge
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
xbridge inp inn 0 bench_bridge vcm={vcm} vin=0

* half-rail reference for the edges
rhalf0 vdd half 1meg
rhalf1 half 0 1meg

* bias fixture
ibias vbpc 0 {unit}
xbiasu vbp vbp vdda vdda sg13_hv_pmos w=4u l=4u
xbiasc vbpc vbpc vbp vdda sg13_hv_pmos w=4u l=1u
xwbp vbp 0 cparasitic c=40f
xwbpc vbpc 0 cparasitic c=40f
vtsrc vts 0 1.0
xrt vts vt 0 rppd w=1u l=10u
xcvt vt 0 cap_cmim w=35u l=35u
vok okr 0 {vdda}
rok okr vddok 10k

* enable through a logic buffer
ven enr 0 pwl(0 0 20n 0 21n {vdd})
xenbuf en enr vdd 0 sg13g2_buf_1

* one core with its one-shot and phase latch
.subckt bench_lock vdda vdd vss vbp vbpc vt en vddok ref out_a out_b phase shift=0
xsu su vbp vdda vdda sg13_hv_pmos w=4u l=4u m=5
xsc ir vbpc su vdda sg13_hv_pmos w=4u l=1u m=5
ia vdda sa {0.85*5*unit - shift}
ib vdda sb {0.85*5*unit + shift}
xca ia vbpc sa vdda sg13_hv_pmos w=4u l=1u
xcb ib vbpc sb vdda sg13_hv_pmos w=4u l=1u
xcore vdda vdd vss vbp vbpc vt en ir ia ib inja injb cua cub vss vss ref out_a out_b nyarc_core
xos vdda vdd vss vbp vbpc vt en vddok ref cua cub inja injb nyarc_oneshot
xphase vdd vss en out_a out_b phase nyarc_phase
xload ref_load ref vdd vss sg13g2_inv_1
.ends bench_lock

* -40, 0 and +40 mV: I_A falls and I_B rises with the input
xneg vdda vdd 0 vbp vbpc vt en vddok ref_n a_n b_n ph_n bench_lock shift={-detune}
xzero vdda vdd 0 vbp vbpc vt en vddok ref_z a_z b_z ph_z bench_lock shift=0
xpos vdda vdd 0 vbp vbpc vt en vddok ref_p a_p b_p ph_p bench_lock shift={detune}

.control
save v(half) v(ref_n) v(a_n) v(b_n) v(ref_z) v(a_z) v(b_z) v(ref_p) v(a_p) v(b_p)
tran 0.1n 8u 0 2n
let locked = 1
foreach case n z p
  * REF's rises 5 and 15 bound the last 10 periods; the lags are taken in the last one
  meas tran first when v(ref_$case)=v(half) rise=5
  meas tran last when v(ref_$case)=v(half) rise=15
  meas tran refup when v(ref_$case)=v(half) rise=14
  meas tran refdown when v(ref_$case)=v(half) fall=14
  meas tran aup when v(a_$case)=v(half) rise=1 td=$&refup
  meas tran bup when v(b_$case)=v(half) rise=1 td=$&refdown
  let lag_a_{$case} = (aup - refup) * 1e9
  let lag_b_{$case} = (bup - refdown) * 1e9
  let period_{$case} = (last - first) / 10
  * count rises of A and B in the window
  meas tran alast when v(a_$case)=v(half) rise=10 td=$&first
  meas tran blast when v(b_$case)=v(half) rise=10 td=$&first
  meas tran aover when v(a_$case)=v(half) rise=11 td=$&first
  meas tran bover when v(b_$case)=v(half) rise=11 td=$&first
  if alast > last
    let locked = 0
  end
  if blast > last
    let locked = 0
  end
  if aover < last
    let locked = 0
  end
  if bover < last
    let locked = 0
  end
end
let lag_a_m40_ns = lag_a_n
let lag_b_m40_ns = lag_b_n
let lag_a_0_ns = lag_a_z
let lag_b_0_ns = lag_b_z
let lag_a_p40_ns = lag_a_p
let lag_b_p40_ns = lag_b_p
let code_span = 8192 * ((lag_b_p - lag_a_p) - (lag_b_n - lag_a_n)) * 1e-9 / period_z
echo "lag_a_m40_ns = $&lag_a_m40_ns"
echo "lag_b_m40_ns = $&lag_b_m40_ns"
echo "lag_a_0_ns = $&lag_a_0_ns"
echo "lag_b_0_ns = $&lag_b_0_ns"
echo "lag_a_p40_ns = $&lag_a_p40_ns"
echo "lag_b_p40_ns = $&lag_b_p40_ns"
echo "locked = $&locked"
echo "code_span = $&code_span"
.endc
.end
