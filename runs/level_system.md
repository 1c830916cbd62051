# Whole circuit on 12 mismatch samples at tt and ss_cold

Written by `make level-samples` with `signoff sim signoff/belvar.toml system --corner tt,ss_cold --samples 12`, which exited with status 0.
The block is what that command printed; the table and runs/level_system.csv are its spec/table.md and spec/values.csv.

```
system tt: t_done=2.2857e-06, done_us=2.2857, trim_code=31, det_code=32, overrange=0, overshoot_pct=324.18, spread_db=0.5615, level_mvpp=96.98, settle_us=0.1965
system ss_cold: t_done=2.2856e-06, done_us=2.2856, trim_code=31, det_code=25, overrange=0, overshoot_pct=307.82, spread_db=0.3348, level_mvpp=96.772, settle_us=0.2364
system tt mismatch: t_done=2.2856e-06..2.2857e-06(sigma 4.53e-11), done_us=2.2856..2.2857(sigma 4.64e-05), trim_code=25..35(sigma 3.42), det_code=25..50(sigma 7.35), overrange=0, overshoot_pct=316.85..327.22(sigma 3.39), spread_db=0.4453..0.6509(sigma 0.0573), level_mvpp=92.525..103.79(sigma 3.06), settle_us=0.1665..0.2365(sigma 0.0174)
system ss_cold mismatch: t_done=2.2854e-06..2.2856e-06(sigma 6.4e-11), done_us=2.2854..2.2856(sigma 6.34e-05), trim_code=23..39(sigma 4.57), det_code=22..54(sigma 9.03), overrange=0, overshoot_pct=303.25..313.41(sigma 3.42), spread_db=0.2609..0.44(sigma 0.0633), level_mvpp=91.026..102.68(sigma 3.54), settle_us=0.2114..0.3065(sigma 0.0282)
row function_tt, met on the schematic: 0.5615 dB (at most 1) at tt; 2 values from 0.3348 to 0.5615
row agc_spread, met on the schematic: 0.5615 dB (at most 1) at tt; 2 values from 0.3348 to 0.5615
row agc_level, measured on the schematic: 96.98 mVpp (no limit) at tt; 2 values from 96.772 to 96.98
row agc_settle, met on the schematic: 0.2364 us (at most 2) at ss_cold; 2 values from 0.1965 to 0.2364
row level_window, met on the schematic: 96.772 mVpp (at least 89.13, at most 112.2) at ss_cold; 2 values from 96.772 to 96.98
Not a sign-off. Schematic of sg13g2_buf_1, bias_gen, replica, squarer, det_load and 6 more; runs in build/runs/level_system/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit after calibration: output spread, 20 to 100 mVpp at 200 MHz, typical | at most 1 | 0.5615 | dB | tt | 0.3348 | 0.5615 | met on the schematic |
| Output amplitude spread, 20 to 100 mVpp differential at 200 MHz | at most 1 | 0.5615 | dB | tt | 0.3348 | 0.5615 | met on the schematic |
| Regulated output amplitude, differential (printed) | no limit | 96.98 | mVpp | tt | 96.772 | 96.98 | measured on the schematic (stretch) |
| Settling to within 1 dB of final amplitude after a 20 to 100 mVpp step | at most 2 | 0.2364 | us | ss_cold | 0.1965 | 0.2364 | met on the schematic |
| Whole circuit: regulated level at vset 0.25 V within 1 dB of 100 mVpp | at least 89.13, at most 112.2 | 96.772 | mVpp | ss_cold | 96.772 | 96.98 | met on the schematic |

## Whole circuit against the level bench

Written by `tclsh scripts/level_compare.tcl` from the two runs above: the regulated level at vset 0.25 V at each corner, nominal and over the 12 seeds, then each run's detector code and level. The kit draws each device's mismatch in netlist order, so one seed is a different part in each bench, and the benches are compared as distributions.

| Corner | Bench | Nominal (mVpp) | Samples | Least (mVpp) | Greatest (mVpp) | Mean (mVpp) | Sigma (mVpp) | Furthest from 100 mVpp (dB) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | whole circuit | 96.77 | 12 | 91.03 | 102.68 | 96.10 | 3.54 | -0.82 |
| ss_cold | level bench | 97.66 | 12 | 94.98 | 107.17 | 98.89 | 3.98 | +0.60 |
| tt | whole circuit | 96.98 | 12 | 92.53 | 103.79 | 97.87 | 3.06 | -0.67 |
| tt | level bench | 98.78 | 12 | 94.20 | 102.58 | 99.59 | 2.83 | -0.52 |

Each run, the nominal one and one per seed; a seed is a different part in each bench.

| Run | Detector code, whole circuit | Detector code, level bench | Level, whole circuit (mVpp) | Level, level bench (mVpp) |
|---|---|---|---|---|
| ss cold | 25 | 27 | 96.77 | 97.66 |
| ss cold sample 1 | 28 | 12 | 94.10 | 106.55 |
| ss cold sample 2 | 35 | 27 | 92.50 | 99.74 |
| ss cold sample 3 | 35 | 22 | 94.00 | 98.06 |
| ss cold sample 4 | 41 | 17 | 91.03 | 95.86 |
| ss cold sample 5 | 54 | 20 | 92.35 | 96.50 |
| ss cold sample 6 | 24 | 20 | 97.16 | 99.07 |
| ss cold sample 7 | 26 | 36 | 97.15 | 94.98 |
| ss cold sample 8 | 28 | 12 | 101.45 | 107.17 |
| ss cold sample 9 | 28 | 25 | 96.57 | 96.89 |
| ss cold sample 10 | 24 | 21 | 102.68 | 98.65 |
| ss cold sample 11 | 22 | 36 | 97.56 | 96.01 |
| ss cold sample 12 | 34 | 34 | 96.65 | 97.19 |
| tt | 32 | 29 | 96.98 | 98.78 |
| tt sample 1 | 33 | 20 | 92.53 | 99.58 |
| tt sample 2 | 36 | 29 | 97.64 | 101.91 |
| tt sample 3 | 28 | 28 | 98.31 | 102.10 |
| tt sample 4 | 42 | 29 | 94.05 | 96.32 |
| tt sample 5 | 50 | 27 | 95.47 | 101.58 |
| tt sample 6 | 29 | 18 | 96.87 | 101.29 |
| tt sample 7 | 26 | 38 | 97.97 | 96.90 |
| tt sample 8 | 33 | 24 | 103.79 | 102.58 |
| tt sample 9 | 32 | 33 | 97.33 | 96.57 |
| tt sample 10 | 26 | 22 | 101.25 | 101.29 |
| tt sample 11 | 25 | 34 | 99.90 | 94.20 |
| tt sample 12 | 29 | 31 | 99.38 | 100.78 |
