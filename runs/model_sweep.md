# Model against the transistors and its full dynamic-range sweep

Written by `make model-sweep` with `signoff sim signoff/belvar.toml model --corner tt,ss_hot,ss_cold,ff_cold`, which exited with status 0.
The block is what that command printed; the table and runs/model_sweep.csv are its spec/table.md and spec/values.csv.

```
model tt: gain_err_db=0.1514, level_err_db=0.1155
model ss_hot: gain_err_db=0.1547, level_err_db=0.1764
model ss_cold: gain_err_db=0.2534, level_err_db=0.1579
model ff_cold: gain_err_db=0.3352, level_err_db=0.1329
row model_gain, met on the schematic: 0.3352 dB (at most 1) at ff_cold; 4 values from 0.1514 to 0.3352
Not a sign-off. Schematic of gain_ctrl, bias_gen, squarer, replica, det_load and 3 more; runs in build/runs/model_sweep/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model gain against the transistors at 100 MHz, worst over the control range | at most 1 | 0.3352 | dB | ff_cold | 0.1514 | 0.3352 | met on the schematic |

## Dynamic-range sweep

Written by `tclsh scripts/model_sweep.tcl` from the model cards of the runs above, so every figure in this section is the model's: the loop settles on 20 mVpp at 200 MHz from maximum gain, then the input steps to each amplitude at 3 us. Output level over the last 0.3 us of 6 us; settling to within 1 dB of it. runs/model_sweep_levels.csv holds the figures and doc/model_sweep.png plots them.

```
tt, 2 mVpp in: 20.2 mVpp out, settled in 0.772 us, vctl 0.011 V
tt, 5 mVpp in: 50.5 mVpp out, settled in 0.867 us, vctl 0.014 V
tt, 10 mVpp in: 93.0 mVpp out, settled in 1.077 us, vctl 0.164 V
tt, 20 mVpp in: 98.8 mVpp out, settled in 0.000 us, vctl 0.279 V
tt, 45 mVpp in: 98.4 mVpp out, settled in 0.327 us, vctl 0.328 V
tt, 100 mVpp in: 97.5 mVpp out, settled in 0.407 us, vctl 0.362 V
tt, 200 mVpp in: 95.0 mVpp out, settled in 0.482 us, vctl 0.385 V
tt, 500 mVpp in: 88.8 mVpp out, settled in 0.547 us, vctl 0.405 V
tt, 1000 mVpp in: 90.7 mVpp out, settled in 0.552 us, vctl 0.412 V
ss_hot, 2 mVpp in: 18.6 mVpp out, settled in 1.007 us, vctl 0.018 V
ss_hot, 5 mVpp in: 46.4 mVpp out, settled in 1.092 us, vctl 0.038 V
ss_hot, 10 mVpp in: 86.4 mVpp out, settled in 1.257 us, vctl 0.141 V
ss_hot, 20 mVpp in: 99.8 mVpp out, settled in 0.000 us, vctl 0.249 V
ss_hot, 45 mVpp in: 99.4 mVpp out, settled in 0.552 us, vctl 0.302 V
ss_hot, 100 mVpp in: 98.5 mVpp out, settled in 0.657 us, vctl 0.338 V
ss_hot, 200 mVpp in: 96.5 mVpp out, settled in 0.772 us, vctl 0.365 V
ss_hot, 500 mVpp in: 91.8 mVpp out, settled in 0.877 us, vctl 0.388 V
ss_hot, 1000 mVpp in: 95.6 mVpp out, settled in 0.887 us, vctl 0.395 V
ss_cold, 2 mVpp in: 17.2 mVpp out, settled in 0.602 us, vctl 0.011 V
ss_cold, 5 mVpp in: 43.0 mVpp out, settled in 0.642 us, vctl 0.013 V
ss_cold, 10 mVpp in: 84.9 mVpp out, settled in 0.897 us, vctl 0.038 V
ss_cold, 20 mVpp in: 98.4 mVpp out, settled in 0.000 us, vctl 0.176 V
ss_cold, 45 mVpp in: 97.9 mVpp out, settled in 0.347 us, vctl 0.220 V
ss_cold, 100 mVpp in: 96.6 mVpp out, settled in 0.472 us, vctl 0.247 V
ss_cold, 200 mVpp in: 93.4 mVpp out, settled in 0.572 us, vctl 0.265 V
ss_cold, 500 mVpp in: 86.0 mVpp out, settled in 0.647 us, vctl 0.279 V
ss_cold, 1000 mVpp in: 87.1 mVpp out, settled in 0.657 us, vctl 0.282 V
ff_cold, 2 mVpp in: 21.0 mVpp out, settled in 0.552 us, vctl 0.007 V
ff_cold, 5 mVpp in: 52.5 mVpp out, settled in 0.622 us, vctl 0.010 V
ff_cold, 10 mVpp in: 96.3 mVpp out, settled in 0.822 us, vctl 0.210 V
ff_cold, 20 mVpp in: 98.6 mVpp out, settled in 0.000 us, vctl 0.323 V
ff_cold, 45 mVpp in: 98.2 mVpp out, settled in 0.202 us, vctl 0.366 V
ff_cold, 100 mVpp in: 97.3 mVpp out, settled in 0.247 us, vctl 0.395 V
ff_cold, 200 mVpp in: 94.7 mVpp out, settled in 0.292 us, vctl 0.415 V
ff_cold, 500 mVpp in: 87.6 mVpp out, settled in 0.337 us, vctl 0.432 V
ff_cold, 1000 mVpp in: 87.0 mVpp out, settled in 0.342 us, vctl 0.438 V
```
