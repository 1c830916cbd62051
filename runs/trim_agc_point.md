# Offset after calibration with the loop held at the 100 mVpp point

Written by `make trim-agc-point` with `signoff sim runs/records.toml trim_agc --corner tt`, which exited with status 0.
The block is what that command printed; the table and runs/trim_agc_point.csv are its spec/table.md and spec/values.csv.

```
trim_agc tt mismatch: t_done=1.7654e-06..1.7654e-06(sigma 1.51e-12), plus=0.00029105..0.002466(sigma 0.000621), minus=-0.0018598..0.00041096(sigma 0.000671), vctl=0.3303..0.37705(sigma 0.0147), trim_code=22..39(sigma 4.14), dc_gain=0.86384..1.248(sigma 0.127), agc_offset_mv=0.093711..1.4(sigma 0.374)
row offset_trim_agc, met on the schematic: 1.39996 mV (at most 3) at tt sample 6; 12 values from 0.093711 to 1.4
Not a sign-off. Schematic of sg13g2_buf_1, bias_gen, detector, error_ota, cal_switch and 4 more; runs in build/runs/trim_agc_point/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset after calibration, with the loop held at the 100 mVpp point by the tone | at most 3 | 1.4 | mV | tt sample 6 | 0.093711 | 1.4 | met on the schematic |
