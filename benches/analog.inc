* Analog top on its bench

* rails
vvdda vdda 0 {vdda}
vvdd vdd 0 {vdd}

* bridge, reference and trim pins
xbr inp inn 0 bench_bridge vcm={vcm} vin={vin}
xref vref 0 bench_vref
xpins trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 bench_trim sign={tsign} steps={tsteps} later={tlater} tswitch={tswitch}

* the macro's analog part
xdut vdda vdd 0 inp inn vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 en dth0 dth1 ref out_a out_b
+ nyarc_analog
