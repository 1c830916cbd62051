# Comparator offset with 300 samples at tt

Written by `make comparator-300` with `signoff sim signoff/belvar.toml comparator --corner tt --samples 300`, which exited with status 0.
The block is what that command printed; the table and runs/comparator_300.csv are its spec/table.md and spec/values.csv.

```
comparator tt mismatch: edge1=1.0194e-08..1.0211e-08(sigma 2.51e-12), edge2=3.0194e-08..3.0211e-08(sigma 2.52e-12), q_up=2.5377e-07..3.9378e-07(sigma 2.82e-08), trip_up=-0.00066401..0.0012027(sigma 0.000377), q_down=7.1442e-07..8.5433e-07(sigma 2.85e-08), trip_down=-0.00093608..0.00093061(sigma 0.00038), trip_up_mv=-0.66401..1.2027(sigma 0.377), trip_down_mv=-0.93608..0.93061(sigma 0.38), offset_mv=0..1.0667(sigma 0.23), decision_ns=3.4374..4.7619(sigma 0.241)
row comparator_offset, met on the schematic: 1.06667 mV (at most 1.5) at tt sample 263; 300 values from 0 to 1.0667
Not a sign-off. Schematic of sg13g2_buf_2, strongarm, sg13g2_inv_1; runs in build/runs/comparator_300/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator offset referred to its input, magnitude | at most 1.5 | 1.0667 | mV | tt sample 263 | 0 | 1.0667 | met on the schematic |
