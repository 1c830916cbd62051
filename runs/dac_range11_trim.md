# Calibration at range 11 at ss_cold

Written by `make dac-range11` with `signoff sim signoff/belvar.toml trim --corner ss_cold --at range1=1 --at range0=1`, which exited with status 0.
The block is what that command printed; the table and runs/dac_range11_trim.csv are its spec/table.md and spec/values.csv.

```
trim ss_cold range0=1.0 range1=1.0 mismatch: t_done=1.7654e-06..1.7654e-06(sigma 2.81e-12), done_us=1.7654..1.7654(sigma 5.15e-06), trim_code=28..33(sigma 1.87), gain_db=18.699..20.04(sigma 0.487), offset_mv=0.0897..0.2792(sigma 0.0617), pretrim_mv=0.0787..1.1204(sigma 0.333)
row offset_trimmed, met on the schematic: 0.2792 mV (at most 3) at ss_cold range0=1.0 range1=1.0 sample 7; 12 values from 0.0897 to 0.2792
row offset_pretrim, measured on the schematic: 0.4948 mV (no limit) at ss_cold range0=1.0 range1=1.0 sample 1; 12 values from 0.0787 to 1.1204
Not a sign-off. Schematic of sg13g2_buf_1, bias_gen, detector, error_ota, cal_switch and 4 more; runs in build/runs/dac_range11_trim/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset after trim, magnitude | at most 3 | 0.2792 | mV | ss_cold range0=1.0 range1=1.0 sample 7 | 0.0897 | 0.2792 | met on the schematic |
| Input-referred offset before trim, magnitude (printed) | no limit | 0.4948 | mV | ss_cold range0=1.0 range1=1.0 sample 1 | 0.0787 | 1.1204 | measured on the schematic (stretch) |
