# Signal path at range 11 and both code ends at ss_cold

Written by `make dac-range11` with `signoff sim signoff/belvar.toml ac --corner ss_cold --at range1=1 --at range0=1 --at code=0,63`, which exited with status 0.
The block is what that command printed; the table and runs/dac_range11_ac.csv are its spec/table.md and spec/values.csv.

```
ac ss_cold code=0.0 range0=1.0 range1=1.0: vcm_v=0.25424, g100=18.97..18.97, bw=6.7984e+08..6.891e+08, gain_db=18.97, bw_mhz=679.84
ac ss_cold code=63.0 range0=1.0 range1=1.0: vcm_v=0.25424, g100=18.97..18.97, bw=6.798e+08..6.8906e+08, gain_db=18.97, bw_mhz=679.8
row gain_max, met on the schematic: 18.97 dB (at least 18) at ss_cold code=0.0 range0=1.0 range1=1.0; 2 values from 18.97 to 18.97
row bw_max, met on the schematic: 679.801 MHz (at least 400) at ss_cold code=63.0 range0=1.0 range1=1.0; 2 values from 679.8 to 679.84
row bw_stretch, met on the schematic: 679.801 MHz (at least 500) at ss_cold code=63.0 range0=1.0 range1=1.0; 2 values from 679.8 to 679.84
Not a sign-off. Schematic of bias_gen, detector, error_ota, cal_switch, strongarm and 4 more; runs in build/runs/dac_range11_ac/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain at 100 MHz, extracted | at least 18 | 18.97 | dB | ss_cold code=0.0 range0=1.0 range1=1.0 | 18.97 | 18.97 | met on the schematic |
| Bandwidth at maximum gain into the detector, extracted | at least 400 | 679.8 | MHz | ss_cold code=63.0 range0=1.0 range1=1.0 | 679.8 | 679.84 | met on the schematic |
| Bandwidth at maximum gain, extracted (stretch) | at least 500 | 679.8 | MHz | ss_cold code=63.0 range0=1.0 range1=1.0 | 679.8 | 679.84 | met on the schematic (stretch) |
