* nyarc_ctrl in d_cosim

.subckt nyarc_logic vdd vss rst_n start ref phase out_a out_b en dth0 dth1 valid busy error code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* load each input with a kit buffer, which feeds the bridge
xin_rst_n in_rst_n rst_n vdd vss sg13g2_buf_1
xin_start in_start start vdd vss sg13g2_buf_1
xin_ref in_ref ref vdd vss sg13g2_buf_1
xin_phase in_phase phase vdd vss sg13g2_buf_1
xin_out_a in_out_a out_a vdd vss sg13g2_buf_1
xin_out_b in_out_b out_b vdd vss sg13g2_buf_1

* sample at vdd/2
aadc [in_rst_n in_start in_ref in_phase in_out_a in_out_b] [d_rst_n d_start d_ref d_phase d_out_a d_out_b] logic_adc
.model logic_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* node order follows the vector bits, MSB first
acontrol [d_rst_n d_start d_ref d_phase d_out_a d_out_b] [d_en d_dth1 d_dth0 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_busy d_error] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/cosim/nyarc_cosim.so" delay=10p

* drive each output through a kit buffer on vdd
adac [d_en d_dth1 d_dth0 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_busy d_error] [o_en o_dth1 o_dth0 o_code12 o_code11 o_code10 o_code9 o_code8 o_code7 o_code6 o_code5 o_code4 o_code3 o_code2 o_code1 o_code0 o_valid o_busy o_error] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
xout_en en o_en vdd vss sg13g2_buf_2
xout_dth1 dth1 o_dth1 vdd vss sg13g2_buf_2
xout_dth0 dth0 o_dth0 vdd vss sg13g2_buf_2
xout_code12 code12 o_code12 vdd vss sg13g2_buf_2
xout_code11 code11 o_code11 vdd vss sg13g2_buf_2
xout_code10 code10 o_code10 vdd vss sg13g2_buf_2
xout_code9 code9 o_code9 vdd vss sg13g2_buf_2
xout_code8 code8 o_code8 vdd vss sg13g2_buf_2
xout_code7 code7 o_code7 vdd vss sg13g2_buf_2
xout_code6 code6 o_code6 vdd vss sg13g2_buf_2
xout_code5 code5 o_code5 vdd vss sg13g2_buf_2
xout_code4 code4 o_code4 vdd vss sg13g2_buf_2
xout_code3 code3 o_code3 vdd vss sg13g2_buf_2
xout_code2 code2 o_code2 vdd vss sg13g2_buf_2
xout_code1 code1 o_code1 vdd vss sg13g2_buf_2
xout_code0 code0 o_code0 vdd vss sg13g2_buf_2
xout_valid valid o_valid vdd vss sg13g2_buf_2
xout_busy busy o_busy vdd vss sg13g2_buf_2
xout_error error o_error vdd vss sg13g2_buf_2

.ends nyarc_logic
