# Whole circuit and block benches at crossed corners

Written by `make crossed-belvar` with `signoff sim runs/belvar_crossed.toml ac shunt noise startup loop psrr offset comparator trim system --corner ss_cold_fastrc,ss_hot_fastrc,ff_cold_slowrc,ff_hot_slowrc,sf_cold,fs_hot,ff_hot_low,ss_cold_high --samples 0`, which exited with status 1.
The block is what that command printed; the table and runs/crossed_belvar.csv are its spec/table.md and spec/values.csv.

```
ac ss_cold_fastrc: vcm_v=0.34249, g100=19.45..19.531, gpass=19.77..19.864, bw=8.5742e+08..8.7815e+08, gain_db=19.45, bw_mhz=857.42
ac ss_hot_fastrc: vcm_v=0.40495, g100=19.336..19.419, gpass=19.647..19.737, bw=6.392e+08..6.5555e+08, gain_db=19.336, bw_mhz=639.2
ac ff_cold_slowrc: vcm_v=0.33668, g100=20.358..20.362, gpass=20.605..20.609, bw=7.0745e+08..7.1679e+08, gain_db=20.358, bw_mhz=707.45
ac ff_hot_slowrc: vcm_v=0.40683, g100=20.364..20.42, gpass=20.53..20.588, bw=5.3323e+08..5.4151e+08, gain_db=20.364, bw_mhz=533.23
ac sf_cold: vcm_v=0.34617, g100=19.609..19.632, gpass=19.915..19.938, bw=7.7462e+08..7.8477e+08, gain_db=19.609, bw_mhz=774.62
ac fs_hot: vcm_v=0.394, g100=20.239..20.258, gpass=20.49..20.518, bw=5.8635e+08..5.9678e+08, gain_db=20.239, bw_mhz=586.35
ac ff_hot_low: vcm_v=0.42732, g100=19.399..19.452, gpass=19.723..19.774, bw=6.5668e+08..6.6731e+08, gain_db=19.399, bw_mhz=656.68
ac ss_cold_high: vcm_v=0.32515, g100=20.671..20.695, gpass=20.908..20.933, bw=7.2516e+08..7.3257e+08, gain_db=20.671, bw_mhz=725.15
noise ss_cold_fastrc: vn_nv=2.2041
noise ss_hot_fastrc: vn_nv=3.0759
noise ff_cold_slowrc: vn_nv=2.3516
noise ff_hot_slowrc: vn_nv=3.2715
noise sf_cold: vn_nv=2.3409
noise fs_hot: vn_nv=3.1115
noise ff_hot_low: vn_nv=3.0344
noise ss_cold_high: vn_nv=2.3502
system ss_cold_fastrc: t_done=2.2854e-06, done_us=2.2854, trim_code=31, det_code=28, overrange=0, overshoot_pct=315.07, spread_db=0.594, level_mvpp=99.46, settle_us=0.1964, vcmo_min_v=0.3365, vcmo_max_v=0.3381
system ss_hot_fastrc: t_done=2.2856e-06, done_us=2.2856, trim_code=31, det_code=32, overrange=0, overshoot_pct=275.94, spread_db=1.7512, level_mvpp=101.94, settle_us=0.3765, vcmo_min_v=0.3914, vcmo_max_v=0.4009
system ff_cold_slowrc: t_done=2.2857e-06, done_us=2.2857, trim_code=31, det_code=32, overrange=0, overshoot_pct=307.6, spread_db=0.5281, level_mvpp=96.684, settle_us=0.2364, vcmo_min_v=0.3313, vcmo_max_v=0.3316
system ff_hot_slowrc: t_done=2.2856e-06, done_us=2.2856, trim_code=31, det_code=41, overrange=0, overshoot_pct=299.36, spread_db=1.3828, level_mvpp=118.8, settle_us=0.5065, vcmo_min_v=0.4005, vcmo_max_v=0.4007
system sf_cold: t_done=2.2857e-06, done_us=2.2857, trim_code=31, det_code=29, overrange=0, overshoot_pct=319.94, spread_db=0.5307, level_mvpp=97.395, settle_us=0.1864, vcmo_min_v=0.3413, vcmo_max_v=0.3416
system fs_hot: t_done=2.2855e-06, done_us=2.2855, trim_code=31, det_code=34, overrange=0, overshoot_pct=312.16, spread_db=0.8358, level_mvpp=100.26, settle_us=0.3214, vcmo_min_v=0.3883, vcmo_max_v=0.3887
system ff_hot_low: t_done=2.2856e-06, done_us=2.2856, trim_code=31, det_code=39, overrange=0, overshoot_pct=276.51, spread_db=1.7775, level_mvpp=116.6, settle_us=0.3965, vcmo_min_v=0.4217, vcmo_max_v=0.422
system ss_cold_high: t_done=2.2857e-06, done_us=2.2857, trim_code=31, det_code=28, overrange=0, overshoot_pct=301.02, spread_db=0.3545, level_mvpp=97.071, settle_us=0.2364, vcmo_min_v=0.3206, vcmo_max_v=0.321
loop ss_cold_fastrc: vset_law_db=0.1887, pm_deg=92.28, crossover_mhz=3.3376, crossover_spread=5.998
loop ss_hot_fastrc: vset_law_db=0.2509, pm_deg=95.04, crossover_mhz=1.8524, crossover_spread=8.7
loop ff_cold_slowrc: vset_law_db=0.2955, pm_deg=80.07, crossover_mhz=2.1684, crossover_spread=3.65
loop ff_hot_slowrc: vset_law_db=1.8448, pm_deg=90.47, crossover_mhz=0.8012, crossover_spread=6.351
loop sf_cold: vset_law_db=0.2181, pm_deg=80.75, crossover_mhz=2.5904, crossover_spread=4.117
loop fs_hot: vset_law_db=0.3568, pm_deg=89.19, crossover_mhz=1.31, crossover_spread=4.349
loop ff_hot_low: vset_law_db=1.7131, pm_deg=94.16, crossover_mhz=0.9455, crossover_spread=19.043
loop ss_cold_high: vset_law_db=0.153, pm_deg=79.98, crossover_mhz=2.1322, crossover_spread=3.231
startup ss_cold_fastrc: vra_end=0.12326, vrb_end=0.12326, tena=2.0002e-06, tenb=0.000101, tsa=2.0646e-06, tsb=0.00010106, settle_fast_us=0.064494, settle_slow_us=0.0645, settle_us=0.0645, offa_ctl=2.7979e-12, offa_det=1.9938e-11, offa_ota=-1.3997e-09, offb_ctl=2.3592e-12, offb_det=-9.533e-12, offb_ota=-2.3901e-10, off_max_na=1.3797, i_ctl=2.4366e-05, i_det=-2.4376e-05, i_ota=-1.2202e-05, i_cell=6.6255e-05, i_sup=-0.0051772, ictl_ua=24.366, idet_ua=24.376, iota_ua=12.202, bias_ma=0.066255, idd_ma=5.1772
startup ss_hot_fastrc: vra_end=0.15181, vrb_end=0.15181, tena=2.0002e-06, tenb=0.000101, tsa=2.0908e-06, tsb=0.00010109, settle_fast_us=0.090666, settle_slow_us=0.0906, settle_us=0.090666, offa_ctl=1.8488e-10, offa_det=-3.7006e-09, offa_ota=-3.4097e-09, offb_ctl=1.8808e-10, offb_det=-3.7431e-09, offb_ota=-2.0047e-09, off_max_na=6.9254, i_ctl=2.1697e-05, i_det=-2.175e-05, i_ota=-1.0892e-05, i_cell=5.8856e-05, i_sup=-0.004469, ictl_ua=21.697, idet_ua=21.75, iota_ua=10.892, bias_ma=0.058856, idd_ma=4.469
startup ff_cold_slowrc: vra_end=0.12204, vrb_end=0.12204, tena=2.0001e-06, tenb=0.000101, tsa=2.0674e-06, tsb=0.00010107, settle_fast_us=0.067268, settle_slow_us=0.0673, settle_us=0.0673, offa_ctl=3.4497e-11, offa_det=-5.9795e-10, offa_ota=-1.8689e-09, offb_ctl=3.1954e-11, offb_det=-4.5747e-10, offb_ota=-4.6146e-10, off_max_na=2.4323, i_ctl=1.8455e-05, i_det=-1.8337e-05, i_ota=-9.1765e-06, i_cell=5.0688e-05, i_sup=-0.0038998, ictl_ua=18.455, idet_ua=18.337, iota_ua=9.1765, bias_ma=0.050688, idd_ma=3.8998
startup ff_hot_slowrc: vra_end=0.15333, vrb_end=0.15333, tena=2.0001e-06, tenb=0.000101, tsa=2.0959e-06, tsb=0.0001011, settle_fast_us=0.095795, settle_slow_us=0.0958, settle_us=0.0958, offa_ctl=1.3895e-09, offa_det=-3.0066e-08, offa_ota=-1.4956e-08, offb_ctl=1.3887e-09, offb_det=-2.9139e-08, offb_ota=-1.459e-08, off_max_na=43.632, i_ctl=1.6773e-05, i_det=-1.671e-05, i_ota=-8.3636e-06, i_cell=4.6129e-05, i_sup=-0.0034433, ictl_ua=16.773, idet_ua=16.71, iota_ua=8.3636, bias_ma=0.046129, idd_ma=3.4433
startup sf_cold: vra_end=0.1241, vrb_end=0.1241, tena=2.0001e-06, tenb=0.000101, tsa=2.0633e-06, tsb=0.00010106, settle_fast_us=0.063169, settle_slow_us=0.0632, settle_us=0.0632, offa_ctl=1.8576e-11, offa_det=-1.1764e-10, offa_ota=-1.5191e-09, offb_ctl=1.6414e-11, offb_det=-7.2153e-11, offb_ota=-2.778e-10, off_max_na=1.6181, i_ctl=2.126e-05, i_det=-2.1185e-05, i_ota=-1.0603e-05, i_cell=5.8127e-05, i_sup=-0.0045446, ictl_ua=21.26, idet_ua=21.185, iota_ua=10.603, bias_ma=0.058127, idd_ma=4.5446
startup fs_hot: vra_end=0.14903, vrb_end=0.14903, tena=2.0001e-06, tenb=0.000101, tsa=2.094e-06, tsb=0.00010109, settle_fast_us=0.093829, settle_slow_us=0.0937, settle_us=0.093829, offa_ctl=2.7973e-10, offa_det=-1.7503e-08, offa_ota=-9.596e-09, offb_ctl=2.7942e-10, offb_det=-1.7713e-08, offb_ota=-8.8972e-09, off_max_na=26.819, i_ctl=1.8448e-05, i_det=-1.8445e-05, i_ota=-9.2344e-06, i_cell=5.0389e-05, i_sup=-0.0037746, ictl_ua=18.448, idet_ua=18.445, iota_ua=9.2344, bias_ma=0.050389, idd_ma=3.7746
startup ff_hot_low: vra_end=0.16297, vrb_end=0.16297, tena=2.0001e-06, tenb=0.000101, tsa=2.085e-06, tsb=0.00010108, settle_fast_us=0.08489, settle_slow_us=0.0848, settle_us=0.08489, offa_ctl=1.3893e-09, offa_det=-2.9758e-08, offa_ota=-1.4837e-08, offb_ctl=1.3887e-09, offb_det=-2.9128e-08, offb_ota=-1.4582e-08, off_max_na=43.205, i_ctl=2.343e-05, i_det=-2.3425e-05, i_ota=-1.1726e-05, i_cell=6.4183e-05, i_sup=-0.0047766, ictl_ua=23.43, idet_ua=23.425, iota_ua=11.726, bias_ma=0.064183, idd_ma=4.7766
startup ss_cold_high: vra_end=0.11335, vrb_end=0.11335, tena=2.0001e-06, tenb=0.000101, tsa=2.064e-06, tsb=0.00010106, settle_fast_us=0.063875, settle_slow_us=0.0639, settle_us=0.0639, offa_ctl=8.2137e-12, offa_det=-1.2498e-11, offa_ota=-1.6365e-09, offb_ctl=6.1113e-12, offb_det=-2.8293e-11, offb_ota=-3.5417e-10, off_max_na=1.6407, i_ctl=1.7222e-05, i_det=-1.7042e-05, i_ota=-8.5269e-06, i_cell=4.711e-05, i_sup=-0.0037416, ictl_ua=17.222, idet_ua=17.041, iota_ua=8.5269, bias_ma=0.04711, idd_ma=3.7416
shunt ss_cold_fastrc: trimmed_pct=6.8077
shunt ss_hot_fastrc: trimmed_pct=9.0172
shunt ff_cold_slowrc: trimmed_pct=4.1132
shunt ff_hot_slowrc: trimmed_pct=5.4707
shunt sf_cold: trimmed_pct=6.1437
shunt fs_hot: trimmed_pct=5.7585
shunt ff_hot_low: trimmed_pct=6.0147
shunt ss_cold_high: trimmed_pct=2.4775
psrr ss_cold_fastrc: peak=-48.231..-45.365, psrr_db=-45.365
psrr ss_hot_fastrc: peak=-46.401..-45.171, psrr_db=-45.171
psrr ff_cold_slowrc: peak=-54.302..-53.95, psrr_db=-53.95
psrr ff_hot_slowrc: peak=-54.181..-53.575, psrr_db=-53.575
psrr sf_cold: peak=-55.418..-54.547, psrr_db=-54.547
psrr fs_hot: peak=-55.822..-47.735, psrr_db=-47.735
psrr ff_hot_low: peak=-55.607..-55.312, psrr_db=-55.312
psrr ss_cold_high: peak=-52.51..-52.207, psrr_db=-52.207
offset ss_cold_fastrc: offset_mv=0.08121
offset ss_hot_fastrc: offset_mv=0.10255
offset ff_cold_slowrc: offset_mv=0.091629
offset ff_hot_slowrc: offset_mv=0.11817
offset sf_cold: offset_mv=0.088676
offset fs_hot: offset_mv=0.10841
offset ff_hot_low: offset_mv=0.12144
offset ss_cold_high: offset_mv=0.086683
comparator ss_cold_fastrc: edge1=1.0243e-08, edge2=3.0243e-08, q_up=3.156e-07, trip_up=0.00013657, q_down=7.957e-07, trip_down=-0.00013659, trip_up_mv=0.13657, trip_down_mv=-0.13659, offset_mv=6.7e-06, decision_ns=5.3612
comparator ss_hot_fastrc: edge1=1.0239e-08, edge2=3.0239e-08, q_up=3.1589e-07, trip_up=0.00013652, q_down=7.9598e-07, trip_down=-0.00013652, trip_up_mv=0.13652, trip_down_mv=-0.13652, offset_mv=0, decision_ns=5.6472
comparator ff_cold_slowrc: edge1=1.0206e-08, edge2=3.0206e-08, q_up=3.137e-07, trip_up=0.00013608, q_down=7.9376e-07, trip_down=-0.00013608, trip_up_mv=0.13608, trip_down_mv=-0.13608, offset_mv=0, decision_ns=3.4964
comparator ff_hot_slowrc: edge1=1.0202e-08, edge2=3.0202e-08, q_up=3.1406e-07, trip_up=0.00013603, q_down=7.9412e-07, trip_down=-0.00013603, trip_up_mv=0.13603, trip_down_mv=-0.13603, offset_mv=0, decision_ns=3.8625
comparator sf_cold: edge1=1.0226e-08, edge2=3.0226e-08, q_up=3.1433e-07, trip_up=0.00013635, q_down=7.944e-07, trip_down=-0.00013635, trip_up_mv=0.13635, trip_down_mv=-0.13635, offset_mv=0, decision_ns=4.0989
comparator fs_hot: edge1=1.0216e-08, edge2=3.0216e-08, q_up=3.1512e-07, trip_up=0.00013621, q_down=7.9518e-07, trip_down=-0.00013621, trip_up_mv=0.13621, trip_down_mv=-0.13621, offset_mv=0, decision_ns=4.8994
comparator ff_hot_low: edge1=1.0202e-08, edge2=3.0202e-08, q_up=3.1409e-07, trip_up=0.00013603, q_down=7.9415e-07, trip_down=-0.00013603, trip_up_mv=0.13603, trip_down_mv=-0.13603, offset_mv=0, decision_ns=3.8912
comparator ss_cold_high: edge1=1.0203e-08, edge2=3.0203e-08, q_up=3.136e-07, trip_up=0.00013604, q_down=7.9365e-07, trip_down=-0.00013604, trip_up_mv=0.13604, trip_down_mv=-0.13604, offset_mv=0, decision_ns=3.3938
trim ss_cold_fastrc: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=19.663, offset_mv=0.052, pretrim_mv=0.0497
trim ss_hot_fastrc: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=19.492, offset_mv=0.0617, pretrim_mv=0.06
trim ff_cold_slowrc: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=20.541, offset_mv=0.0886, pretrim_mv=0.0797
trim ff_hot_slowrc: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=20.467, offset_mv=0.1125, pretrim_mv=0.1013
trim sf_cold: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=19.823, offset_mv=0.0852, pretrim_mv=0.0791
trim fs_hot: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=20.367, offset_mv=0.0941, pretrim_mv=0.0861
trim ff_hot_low: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=19.602, offset_mv=0.1133, pretrim_mv=0.1066
trim ss_cold_high: t_done=2.2857e-06, done_us=2.2857, trim_code=31, gain_db=20.852, offset_mv=0.0844, pretrim_mv=0.0735
row gain_max, met on the schematic: 19.3358 dB (at least 18) at ss_hot_fastrc; 8 values from 19.336 to 20.671
row bw_max, met on the schematic: 533.227 MHz (at least 400) at ff_hot_slowrc; 8 values from 533.23 to 857.42
row bw_stretch, met on the schematic: 533.227 MHz (at least 500) at ff_hot_slowrc; 8 values from 533.23 to 857.42
row noise, met on the schematic: 3.27152 nV/rtHz (at most 5) at ff_hot_slowrc; 8 values from 2.2041 to 3.2715
row function_tt, missed on the schematic: 1.7775 dB (at most 1) at ff_hot_low; 8 values from 0.3545 to 1.7775, 3 outside
row agc_spread, missed on the schematic: 1.7775 dB (at most 1) at ff_hot_low; 8 values from 0.3545 to 1.7775, 3 outside
row agc_level, measured on the schematic: 99.46 mVpp (no limit) at ss_cold_fastrc; 8 values from 96.684 to 118.8
row agc_settle, met on the schematic: 0.5065 us (at most 2) at ff_hot_slowrc; 8 values from 0.1864 to 0.5065
row loop_pm, met on the schematic: 79.98 deg (at least 60) at ss_cold_high; 8 values from 79.98 to 95.04
row bias_startup, met on the schematic: 0.0958 us (at most 1) at ff_hot_slowrc; 8 values from 0.0632 to 0.0958
row gain_margin, met on the schematic: 19.3358 dB (at least 19) at ss_hot_fastrc; 8 values from 19.336 to 20.671
row bw_margin, met on the schematic: 533.227 MHz (at least 520) at ff_hot_slowrc; 8 values from 533.23 to 857.42
row vcmo_low, met on the schematic: 0.3206 V (at least 0.28) at ss_cold_high; 8 values from 0.3206 to 0.4217
row vcmo_high, missed on the schematic: 0.422 V (at most 0.4) at ff_hot_low; 8 values from 0.321 to 0.422, 3 outside
row source_offset_trimmed, met on the schematic: 9.01721 percent (at most 10) at ss_hot_fastrc; 8 values from 2.4775 to 9.0172
row level_window, missed on the schematic: 118.797 mVpp (at least 89.13, at most 112.2) at ff_hot_slowrc; 8 values from 96.684 to 118.8, 2 outside
row vset_law, missed on the schematic: 1.8448 dB (at least -0.5, at most 0.5) at ff_hot_slowrc; 8 values from 0.153 to 1.8448, 2 outside
Not a sign-off. Schematic of bias_gen, replica, squarer, det_load, error_ota and 6 more; runs in build/runs/crossed_belvar/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain at 100 MHz, extracted | at least 18 | 19.336 | dB | ss_hot_fastrc | 19.336 | 20.671 | met on the schematic |
| Bandwidth at maximum gain into the detector, extracted | at least 400 | 533.23 | MHz | ff_hot_slowrc | 533.23 | 857.42 | met on the schematic |
| Bandwidth at maximum gain, extracted (stretch) | at least 500 | 533.23 | MHz | ff_hot_slowrc | 533.23 | 857.42 | met on the schematic (stretch) |
| Input-referred noise at 100 MHz, from .noise (stretch) | at most 5 | 3.2715 | nV/rtHz | ff_hot_slowrc | 2.2041 | 3.2715 | met on the schematic (stretch) |
| Whole circuit after calibration: output spread, 20 to 100 mVpp at 200 MHz, typical | at most 1 | 1.7775 | dB | ff_hot_low | 0.3545 | 1.7775 | missed on the schematic |
| Output amplitude spread, 20 to 100 mVpp differential at 200 MHz | at most 1 | 1.7775 | dB | ff_hot_low | 0.3545 | 1.7775 | missed on the schematic |
| Regulated output amplitude, differential (printed) | no limit | 99.46 | mVpp | ss_cold_fastrc | 96.684 | 118.8 | measured on the schematic (stretch) |
| Settling to within 1 dB of final amplitude after a 20 to 100 mVpp step | at most 2 | 0.5065 | us | ff_hot_slowrc | 0.1864 | 0.5065 | met on the schematic |
| AGC loop phase margin, loop assembled from transistor block runs at the corner | at least 60 | 79.98 | deg | ss_cold_high | 79.98 | 95.04 | met on the schematic |
| Constant-gm reference within 2 percent of its final current after en rises | at most 1 | 0.0958 | us | ff_hot_slowrc | 0.0632 | 0.0958 | met on the schematic |
| Maximum gain at 100 MHz with 1 dB over the specification, extracted stage and dac | at least 19 | 19.336 | dB | ss_hot_fastrc | 19.336 | 20.671 | met on the schematic |
| Bandwidth from the passband at maximum gain, 20 MHz over the stretch, extracted stage and dac | at least 520 | 533.23 | MHz | ff_hot_slowrc | 533.23 | 857.42 | met on the schematic |
| Output common mode, least over the 20, 100 and 45 mVpp levels | at least 0.28 | 0.3206 | V | ss_cold_high | 0.3206 | 0.4217 | met on the schematic |
| Output common mode, greatest over the 20, 100 and 45 mVpp levels | at most 0.4 | 0.422 | V | ff_hot_low | 0.321 | 0.422 | missed on the schematic |
| Share of a source offset trimmed away by calibration, plus and minus 3 mV at the source | at most 10 | 9.0172 | percent | ss_hot_fastrc | 2.4775 | 9.0172 | met on the schematic |
| Whole circuit: regulated level at vset 0.25 V within 1 dB of 100 mVpp | at least 89.13, at most 112.2 | 118.8 | mVpp | ff_hot_slowrc | 96.684 | 118.8 | missed on the schematic |
| Level at vset 0.30 V against 0.15 V, departure from proportional | at least -0.5, at most 0.5 | 1.8448 | dB | ff_hot_slowrc | 0.153 | 1.8448 | missed on the schematic |
