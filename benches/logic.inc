* nyarc_ctrl in d_cosim

.subckt nyarc_logic vdd vss rst_n start ref phase out_a out_b en dth0 dth1 valid busy error code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* load each analog output with a kit buffer, which feeds the bridge
xin_ref in_ref ref vdd vss sg13g2_buf_1
xin_phase in_phase phase vdd vss sg13g2_buf_1
xin_out_a in_out_a out_a vdd vss sg13g2_buf_1
xin_out_b in_out_b out_b vdd vss sg13g2_buf_1

* sample at vdd/2
aadc [rst_n start in_ref in_phase in_out_a in_out_b] [d_rst_n d_start d_ref d_phase d_out_a d_out_b] logic_adc
.model logic_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* node order follows the vector bits, MSB first
acontrol [d_rst_n d_start d_ref d_phase d_out_a d_out_b] [d_en d_dth1 d_dth0 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_busy d_error] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/cosim/nyarc_cosim.so" delay=10p

* en and dither drive the analog blocks through kit buffers; the other outputs leave the macro
adac [d_en d_dth1 d_dth0 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_busy d_error] [o_en o_dth1 o_dth0 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid busy error] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
xout_en en o_en vdd vss sg13g2_buf_2
xout_dth1 dth1 o_dth1 vdd vss sg13g2_buf_2
xout_dth0 dth0 o_dth0 vdd vss sg13g2_buf_2

.ends nyarc_logic
