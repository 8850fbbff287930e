Transconductor charge currents beyond full scale

.include $ROOT/benches/bridge.inc
.param vin=0

* supplies and inputs
vdda vdda 0 {vdda}
vdd vdd 0 {vdd}
xbr inp inn 0 bench_bridge vcm={vcm} vin={vin}
xref vref 0 bench_vref
rtrim trim 0 1k

* bias, transconductor and trim at zero, outputs held at 0.5 V
xbias vdda vdd 0 vref vbp vbp vbpc vt vddok nyarc_bias
xgm vdda 0 inp inn vbp vbpc vddok la la lb lb lr lr ia ib ir tsa tsb nyarc_gm
xtrim vdda vdd 0 vbp vbpc trim trim trim trim trim trim trim tsa tsb nyarc_trim
vha ia 0 0.5
vhb ib 0 0.5
vhr ir 0 0.5

.control
* step the input and print A's and B's current over REF's
foreach mv -100 -90 -80 -75 -70 -67.5 -65 -62.5 -60 -57.5 -55 -50 -40 -20 0 20 40 50 55 57.5 60 62.5 65 67.5 70 75 80 90 100
  let volts = $mv / 1000
  alterparam vin = $&volts
  reset
  op
  let ra = i(vha) / i(vhr)
  let rb = i(vhb) / i(vhr)
  let iref = i(vhr) * 1e6
  echo sweep vin $mv mV ratio_a $&ra ratio_b $&rb ir_ua $&iref
end
.endc
.end
