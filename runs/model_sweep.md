# Model against the transistors and its full dynamic-range sweep

Written by `make model-sweep` with `signoff sim signoff/belvar.toml model --corner tt,ss_hot,ss_cold,ff_cold`, which exited with status 0.
The block is what that command printed; the table and runs/model_sweep.csv are its spec/table.md and spec/values.csv.

```
model tt: gain_err_db=0.1626, level_err_db=0.0822
model ss_hot: gain_err_db=0.1742, level_err_db=0.1369
model ss_cold: gain_err_db=0.2552, level_err_db=0.0858
model ff_cold: gain_err_db=0.338, level_err_db=0.0956
row model_gain, met on the schematic: 0.338 dB (at most 1) at ff_cold; 4 values from 0.1626 to 0.338
row model_level, met on the schematic: 0.1369 dB (at most 0.5) at ss_hot; 4 values from 0.0822 to 0.1369
Not a sign-off. Schematic of gain_ctrl, bias_gen, squarer, replica, det_load and 3 more; runs in build/runs/model_sweep/spec
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model gain against the transistors at 100 MHz, worst over the control range | at most 1 | 0.338 | dB | ff_cold | 0.1626 | 0.338 | met on the schematic |
| Model's regulated level against the transistors at 20, 45 and 100 mVpp, 200 MHz, worst | at most 0.5 | 0.1369 | dB | ss_hot | 0.0822 | 0.1369 | met on the schematic |

## Dynamic-range sweep

Written by `tclsh scripts/model_sweep.tcl` from the model cards of the runs above, so every figure in this section is the model's: the loop settles on 20 mVpp at 200 MHz from maximum gain, then the input steps to each amplitude at 3 us. Output level over the last 0.3 us of 6 us; settling to within 1 dB of it. runs/model_sweep_levels.csv holds the figures and doc/model_sweep.png plots them.

```
tt, 2 mVpp in: 20.3 mVpp out, settled in 0.502 us, vctl 0.011 V
tt, 5 mVpp in: 50.7 mVpp out, settled in 0.562 us, vctl 0.013 V
tt, 10 mVpp in: 95.9 mVpp out, settled in 0.817 us, vctl 0.146 V
tt, 20 mVpp in: 99.2 mVpp out, settled in 0.000 us, vctl 0.279 V
tt, 45 mVpp in: 98.8 mVpp out, settled in 0.202 us, vctl 0.328 V
tt, 100 mVpp in: 97.9 mVpp out, settled in 0.252 us, vctl 0.362 V
tt, 200 mVpp in: 95.4 mVpp out, settled in 0.302 us, vctl 0.385 V
tt, 500 mVpp in: 89.2 mVpp out, settled in 0.342 us, vctl 0.405 V
tt, 1000 mVpp in: 91.0 mVpp out, settled in 0.347 us, vctl 0.411 V
ss_hot, 2 mVpp in: 18.8 mVpp out, settled in 0.632 us, vctl 0.015 V
ss_hot, 5 mVpp in: 47.1 mVpp out, settled in 0.702 us, vctl 0.017 V
ss_hot, 10 mVpp in: 90.8 mVpp out, settled in 0.992 us, vctl 0.108 V
ss_hot, 20 mVpp in: 100.2 mVpp out, settled in 0.000 us, vctl 0.249 V
ss_hot, 45 mVpp in: 99.8 mVpp out, settled in 0.312 us, vctl 0.302 V
ss_hot, 100 mVpp in: 98.9 mVpp out, settled in 0.372 us, vctl 0.338 V
ss_hot, 200 mVpp in: 96.9 mVpp out, settled in 0.442 us, vctl 0.364 V
ss_hot, 500 mVpp in: 92.2 mVpp out, settled in 0.507 us, vctl 0.388 V
ss_hot, 1000 mVpp in: 95.8 mVpp out, settled in 0.512 us, vctl 0.395 V
ss_cold, 2 mVpp in: 17.3 mVpp out, settled in 0.382 us, vctl 0.011 V
ss_cold, 5 mVpp in: 43.2 mVpp out, settled in 0.407 us, vctl 0.013 V
ss_cold, 10 mVpp in: 86.0 mVpp out, settled in 0.592 us, vctl 0.025 V
ss_cold, 20 mVpp in: 98.7 mVpp out, settled in 0.000 us, vctl 0.176 V
ss_cold, 45 mVpp in: 98.3 mVpp out, settled in 0.207 us, vctl 0.220 V
ss_cold, 100 mVpp in: 97.0 mVpp out, settled in 0.287 us, vctl 0.247 V
ss_cold, 200 mVpp in: 93.8 mVpp out, settled in 0.347 us, vctl 0.265 V
ss_cold, 500 mVpp in: 86.4 mVpp out, settled in 0.397 us, vctl 0.279 V
ss_cold, 1000 mVpp in: 87.4 mVpp out, settled in 0.407 us, vctl 0.282 V
ff_cold, 2 mVpp in: 21.0 mVpp out, settled in 0.397 us, vctl 0.007 V
ff_cold, 5 mVpp in: 52.5 mVpp out, settled in 0.452 us, vctl 0.010 V
ff_cold, 10 mVpp in: 97.8 mVpp out, settled in 0.642 us, vctl 0.201 V
ff_cold, 20 mVpp in: 99.0 mVpp out, settled in 0.000 us, vctl 0.322 V
ff_cold, 45 mVpp in: 98.6 mVpp out, settled in 0.142 us, vctl 0.366 V
ff_cold, 100 mVpp in: 97.7 mVpp out, settled in 0.177 us, vctl 0.395 V
ff_cold, 200 mVpp in: 95.1 mVpp out, settled in 0.207 us, vctl 0.415 V
ff_cold, 500 mVpp in: 88.0 mVpp out, settled in 0.237 us, vctl 0.432 V
ff_cold, 1000 mVpp in: 87.3 mVpp out, settled in 0.242 us, vctl 0.438 V
```

## Parameters at each corner

What the model bench printed at each corner of the run above (spec/model/CORNER/command.log), then the card it wrote (model_card.spice).

### tt

```
stage 1: x 0.2831 and k 14.913 at maximum gain, share from vctl 0.320 V over 50.0 mV with power 1.53, x 0.2840 to 0.0805, k 14.892 to 14.476, zero 495 MHz, output pole 536 MHz
stage 2: x 0.2821 and k 14.960 at maximum gain, share from vctl 0.323 V over 47.9 mV with power 1.38, x 0.2820 to 0.0001, k 14.928 to 14.467, zero 442 MHz, output pole 1071 MHz
stage 2: output resistance 715 to 868 ohm differential
stage 2: feedthrough -31.81 dB at 100 MHz
stage 1: linear input range 238.2 mV
stage 2: linear input range 231.8 mV
detector at 50 MHz: 28.84 V/V^2, 3.9 % under the square law at 100 mVpp, lower pair's drains 1123 MHz, output poles 21.04 and 280.8 MHz, input 17.21 kohm differential behind 8.92 MHz, 1.36 mV with no tone
replica: input 0.12889 vset, 31.76 V/V^2, 0.0 % under the square law at vset 0.25 V, where it gives 33.19 mV
ota: gm 99.9 uS, 6.58 uA at most, loop capacitor 15.32 pF
control: pole 46.0 MHz
compared at 16 points from vctl 0.015 to 0.465 V (-22.46 dB); worst at 0.255 V
gain_err_db = 0.1626
transistors: regulated level 98.78 mVpp at vset 0.25 V, detector code 29
model: regulated level 99.00 mVpp with 20 mVpp in
model: regulated level 98.75 mVpp with 45 mVpp in
model: regulated level 97.85 mVpp with 100 mVpp in
level_err_db = 0.0822
.model belvar_corner belvar_model kon1=14.8919 koff1=14.4757 xa1=0.0805204 xb1=0.203455 v01=0.320285 vs1=0.0500035 al1=1.52673 fz1=4.95243e+08 fo1=5.36382e+08 kon2=14.9279 koff2=14.4668 xa2=0.000124371 xb2=0.281872 v02=0.323358 vs2=0.0479409 al2=1.37534 fz2=4.41714e+08 fo2=1.07128e+09 ron2=715.47 roff2=867.712 ft2=4.08855e-11 vov1=0.185605 vov2=0.180827 rdet=17208 fhp=8.91677e+06 fsq=1.12321e+09 kd=28.8434 vd=0.109308 fd1=2.10375e+07 fd2=2.80801e+08 ratio=0.128886 kr=31.7616 vr=50753.3 gm=9.98926e-05 imax=6.57644e-06 cloop=1.53202e-11 vhigh=1.2 fctl=4.59735e+07
```

### ss_hot

```
stage 1: x 0.2700 and k 14.944 at maximum gain, share from vctl 0.280 V over 46.9 mV with power 1.11, x 0.2701 to 0.0745, k 14.917 to 14.489, zero 386 MHz, output pole 439 MHz
stage 2: x 0.2668 and k 14.990 at maximum gain, share from vctl 0.282 V over 45.6 mV with power 1.01, x 0.2664 to 0.0000, k 14.952 to 14.484, zero 262 MHz, output pole 769 MHz
stage 2: output resistance 982 to 1165 ohm differential
stage 2: feedthrough -29.46 dB at 100 MHz
stage 1: linear input range 226.1 mV
stage 2: linear input range 221.4 mV
detector at 50 MHz: 28.61 V/V^2, 4.3 % under the square law at 100 mVpp, lower pair's drains 798 MHz, output poles 14.88 and 199.3 MHz, input 22.50 kohm differential behind 6.12 MHz, 1.42 mV with no tone
replica: input 0.12887 vset, 31.22 V/V^2, 0.5 % under the square law at vset 0.25 V, where it gives 32.44 mV
ota: gm 69.2 uS, 5.21 uA at most, loop capacitor 15.04 pF
control: pole 31.5 MHz
compared at 16 points from vctl 0.015 to 0.465 V (-22.89 dB); worst at 0.225 V
gain_err_db = 0.1742
transistors: regulated level 100.46 mVpp at vset 0.25 V, detector code 29
model: regulated level 99.99 mVpp with 20 mVpp in
model: regulated level 99.71 mVpp with 45 mVpp in
model: regulated level 98.89 mVpp with 100 mVpp in
level_err_db = 0.1369
.model belvar_corner belvar_model kon1=14.9165 koff1=14.4894 xa1=0.0745147 xb1=0.19562 v01=0.279938 vs1=0.0468521 al1=1.10689 fz1=3.86084e+08 fo1=4.39305e+08 kon2=14.9521 koff2=14.4835 xa2=2.82807e-05 xb2=0.266359 v02=0.282408 vs2=0.0456399 al2=1.01494 fz2=2.61847e+08 fo2=7.69073e+08 ron2=982.338 roff2=1164.65 ft2=5.35286e-11 vov1=0.178033 vov2=0.174784 rdet=22504.9 fhp=6.11575e+06 fsq=7.9819e+08 kd=28.607 vd=0.104234 fd1=1.48757e+07 fd2=1.9932e+08 ratio=0.12887 kr=31.2161 vr=0.239477 gm=6.91505e-05 imax=5.21143e-06 cloop=1.50355e-11 vhigh=1.08 fctl=3.14674e+07
```

### ss_cold

```
stage 1: x 0.2558 and k 14.902 at maximum gain, share from vctl 0.223 V over 40.9 mV with power 1.60, x 0.2573 to 0.0751, k 14.882 to 14.548, zero 403 MHz, output pole 546 MHz
stage 2: x 0.2529 and k 14.943 at maximum gain, share from vctl 0.221 V over 37.7 mV with power 1.35, x 0.2523 to 0.0002, k 14.911 to 14.533, zero 388 MHz, output pole 1039 MHz
stage 2: output resistance 719 to 846 ohm differential
stage 2: feedthrough -32.18 dB at 100 MHz
stage 1: linear input range 186.9 mV
stage 2: linear input range 186.6 mV
detector at 50 MHz: 35.51 V/V^2, 6.1 % under the square law at 100 mVpp, lower pair's drains 1073 MHz, output poles 19.97 and 275.4 MHz, input 16.62 kohm differential behind 8.37 MHz, 1.12 mV with no tone
replica: input 0.12887 vset, 38.54 V/V^2, 1.6 % under the square law at vset 0.25 V, where it gives 39.57 mV
ota: gm 86.8 uS, 4.32 uA at most, loop capacitor 15.77 pF
control: pole 7.5 MHz
compared at 12 points from vctl 0.015 to 0.345 V (-25.96 dB); worst at 0.345 V
gain_err_db = 0.2552
transistors: regulated level 97.66 mVpp at vset 0.25 V, detector code 27
model: regulated level 98.63 mVpp with 20 mVpp in
model: regulated level 98.26 mVpp with 45 mVpp in
model: regulated level 96.96 mVpp with 100 mVpp in
level_err_db = 0.0858
.model belvar_corner belvar_model kon1=14.8819 koff1=14.5484 xa1=0.075126 xb1=0.182208 v01=0.223306 vs1=0.0409239 al1=1.60439 fz1=4.02808e+08 fo1=5.46178e+08 kon2=14.9114 koff2=14.5331 xa2=0.000164214 xb2=0.252143 v02=0.221388 vs2=0.0377206 al2=1.34969 fz2=3.87548e+08 fo2=1.03854e+09 ron2=718.859 roff2=845.607 ft2=3.91642e-11 vov1=0.148804 vov2=0.148959 rdet=16622.8 fhp=8.36997e+06 fsq=1.07306e+09 kd=35.5134 vd=0.0874998 fd1=1.99721e+07 fd2=2.7535e+08 ratio=0.12887 kr=38.5411 vr=0.125711 gm=8.68208e-05 imax=4.31847e-06 cloop=1.57738e-11 vhigh=1.08 fctl=7.51546e+06
```

### ff_cold

```
stage 1: x 0.2903 and k 14.898 at maximum gain, share from vctl 0.399 V over 53.4 mV with power 2.96, x 0.2909 to 0.0873, k 14.877 to 14.446, zero 576 MHz, output pole 648 MHz
stage 2: x 0.2903 and k 14.947 at maximum gain, share from vctl 0.370 V over 44.3 mV with power 1.65, x 0.2873 to 0.0003, k 14.910 to 14.432, zero 734 MHz, output pole 1505 MHz
stage 2: output resistance 518 to 640 ohm differential
stage 2: feedthrough -34.14 dB at 100 MHz
stage 1: linear input range 256.1 mV
stage 2: linear input range 249.0 mV
detector at 50 MHz: 27.36 V/V^2, 3.0 % under the square law at 100 mVpp, lower pair's drains 1584 MHz, output poles 30.53 and 400.5 MHz, input 13.04 kohm differential behind 13.30 MHz, 1.31 mV with no tone
replica: input 0.12891 vset, 30.67 V/V^2, 0.0 % under the square law at vset 0.25 V, where it gives 32.24 mV
ota: gm 145.7 uS, 9.02 uA at most, loop capacitor 17.04 pF
control: pole 67.3 MHz
compared at 17 points from vctl 0.015 to 0.495 V (-25.81 dB); worst at 0.285 V
gain_err_db = 0.3380
transistors: regulated level 98.74 mVpp at vset 0.25 V, detector code 29
model: regulated level 98.85 mVpp with 20 mVpp in
model: regulated level 98.61 mVpp with 45 mVpp in
model: regulated level 97.66 mVpp with 100 mVpp in
level_err_db = 0.0956
.model belvar_corner belvar_model kon1=14.8773 koff1=14.4462 xa1=0.0873171 xb1=0.203534 v01=0.399245 vs1=0.0534149 al1=2.9612 fz1=5.76411e+08 fo1=6.47875e+08 kon2=14.9099 koff2=14.4316 xa2=0.000331237 xb2=0.286946 v02=0.370318 vs2=0.0442536 al2=1.65469 fz2=7.33981e+08 fo2=1.50517e+09 ron2=517.763 roff2=640.075 ft2=3.12577e-11 vov1=0.198508 vov2=0.192959 rdet=13039.3 fhp=1.3296e+07 fsq=1.58437e+09 kd=27.3575 vd=0.124173 fd1=3.05332e+07 fd2=4.00532e+08 ratio=0.128907 kr=30.6676 vr=32381.8 gm=0.000145705 imax=9.01794e-06 cloop=1.7039e-11 vhigh=1.32 fctl=6.72935e+07
```
