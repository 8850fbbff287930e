Trim DAC step and full scale
* The trim sinks into the transconductor's output cascode sources. Its current
* is read by 0 V sources between the trim's outputs and tsa, tsb. The trim
* pins are static levels through 1 kOhm, and the charge outputs are held at
* 0.5 V by sources standing in for the oscillators.

.include benches/bridge.inc
.param t6=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0

* supplies and inputs
vdda vdda 0 {vdda}
vdd vdd 0 {vdd}
xbr inp inn 0 bench_bridge vcm={vcm} vin=0
xref vref 0 bench_vref

* trim pins
vp6 p6 0 {t6*vdd}
vp5 p5 0 {t5*vdd}
vp4 p4 0 {t4*vdd}
vp3 p3 0 {t3*vdd}
vp2 p2 0 {t2*vdd}
vp1 p1 0 {t1*vdd}
vp0 p0 0 {t0*vdd}
rp6 p6 trim6 1k
rp5 p5 trim5 1k
rp4 p4 trim4 1k
rp3 p3 trim3 1k
rp2 p2 trim2 1k
rp1 p1 trim1 1k
rp0 p0 trim0 1k

* bias, transconductor and trim
xbias vdda vdd 0 vref vbp vbp vbpc vt vddok nyarc_bias
xgm vdda 0 inp inn vbp vbpc vddok la la lb lb lr lr ia ib ir tsa tsb nyarc_gm
xtrim vdda vdd 0 vbp vbpc trim6 trim5 trim4 trim3 trim2 trim1 trim0 ta tb nyarc_trim
vsa ta tsa 0
vsb tb tsb 0
vha ia 0 0.5
vhb ib 0 0.5
vhr ir 0 0.5

.control
* zero code
op
let ia0 = i(vha)

* 16 steps into A
alterparam t4=1
reset
op
let a16 = -i(vsa)
let b16 = -i(vsb)
let da16 = op1.ia0 - i(vha)

* full scale into A
alterparam t5=1
alterparam t3=1
alterparam t2=1
alterparam t1=1
alterparam t0=1
reset
op
let afs = -i(vsa)

* full scale into B, then 16 steps into B
alterparam t6=1
reset
op
let bfs = -i(vsb)
let afsb = -i(vsa)
alterparam t5=0
alterparam t3=0
alterparam t2=0
alterparam t1=0
alterparam t0=0
reset
op
let b16b = -i(vsb)
let a16b = -i(vsa)

* figures
let step_na = op2.a16/16*1e9
let full_scale_na = op3.afs*1e9
let full_scale_steps = op3.afs/op2.a16*16
let step_b_na = b16b/16*1e9
let full_scale_b_na = op4.bfs*1e9
let sign_ok = (op2.a16 gt 100*abs(op2.b16)) * (b16b gt 100*abs(a16b)) * (op4.bfs gt 100*abs(op4.afsb))
let step_from_ia_na = op2.da16/16*1e9
print step_na full_scale_na full_scale_steps sign_ok step_b_na full_scale_b_na step_from_ia_na
.endc
.end
