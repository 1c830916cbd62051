# Model against the transistors and its full dynamic-range sweep

Written by `make model-sweep` with `signoff sim signoff/belvar.toml model --corner tt,ss_hot,ss_cold,ff_cold`, which exited with status 0.
The block is what that command printed; the table and runs/model_sweep.csv are its spec/table.md and spec/values.csv.

```
model tt: gain_err_db=0.1329, level_err_db=0.0842
model ss_hot: gain_err_db=0.1765, level_err_db=0.1355
model ss_cold: gain_err_db=0.1747, level_err_db=0.0783
model ff_cold: gain_err_db=0.1763, level_err_db=0.092
row model_gain, met on the schematic: 0.1765 dB (at most 1) at ss_hot; 4 values from 0.1329 to 0.1765
row model_level, met on the schematic: 0.1355 dB (at most 0.5) at ss_hot; 4 values from 0.0783 to 0.1355
Not a sign-off. Schematic of gain_ctrl, bias_gen, squarer, replica, det_load and 3 more; runs in build/runs/model_sweep/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model gain against the transistors at 100 MHz, worst over the control range | at most 1 | 0.1765 | dB | ss_hot | 0.1329 | 0.1765 | met on the schematic |
| Model's regulated level against the transistors at 20, 45 and 100 mVpp, 200 MHz, worst | at most 0.5 | 0.1355 | dB | ss_hot | 0.0783 | 0.1355 | met on the schematic |

## Dynamic-range sweep

Written by `tclsh scripts/model_sweep.tcl` from the model cards of the runs above, so every figure in this section is the model's: the loop settles on 20 mVpp at 200 MHz from maximum gain, then the input steps to each amplitude at 3 us. Output level over the last 0.3 us of 6 us; settling to within 1 dB of it. runs/model_sweep_levels.csv holds the figures and doc/model_sweep.png plots them.

```
tt, 2 mVpp in: 20.8 mVpp out, settled in 0.632 us, vctl 0.011 V
tt, 5 mVpp in: 51.8 mVpp out, settled in 0.712 us, vctl 0.014 V
tt, 10 mVpp in: 95.8 mVpp out, settled in 0.952 us, vctl 0.135 V
tt, 20 mVpp in: 99.2 mVpp out, settled in 0.000 us, vctl 0.280 V
tt, 45 mVpp in: 98.8 mVpp out, settled in 0.257 us, vctl 0.339 V
tt, 100 mVpp in: 97.9 mVpp out, settled in 0.312 us, vctl 0.379 V
tt, 200 mVpp in: 95.4 mVpp out, settled in 0.367 us, vctl 0.406 V
tt, 500 mVpp in: 88.3 mVpp out, settled in 0.417 us, vctl 0.429 V
tt, 1000 mVpp in: 87.2 mVpp out, settled in 0.422 us, vctl 0.437 V
ss_hot, 2 mVpp in: 21.8 mVpp out, settled in 0.952 us, vctl 0.015 V
ss_hot, 5 mVpp in: 54.4 mVpp out, settled in 1.082 us, vctl 0.018 V
ss_hot, 10 mVpp in: 95.3 mVpp out, settled in 1.182 us, vctl 0.167 V
ss_hot, 20 mVpp in: 100.0 mVpp out, settled in 0.000 us, vctl 0.291 V
ss_hot, 45 mVpp in: 99.7 mVpp out, settled in 0.377 us, vctl 0.354 V
ss_hot, 100 mVpp in: 98.8 mVpp out, settled in 0.457 us, vctl 0.399 V
ss_hot, 200 mVpp in: 96.7 mVpp out, settled in 0.537 us, vctl 0.431 V
ss_hot, 500 mVpp in: 91.1 mVpp out, settled in 0.607 us, vctl 0.459 V
ss_hot, 1000 mVpp in: 92.7 mVpp out, settled in 0.617 us, vctl 0.468 V
ss_cold, 2 mVpp in: 21.7 mVpp out, settled in 0.587 us, vctl 0.011 V
ss_cold, 5 mVpp in: 54.1 mVpp out, settled in 0.657 us, vctl 0.014 V
ss_cold, 10 mVpp in: 97.4 mVpp out, settled in 0.802 us, vctl 0.134 V
ss_cold, 20 mVpp in: 98.7 mVpp out, settled in 0.000 us, vctl 0.247 V
ss_cold, 45 mVpp in: 98.2 mVpp out, settled in 0.227 us, vctl 0.295 V
ss_cold, 100 mVpp in: 97.1 mVpp out, settled in 0.317 us, vctl 0.327 V
ss_cold, 200 mVpp in: 94.4 mVpp out, settled in 0.382 us, vctl 0.348 V
ss_cold, 500 mVpp in: 86.7 mVpp out, settled in 0.437 us, vctl 0.365 V
ss_cold, 1000 mVpp in: 85.1 mVpp out, settled in 0.447 us, vctl 0.370 V
ff_cold, 2 mVpp in: 19.6 mVpp out, settled in 0.492 us, vctl 0.007 V
ff_cold, 5 mVpp in: 49.0 mVpp out, settled in 0.547 us, vctl 0.010 V
ff_cold, 10 mVpp in: 94.4 mVpp out, settled in 0.842 us, vctl 0.093 V
ff_cold, 20 mVpp in: 99.1 mVpp out, settled in 0.000 us, vctl 0.277 V
ff_cold, 45 mVpp in: 98.7 mVpp out, settled in 0.207 us, vctl 0.338 V
ff_cold, 100 mVpp in: 97.7 mVpp out, settled in 0.252 us, vctl 0.377 V
ff_cold, 200 mVpp in: 95.1 mVpp out, settled in 0.292 us, vctl 0.402 V
ff_cold, 500 mVpp in: 87.2 mVpp out, settled in 0.327 us, vctl 0.422 V
ff_cold, 1000 mVpp in: 83.7 mVpp out, settled in 0.332 us, vctl 0.429 V
```

## Parameters at each corner

What the model bench printed at each corner of the run above (spec/model/CORNER/command.log), then the card it wrote (model_card.spice).

### tt

```
stage 1: x 0.2331 and k 17.164 at maximum gain, share from vctl 0.337 V over 61.9 mV with power 1.65, x 0.2356 to 0.0670, k 17.150 to 16.559, zero 371 MHz, output pole 607 MHz
stage 2: x 0.2321 and k 17.210 at maximum gain, share from vctl 0.359 V over 64.1 mV with power 1.84, x 0.2358 to 0.0001, k 17.181 to 16.572, zero 345 MHz, output pole 1213 MHz
stage 2: output resistance 714 to 861 ohm differential
stage 2: feedthrough -33.14 dB at 100 MHz
stage 1: linear input range 235.8 mV
stage 2: linear input range 229.9 mV
detector at 50 MHz: 28.80 V/V^2, 4.0 % under the square law at 100 mVpp, lower pair's drains 1109 MHz, output poles 20.93 and 280.8 MHz, input 17.21 kohm differential behind 8.92 MHz, 1.35 mV with no tone
replica: input 0.12889 vset, 31.67 V/V^2, 0.0 % under the square law at vset 0.25 V, where it gives 33.09 mV
ota: gm 98.6 uS, 6.47 uA at most, loop capacitor 15.23 pF
control: pole 64.6 MHz
compared at 17 points from vctl 0.015 to 0.495 V (-23.08 dB); worst at 0.285 V
gain_err_db = 0.1329
transistors: regulated level 98.82 mVpp at vset 0.25 V, detector code 29
model: regulated level 99.01 mVpp with 20 mVpp in
model: regulated level 98.77 mVpp with 45 mVpp in
model: regulated level 97.86 mVpp with 100 mVpp in
level_err_db = 0.0842
.model belvar_corner belvar_model kon1=17.1498 koff1=16.5591 xa1=0.0670249 xb1=0.168527 v01=0.337434 vs1=0.0619363 al1=1.64539 fz1=3.70511e+08 fo1=6.07424e+08 kon2=17.1813 koff2=16.5721 xa2=5.1585e-05 xb2=0.23575 v02=0.359142 vs2=0.0640587 al2=1.83564 fz2=3.44871e+08 fo2=1.21253e+09 ron2=713.755 roff2=860.888 ft2=3.50413e-11 vov1=0.191216 vov2=0.186589 rdet=17207.5 fhp=8.91679e+06 fsq=1.10916e+09 kd=28.7985 vd=0.108331 fd1=2.09255e+07 fd2=2.80782e+08 ratio=0.128886 kr=31.6677 vr=44528.3 gm=9.85901e-05 imax=6.46689e-06 cloop=1.5233e-11 vhigh=1.2 fctl=6.45863e+07
```

### ss_hot

```
stage 1: x 0.2343 and k 17.318 at maximum gain, share from vctl 0.324 V over 60.6 mV with power 1.15, x 0.2362 to 0.0635, k 17.290 to 16.402, zero 316 MHz, output pole 495 MHz
stage 2: x 0.2336 and k 17.356 at maximum gain, share from vctl 0.360 V over 69.7 mV with power 1.53, x 0.2396 to 0.0000, k 17.322 to 16.461, zero 212 MHz, output pole 896 MHz
stage 2: output resistance 965 to 1148 ohm differential
stage 2: feedthrough -30.54 dB at 100 MHz
stage 1: linear input range 235.6 mV
stage 2: linear input range 230.5 mV
detector at 50 MHz: 28.68 V/V^2, 4.3 % under the square law at 100 mVpp, lower pair's drains 807 MHz, output poles 14.94 and 199.3 MHz, input 22.51 kohm differential behind 6.12 MHz, 1.43 mV with no tone
replica: input 0.12887 vset, 31.14 V/V^2, 0.0 % under the square law at vset 0.25 V, where it gives 32.56 mV
ota: gm 69.9 uS, 5.28 uA at most, loop capacitor 15.02 pF
control: pole 54.1 MHz
compared at 18 points from vctl 0.015 to 0.525 V (-20.54 dB); worst at 0.195 V
gain_err_db = 0.1765
transistors: regulated level 100.39 mVpp at vset 0.25 V, detector code 29
model: regulated level 99.86 mVpp with 20 mVpp in
model: regulated level 99.62 mVpp with 45 mVpp in
model: regulated level 98.84 mVpp with 100 mVpp in
level_err_db = 0.1355
.model belvar_corner belvar_model kon1=17.2896 koff1=16.4019 xa1=0.0634711 xb1=0.172727 v01=0.324368 vs1=0.0606096 al1=1.14562 fz1=3.1642e+08 fo1=4.95357e+08 kon2=17.3219 koff2=16.4609 xa2=7.13966e-15 xb2=0.239589 v02=0.359682 vs2=0.0697269 al2=1.52868 fz2=2.11744e+08 fo2=8.95681e+08 ron2=964.538 roff2=1147.8 ft2=4.73222e-11 vov1=0.190835 vov2=0.186892 rdet=22505.5 fhp=6.11573e+06 fsq=8.06577e+08 kd=28.6804 vd=0.104825 fd1=1.49394e+07 fd2=1.99331e+08 ratio=0.12887 kr=31.1419 vr=0.792584 gm=6.99239e-05 imax=5.28044e-06 cloop=1.50221e-11 vhigh=1.08 fctl=5.41058e+07
```

### ss_cold

```
stage 1: x 0.2347 and k 17.331 at maximum gain, share from vctl 0.313 V over 55.1 mV with power 2.16, x 0.2373 to 0.0659, k 17.289 to 16.609, zero 343 MHz, output pole 616 MHz
stage 2: x 0.2354 and k 17.383 at maximum gain, share from vctl 0.329 V over 55.4 mV with power 2.37, x 0.2385 to 0.0003, k 17.329 to 16.584, zero 327 MHz, output pole 1237 MHz
stage 2: output resistance 697 to 838 ohm differential
stage 2: feedthrough -33.55 dB at 100 MHz
stage 1: linear input range 215.3 mV
stage 2: linear input range 215.8 mV
detector at 50 MHz: 35.94 V/V^2, 5.8 % under the square law at 100 mVpp, lower pair's drains 1119 MHz, output poles 20.19 and 275.4 MHz, input 16.62 kohm differential behind 8.37 MHz, 1.17 mV with no tone
replica: input 0.12887 vset, 38.96 V/V^2, 1.2 % under the square law at vset 0.25 V, where it gives 40.18 mV
ota: gm 91.0 uS, 4.55 uA at most, loop capacitor 16.00 pF
control: pole 51.1 MHz
compared at 14 points from vctl 0.015 to 0.405 V (-20.11 dB); worst at 0.225 V
gain_err_db = 0.1747
transistors: regulated level 97.59 mVpp at vset 0.25 V, detector code 27
model: regulated level 98.48 mVpp with 20 mVpp in
model: regulated level 98.19 mVpp with 45 mVpp in
model: regulated level 97.15 mVpp with 100 mVpp in
level_err_db = 0.0783
.model belvar_corner belvar_model kon1=17.2894 koff1=16.6088 xa1=0.0659131 xb1=0.171343 v01=0.312503 vs1=0.0550562 al1=2.16467 fz1=3.43378e+08 fo1=6.15623e+08 kon2=17.3286 koff2=16.5837 xa2=0.000302705 xb2=0.238155 v02=0.32925 vs2=0.0554184 al2=2.37351 fz2=3.27492e+08 fo2=1.23688e+09 ron2=697.277 roff2=837.53 ft2=3.34319e-11 vov1=0.174341 vov2=0.174699 rdet=16624.1 fhp=8.36989e+06 fsq=1.11881e+09 kd=35.9412 vd=0.0902096 fd1=2.01945e+07 fd2=2.75399e+08 ratio=0.12887 kr=38.9645 vr=0.14438 gm=9.09589e-05 imax=4.55253e-06 cloop=1.60044e-11 vhigh=1.08 fctl=5.10874e+07
```

### ff_cold

```
stage 1: x 0.2276 and k 17.107 at maximum gain, share from vctl 0.368 V over 65.4 mV with power 2.41, x 0.2305 to 0.0704, k 17.096 to 16.598, zero 428 MHz, output pole 743 MHz
stage 2: x 0.2267 and k 17.149 at maximum gain, share from vctl 0.388 V over 65.1 mV with power 2.60, x 0.2297 to 0.0002, k 17.122 to 16.596, zero 561 MHz, output pole 1654 MHz
stage 2: output resistance 523 to 637 ohm differential
stage 2: feedthrough -35.46 dB at 100 MHz
stage 1: linear input range 241.5 mV
stage 2: linear input range 234.4 mV
detector at 50 MHz: 27.42 V/V^2, 3.3 % under the square law at 100 mVpp, lower pair's drains 1526 MHz, output poles 29.95 and 400.5 MHz, input 13.04 kohm differential behind 13.30 MHz, 1.28 mV with no tone
replica: input 0.12891 vset, 30.69 V/V^2, 0.0 % under the square law at vset 0.25 V, where it gives 32.12 mV
ota: gm 140.0 uS, 8.52 uA at most, loop capacitor 16.75 pF
control: pole 79.8 MHz
compared at 16 points from vctl 0.015 to 0.465 V (-20.01 dB); worst at 0.255 V
gain_err_db = 0.1763
transistors: regulated level 98.74 mVpp at vset 0.25 V, detector code 29
model: regulated level 98.96 mVpp with 20 mVpp in
model: regulated level 98.68 mVpp with 45 mVpp in
model: regulated level 97.70 mVpp with 100 mVpp in
level_err_db = 0.0920
.model belvar_corner belvar_model kon1=17.0957 koff1=16.5978 xa1=0.0703805 xb1=0.160166 v01=0.367686 vs1=0.0653891 al1=2.40631 fz1=4.28453e+08 fo1=7.42593e+08 kon2=17.122 koff2=16.5963 xa2=0.000200597 xb2=0.22952 v02=0.388298 vs2=0.0650663 al2=2.59699 fz2=5.61445e+08 fo2=1.65448e+09 ron2=522.979 roff2=637.014 ft2=2.68342e-11 vov1=0.196707 vov2=0.191073 rdet=13038.1 fhp=1.32961e+07 fsq=1.526e+09 kd=27.421 vd=0.119665 fd1=2.9949e+07 fd2=4.0046e+08 ratio=0.128907 kr=30.6884 vr=31375.7 gm=0.000140049 imax=8.51891e-06 cloop=1.67506e-11 vhigh=1.32 fctl=7.97945e+07
```
