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

* C1's reset switch held on from vdd, against I_R + I_P
; An oscillator's reset switch and the PMOS of its hold gate, sinking REF's 4 uA and a 7.2 uA pulse,
; show how low vdd can fall before the lv side lets C1 rise. vddok must be low well above that.
; The current comes through a resistor, so that hc1 stays finite while vdd is off in the transient,
; and is 11.2 uA where hc1 crosses 0.1 V.
vhold hs 0 3.3
rhold hs hc1 285.7k
xhold hc1 hg 0 0 sg13_lv_nmos w=1u l=0.5u
xholdp hg 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xholdn hg 0 0 0 sg13_lv_nmos w=0.5u l=0.13u

.control
save v(vdda) v(vdd) v(vddok) v(hc1)
tran 10n 120u 0 20n

* crossings of vddok through half of vdda
meas tran vdda_full find v(vdda) at=59u
let half = vdda_full / 2
meas tran vdda_trip find v(vdda) when v(vddok)=$&half rise=1
meas tran vdd_fall_trip find v(vdd) when v(vddok)=$&half fall=1
meas tran vdd_rise_trip find v(vdd) when v(vddok)=$&half rise=2

* vdd at which the held C1 reaches 0.1 V
dc vvdd 1.4 0.2 -0.005
meas dc lv_hold_vdd find v(vdd) when v(hc1)=0.1 rise=1
.endc
.end
