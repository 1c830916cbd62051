v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {junction areas and perimeters come from w and ng in the kit subcircuit} -600 -520 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=vdp}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=vdn}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=vrp}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=vrn}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=out}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=vctl}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=iota}
C {ipin.sym} -600 -30 0 0 {name=p10 lab=hold}
C {ipin.sym} -600 0 0 0 {name=p11 lab=holdb}
T {iota from bias_gen, 10 uA into each tail; 8 um tails keep 50 mV over Vdsat at ss_cold} -20 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpd l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iota}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=iota}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mta l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=iota}
C {lab_pin.sym} 220 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l8 sig_type=std_logic lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mtb l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=iota}
C {lab_pin.sym} 420 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l12 sig_type=std_logic lab=sb}
T {two equal pairs in weak inversion, signal detector against replica, 1 um for output resistance} -20 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Ma1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=vdp}
C {lab_pin.sym} 20 300 0 1 {name=l15 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Ma2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 sig_type=std_logic lab=sa}
C {lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=vdn}
C {lab_pin.sym} 220 300 0 1 {name=l19 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 330 0 1 {name=l20 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mb3 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=sb}
C {lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 420 300 0 1 {name=l23 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 330 0 1 {name=l24 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mb4 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 620 300 0 1 {name=l27 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 330 0 1 {name=l28 sig_type=std_logic lab=nd}
T {mirror load, long for gain, wide for headroom at low vctl} -20 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mmd l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 600 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mmo l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 600 0 0 {name=l34 sig_type=std_logic lab=nd}
C {lab_pin.sym} 220 600 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 630 0 1 {name=l36 sig_type=std_logic lab=vss}
T {loop switch, open while calibrating so that the output can be read; its zero lies above 10 MHz} -20 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Msn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 900 0 0 {name=l38 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 20 900 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l40 sig_type=std_logic lab=vctl}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=Msp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 900 0 0 {name=l42 sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 900 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 930 0 1 {name=l44 sig_type=std_logic lab=vctl}
T {loop capacitor 12 pF, crossover 0.3 to 5 MHz over vset and the corners} -20 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Ccl model=cap_cmim w=89.44e-6 l=89.44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l45 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 0 1230 0 1 {name=l46 sig_type=std_logic lab=vss}
