* belvar analog top: signal path, agc, calibration front end and the logic's drivers on vddd
* the sar_* pins meet the calibration logic; benches that set the code themselves drive them directly
.subckt belvar_analog vdd vss vddd inp inn outp outn vset vcm en range1 range0
+ sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0
+ sar_short sar_hold sar_cmp_en sar_cmp_clk sar_cmp
xbias vdd vss en ictl idet iota idac bias_gen
xcore vdd vss inp inn outp outn vctl ictl idac range0 range1
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vcm vga_core

* agc loop
xdet vdd vss outp outn vdp vdn idet detector
xota vdd vss vdp vdn vset vctl iota error_ota

* calibration front end
xsw vss inp inn vctl outp outn cmp_p cmp_n short hold cmp_en cmp_enb cal_switch
xcmp vdd vss cmp_clk cmp_p cmp_n cmp_q strongarm

* logic drivers on vddd
xdb5 b5 sar_code5 vddd vss sg13g2_buf_1
xdb4 b4 sar_code4 vddd vss sg13g2_buf_1
xdb3 b3 sar_code3 vddd vss sg13g2_buf_1
xdb2 b2 sar_code2 vddd vss sg13g2_buf_1
xdb1 b1 sar_code1 vddd vss sg13g2_buf_1
xdb0 b0 sar_code0 vddd vss sg13g2_buf_1
xdi5 bb5 sar_code5 vddd vss sg13g2_inv_1
xdi4 bb4 sar_code4 vddd vss sg13g2_inv_1
xdi3 bb3 sar_code3 vddd vss sg13g2_inv_1
xdi2 bb2 sar_code2 vddd vss sg13g2_inv_1
xdi1 bb1 sar_code1 vddd vss sg13g2_inv_1
xdi0 bb0 sar_code0 vddd vss sg13g2_inv_1
xdsh short sar_short vddd vss sg13g2_buf_1
xdho hold sar_hold vddd vss sg13g2_buf_1
xden cmp_en sar_cmp_en vddd vss sg13g2_buf_1
xdeb cmp_enb sar_cmp_en vddd vss sg13g2_inv_1
xdck cmp_clk sar_cmp_clk vddd vss sg13g2_buf_2
xdq sar_cmp cmp_q vddd vss sg13g2_buf_1
.ends belvar_analog
