* NYARC analog top

.subckt nyarc_analog vdda vdd vss inp inn vref trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ en dth0 dth1 ref out_a out_b

* bias, with its op-amp loop closed here
xbias vdda vdd vss vref vbp vbp vbpc vt vddok nyarc_bias

* transconductor, local loops closed here
xgm vdda vss inp inn vbp vbpc vddok la la lb lb lr lr ia ib ir tsa tsb nyarc_gm

* trim current into A's or B's output cascode
xtrim vdda vdd vss vbp vbpc trim6 trim5 trim4 trim3 trim2 trim1 trim0 tsa tsb nyarc_trim

* injection
xos vdda vdd vss vbp vbpc vt en vddok ref cua cub inja injb nyarc_oneshot

* oscillators and capacitor array
xcore vdda vdd vss vbp vbpc vt en ir ia ib inja injb cua cub dth0 dth1 ref out_a out_b nyarc_core

* wire loads of the bias lines across the macro
xwbp vbp vss cparasitic c=40f
xwbpc vbpc vss cparasitic c=40f
xwvt vt vss cparasitic c=40f
.ends nyarc_analog
