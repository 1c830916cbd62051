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
T {Mg runs on the 1 to 2 uA that Rt takes from ictl, and Mnr copies it for the amplifier tail only} 40 -70 0 0 0.2 0.2 {}
T {Rt is narrow and loose, its tolerance moves only the small vgs share} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Mnr l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=pr}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=vg}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mpr l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=pr}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=pr}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mg l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=vg}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {output common-mode reference: ictl runs straight into Rx and Rr with no mirror, so nothing here follows vdd. vcmref = 16.5 kohm ictl + 0.15 vgs(Mg), lowest at ss_cold where the steering and bleed have the least room and highest at ss_hot} 1600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1560 0 0 0 {name=Rt w=0.5e-6 l=8238e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=ictl}
C {lab_pin.sym} 1560 30 0 0 {name=l26 lab=vg}
C {sg13g2_pr/rsil.sym} 1690 0 0 0 {name=Rx w=1e-6 l=727e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1690 -30 0 0 {name=l121 lab=ictl}
C {lab_pin.sym} 1690 30 0 0 {name=l122 lab=vcmref}
C {sg13g2_pr/rsil.sym} 1820 0 0 0 {name=Rr1 w=1e-6 l=872e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vcmref}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=vref}
T {tap at 0.7 vcmref sets the steering reference, so maximum gain is reached just below the control range} 2100 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2080 0 0 0 {name=Rr2 w=1e-6 l=2034e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l29 lab=vref}
C {lab_pin.sym} 2080 30 0 0 {name=l30 lab=vss}
T {common-mode amplifier: the replica vcm against vcmref sets the steering current, so the load current follows the loads} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mot l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=ot}
C {lab_pin.sym} -20 220 0 0 {name=l33 lab=pr}
C {lab_pin.sym} 20 220 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=Moa l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l35 lab=ot}
C {lab_pin.sym} 280 250 0 0 {name=l36 lab=oa}
C {lab_pin.sym} 240 220 0 0 {name=l37 lab=vcmref}
C {lab_pin.sym} 280 220 0 0 {name=l38 lab=ot}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=Mob l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l39 lab=ot}
C {lab_pin.sym} 540 250 0 0 {name=l40 lab=cmo}
C {lab_pin.sym} 500 220 0 0 {name=l41 lab=vcm}
C {lab_pin.sym} 540 220 0 0 {name=l42 lab=ot}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=Moma l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l43 lab=oa}
C {lab_pin.sym} 800 250 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l45 lab=oa}
C {lab_pin.sym} 800 220 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=Momb l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l47 lab=cmo}
C {lab_pin.sym} 1060 250 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1020 220 0 0 {name=l49 lab=oa}
C {lab_pin.sym} 1060 220 0 0 {name=l50 lab=vss}
T {dominant pole of the common-mode loop, 10.8 pF for 63 degrees or more; at 1.35 pF the loop peaked near 30 MHz and carried vdd into the outputs} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 220 0 0 {name=Cc model=cap_cmim w=30e-6 l=30e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l51 lab=cmo}
C {lab_pin.sym} 1300 250 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=Mnm l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l53 lab=ps}
C {lab_pin.sym} 1580 250 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1540 220 0 0 {name=l55 lab=cmo}
C {lab_pin.sym} 1580 220 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 220 0 0 {name=Mps l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1840 250 0 0 {name=l58 lab=ps}
C {lab_pin.sym} 1800 220 0 0 {name=l59 lab=ps}
C {lab_pin.sym} 1840 220 0 0 {name=l60 lab=vdd}
T {steering tail, 5.35 times the current that the amplifier sets} 2120 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 220 0 0 {name=Mpt l=0.5u w=21.4u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 190 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2100 250 0 0 {name=l62 lab=ns}
C {lab_pin.sym} 2060 220 0 0 {name=l63 lab=ps}
C {lab_pin.sym} 2100 220 0 0 {name=l64 lab=vdd}
T {steering pair in weak inversion, so tail current and gain are exponential in vctl} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Msa l=0.3u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l65 lab=ns}
C {lab_pin.sym} 20 470 0 0 {name=l66 lab=nt}
C {lab_pin.sym} -20 440 0 0 {name=l67 lab=vctl}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=ns}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=Msb l=0.3u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l69 lab=ns}
C {lab_pin.sym} 280 470 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 240 440 0 0 {name=l71 lab=vref}
C {lab_pin.sym} 280 440 0 0 {name=l72 lab=ns}
T {folding mirrors, long for ratio} 560 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=Mnt l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l73 lab=nt}
C {lab_pin.sym} 540 470 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 500 440 0 0 {name=l75 lab=nt}
C {lab_pin.sym} 540 440 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=Mnt2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l77 lab=vtail}
C {lab_pin.sym} 800 470 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 760 440 0 0 {name=l79 lab=nt}
C {lab_pin.sym} 800 440 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=Mnb l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l81 lab=nb}
C {lab_pin.sym} 1060 470 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1020 440 0 0 {name=l83 lab=nb}
C {lab_pin.sym} 1060 440 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=Mnb2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l85 lab=vbleed}
C {lab_pin.sym} 1320 470 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1280 440 0 0 {name=l87 lab=nb}
C {lab_pin.sym} 1320 440 0 0 {name=l88 lab=vss}
T {tail diode, one seventh of a side; the series pair replica gives it the tails' vsd} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Mdt l=0.13u w=42u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 20 690 0 0 {name=l90 lab=dx}
C {lab_pin.sym} -20 660 0 0 {name=l91 lab=vtail}
C {lab_pin.sym} 20 660 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=Mdr l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l93 lab=dx}
C {lab_pin.sym} 280 690 0 0 {name=l94 lab=vtail}
C {lab_pin.sym} 240 660 0 0 {name=l95 lab=vcm}
C {lab_pin.sym} 280 660 0 0 {name=l96 lab=dx}
T {bleed diode, one seventh of a bleed} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=Mdb l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 540 690 0 0 {name=l98 lab=vbleed}
C {lab_pin.sym} 500 660 0 0 {name=l99 lab=vbleed}
C {lab_pin.sym} 540 660 0 0 {name=l100 lab=vdd}
T {common-mode replica, one fourteenth of a side into 14 rl} 820 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=Mrt l=0.13u w=21u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 800 690 0 0 {name=l102 lab=rs}
C {lab_pin.sym} 760 660 0 0 {name=l103 lab=vtail}
C {lab_pin.sym} 800 660 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=Mrp l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l105 lab=rs}
C {lab_pin.sym} 1060 690 0 0 {name=l106 lab=vcm}
C {lab_pin.sym} 1020 660 0 0 {name=l107 lab=vcm}
C {lab_pin.sym} 1060 660 0 0 {name=l108 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=Mrb l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1320 690 0 0 {name=l110 lab=vcm}
C {lab_pin.sym} 1280 660 0 0 {name=l111 lab=vbleed}
C {lab_pin.sym} 1320 660 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/rsil.sym} 1560 660 0 0 {name=Rrcm1 w=1.5e-6 l=393e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 630 0 0 {name=l113 lab=vcm}
C {lab_pin.sym} 1560 690 0 0 {name=l114 lab=vcmx}
C {sg13g2_pr/rsil.sym} 1820 660 0 0 {name=Rrcm2 w=1.5e-6 l=917e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 630 0 0 {name=l115 lab=vcmx}
C {lab_pin.sym} 1820 690 0 0 {name=l116 lab=vss}
T {estimated wire loads, vtail and vbleed run to four devices each} 2120 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 660 0 0 {name=Cwt model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2080 630 0 0 {name=l117 lab=vtail}
C {lab_pin.sym} 2080 690 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2340 660 0 0 {name=Cwb model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2340 630 0 0 {name=l119 lab=vbleed}
C {lab_pin.sym} 2340 690 0 0 {name=l120 lab=vss}
