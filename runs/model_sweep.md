# Model against the transistors and its full dynamic-range sweep

Written by `make model-sweep` with `signoff sim signoff/belvar.toml model --corner tt,ss_hot,ss_cold,ff_cold`, which exited with status 0.
The block is what that command printed; the table and runs/model_sweep.csv are its spec/table.md and spec/values.csv.

```
model tt: gain_err_db=0.1846
model ss_hot: gain_err_db=0.1196
model ss_cold: gain_err_db=0.1078
model ff_cold: gain_err_db=0.3151
row model_gain, met on the schematic: 0.3151 dB (at most 1) at ff_cold; 4 values from 0.1078 to 0.3151
Not a sign-off. Schematic of gain_ctrl, bias_gen, detector, error_ota, strongarm and 1 more; runs in build/runs/model_sweep/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model gain against the transistors at 100 MHz, worst over the control range | at most 1 | 0.3151 | dB | ff_cold | 0.1078 | 0.3151 | met on the schematic |

## Dynamic-range sweep

Written by `tclsh scripts/model_sweep.tcl` from the model cards of the runs above, so every figure in this section is the model's: the loop settles on 20 mVpp at 200 MHz from maximum gain, then the input steps to each amplitude at 3 us. Output level over the last 0.3 us of 6 us; settling to within 1 dB of it. runs/model_sweep_levels.csv holds the figures and doc/model_sweep.png plots them.

```
tt, 2 mVpp in: 20.6 mVpp out, settled in 0.667 us, vctl 0.010 V
tt, 5 mVpp in: 51.6 mVpp out, settled in 0.727 us, vctl 0.012 V
tt, 10 mVpp in: 99.7 mVpp out, settled in 0.977 us, vctl 0.114 V
tt, 20 mVpp in: 110.1 mVpp out, settled in 0.000 us, vctl 0.270 V
tt, 45 mVpp in: 109.6 mVpp out, settled in 0.307 us, vctl 0.323 V
tt, 100 mVpp in: 108.5 mVpp out, settled in 0.422 us, vctl 0.358 V
tt, 200 mVpp in: 105.8 mVpp out, settled in 0.517 us, vctl 0.381 V
tt, 500 mVpp in: 98.6 mVpp out, settled in 0.597 us, vctl 0.401 V
tt, 1000 mVpp in: 99.8 mVpp out, settled in 0.612 us, vctl 0.407 V
ss_hot, 2 mVpp in: 19.2 mVpp out, settled in 0.727 us, vctl 0.013 V
ss_hot, 5 mVpp in: 48.0 mVpp out, settled in 0.777 us, vctl 0.014 V
ss_hot, 10 mVpp in: 94.2 mVpp out, settled in 0.977 us, vctl 0.074 V
ss_hot, 20 mVpp in: 118.4 mVpp out, settled in 0.000 us, vctl 0.232 V
ss_hot, 45 mVpp in: 118.0 mVpp out, settled in 0.502 us, vctl 0.293 V
ss_hot, 100 mVpp in: 116.9 mVpp out, settled in 0.687 us, vctl 0.331 V
ss_hot, 200 mVpp in: 114.3 mVpp out, settled in 0.837 us, vctl 0.357 V
ss_hot, 500 mVpp in: 108.1 mVpp out, settled in 0.972 us, vctl 0.380 V
ss_hot, 1000 mVpp in: 110.8 mVpp out, settled in 1.002 us, vctl 0.387 V
ss_cold, 2 mVpp in: 17.7 mVpp out, settled in 0.697 us, vctl 0.012 V
ss_cold, 5 mVpp in: 44.2 mVpp out, settled in 0.742 us, vctl 0.014 V
ss_cold, 10 mVpp in: 86.8 mVpp out, settled in 0.992 us, vctl 0.041 V
ss_cold, 20 mVpp in: 99.7 mVpp out, settled in 0.000 us, vctl 0.175 V
ss_cold, 45 mVpp in: 99.2 mVpp out, settled in 0.362 us, vctl 0.220 V
ss_cold, 100 mVpp in: 97.9 mVpp out, settled in 0.522 us, vctl 0.247 V
ss_cold, 200 mVpp in: 94.8 mVpp out, settled in 0.637 us, vctl 0.265 V
ss_cold, 500 mVpp in: 87.3 mVpp out, settled in 0.727 us, vctl 0.278 V
ss_cold, 1000 mVpp in: 88.6 mVpp out, settled in 0.742 us, vctl 0.282 V
ff_cold, 2 mVpp in: 21.3 mVpp out, settled in 0.502 us, vctl 0.006 V
ff_cold, 5 mVpp in: 53.1 mVpp out, settled in 0.557 us, vctl 0.009 V
ff_cold, 10 mVpp in: 100.8 mVpp out, settled in 0.787 us, vctl 0.181 V
ff_cold, 20 mVpp in: 104.2 mVpp out, settled in 0.000 us, vctl 0.318 V
ff_cold, 45 mVpp in: 103.8 mVpp out, settled in 0.182 us, vctl 0.364 V
ff_cold, 100 mVpp in: 102.8 mVpp out, settled in 0.242 us, vctl 0.394 V
ff_cold, 200 mVpp in: 100.1 mVpp out, settled in 0.292 us, vctl 0.414 V
ff_cold, 500 mVpp in: 92.5 mVpp out, settled in 0.342 us, vctl 0.431 V
ff_cold, 1000 mVpp in: 91.5 mVpp out, settled in 0.347 us, vctl 0.437 V
```
