# Gain stage at crossed corners

Written by `make crossed-vga_stage` with `signoff sim runs/vga_stage_crossed.toml stage --corner ss_cold_fastrc,ss_hot_fastrc,ff_cold_slowrc,ff_hot_slowrc,sf_cold,fs_hot,ff_hot_low,ss_cold_high`, which exited with status 0.
The block is what that command printed; the table and runs/crossed_vga_stage.csv are its spec/table.md and spec/values.csv.

```
stage ss_cold_fastrc: out_cm_v=0.33152, tail_vsd_v=0.15275, pair_vsd_v=0.59572, stage_gain_db=10.005, stage_bw=1.0123e+09, stage_bw_mhz=1012.3
stage ss_hot_fastrc: out_cm_v=0.33447, tail_vsd_v=0.22802, pair_vsd_v=0.51752, stage_gain_db=9.5717, stage_bw=7.4107e+08, stage_bw_mhz=741.07
stage ff_cold_slowrc: out_cm_v=0.33644, tail_vsd_v=0.29157, pair_vsd_v=0.45199, stage_gain_db=10.396, stage_bw=7.6592e+08, stage_bw_mhz=765.92
stage ff_hot_slowrc: out_cm_v=0.3504, tail_vsd_v=0.36433, pair_vsd_v=0.36527, stage_gain_db=9.9584, stage_bw=5.6132e+08, stage_bw_mhz=561.32
stage sf_cold: out_cm_v=0.33504, tail_vsd_v=0.25473, pair_vsd_v=0.49023, stage_gain_db=10.167, stage_bw=8.7117e+08, stage_bw_mhz=871.17
stage fs_hot: out_cm_v=0.33581, tail_vsd_v=0.27204, pair_vsd_v=0.47216, stage_gain_db=9.798, stage_bw=6.4064e+08, stage_bw_mhz=640.64
stage ff_hot_low: out_cm_v=0.34564, tail_vsd_v=0.35114, pair_vsd_v=0.38321, stage_gain_db=9.412, stage_bw=7.3456e+08, stage_bw_mhz=734.56
stage ss_cold_high: out_cm_v=0.33826, tail_vsd_v=0.40139, pair_vsd_v=0.58035, stage_gain_db=10.692, stage_bw=7.8481e+08, stage_bw_mhz=784.81
row stage_gain, met: 9.412037 dB (at least 9) at ff_hot_low; 8 values from 9.412 to 10.692
Not a sign-off. Extracted netlists; runs in build/runs/crossed_vga_stage/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of one stage at 100 MHz, maximum gain, loaded by the next stage, extracted | at least 9 | 9.412 | dB | ff_hot_low | 9.412 | 10.692 | met |
