# Comparator offset with 300 samples at tt

Written by `make comparator-300` with `signoff sim signoff/belvar.toml comparator --corner tt --samples 300`, which exited with status 0.
The block is what that command printed; the table and runs/comparator_300.csv are its spec/table.md and spec/values.csv.

```
comparator tt mismatch: edge1=1.0194e-08..1.0211e-08(sigma 2.51e-12), edge2=3.0194e-08..3.0211e-08(sigma 2.52e-12), q_up=3.3398e-07..5.3463e-07(sigma 4.26e-08), trip_up=-0.0007982..0.00097959(sigma 0.000379), q_down=1.054e-06..1.2541e-06(sigma 4.22e-08), trip_down=-0.00097964..0.00079822(sigma 0.000375), trip_up_mv=-0.7982..0.97959(sigma 0.379), trip_down_mv=-0.97964..0.79822(sigma 0.375), offset_mv=0..0.88891(sigma 0.227), decision_ns=3.5215..4.8376(sigma 0.228)
row comparator_offset, met on the schematic: 0.888907 mV (at most 1.5) at tt sample 7; 300 values from 0 to 0.88891
Not a sign-off. Schematic of sg13g2_buf_2, strongarm, sg13g2_inv_1; runs in build/runs/comparator_300/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator offset referred to its input, magnitude | at most 1.5 | 0.88891 | mV | tt sample 7 | 0 | 0.88891 | met on the schematic |
