* nyarc_ctrl in d_cosim

.subckt nyarc_logic vdd vss rst_n start ref out_a out_b en dth0 dth1 valid busy error code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* load each analog output with one logic input pin
; The bridges connect to the macro's pins directly. Kit buffers here and on en and dither cost
; about a tenth of a conversion's CPU (28 MOS, and one more edge after each change of A or B), and
; with them the operating point at slow_cold needed source stepping or the transient fallback.
xwref ref vss cparasitic c=2f
xwout_a out_a vss cparasitic c=2f
xwout_b out_b vss cparasitic c=2f

* sample at vdd/2
aadc [rst_n start ref out_a out_b] [d_rst_n d_start d_ref d_out_a d_out_b] logic_adc
.model logic_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* node order follows the vector bits, MSB first
acontrol [d_rst_n d_start d_ref d_out_a d_out_b] [d_en d_dth1 d_dth0 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_busy d_error] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/cosim/nyarc_cosim.so" delay=10p

* en and dither drive the analog blocks through 1 kohm; the other outputs leave the macro
adac [d_en d_dth1 d_dth0 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_busy d_error] [o_en o_dth1 o_dth0 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid busy error] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
rout_en o_en en 1k
rout_dth1 o_dth1 dth1 1k
rout_dth0 o_dth0 dth0 1k
xwen en vss cparasitic c=2f
xwdth1 dth1 vss cparasitic c=2f
xwdth0 dth0 vss cparasitic c=2f

.ends nyarc_logic
