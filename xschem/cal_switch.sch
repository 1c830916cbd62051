v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {junction areas and perimeters come from w and ng in the kit subcircuit} -400 -400 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=inp}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vctl}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=cmpp}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=cmpn}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=short}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=hold}
C {ipin.sym} -400 0 0 0 {name=p11 lab=cmp_en}
C {ipin.sym} -400 30 0 0 {name=p12 lab=cmp_enb}
T {input shunt, 7 ohm at ss_hot, so that calibration sees under a tenth of a source offset} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msh l=0.13u w=360u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=short}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {clamp of vctl to the maximum-gain rail} 300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Mcl l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vctl}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=hold}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {comparator isolation, small to keep the outputs light} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mip l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=cmpp}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=cmp_en}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=cmpn}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=cmp_en}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {comparator inputs held at vss while isolated, so no node floats} 1040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mhp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=cmpp}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=cmp_enb}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mhn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=cmpn}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=cmp_enb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
