vddok trip points of the bias alone
* vdda rises slowly with vdd present, then vdd falls and rises with vdda present

.include bridge.inc

vvdda vdda 0 pwl(0 0 40u {vdda})
vvdd vdd 0 pwl(0 {vdd} 60u {vdd} 90u 0 120u {vdd})
xref vref 0 bench_vref
xbias vdda vdd 0 vref lo lo vbpc vt vddok nyarc_bias

* one unit finger on the lines
xu u lo vdda vdda sg13_hv_pmos w=4u l=4u
xc out vbpc u vdda sg13_hv_pmos w=4u l=1u
vout out 0 1.0

.control
save v(vdda) v(vdd) v(vddok)
tran 10n 120u 0 20n

* crossings of vddok through half of vdda
meas tran vdda_full find v(vdda) at=59u
let half = vdda_full / 2
meas tran vdda_trip find v(vdda) when v(vddok)=$&half rise=1
meas tran vdd_fall_trip find v(vdd) when v(vddok)=$&half fall=1
meas tran vdd_rise_trip find v(vdd) when v(vddok)=$&half rise=2
.endc
.end
