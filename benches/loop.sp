Bias op-amp loop gain
* The loop is opened between lo and vbp by Middlebrook's double injection
* (series voltage, then shunt current), so lo keeps the real vbp load.

.include benches/bridge.inc

* supplies and inputs
vdda vdda 0 {vdda}
vdd vdd 0 {vdd}
xbr inp inn 0 bench_bridge vcm={vcm} vin=0
xref vref 0 bench_vref

* bias under test, opened at lo
xbias vdda vdd 0 vref lo vbp vbpc vt vddok nyarc_bias
vprobe lo x dc 0 ac 1
iprobe 0 x dc 0 ac 0
vx x vbp dc 0

* transconductor and trim on the same lines, outputs held at 0.5 V by sources
* standing in for the oscillators' steering switches
rtrim trim 0 1k
xgm vdda 0 inp inn vbp vbpc vddok la la lb lb lr lr ia ib ir tsa tsb nyarc_gm
xtrim vdda vdd 0 vbp vbpc trim trim trim trim trim trim trim tsa tsb nyarc_trim
vha ia 0 0.5
vhb ib 0 0.5
vhr ir 0 0.5

* unit fingers standing in for the oscillators, one-shot and comparator tails
.subckt unit_load vdda vbp vbpc out
xu u vbp vdda vdda sg13_hv_pmos w=4u l=4u
xc out vbpc u vdda sg13_hv_pmos w=4u l=1u
.ends unit_load
xl0 vdda vbp vbpc lout unit_load m=80
vlout lout 0 1.0

.control
* run 1, series voltage
ac dec 20 10 1g
let v1 = v(x)

* run 2, shunt current
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
let i2 = i(vx)

* combine the two injections
let tv = -(ac1.v1 + 1)/ac1.v1
let ti = (1 - i2)/i2
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac unity_gain_hz when tdb=0
meas ac phase_at_unity find tph at=unity_gain_hz
let phase_margin_deg = 180 + phase_at_unity
let dc_gain_db = tdb[0]
print phase_margin_deg dc_gain_db
.endc
.end
