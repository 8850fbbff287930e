Transconductor DC transfer
* The charge outputs are held at 0.5 V by sources, standing in for the
* oscillators' steering switches, and the sources read the currents.

.include benches/bridge.inc
.param vin=0

* supplies and inputs
vdda vdda 0 {vdda}
vdd vdd 0 {vdd}
xbr inp inn 0 bench_bridge vcm={vcm} vin={vin}
xref vref 0 bench_vref
rtrim trim 0 1k

* bias, transconductor and trim at zero
xbias vdda vdd 0 vref vbp vbp vbpc vt vddok nyarc_bias
xgm vdda 0 inp inn vbp vbpc vddok la la lb lb lr lr ia ib ir tsa tsb nyarc_gm
xtrim vdda vdd 0 vbp vbpc trim trim trim trim trim trim trim tsa tsb nyarc_trim
vha ia 0 0.5
vhb ib 0 0.5
vhr ir 0 0.5

* copy of the R_B source, read to find R_B
.subckt unit_copy vdda vbp vbpc out
xu u vbp vdda vdda sg13_hv_pmos w=4u l=4u
xc out vbpc u vdda sg13_hv_pmos w=4u l=1u
.ends unit_copy
xq0 vdda vbp vbpc q unit_copy
xq1 vdda vbp vbpc q unit_copy
xq2 vdda vbp vbpc q unit_copy
xq3 vdda vbp vbpc q unit_copy
xq4 vdda vbp vbpc q unit_copy
vq q 0 0.5

.control
* zero input
op
let ia0 = i(vha)
let ib0 = i(vhb)
let ir0 = i(vhr)
let rb = v(xbias.vr)/i(vq)

* +40 mV and -40 mV
alterparam vin=0.04
reset
op
let iap = i(vha)
let ibp = i(vhb)
alterparam vin=-0.04
reset
op
let ian = i(vha)
let ibn = i(vhb)

* output resistance of A between 0.2 V and 1.0 V
alterparam vin=0
alter vha dc=0.2
reset
op
let ilow = i(vha)
alter vha dc=1.0
op
let ihigh = i(vha)

* figures
let r_out_mohm = 0.8/abs(op4.ilow - ihigh)/1e6
let ga = (op2.iap - op3.ian)/0.08
let gb = (op3.ibn - op2.ibp)/0.08
let g_us = ga*1e6
let g_rb = ga*op1.rb
let k0 = op1.ia0/op1.ir0
let ir_ua = op1.ir0*1e6
let ia_ua = op1.ia0*1e6
let ib_ua = op1.ib0*1e6
let g_mismatch_pct = 200*abs(ga - gb)/(ga + gb)
print g_us g_rb k0 ir_ua ia_ua ib_ua g_mismatch_pct r_out_mohm
.endc
.end
