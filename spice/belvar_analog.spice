* belvar analog top: signal path, agc, calibration front end and the logic's drivers on vddd
* the sar_* pins meet the calibration logic; benches that set the codes themselves drive them directly
.subckt belvar_analog vdd vss vddd inp inn outp outn vset vcm en range1 range0
+ sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0
+ sar_dcode5 sar_dcode4 sar_dcode3 sar_dcode2 sar_dcode1 sar_dcode0
+ sar_short sar_hold sar_cmp_en sar_cmp_sig sar_cmp_det sar_ota_rst sar_cmp_clk sar_cmp
xbias vdd vss en ictl pbias iota idac bias_gen
xcore vdd vss inp inn outp outn vctl ictl idac range0 range1
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vcm vga_core

* agc loop: the signal squarer against the replica of the set point
xrep vdd vss vset hold pbias cl cq vrp vrn replica
xsq vdd vss outp outn qp qn cl cq pbias squarer
xdl vdd vss qp qn vdp vdn pbias hold holdb d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 det_load
xota vdd vss vdp vdn vrp vrn ota vctl iota hold holdb error_ota

* calibration front end
xsw vss inp inn vctl ota outp outn cmp_p cmp_n short hold cmp_en cmp_enb cmp_sig cmp_det ota_rst cal_switch
xcmp vdd vss cmp_clk cmp_p cmp_n cmp_q strongarm

* logic drivers on vddd; each code bit's complement drives its true level
xdb5 b5 bb5 vddd vss sg13g2_inv_1
xdb4 b4 bb4 vddd vss sg13g2_inv_1
xdb3 b3 bb3 vddd vss sg13g2_inv_1
xdb2 b2 bb2 vddd vss sg13g2_inv_1
xdb1 b1 bb1 vddd vss sg13g2_inv_1
xdb0 b0 bb0 vddd vss sg13g2_inv_1
xdi5 bb5 sar_code5 vddd vss sg13g2_inv_1
xdi4 bb4 sar_code4 vddd vss sg13g2_inv_1
xdi3 bb3 sar_code3 vddd vss sg13g2_inv_1
xdi2 bb2 sar_code2 vddd vss sg13g2_inv_1
xdi1 bb1 sar_code1 vddd vss sg13g2_inv_1
xdi0 bb0 sar_code0 vddd vss sg13g2_inv_1
xdd5 d5 db5 vddd vss sg13g2_inv_1
xdd4 d4 db4 vddd vss sg13g2_inv_1
xdd3 d3 db3 vddd vss sg13g2_inv_1
xdd2 d2 db2 vddd vss sg13g2_inv_1
xdd1 d1 db1 vddd vss sg13g2_inv_1
xdd0 d0 db0 vddd vss sg13g2_inv_1
xde5 db5 sar_dcode5 vddd vss sg13g2_inv_1
xde4 db4 sar_dcode4 vddd vss sg13g2_inv_1
xde3 db3 sar_dcode3 vddd vss sg13g2_inv_1
xde2 db2 sar_dcode2 vddd vss sg13g2_inv_1
xde1 db1 sar_dcode1 vddd vss sg13g2_inv_1
xde0 db0 sar_dcode0 vddd vss sg13g2_inv_1
xdsh short sar_short vddd vss sg13g2_buf_1
xdho hold sar_hold vddd vss sg13g2_buf_1
xdhb holdb sar_hold vddd vss sg13g2_inv_1
xden cmp_en sar_cmp_en vddd vss sg13g2_buf_1
xdeb cmp_enb sar_cmp_en vddd vss sg13g2_inv_1
xdsg cmp_sig sar_cmp_sig vddd vss sg13g2_buf_1
xddt cmp_det sar_cmp_det vddd vss sg13g2_buf_1
xdrs ota_rst sar_ota_rst vddd vss sg13g2_buf_1
xdck cmp_clk sar_cmp_clk vddd vss sg13g2_buf_2
xdq sar_cmp cmp_q vddd vss sg13g2_buf_1
.ends belvar_analog
