v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {junction areas and perimeters come from w and ng in the kit subcircuit} -400 -400 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=ictl}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=vctl}
C {opin.sym} -400 -180 0 0 {name=p5 lab=vtail}
C {opin.sym} -400 -150 0 0 {name=p6 lab=vbleed}
C {opin.sym} -400 -120 0 0 {name=p7 lab=vcm}
T {ictl from bias_gen into an nmos diode} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mnd l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ictl}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ictl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Mnm l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ps}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=ictl}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mps l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=ps}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=ps}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {steering tail, 5.35 times ictl} 820 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Mpt l=0.5u w=21.4u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=ns}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=ps}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {steering pair in weak inversion, so tail current and gain are exponential in vctl} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Msa l=0.3u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=nt}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=vctl}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Msb l=0.3u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=ns}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=vref}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=ns}
T {folding mirrors, long for ratio} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mnt l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=nt}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=nt}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=Mnt2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=vtail}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 240 220 0 0 {name=l31 lab=nt}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=Mnb l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 540 250 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l35 lab=nb}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=Mnb2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=vbleed}
C {lab_pin.sym} 800 250 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l39 lab=nb}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vss}
T {tail diode, one seventh of a side; the series pair replica gives it the tails' vsd} 1080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=Mdt l=0.13u w=42u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l42 lab=dx}
C {lab_pin.sym} 1020 220 0 0 {name=l43 lab=vtail}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=Mdr l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=dx}
C {lab_pin.sym} 1320 250 0 0 {name=l46 lab=vtail}
C {lab_pin.sym} 1280 220 0 0 {name=l47 lab=vcm}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=dx}
T {bleed diode, one seventh of a bleed} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mdb l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l50 lab=vbleed}
C {lab_pin.sym} -20 440 0 0 {name=l51 lab=vbleed}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
T {common-mode replica, one fourteenth of a side into 14 rl} 300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=Mrt l=0.13u w=21u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 470 0 0 {name=l54 lab=rs}
C {lab_pin.sym} 240 440 0 0 {name=l55 lab=vtail}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=Mrp l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=rs}
C {lab_pin.sym} 540 470 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 500 440 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=Mrb l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 800 470 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 760 440 0 0 {name=l63 lab=vbleed}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/rsil.sym} 1040 440 0 0 {name=Rrcm1 w=1.5e-6 l=393e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l65 lab=vcm}
C {lab_pin.sym} 1040 470 0 0 {name=l66 lab=vref}
T {tap at 0.7 vcm sets the steering reference, so maximum gain is reached just below the control range} 1600 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1560 440 0 0 {name=Rrcm2 w=1.5e-6 l=917e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 410 0 0 {name=l90 lab=vref}
C {lab_pin.sym} 1560 470 0 0 {name=l91 lab=vss}
T {estimated wire loads, vtail and vbleed run to four devices each} 1340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 440 0 0 {name=Cwt model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l67 lab=vtail}
C {lab_pin.sym} 1300 470 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=Cwb model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l69 lab=vbleed}
C {lab_pin.sym} 0 690 0 0 {name=l70 lab=vss}
