v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {junction areas and perimeters come from w and ng in the kit subcircuit} -400 -400 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=vdp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=vdn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vset}
C {opin.sym} -400 -150 0 0 {name=p6 lab=vctl}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=iota}
T {iota from bias_gen, 10 uA into each tail} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpd l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=iota}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=iota}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=Mta l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=sa}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=iota}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mtb l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=iota}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {detector pair, weak inversion, 1 um for output resistance} 820 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Ma1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=sa}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=nd}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=vdp}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Ma2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=sa}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=vctl}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=vdn}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=sa}
T {set-point pair, long and narrow so vset up to 0.3 V stays inside its range} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mb3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=sb}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=vctl}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=vset}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mb4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=sb}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=nd}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=sb}
T {mirror load, long for gain, wide for headroom at low vctl} 300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=Mmd l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 240 220 0 0 {name=l31 lab=nd}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=Mmo l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=vctl}
C {lab_pin.sym} 540 250 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l35 lab=nd}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
T {loop capacitor 21.6 pF, crossover 0.5 to 1.5 MHz} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=Ccl model=cap_cmim w=120e-6 l=120e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 190 0 0 {name=l37 lab=vctl}
C {lab_pin.sym} 780 250 0 0 {name=l38 lab=vss}
