Transconductor local loops
* Three copies of the bias, transconductor and trim, each with one local loop
* opened by Middlebrook's double injection and the other two joined.
* The charge outputs are held at 0.5 V by sources, standing in for the
* oscillators' steering switches.

.include benches/bridge.inc

* supplies and inputs
vdda vdda 0 {vdda}
vdd vdd 0 {vdd}
xbr inp inn 0 bench_bridge vcm={vcm} vin=0
xref vref 0 bench_vref
rtrim trim 0 1k

* one copy, every loop brought out
.subckt gm_copy vdda vdd vref inp inn trim ao ai bo bi ro ri
xbias vdda vdd 0 vref vbp vbp vbpc vt vddok nyarc_bias
xgm vdda 0 inp inn vbp vbpc vddok ao ai bo bi ro ri ia ib ir tsa tsb nyarc_gm
xtrim vdda vdd 0 vbp vbpc trim trim trim trim trim trim trim tsa tsb nyarc_trim
vha ia 0 0.5
vhb ib 0 0.5
vhr ir 0 0.5
.ends gm_copy

* copy A, B and R, each opened at its own loop
xca vdda vdd vref inp inn trim a_o a_i b1 b1 r1 r1 gm_copy
xcb vdda vdd vref inp inn trim a2 a2 b_o b_i r2 r2 gm_copy
xcr vdda vdd vref inp inn trim a3 a3 b3 b3 r_o r_i gm_copy
vpa a_o xa dc 0 ac 1
ipa 0 xa dc 0 ac 0
vxa xa a_i dc 0
vpb b_o xb dc 0 ac 1
ipb 0 xb dc 0 ac 0
vxb xb b_i dc 0
vpr r_o xr dc 0 ac 1
ipr 0 xr dc 0 ac 0
vxr xr r_i dc 0

.control
* run 1, series voltages
ac dec 20 10 1g
let va = v(xa)
let vb = v(xb)
let vr = v(xr)

* run 2, shunt currents
alter vpa acmag=0
alter vpb acmag=0
alter vpr acmag=0
alter ipa acmag=1
alter ipb acmag=1
alter ipr acmag=1
ac dec 20 10 1g

* combine the injections for each loop
let ta = ((-(ac1.va + 1)/ac1.va)*((1 - i(vxa))/i(vxa)) - 1)/(-(ac1.va + 1)/ac1.va + (1 - i(vxa))/i(vxa) + 2)
let tb = ((-(ac1.vb + 1)/ac1.vb)*((1 - i(vxb))/i(vxb)) - 1)/(-(ac1.vb + 1)/ac1.vb + (1 - i(vxb))/i(vxb) + 2)
let tr = ((-(ac1.vr + 1)/ac1.vr)*((1 - i(vxr))/i(vxr)) - 1)/(-(ac1.vr + 1)/ac1.vr + (1 - i(vxr))/i(vxr) + 2)
let mag_a = db(ta)
let mag_b = db(tb)
let mag_r = db(tr)
let pa = 180/pi*cph(ta)
let pb = 180/pi*cph(tb)
let pr = 180/pi*cph(tr)
meas ac ugf_a when mag_a=0
meas ac ugf_b when mag_b=0
meas ac ugf_r when mag_r=0
meas ac ph_a find pa at=ugf_a
meas ac ph_b find pb at=ugf_b
meas ac ph_r find pr at=ugf_r

* report the worst loop
let pm_a = 180 + ph_a
let pm_b = 180 + ph_b
let pm_r = 180 + ph_r
let phase_margin_deg = min(min(pm_a, pm_b), pm_r)
let gain_a = mag_a[0]
let gain_b = mag_b[0]
let gain_r = mag_r[0]
let loop_gain_db = min(min(gain_a, gain_b), gain_r)
print pm_a pm_b pm_r gain_a gain_b gain_r
print phase_margin_deg loop_gain_db
.endc
.end
