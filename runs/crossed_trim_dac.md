# Trim dac at crossed corners

Written by `make crossed-trim_dac` with `signoff sim runs/trim_dac_crossed.toml dac --corner ss_cold_fastrc,ss_hot_fastrc,ff_cold_slowrc,ff_hot_slowrc,sf_cold,fs_hot,ff_hot_low,ss_cold_high --samples 0`, which exited with status 0.
The block is what that command printed; the table and runs/crossed_trim_dac.csv are its spec/table.md and spec/values.csv.

```
dac ss_cold_fastrc: fs_ua=446.22, dnl_lsb=0.0060442, inl_lsb=0.0045342
dac ss_hot_fastrc: fs_ua=454.56, dnl_lsb=0.0072348, inl_lsb=0.0042545
dac ff_cold_slowrc: fs_ua=478.13, dnl_lsb=0.0059919, inl_lsb=0.0035148
dac ff_hot_slowrc: fs_ua=480.88, dnl_lsb=0.0052737, inl_lsb=0.0030902
dac sf_cold: fs_ua=463.43, dnl_lsb=0.0060117, inl_lsb=0.0035162
dac fs_hot: fs_ua=466.73, dnl_lsb=0.0066914, inl_lsb=0.0038512
dac ff_hot_low: fs_ua=480.88, dnl_lsb=0.0052737, inl_lsb=0.0030902
dac ss_cold_high: fs_ua=480.41, dnl_lsb=0.0052449, inl_lsb=0.0031212
Not a sign-off. Extracted netlists; runs in build/runs/crossed_trim_dac/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
