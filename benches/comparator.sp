NYARC comparator delay against ramp slope

.include $ROOT/benches/bridge.inc

* supplies, bridge and reference
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}
xbridge inp inn 0 bench_bridge vcm={vcm} vin=0
xvref vref 0 bench_vref

* half-rail reference for the output edge
rhalf0 vdd half 1meg
rhalf1 half 0 1meg

* bias with its op-amp loop closed
xbias vdda vdd 0 vref vbp vbp vbpc vt vddok nyarc_bias
xwbp vbp 0 cparasitic c=40f
xwbpc vbpc 0 cparasitic c=40f
xwvt vt 0 cparasitic c=40f

* enable as the logic drives it
xen en vdd 0 bench_en ton=20n

* timing capacitors, 3 units each
.subckt bench_caps c1 c2 vss
xc1_1 c1 vss cap_cmim w=14.23u l=14.23u
xc1_2 c1 vss cap_cmim w=14.23u l=14.23u
xc1_3 c1 vss cap_cmim w=14.23u l=14.23u
xc2_1 c2 vss cap_cmim w=14.23u l=14.23u
xc2_2 c2 vss cap_cmim w=14.23u l=14.23u
xc2_3 c2 vss cap_cmim w=14.23u l=14.23u
.ends bench_caps

* charge sources of 3, 5, 9 and 14 units
xsu2 su2 vbp vdda vdda sg13_hv_pmos w=4u l=4u m=3
xsc2 ich2 vbpc su2 vdda sg13_hv_pmos w=4u l=1u m=3
xsu4 su4 vbp vdda vdda sg13_hv_pmos w=4u l=4u m=5
xsc4 ich4 vbpc su4 vdda sg13_hv_pmos w=4u l=1u m=5
xsu7 su7 vbp vdda vdda sg13_hv_pmos w=4u l=4u m=9
xsc7 ich7 vbpc su7 vdda sg13_hv_pmos w=4u l=1u m=9
xsu11 su11 vbp vdda vdda sg13_hv_pmos w=4u l=4u m=14
xsc11 ich11 vbpc su11 vdda sg13_hv_pmos w=4u l=1u m=14

* oscillators
xo2 vdda vdd 0 vbp vbpc vt en ich2 c1_2 c2_2 out2 nyarc_osc
xo4 vdda vdd 0 vbp vbpc vt en ich4 c1_4 c2_4 out4 nyarc_osc
xo7 vdda vdd 0 vbp vbpc vt en ich7 c1_7 c2_7 out7 nyarc_osc
xo11 vdda vdd 0 vbp vbpc vt en ich11 c1_11 c2_11 out11 nyarc_osc
xk2 c1_2 c2_2 0 bench_caps
xk4 c1_4 c2_4 0 bench_caps
xk7 c1_7 c2_7 0 bench_caps
xk11 c1_11 c2_11 0 bench_caps

* next-stage loads
xl2 l2 out2 vdd 0 sg13g2_inv_1
xl4 l4 out4 vdd 0 sg13g2_inv_1
xl7 l7 out7 vdd 0 sg13g2_inv_1
xl11 l11 out11 vdd 0 sg13g2_inv_1

.control
save v(vt) v(half) v(c1_2) v(c1_4) v(c1_7) v(c1_11) v(out2) v(out4) v(out7) v(out11)
tran 0.1n 0.65u 0 1n
meas tran cross2 when v(c1_2)=v(vt) rise=1
meas tran edge2 when v(out2)=v(half) rise=1
meas tran cross4 when v(c1_4)=v(vt) rise=1
meas tran edge4 when v(out4)=v(half) rise=1
meas tran cross7 when v(c1_7)=v(vt) rise=1
meas tran edge7 when v(out7)=v(half) rise=1
meas tran cross11 when v(c1_11)=v(vt) rise=1
meas tran edge11 when v(out11)=v(half) rise=1
let td_2_ns = (edge2 - cross2) * 1e9
let td_4_ns = (edge4 - cross4) * 1e9
let td_7_ns = (edge7 - cross7) * 1e9
let td_11_ns = (edge11 - cross11) * 1e9
compose delays values $&td_2_ns $&td_4_ns $&td_7_ns $&td_11_ns
let td_span_ns = vecmax(delays) - vecmin(delays)
echo "td_2_ns = $&td_2_ns"
echo "td_4_ns = $&td_4_ns"
echo "td_7_ns = $&td_7_ns"
echo "td_11_ns = $&td_11_ns"
echo "td_span_ns = $&td_span_ns"
.endc
.end
