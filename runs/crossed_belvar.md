# Whole circuit and block benches at crossed corners

Written by `make crossed-belvar` with `signoff sim runs/belvar_crossed.toml ac shunt noise startup loop psrr offset comparator trim system --corner ss_cold_fastrc,ss_hot_fastrc,ff_cold_slowrc,ff_hot_slowrc,sf_cold,fs_hot,ff_hot_low,ff_hot_high,ss_cold_high,tt_hot_low --samples 0`, which exited with status 1.
The block is what that command printed; the table and runs/crossed_belvar.csv are its spec/table.md and spec/values.csv.

```
ac ss_cold_fastrc: vcm_v=0.34249, g100=19.45..19.531, gpass=19.77..19.864, bw=8.5749e+08..8.7821e+08, gain_db=19.45, bw_mhz=857.49
ac ss_hot_fastrc: vcm_v=0.40495, g100=19.336..19.419, gpass=19.647..19.737, bw=6.3926e+08..6.5561e+08, gain_db=19.336, bw_mhz=639.26
ac ff_cold_slowrc: vcm_v=0.33668, g100=20.358..20.362, gpass=20.605..20.609, bw=7.0751e+08..7.1686e+08, gain_db=20.358, bw_mhz=707.51
ac ff_hot_slowrc: vcm_v=0.40683, g100=20.364..20.42, gpass=20.53..20.588, bw=5.3327e+08..5.4156e+08, gain_db=20.364, bw_mhz=533.27
ac sf_cold: vcm_v=0.34617, g100=19.609..19.632, gpass=19.915..19.938, bw=7.7469e+08..7.8485e+08, gain_db=19.609, bw_mhz=774.69
ac fs_hot: vcm_v=0.394, g100=20.239..20.258, gpass=20.49..20.518, bw=5.8641e+08..5.9685e+08, gain_db=20.239, bw_mhz=586.41
ac ff_hot_low: vcm_v=0.42732, g100=19.399..19.452, gpass=19.723..19.774, bw=6.5678e+08..6.6741e+08, gain_db=19.399, bw_mhz=656.78
ac ff_hot_high: vcm_v=0.44288, g100=19.874..19.954, gpass=20.189..20.27, bw=6.7131e+08..6.8021e+08, gain_db=19.874, bw_mhz=671.31
ac ss_cold_high: vcm_v=0.32515, g100=20.671..20.695, gpass=20.908..20.933, bw=7.252e+08..7.3262e+08, gain_db=20.671, bw_mhz=725.2
ac tt_hot_low: vcm_v=0.40405, g100=19.941..19.942, gpass=20.202..20.206, bw=5.8516e+08..5.9422e+08, gain_db=19.941, bw_mhz=585.15
noise ss_cold_fastrc: vn_nv=2.2041
noise ss_hot_fastrc: vn_nv=3.0759
noise ff_cold_slowrc: vn_nv=2.3516
noise ff_hot_slowrc: vn_nv=3.2715
noise sf_cold: vn_nv=2.3409
noise fs_hot: vn_nv=3.1115
noise ff_hot_low: vn_nv=3.0344
noise ff_hot_high: vn_nv=2.9607
noise ss_cold_high: vn_nv=2.3502
noise tt_hot_low: vn_nv=3.1814
system ss_cold_fastrc: t_done=2.2854e-06, done_us=2.2854, trim_code=31, det_code=32, overrange=0, overshoot_pct=348.22, spread_db=0.1159, level_mvpp=96.234, settle_us=0.1364, vcmo_min_v=0.3364, vcmo_max_v=0.3381
system ss_hot_fastrc: t_done=2.2855e-06, done_us=2.2855, trim_code=31, det_code=32, overrange=0, overshoot_pct=335.83, spread_db=0.9676, level_mvpp=95.805, settle_us=0.3915, vcmo_min_v=0.3894, vcmo_max_v=0.4014
system ff_cold_slowrc: t_done=2.2857e-06, done_us=2.2857, trim_code=31, det_code=32, overrange=0, overshoot_pct=335.27, spread_db=0.0539, level_mvpp=94.015, settle_us=0.1564, vcmo_min_v=0.3313, vcmo_max_v=0.3316
system ff_hot_slowrc: t_done=2.2857e-06, done_us=2.2857, trim_code=31, det_code=32, overrange=0, overshoot_pct=351.98, spread_db=0.0933, level_mvpp=94.481, settle_us=0.3114, vcmo_min_v=0.4004, vcmo_max_v=0.4009
system sf_cold: t_done=2.2857e-06, done_us=2.2857, trim_code=31, det_code=32, overrange=0, overshoot_pct=348.05, spread_db=0.0457, level_mvpp=94.312, settle_us=0.1414, vcmo_min_v=0.3413, vcmo_max_v=0.3417
system fs_hot: t_done=2.2856e-06, done_us=2.2856, trim_code=31, det_code=32, overrange=0, overshoot_pct=355.18, spread_db=0.0559, level_mvpp=95.307, settle_us=0.2464, vcmo_min_v=0.3883, vcmo_max_v=0.3887
system ff_hot_low: t_done=2.2857e-06, done_us=2.2857, trim_code=31, det_code=32, overrange=0, overshoot_pct=360.95, spread_db=0.0504, level_mvpp=94.139, settle_us=0.2765, vcmo_min_v=0.4217, vcmo_max_v=0.422
system ff_hot_high: t_done=2.2857e-06, done_us=2.2857, trim_code=31, det_code=32, overrange=0, overshoot_pct=361.01, spread_db=0.0309, level_mvpp=92.001, settle_us=0.2065, vcmo_min_v=0.4373, vcmo_max_v=0.4376
system ss_cold_high: t_done=2.2857e-06, done_us=2.2857, trim_code=31, det_code=32, overrange=0, overshoot_pct=321.47, spread_db=0.0765, level_mvpp=93.456, settle_us=0.1514, vcmo_min_v=0.3206, vcmo_max_v=0.3211
system tt_hot_low: t_done=2.2856e-06, done_us=2.2856, trim_code=31, det_code=32, overrange=0, overshoot_pct=356.28, spread_db=0.0406, level_mvpp=94.996, settle_us=0.2664, vcmo_min_v=0.3983, vcmo_max_v=0.3987
loop ss_cold_fastrc: vset_law_db=0.237, pm_deg=84.4, ota_margin_mv=63.94, ota_dc_gain=170.2, crossover_mhz=5.2525, crossover_spread=7.141
loop ss_hot_fastrc: vset_law_db=0.1982, pm_deg=88.58, ota_margin_mv=52.91, ota_dc_gain=157.1, crossover_mhz=2.6169, crossover_spread=8.788
loop ff_cold_slowrc: vset_law_db=0.238, pm_deg=81.39, ota_margin_mv=79.62, ota_dc_gain=167.7, crossover_mhz=3.5394, crossover_spread=4.354
loop ff_hot_slowrc: vset_law_db=0.6648, pm_deg=86.59, ota_margin_mv=70.71, ota_dc_gain=165.9, crossover_mhz=1.5401, crossover_spread=5.443
loop sf_cold: vset_law_db=0.234, pm_deg=81.66, ota_margin_mv=44.78, ota_dc_gain=163.8, crossover_mhz=3.8802, crossover_spread=4.807
loop fs_hot: vset_law_db=0.2139, pm_deg=87.94, ota_margin_mv=60.21, ota_dc_gain=164.6, crossover_mhz=1.9936, crossover_spread=4.803
loop ff_hot_low: vset_law_db=0.5952, pm_deg=88.29, ota_margin_mv=59.49, ota_dc_gain=163.4, crossover_mhz=1.7821, crossover_spread=5.397
loop ff_hot_high: vset_law_db=0.6303, pm_deg=83.27, ota_margin_mv=64.24, ota_dc_gain=178.5, crossover_mhz=2.1471, crossover_spread=5.875
loop ss_cold_high: vset_law_db=0.2274, pm_deg=80.39, ota_margin_mv=79.86, ota_dc_gain=161.7, crossover_mhz=3.7139, crossover_spread=4.041
loop tt_hot_low: vset_law_db=0.2558, pm_deg=87.92, ota_margin_mv=64.55, ota_dc_gain=164.2, crossover_mhz=1.8265, crossover_spread=4.69
startup ss_cold_fastrc: vra_end=0.12326, vrb_end=0.12326, tena=2.0002e-06, tenb=0.000101, tsa=2.0646e-06, tsb=0.00010106, settle_fast_us=0.064497, settle_slow_us=0.0645, settle_us=0.0645, offa_ctl=2.7978e-12, offa_det=1.9883e-11, offa_ota=-1.3978e-09, offb_ctl=2.3592e-12, offb_det=-9.5282e-12, offb_ota=-2.1741e-10, off_max_na=1.3779, i_ctl=2.4366e-05, i_det=-2.4376e-05, i_ota=-1.2202e-05, i_cell=6.6255e-05, i_sup=-0.0051907, ictl_ua=24.366, idet_ua=24.376, iota_ua=12.202, bias_ma=0.066255, idd_ma=5.1908
startup ss_hot_fastrc: vra_end=0.15181, vrb_end=0.15181, tena=2.0002e-06, tenb=0.000101, tsa=2.0908e-06, tsb=0.00010109, settle_fast_us=0.090609, settle_slow_us=0.0906, settle_us=0.090609, offa_ctl=1.8487e-10, offa_det=-3.7006e-09, offa_ota=-3.4588e-09, offb_ctl=1.8808e-10, offb_det=-3.7431e-09, offb_ota=-1.9954e-09, off_max_na=6.9746, i_ctl=2.1697e-05, i_det=-2.175e-05, i_ota=-1.0892e-05, i_cell=5.8856e-05, i_sup=-0.0044813, ictl_ua=21.697, idet_ua=21.75, iota_ua=10.892, bias_ma=0.058856, idd_ma=4.4813
startup ff_cold_slowrc: vra_end=0.12204, vrb_end=0.12204, tena=2.0001e-06, tenb=0.000101, tsa=2.0673e-06, tsb=0.00010107, settle_fast_us=0.067168, settle_slow_us=0.0672, settle_us=0.0672, offa_ctl=3.4466e-11, offa_det=-5.9791e-10, offa_ota=-1.8524e-09, offb_ctl=3.1954e-11, offb_det=-4.5747e-10, offb_ota=-4.3707e-10, off_max_na=2.4159, i_ctl=1.8455e-05, i_det=-1.8337e-05, i_ota=-9.1765e-06, i_cell=5.0688e-05, i_sup=-0.0039104, ictl_ua=18.455, idet_ua=18.337, iota_ua=9.1765, bias_ma=0.050688, idd_ma=3.9104
startup ff_hot_slowrc: vra_end=0.15333, vrb_end=0.15333, tena=2.0001e-06, tenb=0.000101, tsa=2.0959e-06, tsb=0.0001011, settle_fast_us=0.095758, settle_slow_us=0.0956, settle_us=0.095758, offa_ctl=1.3895e-09, offa_det=-3.0065e-08, offa_ota=-1.5077e-08, offb_ctl=1.3887e-09, offb_det=-2.9139e-08, offb_ota=-1.4596e-08, off_max_na=43.752, i_ctl=1.6773e-05, i_det=-1.671e-05, i_ota=-8.3636e-06, i_cell=4.6129e-05, i_sup=-0.003453, ictl_ua=16.773, idet_ua=16.71, iota_ua=8.3636, bias_ma=0.046129, idd_ma=3.453
startup sf_cold: vra_end=0.1241, vrb_end=0.1241, tena=2.0001e-06, tenb=0.000101, tsa=2.0633e-06, tsb=0.00010106, settle_fast_us=0.063114, settle_slow_us=0.0631, settle_us=0.063114, offa_ctl=1.8564e-11, offa_det=-1.1777e-10, offa_ota=-1.5328e-09, offb_ctl=1.6414e-11, offb_det=-7.2158e-11, offb_ota=-2.5369e-10, off_max_na=1.6321, i_ctl=2.126e-05, i_det=-2.1185e-05, i_ota=-1.0603e-05, i_cell=5.8127e-05, i_sup=-0.0045567, ictl_ua=21.26, idet_ua=21.185, iota_ua=10.603, bias_ma=0.058127, idd_ma=4.5567
startup fs_hot: vra_end=0.14903, vrb_end=0.14903, tena=2.0001e-06, tenb=0.000101, tsa=2.0939e-06, tsb=0.00010109, settle_fast_us=0.093805, settle_slow_us=0.0937, settle_us=0.093805, offa_ctl=2.7972e-10, offa_det=-1.7503e-08, offa_ota=-9.7211e-09, offb_ctl=2.7942e-10, offb_det=-1.7713e-08, offb_ota=-8.9043e-09, off_max_na=26.944, i_ctl=1.8448e-05, i_det=-1.8445e-05, i_ota=-9.2344e-06, i_cell=5.0389e-05, i_sup=-0.0037851, ictl_ua=18.448, idet_ua=18.445, iota_ua=9.2344, bias_ma=0.050389, idd_ma=3.7851
startup ff_hot_low: vra_end=0.16297, vrb_end=0.16297, tena=2.0001e-06, tenb=0.000101, tsa=2.0848e-06, tsb=0.00010108, settle_fast_us=0.084727, settle_slow_us=0.0848, settle_us=0.0848, offa_ctl=1.3893e-09, offa_det=-2.9757e-08, offa_ota=-1.4938e-08, offb_ctl=1.3887e-09, offb_det=-2.9128e-08, offb_ota=-1.4587e-08, off_max_na=43.306, i_ctl=2.343e-05, i_det=-2.3425e-05, i_ota=-1.1726e-05, i_cell=6.4183e-05, i_sup=-0.0047901, ictl_ua=23.43, idet_ua=23.425, iota_ua=11.726, bias_ma=0.064183, idd_ma=4.7901
startup ff_hot_high: vra_end=0.16438, vrb_end=0.16438, tena=2.0001e-06, tenb=0.000101, tsa=2.0815e-06, tsb=0.00010108, settle_fast_us=0.081346, settle_slow_us=0.0814, settle_us=0.0814, offa_ctl=1.4941e-09, offa_det=-3.0464e-08, offa_ota=-1.5151e-08, offb_ctl=1.4934e-09, offb_det=-2.9568e-08, offb_ota=-1.4804e-08, off_max_na=44.121, i_ctl=2.3898e-05, i_det=-2.3703e-05, i_ota=-1.1861e-05, i_cell=6.5698e-05, i_sup=-0.0049644, ictl_ua=23.898, idet_ua=23.703, iota_ua=11.861, bias_ma=0.065698, idd_ma=4.9645
startup ss_cold_high: vra_end=0.11335, vrb_end=0.11335, tena=2.0001e-06, tenb=0.000101, tsa=2.0639e-06, tsb=0.00010106, settle_fast_us=0.063826, settle_slow_us=0.0639, settle_us=0.0639, offa_ctl=8.2117e-12, offa_det=-1.247e-11, offa_ota=-1.6501e-09, offb_ctl=6.1114e-12, offb_det=-2.8291e-11, offb_ota=-3.2376e-10, off_max_na=1.6543, i_ctl=1.7222e-05, i_det=-1.7042e-05, i_ota=-8.5269e-06, i_cell=4.711e-05, i_sup=-0.0037515, ictl_ua=17.222, idet_ua=17.041, iota_ua=8.5269, bias_ma=0.04711, idd_ma=3.7515
startup tt_hot_low: vra_end=0.1519, vrb_end=0.1519, tena=2.0001e-06, tenb=0.000101, tsa=2.0924e-06, tsb=0.00010109, settle_fast_us=0.092281, settle_slow_us=0.0924, settle_us=0.0924, offa_ctl=4.4699e-10, offa_det=-1.1208e-08, offa_ota=-6.6838e-09, offb_ctl=4.464e-10, offb_det=-1.0891e-08, offb_ota=-5.5229e-09, off_max_na=17.445, i_ctl=1.8807e-05, i_det=-1.8796e-05, i_ota=-9.4097e-06, i_cell=5.1402e-05, i_sup=-0.0038868, ictl_ua=18.807, idet_ua=18.796, iota_ua=9.4097, bias_ma=0.051402, idd_ma=3.8868
shunt ss_cold_fastrc: trimmed_pct=6.8077
shunt ss_hot_fastrc: trimmed_pct=9.0172
shunt ff_cold_slowrc: trimmed_pct=4.1132
shunt ff_hot_slowrc: trimmed_pct=5.4707
shunt sf_cold: trimmed_pct=6.1437
shunt fs_hot: trimmed_pct=5.7585
shunt ff_hot_low: trimmed_pct=6.0147
shunt ff_hot_high: trimmed_pct=3.0673
shunt ss_cold_high: trimmed_pct=2.4775
shunt tt_hot_low: trimmed_pct=6.8491
psrr ss_cold_fastrc: peak=-48.229..-45.365, psrr_db=-45.365
psrr ss_hot_fastrc: peak=-46.4..-45.171, psrr_db=-45.171
psrr ff_cold_slowrc: peak=-54.283..-53.933, psrr_db=-53.933
psrr ff_hot_slowrc: peak=-54.15..-53.546, psrr_db=-53.546
psrr sf_cold: peak=-55.406..-54.535, psrr_db=-54.535
psrr fs_hot: peak=-55.821..-47.734, psrr_db=-47.734
psrr ff_hot_low: peak=-55.606..-55.293, psrr_db=-55.293
psrr ff_hot_high: peak=-55.019..-54.774, psrr_db=-54.774
psrr ss_cold_high: peak=-52.501..-52.2, psrr_db=-52.2
psrr tt_hot_low: peak=-54.782..-52.634, psrr_db=-52.635
offset ss_cold_fastrc: offset_mv=0.081191
offset ss_hot_fastrc: offset_mv=0.10255
offset ff_cold_slowrc: offset_mv=0.091629
offset ff_hot_slowrc: offset_mv=0.11817
offset sf_cold: offset_mv=0.088676
offset fs_hot: offset_mv=0.10841
offset ff_hot_low: offset_mv=0.12144
offset ff_hot_high: offset_mv=0.13053
offset ss_cold_high: offset_mv=0.086688
offset tt_hot_low: offset_mv=0.11114
comparator ss_cold_fastrc: edge1=1.0243e-08, edge2=3.0243e-08, q_up=3.156e-07, trip_up=0.00013657, q_down=7.957e-07, trip_down=-0.00013659, trip_up_mv=0.13657, trip_down_mv=-0.13659, offset_mv=6.7e-06, decision_ns=5.3612
comparator ss_hot_fastrc: edge1=1.0239e-08, edge2=3.0239e-08, q_up=3.1589e-07, trip_up=0.00013652, q_down=7.9598e-07, trip_down=-0.00013652, trip_up_mv=0.13652, trip_down_mv=-0.13652, offset_mv=0, decision_ns=5.6472
comparator ff_cold_slowrc: edge1=1.0206e-08, edge2=3.0206e-08, q_up=3.137e-07, trip_up=0.00013608, q_down=7.9376e-07, trip_down=-0.00013608, trip_up_mv=0.13608, trip_down_mv=-0.13608, offset_mv=0, decision_ns=3.4964
comparator ff_hot_slowrc: edge1=1.0202e-08, edge2=3.0202e-08, q_up=3.1406e-07, trip_up=0.00013603, q_down=7.9412e-07, trip_down=-0.00013603, trip_up_mv=0.13603, trip_down_mv=-0.13603, offset_mv=0, decision_ns=3.8625
comparator sf_cold: edge1=1.0226e-08, edge2=3.0226e-08, q_up=3.1433e-07, trip_up=0.00013635, q_down=7.944e-07, trip_down=-0.00013635, trip_up_mv=0.13635, trip_down_mv=-0.13635, offset_mv=0, decision_ns=4.0989
comparator fs_hot: edge1=1.0216e-08, edge2=3.0216e-08, q_up=3.1512e-07, trip_up=0.00013621, q_down=7.9518e-07, trip_down=-0.00013621, trip_up_mv=0.13621, trip_down_mv=-0.13621, offset_mv=0, decision_ns=4.8994
comparator ff_hot_low: edge1=1.0202e-08, edge2=3.0202e-08, q_up=3.1409e-07, trip_up=0.00013603, q_down=7.9415e-07, trip_down=-0.00013603, trip_up_mv=0.13603, trip_down_mv=-0.13603, offset_mv=0, decision_ns=3.8912
comparator ff_hot_high: edge1=1.0177e-08, edge2=3.0177e-08, q_up=3.1311e-07, trip_up=0.00013569, q_down=7.9315e-07, trip_down=-0.00013569, trip_up_mv=0.13569, trip_down_mv=-0.13569, offset_mv=0, decision_ns=2.9358
comparator ss_cold_high: edge1=1.0203e-08, edge2=3.0203e-08, q_up=3.136e-07, trip_up=0.00013604, q_down=7.9365e-07, trip_down=-0.00013604, trip_up_mv=0.13604, trip_down_mv=-0.13604, offset_mv=0, decision_ns=3.3938
comparator tt_hot_low: edge1=1.0219e-08, edge2=3.0218e-08, q_up=3.1491e-07, trip_up=0.00013612, q_down=7.9498e-07, trip_down=-0.00013589, trip_up_mv=0.13612, trip_down_mv=-0.13589, offset_mv=0.00011335, decision_ns=4.7018
trim ss_cold_fastrc: t_done=2.2855e-06, done_us=2.2855, trim_code=31, gain_db=19.762, offset_mv=0.0525, pretrim_mv=0.0491
trim ss_hot_fastrc: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=19.617, offset_mv=0.063, pretrim_mv=0.0591
trim ff_cold_slowrc: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=20.598, offset_mv=0.0894, pretrim_mv=0.0792
trim ff_hot_slowrc: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=20.555, offset_mv=0.1143, pretrim_mv=0.1003
trim sf_cold: t_done=2.2856e-06, done_us=2.2856, trim_code=31, gain_db=19.906, offset_mv=0.0859, pretrim_mv=0.0783
trim fs_hot: t_done=2.2856e-06, done_us=2.2856, trim_code=31, gain_db=20.466, offset_mv=0.0958, pretrim_mv=0.0852
trim ff_hot_low: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=19.74, offset_mv=0.1156, pretrim_mv=0.1049
trim ff_hot_high: t_done=2.2856e-06, done_us=2.2856, trim_code=31, gain_db=20.24, offset_mv=0.1277, pretrim_mv=0.1125
trim ss_cold_high: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=20.903, offset_mv=0.0852, pretrim_mv=0.073
trim tt_hot_low: t_done=2.2855e-06, done_us=2.2855, trim_code=31, gain_db=20.175, offset_mv=0.1041, pretrim_mv=0.093
row gain_max, met on the schematic: 19.3358 dB (at least 18) at ss_hot_fastrc; 10 values from 19.336 to 20.671
row bw_max, met on the schematic: 533.27 MHz (at least 400) at ff_hot_slowrc; 10 values from 533.27 to 857.49
row bw_stretch, met on the schematic: 533.27 MHz (at least 500) at ff_hot_slowrc; 10 values from 533.27 to 857.49
row noise, met on the schematic: 3.27151 nV/rtHz (at most 5) at ff_hot_slowrc; 10 values from 2.2041 to 3.2715
row function_tt, met on the schematic: 0.9676 dB (at most 1) at ss_hot_fastrc; 10 values from 0.0309 to 0.9676
row agc_spread, met on the schematic: 0.9676 dB (at most 1) at ss_hot_fastrc; 10 values from 0.0309 to 0.9676
row agc_level, measured on the schematic: 96.234 mVpp (no limit) at ss_cold_fastrc; 10 values from 92.001 to 96.234
row agc_settle, met on the schematic: 0.3915 us (at most 2) at ss_hot_fastrc; 10 values from 0.1364 to 0.3915
row loop_pm, met on the schematic: 80.39 deg (at least 60) at ss_cold_high; 10 values from 80.39 to 88.58
row bias_startup, met on the schematic: 0.095758 us (at most 1) at ff_hot_slowrc; 10 values from 0.063114 to 0.095758
row gain_margin, met on the schematic: 19.3358 dB (at least 19) at ss_hot_fastrc; 10 values from 19.336 to 20.671
row bw_margin, met on the schematic: 533.27 MHz (at least 520) at ff_hot_slowrc; 10 values from 533.27 to 857.49
row vcmo_low, met on the schematic: 0.3206 V (at least 0.28) at ss_cold_high; 10 values from 0.3206 to 0.4373
row vcmo_high, missed on the schematic: 0.4376 V (at most 0.4) at ff_hot_high; 10 values from 0.3211 to 0.4376, 4 outside
row ota_device_headroom, missed on the schematic: 44.78 mV (at least 50) at sf_cold; 10 values from 44.78 to 79.86, 1 outside
row source_offset_trimmed, met on the schematic: 9.01721 percent (at most 10) at ss_hot_fastrc; 10 values from 2.4775 to 9.0172
row level_window, met on the schematic: 92.001 mVpp (at least 89.13, at most 112.2) at ff_hot_high; 10 values from 92.001 to 96.234
row vset_law, missed on the schematic: 0.6648 dB (at least -0.5, at most 0.5) at ff_hot_slowrc; 10 values from 0.1982 to 0.6648, 3 outside
Not a sign-off. Schematic of bias_gen, replica, squarer, det_load, error_ota and 6 more; runs in build/runs/crossed_belvar/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain at 100 MHz, extracted | at least 18 | 19.336 | dB | ss_hot_fastrc | 19.336 | 20.671 | met on the schematic |
| Bandwidth at maximum gain into the detector, extracted | at least 400 | 533.27 | MHz | ff_hot_slowrc | 533.27 | 857.49 | met on the schematic |
| Bandwidth at maximum gain, extracted (stretch) | at least 500 | 533.27 | MHz | ff_hot_slowrc | 533.27 | 857.49 | met on the schematic (stretch) |
| Input-referred noise at 100 MHz, from .noise (stretch) | at most 5 | 3.2715 | nV/rtHz | ff_hot_slowrc | 2.2041 | 3.2715 | met on the schematic (stretch) |
| Whole circuit after calibration: output spread, 20 to 100 mVpp at 200 MHz, typical | at most 1 | 0.9676 | dB | ss_hot_fastrc | 0.0309 | 0.9676 | met on the schematic |
| Output amplitude spread, 20 to 100 mVpp differential at 200 MHz | at most 1 | 0.9676 | dB | ss_hot_fastrc | 0.0309 | 0.9676 | met on the schematic |
| Regulated output amplitude, differential (printed) | no limit | 96.234 | mVpp | ss_cold_fastrc | 92.001 | 96.234 | measured on the schematic (stretch) |
| Settling to within 1 dB of final amplitude after a 20 to 100 mVpp step | at most 2 | 0.3915 | us | ss_hot_fastrc | 0.1364 | 0.3915 | met on the schematic |
| AGC loop phase margin, loop assembled from transistor block runs at the corner | at least 60 | 80.39 | deg | ss_cold_high | 80.39 | 88.58 | met on the schematic |
| Constant-gm reference within 2 percent of its final current after en rises | at most 1 | 0.095758 | us | ff_hot_slowrc | 0.063114 | 0.095758 | met on the schematic |
| Maximum gain at 100 MHz with 1 dB over the specification, extracted stage and dac | at least 19 | 19.336 | dB | ss_hot_fastrc | 19.336 | 20.671 | met on the schematic |
| Bandwidth from the passband at maximum gain, 20 MHz over the stretch, extracted stage and dac | at least 520 | 533.27 | MHz | ff_hot_slowrc | 533.27 | 857.49 | met on the schematic |
| Output common mode, least over the 20, 100 and 45 mVpp levels | at least 0.28 | 0.3206 | V | ss_cold_high | 0.3206 | 0.4373 | met on the schematic |
| Output common mode, greatest over the 20, 100 and 45 mVpp levels | at most 0.4 | 0.4376 | V | ff_hot_high | 0.3211 | 0.4376 | missed on the schematic |
| Vsd over Vdsat of every biased device of the error ota, least over the loop's operating points at vset 0.15 and 0.3 V | at least 50 | 44.78 | mV | sf_cold | 44.78 | 79.86 | missed on the schematic |
| Share of a source offset trimmed away by calibration, plus and minus 3 mV at the source | at most 10 | 9.0172 | percent | ss_hot_fastrc | 2.4775 | 9.0172 | met on the schematic |
| Whole circuit: regulated level at vset 0.25 V within 1 dB of 100 mVpp | at least 89.13, at most 112.2 | 92.001 | mVpp | ff_hot_high | 92.001 | 96.234 | met on the schematic |
| Level at vset 0.30 V against 0.15 V, departure from proportional | at least -0.5, at most 0.5 | 0.6648 | dB | ff_hot_slowrc | 0.1982 | 0.6648 | missed on the schematic |
