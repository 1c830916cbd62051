# Gain stage on the capacitance-only extraction at tt and ss_cold

Written by `make stage-rc` with `signoff sim signoff/vga_stage.toml stage --corner tt,ss_cold`, which exited with status 0.
The block is what that command printed; the table and runs/stage_c.csv are its spec/table.md and spec/values.csv.

```
stage tt: out_cm_v=0.33877, tail_vsd_v=0.37502, pair_vsd_v=0.48621, stage_gain_db=10.059, stage_bw=7.5228e+08, stage_bw_mhz=752.28
stage ss_cold: out_cm_v=0.33255, tail_vsd_v=0.16806, pair_vsd_v=0.57939, stage_gain_db=10.654, stage_bw=7.7929e+08, stage_bw_mhz=779.29
row stage_gain, met: 10.05916 dB (at least 9) at tt; 2 values from 10.059 to 10.654
Not a sign-off. Extracted netlists; runs in build/runs/stage_c/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of one stage at 100 MHz, maximum gain, loaded by the next stage, extracted | at least 9 | 10.059 | dB | tt | 10.059 | 10.654 | met |
