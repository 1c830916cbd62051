# Model against the transistors and its full dynamic-range sweep

Written by `make model-sweep` with `signoff sim signoff/belvar.toml model --corner tt,ss_hot,ss_cold,ff_cold`, which exited with status 0.
The block is what that command printed; the table and runs/model_sweep.csv are its spec/table.md and spec/values.csv.

```
model tt: gain_err_db=0.1329, level_err_db=0.1102
model ss_hot: gain_err_db=0.1765, level_err_db=0.2295
model ss_cold: gain_err_db=0.1748, level_err_db=0.2072
model ff_cold: gain_err_db=0.1763, level_err_db=0.2205
row model_gain, met on the schematic: 0.1765 dB (at most 1) at ss_hot; 4 values from 0.1329 to 0.1765
row model_level, met on the schematic: 0.2295 dB (at most 0.5) at ss_hot; 4 values from 0.1102 to 0.2295
Not a sign-off. Schematic of gain_ctrl, bias_gen, squarer, replica, det_load and 3 more; runs in build/runs/model_sweep/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model gain against the transistors at 100 MHz, worst over the control range | at most 1 | 0.1765 | dB | ss_hot | 0.1329 | 0.1765 | met on the schematic |
| Model's regulated level against the transistors at 20, 45 and 100 mVpp, 200 MHz, worst | at most 0.5 | 0.2295 | dB | ss_hot | 0.1102 | 0.2295 | met on the schematic |

## Dynamic-range sweep

Written by `tclsh scripts/model_sweep.tcl` from the model cards of the runs above, so every figure in this section is the model's: the loop settles on 20 mVpp at 200 MHz from maximum gain, then the input steps to each amplitude at 3 us. Output level over the last 0.3 us of 6 us; settling to within 1 dB of it. runs/model_sweep_levels.csv holds the figures and doc/model_sweep.png plots them.

```
tt, 2 mVpp in: 20.7 mVpp out, settled in 0.372 us, vctl 0.017 V
tt, 5 mVpp in: 51.8 mVpp out, settled in 0.417 us, vctl 0.019 V
tt, 10 mVpp in: 97.3 mVpp out, settled in 0.632 us, vctl 0.124 V
tt, 20 mVpp in: 98.4 mVpp out, settled in 0.000 us, vctl 0.280 V
tt, 45 mVpp in: 98.0 mVpp out, settled in 0.142 us, vctl 0.340 V
tt, 100 mVpp in: 97.0 mVpp out, settled in 0.177 us, vctl 0.379 V
tt, 200 mVpp in: 94.6 mVpp out, settled in 0.207 us, vctl 0.407 V
tt, 500 mVpp in: 87.6 mVpp out, settled in 0.237 us, vctl 0.430 V
tt, 1000 mVpp in: 86.6 mVpp out, settled in 0.242 us, vctl 0.437 V
ss_hot, 2 mVpp in: 21.8 mVpp out, settled in 0.632 us, vctl 0.021 V
ss_hot, 5 mVpp in: 54.4 mVpp out, settled in 0.722 us, vctl 0.024 V
ss_hot, 10 mVpp in: 97.4 mVpp out, settled in 0.902 us, vctl 0.157 V
ss_hot, 20 mVpp in: 99.3 mVpp out, settled in 0.000 us, vctl 0.292 V
ss_hot, 45 mVpp in: 98.9 mVpp out, settled in 0.247 us, vctl 0.355 V
ss_hot, 100 mVpp in: 98.1 mVpp out, settled in 0.307 us, vctl 0.400 V
ss_hot, 200 mVpp in: 96.0 mVpp out, settled in 0.367 us, vctl 0.431 V
ss_hot, 500 mVpp in: 90.4 mVpp out, settled in 0.417 us, vctl 0.460 V
ss_hot, 1000 mVpp in: 92.1 mVpp out, settled in 0.427 us, vctl 0.469 V
ss_cold, 2 mVpp in: 21.6 mVpp out, settled in 0.352 us, vctl 0.016 V
ss_cold, 5 mVpp in: 54.0 mVpp out, settled in 0.392 us, vctl 0.019 V
ss_cold, 10 mVpp in: 98.2 mVpp out, settled in 0.517 us, vctl 0.130 V
ss_cold, 20 mVpp in: 98.4 mVpp out, settled in 0.000 us, vctl 0.248 V
ss_cold, 45 mVpp in: 97.9 mVpp out, settled in 0.132 us, vctl 0.295 V
ss_cold, 100 mVpp in: 96.8 mVpp out, settled in 0.182 us, vctl 0.327 V
ss_cold, 200 mVpp in: 94.1 mVpp out, settled in 0.217 us, vctl 0.348 V
ss_cold, 500 mVpp in: 86.4 mVpp out, settled in 0.247 us, vctl 0.365 V
ss_cold, 1000 mVpp in: 84.8 mVpp out, settled in 0.252 us, vctl 0.370 V
ff_cold, 2 mVpp in: 19.6 mVpp out, settled in 0.237 us, vctl 0.013 V
ff_cold, 5 mVpp in: 48.9 mVpp out, settled in 0.267 us, vctl 0.016 V
ff_cold, 10 mVpp in: 96.4 mVpp out, settled in 0.482 us, vctl 0.059 V
ff_cold, 20 mVpp in: 98.2 mVpp out, settled in 0.000 us, vctl 0.278 V
ff_cold, 45 mVpp in: 97.8 mVpp out, settled in 0.092 us, vctl 0.339 V
ff_cold, 100 mVpp in: 96.8 mVpp out, settled in 0.112 us, vctl 0.377 V
ff_cold, 200 mVpp in: 94.2 mVpp out, settled in 0.132 us, vctl 0.402 V
ff_cold, 500 mVpp in: 86.4 mVpp out, settled in 0.147 us, vctl 0.423 V
ff_cold, 1000 mVpp in: 83.0 mVpp out, settled in 0.147 us, vctl 0.429 V
```

## Parameters at each corner

What the model bench printed at each corner of the run above (spec/model/CORNER/command.log), then the card it wrote (model_card.spice).

### tt

```
stage 1: x 0.2331 and k 17.164 at maximum gain, share from vctl 0.337 V over 61.9 mV with power 1.65, x 0.2356 to 0.0670, k 17.150 to 16.559, zero 370 MHz, output pole 607 MHz
stage 2: x 0.2321 and k 17.210 at maximum gain, share from vctl 0.359 V over 64.1 mV with power 1.84, x 0.2358 to 0.0001, k 17.181 to 16.572, zero 345 MHz, output pole 1213 MHz
stage 2: output resistance 714 to 861 ohm differential
stage 2: feedthrough -33.14 dB at 100 MHz
stage 1: linear input range 235.8 mV
stage 2: linear input range 229.9 mV
detector at 50 MHz: 23.78 V/V^2, 4.3 % under the square law at 100 mVpp, lower pair's drains 1120 MHz, output poles 26.08 and 255.1 MHz, input 17.21 kohm differential behind 8.92 MHz, 1.09 mV with no tone
replica: input 0.12889 vset, 25.87 V/V^2, 0.8 % under the square law at vset 0.25 V, where it gives 26.76 mV
ota: gm 73.1 uS, 3.83 uA at most, loop capacitor 5.33 pF
control: pole 64.6 MHz
compared at 17 points from vctl 0.015 to 0.495 V (-23.08 dB); worst at 0.285 V
gain_err_db = 0.1329
transistors: regulated level 98.30 mVpp at vset 0.25 V, detector code 30
model: regulated level 98.23 mVpp with 20 mVpp in
model: regulated level 97.96 mVpp with 45 mVpp in
model: regulated level 97.06 mVpp with 100 mVpp in
level_err_db = 0.1102
.model belvar_corner belvar_model kon1=17.1498 koff1=16.5591 xa1=0.0670249 xb1=0.168527 v01=0.337434 vs1=0.0619363 al1=1.64539 fz1=3.70435e+08 fo1=6.07394e+08 kon2=17.1813 koff2=16.5721 xa2=5.15815e-05 xb2=0.23575 v02=0.359142 vs2=0.0640587 al2=1.83564 fz2=3.44851e+08 fo2=1.21284e+09 ron2=713.755 roff2=860.888 ft2=3.50412e-11 vov1=0.191216 vov2=0.186589 rdet=17205.9 fhp=8.9169e+06 fsq=1.11957e+09 kd=23.7815 vd=0.103939 fd1=2.60839e+07 fd2=2.55141e+08 ratio=0.128886 kr=25.8719 vr=0.180626 gm=7.30937e-05 imax=3.83435e-06 cloop=5.33475e-12 vhigh=1.2 fctl=6.45863e+07
```

### ss_hot

```
stage 1: x 0.2343 and k 17.318 at maximum gain, share from vctl 0.324 V over 60.6 mV with power 1.15, x 0.2362 to 0.0635, k 17.290 to 16.402, zero 316 MHz, output pole 495 MHz
stage 2: x 0.2336 and k 17.356 at maximum gain, share from vctl 0.360 V over 69.7 mV with power 1.53, x 0.2396 to 0.0000, k 17.322 to 16.461, zero 212 MHz, output pole 896 MHz
stage 2: output resistance 965 to 1148 ohm differential
stage 2: feedthrough -30.54 dB at 100 MHz
stage 1: linear input range 235.6 mV
stage 2: linear input range 230.5 mV
detector at 50 MHz: 23.61 V/V^2, 4.6 % under the square law at 100 mVpp, lower pair's drains 813 MHz, output poles 18.54 and 181.5 MHz, input 22.50 kohm differential behind 6.12 MHz, 1.16 mV with no tone
replica: input 0.12887 vset, 25.56 V/V^2, 1.4 % under the square law at vset 0.25 V, where it gives 26.27 mV
ota: gm 50.7 uS, 2.83 uA at most, loop capacitor 5.80 pF
control: pole 54.1 MHz
compared at 18 points from vctl 0.015 to 0.525 V (-20.54 dB); worst at 0.195 V
gain_err_db = 0.1765
transistors: regulated level 100.72 mVpp at vset 0.25 V, detector code 30
model: regulated level 99.11 mVpp with 20 mVpp in
model: regulated level 98.88 mVpp with 45 mVpp in
model: regulated level 98.10 mVpp with 100 mVpp in
level_err_db = 0.2295
.model belvar_corner belvar_model kon1=17.2896 koff1=16.4019 xa1=0.0634711 xb1=0.172727 v01=0.324368 vs1=0.0606096 al1=1.14562 fz1=3.16357e+08 fo1=4.95335e+08 kon2=17.3219 koff2=16.4609 xa2=1.43918e-14 xb2=0.239589 v02=0.359682 vs2=0.0697269 al2=1.52868 fz2=2.11739e+08 fo2=8.95879e+08 ron2=964.538 roff2=1147.8 ft2=4.7322e-11 vov1=0.190835 vov2=0.186892 rdet=22504 fhp=6.11578e+06 fsq=8.12737e+08 kd=23.6133 vd=0.101407 fd1=1.85405e+07 fd2=1.81474e+08 ratio=0.12887 kr=25.565 vr=0.137138 gm=5.07355e-05 imax=2.83248e-06 cloop=5.79753e-12 vhigh=1.08 fctl=5.41058e+07
```

### ss_cold

```
stage 1: x 0.2347 and k 17.331 at maximum gain, share from vctl 0.313 V over 55.1 mV with power 2.16, x 0.2373 to 0.0659, k 17.289 to 16.609, zero 343 MHz, output pole 616 MHz
stage 2: x 0.2354 and k 17.383 at maximum gain, share from vctl 0.329 V over 55.4 mV with power 2.37, x 0.2385 to 0.0003, k 17.329 to 16.584, zero 327 MHz, output pole 1237 MHz
stage 2: output resistance 697 to 838 ohm differential
stage 2: feedthrough -33.55 dB at 100 MHz
stage 1: linear input range 215.3 mV
stage 2: linear input range 215.8 mV
detector at 50 MHz: 28.90 V/V^2, 6.2 % under the square law at 100 mVpp, lower pair's drains 1128 MHz, output poles 25.55 and 250.7 MHz, input 16.62 kohm differential behind 8.37 MHz, 0.93 mV with no tone
replica: input 0.12887 vset, 31.26 V/V^2, 2.0 % under the square law at vset 0.25 V, where it gives 31.96 mV
ota: gm 68.6 uS, 2.90 uA at most, loop capacitor 5.83 pF
control: pole 51.1 MHz
compared at 14 points from vctl 0.015 to 0.405 V (-20.11 dB); worst at 0.225 V
gain_err_db = 0.1748
transistors: regulated level 99.21 mVpp at vset 0.25 V, detector code 30
model: regulated level 98.23 mVpp with 20 mVpp in
model: regulated level 97.92 mVpp with 45 mVpp in
model: regulated level 96.87 mVpp with 100 mVpp in
level_err_db = 0.2072
.model belvar_corner belvar_model kon1=17.2894 koff1=16.6088 xa1=0.0659131 xb1=0.171343 v01=0.312503 vs1=0.0550561 al1=2.16466 fz1=3.43332e+08 fo1=6.15604e+08 kon2=17.3286 koff2=16.5837 xa2=0.000302699 xb2=0.238155 v02=0.32925 vs2=0.0554184 al2=2.3735 fz2=3.27474e+08 fo2=1.23708e+09 ron2=697.277 roff2=837.53 ft2=3.34318e-11 vov1=0.174341 vov2=0.174699 rdet=16623.2 fhp=8.36997e+06 fsq=1.12755e+09 kd=28.8972 vd=0.0866971 fd1=2.5553e+07 fd2=2.50691e+08 ratio=0.12887 kr=31.2629 vr=0.113751 gm=6.85909e-05 imax=2.90382e-06 cloop=5.83154e-12 vhigh=1.08 fctl=5.10874e+07
```

### ff_cold

```
stage 1: x 0.2276 and k 17.107 at maximum gain, share from vctl 0.368 V over 65.4 mV with power 2.41, x 0.2305 to 0.0704, k 17.096 to 16.598, zero 428 MHz, output pole 743 MHz
stage 2: x 0.2267 and k 17.149 at maximum gain, share from vctl 0.388 V over 65.1 mV with power 2.60, x 0.2297 to 0.0002, k 17.122 to 16.596, zero 561 MHz, output pole 1655 MHz
stage 2: output resistance 523 to 637 ohm differential
stage 2: feedthrough -35.46 dB at 100 MHz
stage 1: linear input range 241.5 mV
stage 2: linear input range 234.4 mV
detector at 50 MHz: 22.87 V/V^2, 3.6 % under the square law at 100 mVpp, lower pair's drains 1542 MHz, output poles 37.26 and 363.3 MHz, input 13.04 kohm differential behind 13.30 MHz, 1.05 mV with no tone
replica: input 0.12891 vset, 25.05 V/V^2, 0.0 % under the square law at vset 0.25 V, where it gives 26.15 mV
ota: gm 103.2 uS, 5.25 uA at most, loop capacitor 4.86 pF
control: pole 79.8 MHz
compared at 16 points from vctl 0.015 to 0.465 V (-20.01 dB); worst at 0.255 V
gain_err_db = 0.1763
transistors: regulated level 99.27 mVpp at vset 0.25 V, detector code 29
model: regulated level 98.02 mVpp with 20 mVpp in
model: regulated level 97.74 mVpp with 45 mVpp in
model: regulated level 96.78 mVpp with 100 mVpp in
level_err_db = 0.2205
.model belvar_corner belvar_model kon1=17.0957 koff1=16.5978 xa1=0.0703805 xb1=0.160166 v01=0.367686 vs1=0.0653891 al1=2.4063 fz1=4.28352e+08 fo1=7.42554e+08 kon2=17.122 koff2=16.5963 xa2=0.000200597 xb2=0.22952 v02=0.388298 vs2=0.0650663 al2=2.59699 fz2=5.61399e+08 fo2=1.65499e+09 ron2=522.979 roff2=637.014 ft2=2.6834e-11 vov1=0.196707 vov2=0.191073 rdet=13036.4 fhp=1.32964e+07 fsq=1.54228e+09 kd=22.8749 vd=0.113618 fd1=3.72596e+07 fd2=3.63269e+08 ratio=0.128907 kr=25.053 vr=45979.2 gm=0.000103205 imax=5.25461e-06 cloop=4.8594e-12 vhigh=1.32 fctl=7.97945e+07
```
