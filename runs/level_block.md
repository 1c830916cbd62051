# Level bench with the same 12 seeds at tt and ss_cold

Written by `make level-samples` with `signoff sim signoff/belvar.toml level --corner tt,ss_cold --samples 12`, which exited with status 0.
The block is what that command printed; the table and runs/level_block.csv are its spec/table.md and spec/values.csv.

```
level tt mismatch: det_code=18..38(sigma 5.94), residual_mv=-0.90958..0.63314(sigma 0.505), balance_low_mv=10.415..13.406(sigma 0.844), offset_pct=-8.7338..4.7228(sigma 4.38), lower_margin_mv=69.237..77.275(sigma 2.17), ota_tail_margin_mv=345.27..382.93(sigma 11.2), level_mvpp=94.198..102.58(sigma 2.83), level_db=-0.5192..0.2208(sigma 0.249)
level ss_cold mismatch: det_code=12..36(sigma 8.4), residual_mv=-0.53551..0.37652(sigma 0.34), balance_low_mv=12.303..15.856(sigma 0.991), offset_pct=-3.6838..2.6663(sigma 2.42), lower_margin_mv=48.88..57.503(sigma 2.84), ota_tail_margin_mv=261.27..294.4(sigma 11.7), level_mvpp=94.982..107.17(sigma 3.98), level_db=-0.4472..0.6013(sigma 0.341)
level tt: det_code=29, residual_mv=0.070393, balance_low_mv=11.845, offset_pct=0.59429, lower_margin_mv=76.329, ota_tail_margin_mv=361.86, level_mvpp=98.782, level_db=-0.1064
level ss_cold: det_code=27, residual_mv=0.25933, balance_low_mv=14.284, offset_pct=1.8154, lower_margin_mv=56.99, ota_tail_margin_mv=275.7, level_mvpp=97.661, level_db=-0.2056
row level_trimmed, met on the schematic: 107.168 mVpp (at least 89.13, at most 112.2) at ss_cold sample 8; 24 values from 94.198 to 107.17
row detector_offset, met on the schematic: 4.384854 percent (at most 6.67) at tt, sigma of 12 samples; 2 values from 2.4245 to 4.3849
row detector_headroom, met on the schematic: 56.9904 mV (at least 50) at ss_cold; 2 values from 56.99 to 76.329
row ota_headroom, met on the schematic: 275.7 mV (at least 50) at ss_cold; 2 values from 275.7 to 361.86
Not a sign-off. Schematic of bias_gen, replica, squarer, det_load, error_ota; runs in build/runs/level_block/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated level at vset 0.25 V after the detector trim, within 1 dB of 100 mVpp, detector and loop blocks | at least 89.13, at most 112.2 | 107.17 | mVpp | ss_cold sample 8 | 94.198 | 107.17 | met on the schematic |
| Detector offset after trim, signal against replica, sigma as a share of the balance at vset 0.15 V | at most 6.67 | 4.3849 | percent | tt, sigma of 12 samples | 2.4245 | 4.3849 | met on the schematic |
| Vsd over Vdsat of the squarers' lower pairs, signal and replica, least over vset 0.15 to 0.3 V | at least 50 | 56.99 | mV | ss_cold | 56.99 | 76.329 | met on the schematic |
| Vsd over Vdsat of the error ota's tails, least over vset 0.15 to 0.3 V | at least 50 | 275.7 | mV | ss_cold | 275.7 | 361.86 | met on the schematic |
