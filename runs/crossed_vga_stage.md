# Gain stage at crossed corners

Written by `make crossed-vga_stage` with `signoff sim runs/vga_stage_crossed.toml stage --corner ff_hot_low,ss_cold_high,ss_cold_fastrc,ff_hot_slowrc,sf_cold,fs_hot`, which exited with status 0.
The block is what that command printed; the table and runs/crossed_vga_stage.csv are its spec/table.md and spec/values.csv.

```
stage ff_hot_low: out_cm_v=0.34751, tail_vsd_v=0.35722, pair_vsd_v=0.37527, stage_gain_db=9.3649, stage_bw=6.3181e+08, stage_bw_mhz=631.81
stage ss_cold_high: out_cm_v=0.34021, tail_vsd_v=0.40544, pair_vsd_v=0.57435, stage_gain_db=10.66, stage_bw=6.859e+08, stage_bw_mhz=685.9
stage ss_cold_fastrc: out_cm_v=0.33554, tail_vsd_v=0.15516, pair_vsd_v=0.5893, stage_gain_db=10.088, stage_bw=8.6153e+08, stage_bw_mhz=861.53
stage ff_hot_slowrc: out_cm_v=0.35205, tail_vsd_v=0.37003, pair_vsd_v=0.35793, stage_gain_db=9.8051, stage_bw=4.9617e+08, stage_bw_mhz=496.17
stage sf_cold: out_cm_v=0.33745, tail_vsd_v=0.25884, pair_vsd_v=0.48371, stage_gain_db=10.168, stage_bw=7.4996e+08, stage_bw_mhz=749.96
stage fs_hot: out_cm_v=0.33803, tail_vsd_v=0.27702, pair_vsd_v=0.46496, stage_gain_db=9.7263, stage_bw=5.589e+08, stage_bw_mhz=558.9
row stage_gain, met: 9.364937 dB (at least 9) at ff_hot_low; 6 values from 9.3649 to 10.66
Not a sign-off. Extracted netlists; runs in build/runs/crossed_vga_stage/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of one stage at 100 MHz, maximum gain, loaded by the next stage, extracted | at least 9 | 9.3649 | dB | ff_hot_low | 9.3649 | 10.66 | met |
