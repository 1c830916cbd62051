* belvar: the analog top with its calibration logic, run through d_cosim
.subckt belvar vdd vss vddd inp inn outp outn vcm vset en clk range1 range0 done overrange
xana vdd vss vddd inp inn outp outn vset vcm en range1 range0
+ code5 code4 code3 code2 code1 code0 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ short hold cmp_en cmp_sig cmp_det ota_rst cmp_clk cmp belvar_analog

xbdn done done_int vddd vss sg13g2_buf_1
xbov overrange overrange_int vddd vss sg13g2_buf_1

* logic, with explicit bridge and gate delays
abridge_in [clk en cmp] [clk_d en_d cmp_d] belvar_to_logic
.model belvar_to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
asar [clk_d en_d cmp_d] [ovr_d done_d cmpclk_d otarst_d cmpdet_d cmpsig_d cmpen_d hold_d short_d
+ d5_d d4_d d3_d d2_d d1_d d0_d c5_d c4_d c3_d c2_d c1_d c0_d] belvar_sar_cal
.model belvar_sar_cal d_cosim simulation="$ROOT/build/cosim/sar_cal_cosim.so" delay=100p
abridge_out [ovr_d done_d cmpclk_d otarst_d cmpdet_d cmpsig_d cmpen_d hold_d short_d
+ d5_d d4_d d3_d d2_d d1_d d0_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [overrange_int done_int cmp_clk ota_rst cmp_det cmp_sig cmp_en hold short
+ dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 code5 code4 code3 code2 code1 code0] belvar_to_analog
.model belvar_to_analog dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.ends belvar
