# Whole circuit and block benches at crossed corners

Written by `make crossed-belvar` with `signoff sim runs/belvar_crossed.toml ac shunt noise startup loop psrr offset comparator trim system --corner ff_hot_low,ss_cold_high,ss_cold_fastrc,ff_hot_slowrc,sf_cold,fs_hot --samples 0`, which exited with status 1.
The block is what that command printed; the table and runs/crossed_belvar.csv are its spec/table.md and spec/values.csv.

```
ac ff_hot_low: vcm_v=0.43796, g100=19.572..19.629, bw=6.2239e+08..6.3361e+08, gain_db=19.572, bw_mhz=622.39
ac ss_cold_high: vcm_v=0.32672, g100=20.701..20.722, bw=6.9758e+08..7.0497e+08, gain_db=20.701, bw_mhz=697.58
ac ss_cold_fastrc: vcm_v=0.25807, g100=17.435..17.496, bw=8.0034e+08..8.0845e+08, gain_db=17.435, bw_mhz=800.34
ac ff_hot_slowrc: vcm_v=0.44867, g100=20.958..21.01, bw=5.1887e+08..5.2857e+08, gain_db=20.958, bw_mhz=518.87
ac sf_cold: vcm_v=0.30463, g100=18.604..18.627, bw=7.2333e+08..7.3147e+08, gain_db=18.605, bw_mhz=723.33
ac fs_hot: vcm_v=0.38683, g100=20.009..20.019, bw=5.5842e+08..5.6889e+08, gain_db=20.009, bw_mhz=558.42
noise ff_hot_low: vn_nv=3.0255
noise ss_cold_high: vn_nv=2.3556
noise ss_cold_fastrc: vn_nv=2.3883
noise ff_hot_slowrc: vn_nv=3.2167
noise sf_cold: vn_nv=2.4442
noise fs_hot: vn_nv=3.1585
system ff_hot_low: t_done=1.7654e-06, done_us=1.7654, trim_code=31, overshoot_pct=345.05, spread_db=0.4221, level_mvpp=166.14, settle_us=0.6365
system ss_cold_high: t_done=1.7654e-06, done_us=1.7654, trim_code=31, overshoot_pct=310.87, spread_db=0.1001, level_mvpp=88.907, settle_us=0.3915
system ss_cold_fastrc: t_done=1.7654e-06, done_us=1.7654, trim_code=31, overshoot_pct=321.05, spread_db=0.4664, level_mvpp=85.732, settle_us=0.2715
system ff_hot_slowrc: t_done=1.7654e-06, done_us=1.7654, trim_code=31, overshoot_pct=276.75, spread_db=2.2512, level_mvpp=205.12, settle_us=1.0264
system sf_cold: t_done=1.7654e-06, done_us=1.7654, trim_code=31, overshoot_pct=329.83, spread_db=0.2492, level_mvpp=91.981, settle_us=0.3464
system fs_hot: t_done=1.7654e-06, done_us=1.7654, trim_code=31, overshoot_pct=351.79, spread_db=0.1714, level_mvpp=118.03, settle_us=0.4965
loop ff_hot_low: the command of bench loop exited with 1: "error "$x lies outside [lindex $xs 0] to [lindex $xs end]""; see build/runs/crossed_belvar/spec/loop/ff_hot_low/command.log
loop ss_cold_high: pm_deg=83.57, crossover_mhz=1.5658, crossover_spread=2.586
loop ss_cold_fastrc: pm_deg=85.63, crossover_mhz=2.0201, crossover_spread=4.128
loop ff_hot_slowrc: the command of bench loop exited with 1: "error "$x lies outside [lindex $xs 0] to [lindex $xs end]""; see build/runs/crossed_belvar/spec/loop/ff_hot_slowrc/command.log
loop sf_cold: pm_deg=85.69, crossover_mhz=1.6382, crossover_spread=3.242
loop fs_hot: pm_deg=85.79, crossover_mhz=1.1773, crossover_spread=3.46
startup ff_hot_low: vra_end=0.16781, vrb_end=0.16781, tena=2.0001e-06, tenb=0.000101, tsa=2.0772e-06, tsb=0.00010108, settle_fast_us=0.077065, settle_slow_us=0.0771, settle_us=0.0771, offa_ctl=1.3879e-09, offa_det=-2.9123e-08, offa_ota=-1.4682e-08, offb_ctl=1.3884e-09, offb_det=-2.9117e-08, offb_ota=-1.4562e-08, off_max_na=42.417, i_ctl=2.3558e-05, i_det=-2.3388e-05, i_ota=-1.1693e-05, i_cell=6.1669e-05, i_sup=-0.0045444, ictl_ua=23.558, idet_ua=23.388, iota_ua=11.693, bias_ma=0.061669, idd_ma=4.5444
startup ss_cold_high: vra_end=0.1181, vrb_end=0.1181, tena=2.0001e-06, tenb=0.000101, tsa=2.0629e-06, tsb=0.00010106, settle_fast_us=0.062816, settle_slow_us=0.0628, settle_us=0.062816, offa_ctl=8.5502e-10, offa_det=-1.8703e-09, offa_ota=-1.7153e-09, offb_ctl=8.3618e-11, offb_det=-4.1199e-10, offb_ota=-4.2475e-10, off_max_na=2.7305, i_ctl=1.7383e-05, i_det=-1.7218e-05, i_ota=-8.6086e-06, i_cell=4.5304e-05, i_sup=-0.0035222, ictl_ua=17.383, idet_ua=17.218, iota_ua=8.6086, bias_ma=0.045304, idd_ma=3.5222
startup ss_cold_fastrc: vra_end=0.11833, vrb_end=0.11833, tena=2.0002e-06, tenb=0.000101, tsa=2.063e-06, tsb=0.00010106, settle_fast_us=0.062889, settle_slow_us=0.0628, settle_us=0.062889, offa_ctl=6.3277e-10, offa_det=-1.5857e-09, offa_ota=-1.4331e-09, offb_ctl=6.5964e-11, offb_det=-2.8882e-10, offb_ota=-2.9452e-10, off_max_na=2.3861, i_ctl=2.2665e-05, i_det=-2.269e-05, i_ota=-1.1344e-05, i_cell=5.91e-05, i_sup=-0.0037559, ictl_ua=22.665, idet_ua=22.69, iota_ua=11.344, bias_ma=0.0591, idd_ma=3.7559
startup ff_hot_slowrc: vra_end=0.16091, vrb_end=0.16091, tena=2.0001e-06, tenb=0.000101, tsa=2.0868e-06, tsb=0.00010109, settle_fast_us=0.086635, settle_slow_us=0.0867, settle_us=0.0867, offa_ctl=1.3867e-09, offa_det=-2.9129e-08, offa_ota=-1.4762e-08, offb_ctl=1.3883e-09, offb_det=-2.9116e-08, offb_ota=-1.4566e-08, off_max_na=42.504, i_ctl=1.7176e-05, i_det=-1.6999e-05, i_ota=-8.4986e-06, i_cell=4.4964e-05, i_sup=-0.0034995, ictl_ua=17.176, idet_ua=16.999, iota_ua=8.4986, bias_ma=0.044964, idd_ma=3.4996
startup sf_cold: vra_end=0.12518, vrb_end=0.12518, tena=2.0001e-06, tenb=0.000101, tsa=2.0632e-06, tsb=0.00010106, settle_fast_us=0.063098, settle_slow_us=0.0631, settle_us=0.0631, offa_ctl=8.7839e-10, offa_det=-1.7861e-09, offa_ota=-1.5993e-09, offb_ctl=7.9544e-11, offb_det=-3.377e-10, offb_ota=-3.3731e-10, off_max_na=2.5069, i_ctl=2.0803e-05, i_det=-2.0722e-05, i_ota=-1.036e-05, i_cell=5.4312e-05, i_sup=-0.003784, ictl_ua=20.803, idet_ua=20.722, iota_ua=10.36, bias_ma=0.054312, idd_ma=3.7841
startup fs_hot: vra_end=0.15336, vrb_end=0.15336, tena=2.0001e-06, tenb=0.000101, tsa=2.0865e-06, tsb=0.00010109, settle_fast_us=0.086354, settle_slow_us=0.0863, settle_us=0.086354, offa_ctl=2.8337e-10, offa_det=-1.7855e-08, offa_ota=-9.3493e-09, offb_ctl=2.794e-10, offb_det=-1.767e-08, offb_ota=-8.8667e-09, off_max_na=26.921, i_ctl=1.8506e-05, i_det=-1.8404e-05, i_ota=-9.201e-06, i_cell=4.8345e-05, i_sup=-0.0034608, ictl_ua=18.506, idet_ua=18.404, iota_ua=9.201, bias_ma=0.048345, idd_ma=3.4608
shunt ff_hot_low: trimmed_pct=6.3388
shunt ss_cold_high: trimmed_pct=2.4887
shunt ss_cold_fastrc: trimmed_pct=4.2406
shunt ff_hot_slowrc: trimmed_pct=6.6978
shunt sf_cold: trimmed_pct=4.859
shunt fs_hot: trimmed_pct=5.5705
psrr ff_hot_low: peak=-49.96..-48.736, psrr_db=-48.736
psrr ss_cold_high: peak=-48.442..-48.081, psrr_db=-48.081
psrr ss_cold_fastrc: peak=-53.42..-52.421, psrr_db=-52.421
psrr ff_hot_slowrc: peak=-46.299..-45.662, psrr_db=-45.662
psrr sf_cold: peak=-50.453..-50.126, psrr_db=-50.126
psrr fs_hot: peak=-49.637..-48.348, psrr_db=-48.348
offset ff_hot_low: offset_mv=0.14062
offset ss_cold_high: offset_mv=0.10116
offset ss_cold_fastrc: offset_mv=0.090694
offset ff_hot_slowrc: offset_mv=0.13858
offset sf_cold: offset_mv=0.10096
offset fs_hot: offset_mv=0.12579
comparator ff_hot_low: edge1=1.0202e-08, edge2=3.0202e-08, q_up=3.1409e-07, trip_up=0.00013603, q_down=7.9415e-07, trip_down=-0.00013603, trip_up_mv=0.13603, trip_down_mv=-0.13603, offset_mv=0, decision_ns=3.8912
comparator ss_cold_high: edge1=1.0203e-08, edge2=3.0203e-08, q_up=3.136e-07, trip_up=0.00013604, q_down=7.9365e-07, trip_down=-0.00013604, trip_up_mv=0.13604, trip_down_mv=-0.13604, offset_mv=0, decision_ns=3.3938
comparator ss_cold_fastrc: edge1=1.0243e-08, edge2=3.0243e-08, q_up=3.156e-07, trip_up=0.00013657, q_down=7.957e-07, trip_down=-0.00013659, trip_up_mv=0.13657, trip_down_mv=-0.13659, offset_mv=6.7e-06, decision_ns=5.3613
comparator ff_hot_slowrc: edge1=1.0202e-08, edge2=3.0202e-08, q_up=3.1406e-07, trip_up=0.00013603, q_down=7.9412e-07, trip_down=-0.00013603, trip_up_mv=0.13603, trip_down_mv=-0.13603, offset_mv=0, decision_ns=3.8625
comparator sf_cold: edge1=1.0226e-08, edge2=3.0226e-08, q_up=3.1433e-07, trip_up=0.00013635, q_down=7.944e-07, trip_down=-0.00013635, trip_up_mv=0.13635, trip_down_mv=-0.13635, offset_mv=0, decision_ns=4.0989
comparator fs_hot: edge1=1.0216e-08, edge2=3.0216e-08, q_up=3.1512e-07, trip_up=0.00013621, q_down=7.9518e-07, trip_down=-0.00013621, trip_up_mv=0.13621, trip_down_mv=-0.13621, offset_mv=0, decision_ns=4.8994
trim ff_hot_low: t_done=1.7654e-06, done_us=1.7654, trim_code=31, gain_db=19.999, offset_mv=0.1321, pretrim_mv=0.1321
trim ss_cold_high: t_done=1.7654e-06, done_us=1.7654, trim_code=31, gain_db=21.037, offset_mv=0.0987, pretrim_mv=0.0972
trim ss_cold_fastrc: t_done=1.7654e-06, done_us=1.7654, trim_code=31, gain_db=17.684, offset_mv=0.0855, pretrim_mv=0.0882
trim ff_hot_slowrc: t_done=1.7654e-06, done_us=1.7654, trim_code=31, gain_db=21.348, offset_mv=0.132, pretrim_mv=0.129
trim sf_cold: t_done=1.7654e-06, done_us=1.7654, trim_code=31, gain_db=18.927, offset_mv=0.0976, pretrim_mv=0.0983
trim fs_hot: t_done=1.7654e-06, done_us=1.7654, trim_code=31, gain_db=20.361, offset_mv=0.1139, pretrim_mv=0.1126
row gain_max, missed on the schematic: 17.4347 dB (at least 18) at ss_cold_fastrc; 6 values from 17.435 to 20.958, 1 outside
row bw_max, met on the schematic: 518.872 MHz (at least 400) at ff_hot_slowrc; 6 values from 518.87 to 800.34
row bw_stretch, met on the schematic: 518.872 MHz (at least 500) at ff_hot_slowrc; 6 values from 518.87 to 800.34
row noise, met on the schematic: 3.21667 nV/rtHz (at most 5) at ff_hot_slowrc; 6 values from 2.3556 to 3.2167
row function_tt, missed on the schematic: 2.2512 dB (at most 1) at ff_hot_slowrc; 6 values from 0.1001 to 2.2512, 1 outside
row agc_spread, missed on the schematic: 2.2512 dB (at most 1) at ff_hot_slowrc; 6 values from 0.1001 to 2.2512, 1 outside
row agc_level, measured on the schematic: 166.138 mVpp (no limit) at ff_hot_low; 6 values from 85.732 to 205.12
row agc_settle, met on the schematic: 1.0264 us (at most 2) at ff_hot_slowrc; 6 values from 0.2715 to 1.0264
row loop_pm, not measured: 2 of 6 runs gave no value: at ff_hot_low, the command of bench loop exited with 1: "error "$x lies outside [lindex $xs 0] to [lindex $xs end]""; see build/runs/crossed_belvar/spec/loop/ff_hot_low/command.log
row bias_startup, met on the schematic: 0.0867 us (at most 1) at ff_hot_slowrc; 6 values from 0.062816 to 0.0867
row source_offset_trimmed, met on the schematic: 6.69785 percent (at most 10) at ff_hot_slowrc; 6 values from 2.4887 to 6.6978
Not a sign-off. Schematic of bias_gen, detector, error_ota, cal_switch, strongarm and 4 more; runs in build/runs/crossed_belvar/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain at 100 MHz, extracted | at least 18 | 17.435 | dB | ss_cold_fastrc | 17.435 | 20.958 | missed on the schematic |
| Bandwidth at maximum gain into the detector, extracted | at least 400 | 518.87 | MHz | ff_hot_slowrc | 518.87 | 800.34 | met on the schematic |
| Bandwidth at maximum gain, extracted (stretch) | at least 500 | 518.87 | MHz | ff_hot_slowrc | 518.87 | 800.34 | met on the schematic (stretch) |
| Input-referred noise at 100 MHz, from .noise (stretch) | at most 5 | 3.2167 | nV/rtHz | ff_hot_slowrc | 2.3556 | 3.2167 | met on the schematic (stretch) |
| Whole circuit after calibration: output spread, 20 to 100 mVpp at 200 MHz, typical | at most 1 | 2.2512 | dB | ff_hot_slowrc | 0.1001 | 2.2512 | missed on the schematic |
| Output amplitude spread, 20 to 100 mVpp differential at 200 MHz | at most 1 | 2.2512 | dB | ff_hot_slowrc | 0.1001 | 2.2512 | missed on the schematic |
| Regulated output amplitude, differential (printed) | no limit | 166.14 | mVpp | ff_hot_low | 85.732 | 205.12 | measured on the schematic (stretch) |
| Settling to within 1 dB of final amplitude after a 20 to 100 mVpp step | at most 2 | 1.0264 | us | ff_hot_slowrc | 0.2715 | 1.0264 | met on the schematic |
| AGC loop phase margin, loop assembled from transistor block runs at the corner | at least 60 |  | deg |  |  |  | not measured |
| Constant-gm reference within 2 percent of its final current after en rises | at most 1 | 0.0867 | us | ff_hot_slowrc | 0.062816 | 0.0867 | met on the schematic |
| Share of a source offset trimmed away by calibration, plus and minus 3 mV at the source | at most 10 | 6.6978 | percent | ff_hot_slowrc | 2.4887 | 6.6978 | met on the schematic |
