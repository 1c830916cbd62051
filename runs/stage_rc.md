# Gain stage on Magic's resistance and capacitance extraction at tt and ss_cold

Written by `make stage-rc` with `signoff sim runs/vga_stage_rc.toml stage --corner tt,ss_cold`, which exited with status 0.
The block is what that command printed; the table and runs/stage_rc.csv are its spec/table.md and spec/values.csv.

```
stage tt: out_cm_v=0.33672, tail_vsd_v=0.3773, pair_vsd_v=0.4857, stage_gain_db=9.9248, stage_bw=7.1334e+08, stage_bw_mhz=713.34
stage ss_cold: out_cm_v=0.33057, tail_vsd_v=0.17029, pair_vsd_v=0.57885, stage_gain_db=10.525, stage_bw=7.3491e+08, stage_bw_mhz=734.91
row stage_gain, met: 9.92483 dB (at least 9) at tt; 2 values from 9.9248 to 10.525
Not a sign-off. Extracted netlists; runs in build/runs/stage_rc/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of one stage at 100 MHz, maximum gain, loaded by the next stage, extracted | at least 9 | 9.9248 | dB | tt | 9.9248 | 10.525 | met |

## Against the capacitance-only extraction

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of one stage at 100 MHz, maximum gain, loaded by the next stage, extracted | at least 9 | 10.059 | dB | tt | 10.059 | 10.654 | met |
