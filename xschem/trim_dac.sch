v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {junction areas and perimeters come from w and ng in the kit subcircuit} -400 -400 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=idac}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=r0}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=r1}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=b5}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=b4}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=b3}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=b2}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=b1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=b0}
C {ipin.sym} -400 30 0 0 {name=p12 lab=bb5}
C {ipin.sym} -400 60 0 0 {name=p13 lab=bb4}
C {ipin.sym} -400 90 0 0 {name=p14 lab=bb3}
C {ipin.sym} -400 120 0 0 {name=p15 lab=bb2}
C {ipin.sym} -400 150 0 0 {name=p16 lab=bb1}
C {ipin.sym} -400 180 0 0 {name=p17 lab=bb0}
C {opin.sym} -400 210 0 0 {name=p18 lab=iup}
C {opin.sym} -400 240 0 0 {name=p19 lab=idn}
T {range reference: 5 uA always, 5 uA more with r0, 10 uA more with r1; 4 um long, because a trimmed part turns any supply dependence of the unit current into differential output} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpr l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=idac}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=idac}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=Mca l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=na}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=idac}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mcb l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=nb0}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=idac}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Mcc l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=nc0}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=idac}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Msb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=nb0}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=na}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=r0}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Msc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=nc0}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=na}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=r1}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mns l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=na}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=na}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=Mno l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=pd}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 240 220 0 0 {name=l31 lab=na}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
T {master, three units, so a unit carries a third of the range current} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=Mpd l=3u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 540 250 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 500 220 0 0 {name=l35 lab=pd}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vdd}
T {binary sources, unit 24 um by 3 um in weak inversion: vdsat under 0.1 V, and long so that the current hardly follows vdd} 820 150 0 0 0.2 0.2 {}
T {drawn as two 12 um fingers round the unit's drain, so every unit of the array has the same neighbours} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=Mu5 l=3u w=768u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 800 250 0 0 {name=l38 lab=n5}
C {lab_pin.sym} 760 220 0 0 {name=l39 lab=pd}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=Mu4 l=3u w=384u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l42 lab=n4}
C {lab_pin.sym} 1020 220 0 0 {name=l43 lab=pd}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=Mu3 l=3u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1320 250 0 0 {name=l46 lab=n3}
C {lab_pin.sym} 1280 220 0 0 {name=l47 lab=pd}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mu2 l=3u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l50 lab=n2}
C {lab_pin.sym} -20 440 0 0 {name=l51 lab=pd}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=Mu1 l=3u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 470 0 0 {name=l54 lab=n1}
C {lab_pin.sym} 240 440 0 0 {name=l55 lab=pd}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=Mu0 l=3u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 540 470 0 0 {name=l58 lab=n0}
C {lab_pin.sym} 500 440 0 0 {name=l59 lab=pd}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vdd}
T {steering pairs, a set bit sends its current to iup} 820 370 0 0 0.2 0.2 {}
T {each pair is drawn as one two-finger device round its source, so the iup and idn sides mirror each other} 820 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=Msu5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l61 lab=n5}
C {lab_pin.sym} 800 470 0 0 {name=l62 lab=iup}
C {lab_pin.sym} 760 440 0 0 {name=l63 lab=bb5}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=Msd5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l65 lab=n5}
C {lab_pin.sym} 1060 470 0 0 {name=l66 lab=idn}
C {lab_pin.sym} 1020 440 0 0 {name=l67 lab=b5}
C {lab_pin.sym} 1060 440 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=Msu4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l69 lab=n4}
C {lab_pin.sym} 1320 470 0 0 {name=l70 lab=iup}
C {lab_pin.sym} 1280 440 0 0 {name=l71 lab=bb4}
C {lab_pin.sym} 1320 440 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Msd4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=n4}
C {lab_pin.sym} 20 690 0 0 {name=l74 lab=idn}
C {lab_pin.sym} -20 660 0 0 {name=l75 lab=b4}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=Msu3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=n3}
C {lab_pin.sym} 280 690 0 0 {name=l78 lab=iup}
C {lab_pin.sym} 240 660 0 0 {name=l79 lab=bb3}
C {lab_pin.sym} 280 660 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=Msd3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=n3}
C {lab_pin.sym} 540 690 0 0 {name=l82 lab=idn}
C {lab_pin.sym} 500 660 0 0 {name=l83 lab=b3}
C {lab_pin.sym} 540 660 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=Msu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l85 lab=n2}
C {lab_pin.sym} 800 690 0 0 {name=l86 lab=iup}
C {lab_pin.sym} 760 660 0 0 {name=l87 lab=bb2}
C {lab_pin.sym} 800 660 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=Msd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l89 lab=n2}
C {lab_pin.sym} 1060 690 0 0 {name=l90 lab=idn}
C {lab_pin.sym} 1020 660 0 0 {name=l91 lab=b2}
C {lab_pin.sym} 1060 660 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=Msu1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l93 lab=n1}
C {lab_pin.sym} 1320 690 0 0 {name=l94 lab=iup}
C {lab_pin.sym} 1280 660 0 0 {name=l95 lab=bb1}
C {lab_pin.sym} 1320 660 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=Msd1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l97 lab=n1}
C {lab_pin.sym} 20 910 0 0 {name=l98 lab=idn}
C {lab_pin.sym} -20 880 0 0 {name=l99 lab=b1}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=Msu0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l101 lab=n0}
C {lab_pin.sym} 280 910 0 0 {name=l102 lab=iup}
C {lab_pin.sym} 240 880 0 0 {name=l103 lab=bb0}
C {lab_pin.sym} 280 880 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=Msd0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l105 lab=n0}
C {lab_pin.sym} 540 910 0 0 {name=l106 lab=idn}
C {lab_pin.sym} 500 880 0 0 {name=l107 lab=b0}
C {lab_pin.sym} 540 880 0 0 {name=l108 lab=vdd}
