v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=en}
C {opin.sym} -600 -210 0 0 {name=p4 lab=ictl}
C {opin.sym} -600 -180 0 0 {name=p5 lab=idet}
C {opin.sym} -600 -150 0 0 {name=p6 lab=iota}
C {opin.sym} -600 -120 0 0 {name=p7 lab=idac}
T {lv MOS junction areas come from w and ng (as = ad = 0), so ng is the finger count} -600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2_1 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=rs}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=p2}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP2_2 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 340 30 0 0 {name=l10 lab=p2}
C {lab_pin.sym} 300 0 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MP2_3 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l13 lab=rs}
C {lab_pin.sym} 460 30 0 0 {name=l14 lab=p2}
C {lab_pin.sym} 420 0 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 460 0 0 0 {name=l16 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MP2_4 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 580 30 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 540 0 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MP2_5 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l21 lab=rs}
C {lab_pin.sym} 700 30 0 0 {name=l22 lab=p2}
C {lab_pin.sym} 660 0 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 700 0 0 0 {name=l24 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2_6 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=rs}
C {lab_pin.sym} 820 30 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=MP2_7 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l29 lab=rs}
C {lab_pin.sym} 940 30 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 900 0 0 0 {name=l31 lab=pg}
C {lab_pin.sym} 940 0 0 0 {name=l32 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2_8 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l33 lab=rs}
C {lab_pin.sym} 1060 30 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 1020 0 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 1060 0 0 0 {name=l36 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MP2_9 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l37 lab=rs}
C {lab_pin.sym} 220 -120 0 0 {name=l38 lab=p2}
C {lab_pin.sym} 180 -150 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 220 -150 0 0 {name=l40 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -150 0 0 {name=MP2_10 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -180 0 0 {name=l41 lab=rs}
C {lab_pin.sym} 340 -120 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 300 -150 0 0 {name=l43 lab=pg}
C {lab_pin.sym} 340 -150 0 0 {name=l44 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -150 0 0 {name=MP2_11 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -180 0 0 {name=l45 lab=rs}
C {lab_pin.sym} 460 -120 0 0 {name=l46 lab=p2}
C {lab_pin.sym} 420 -150 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 460 -150 0 0 {name=l48 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -150 0 0 {name=MP2_12 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -180 0 0 {name=l49 lab=rs}
C {lab_pin.sym} 580 -120 0 0 {name=l50 lab=p2}
C {lab_pin.sym} 540 -150 0 0 {name=l51 lab=pg}
C {lab_pin.sym} 580 -150 0 0 {name=l52 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -150 0 0 {name=MP2_13 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l53 lab=rs}
C {lab_pin.sym} 700 -120 0 0 {name=l54 lab=p2}
C {lab_pin.sym} 660 -150 0 0 {name=l55 lab=pg}
C {lab_pin.sym} 700 -150 0 0 {name=l56 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MP2_14 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l57 lab=rs}
C {lab_pin.sym} 820 -120 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 780 -150 0 0 {name=l59 lab=pg}
C {lab_pin.sym} 820 -150 0 0 {name=l60 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -150 0 0 {name=MP2_15 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -180 0 0 {name=l61 lab=rs}
C {lab_pin.sym} 940 -120 0 0 {name=l62 lab=p2}
C {lab_pin.sym} 900 -150 0 0 {name=l63 lab=pg}
C {lab_pin.sym} 940 -150 0 0 {name=l64 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -150 0 0 {name=MP2_16 l=0.15u w=3.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -180 0 0 {name=l65 lab=rs}
C {lab_pin.sym} 1060 -120 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1020 -150 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 1060 -150 0 0 {name=l68 lab=rs}
T {gm-setting pair at L = 0.15 um, MP1 at 3 uA/um like the signal pair} 0 -300 0 0 0.2 0.2 {}
T {K = 16 separate units raise I*R to 0.14 V, so Vth mismatch and DIBL matter less} 0 -280 0 0 0.2 0.2 {}
T {MP2 wells at rs to avoid body effect} 200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=R1 w=0.5e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l70 lab=r1}
C {sg13g2_pr/rsil.sym} 1400 0 0 0 {name=R2 w=0.5e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l71 lab=r1}
C {lab_pin.sym} 1400 30 0 0 {name=l72 lab=r2}
C {sg13g2_pr/rsil.sym} 1500 0 0 0 {name=R3 w=0.5e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l73 lab=r2}
C {lab_pin.sym} 1500 30 0 0 {name=l74 lab=r3}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=R4 w=0.5e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l75 lab=r3}
C {lab_pin.sym} 1600 30 0 0 {name=l76 lab=r4}
C {sg13g2_pr/rsil.sym} 1700 0 0 0 {name=R5 w=0.5e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l77 lab=r4}
C {lab_pin.sym} 1700 30 0 0 {name=l78 lab=r5}
C {sg13g2_pr/rsil.sym} 1800 0 0 0 {name=R6 w=0.5e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l79 lab=r5}
C {lab_pin.sym} 1800 30 0 0 {name=l80 lab=r6}
C {sg13g2_pr/rsil.sym} 1900 0 0 0 {name=R7 w=0.5e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l81 lab=r6}
C {lab_pin.sym} 1900 30 0 0 {name=l82 lab=r7}
C {sg13g2_pr/rsil.sym} 2000 0 0 0 {name=R8 w=0.5e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l83 lab=r7}
C {lab_pin.sym} 2000 30 0 0 {name=l84 lab=rs}
T {rsil like the loads, 14 kohm in eight equal segments, gm1 = 2.0 / R} 1300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MC1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 20 280 0 0 {name=l86 lab=x1}
C {lab_pin.sym} -20 250 0 0 {name=l87 lab=vc}
C {lab_pin.sym} 20 250 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MN1 l=4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l89 lab=x1}
C {lab_pin.sym} 20 380 0 0 {name=l90 lab=vss}
C {lab_pin.sym} -20 350 0 0 {name=l91 lab=ng}
C {lab_pin.sym} 20 350 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MC2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l93 lab=ng}
C {lab_pin.sym} 220 280 0 0 {name=l94 lab=x2}
C {lab_pin.sym} 180 250 0 0 {name=l95 lab=vc}
C {lab_pin.sym} 220 250 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MN2 l=4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l97 lab=x2}
C {lab_pin.sym} 220 380 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 180 350 0 0 {name=l99 lab=ng}
C {lab_pin.sym} 220 350 0 0 {name=l100 lab=vss}
T {core mirror, 20 um2 units, cascoded so MN1 and MN2 see the same drain voltage} 0 420 0 0 0.2 0.2 {}
T {wide short cascodes keep their saturation voltage near 0.1 V} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 250 0 0 {name=MPB l=0.15u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1320 280 0 0 {name=l102 lab=vc}
C {lab_pin.sym} 1280 250 0 0 {name=l103 lab=pg}
C {lab_pin.sym} 1320 250 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 350 0 0 {name=MB l=2.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 320 0 0 {name=l105 lab=vc}
C {lab_pin.sym} 1320 380 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1280 350 0 0 {name=l107 lab=vc}
C {lab_pin.sym} 1320 350 0 0 {name=l108 lab=vss}
T {cascode gate, a quarter of the core current from pg so it rises with the core} 1300 420 0 0 0.2 0.2 {}
T {narrow diode puts the mirror drains near 0.25 V} 1300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=MS1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l109 lab=pm}
C {lab_pin.sym} 2420 280 0 0 {name=l110 lab=sk}
C {lab_pin.sym} 2380 250 0 0 {name=l111 lab=vc}
C {lab_pin.sym} 2420 250 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 350 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 320 0 0 {name=l113 lab=sk}
C {lab_pin.sym} 2620 380 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2580 350 0 0 {name=l115 lab=ng}
C {lab_pin.sym} 2620 350 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2620 230 0 0 {name=l118 lab=sk}
C {lab_pin.sym} 2580 200 0 0 {name=l119 lab=en}
C {lab_pin.sym} 2620 200 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 250 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 220 0 0 {name=l121 lab=pg}
C {lab_pin.sym} 2820 280 0 0 {name=l122 lab=sm}
C {lab_pin.sym} 2780 250 0 0 {name=l123 lab=en}
C {lab_pin.sym} 2820 250 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 350 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 320 0 0 {name=l125 lab=sm}
C {lab_pin.sym} 2820 380 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2780 350 0 0 {name=l127 lab=sk}
C {lab_pin.sym} 2820 350 0 0 {name=l128 lab=vss}
T {start-up: MS3 precharges sk while en is low, MS4 and MS5 pull pg down while sk is high} 2400 420 0 0 0.2 0.2 {}
T {MS1 conducts only while the core is dead (pm - vc above one threshold)} 2400 440 0 0 0.2 0.2 {}
T {MS2 mirrors the core and clears sk once it runs, after which no start-up branch conducts} 2400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l130 lab=enb}
C {lab_pin.sym} -20 600 0 0 {name=l131 lab=en}
C {lab_pin.sym} 20 600 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l133 lab=enb}
C {lab_pin.sym} 20 730 0 0 {name=l134 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l135 lab=en}
C {lab_pin.sym} 20 700 0 0 {name=l136 lab=vss}
T {en inverter} 0 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l138 lab=pg}
C {lab_pin.sym} 180 600 0 0 {name=l139 lab=en}
C {lab_pin.sym} 220 600 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l142 lab=pm}
C {lab_pin.sym} 380 600 0 0 {name=l143 lab=en}
C {lab_pin.sym} 420 600 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l145 lab=ng}
C {lab_pin.sym} 620 730 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 580 700 0 0 {name=l147 lab=enb}
C {lab_pin.sym} 620 700 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MH4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l149 lab=vc}
C {lab_pin.sym} 820 730 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 780 700 0 0 {name=l151 lab=enb}
C {lab_pin.sym} 820 700 0 0 {name=l152 lab=vss}
T {power-down clamps, every mirror gate to its rail while en is low} 0 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MC3 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l153 lab=idet}
C {lab_pin.sym} 20 980 0 0 {name=l154 lab=x3}
C {lab_pin.sym} -20 950 0 0 {name=l155 lab=vc}
C {lab_pin.sym} 20 950 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MO1 l=4u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l157 lab=x3}
C {lab_pin.sym} 20 1080 0 0 {name=l158 lab=vss}
C {lab_pin.sym} -20 1050 0 0 {name=l159 lab=ng}
C {lab_pin.sym} 20 1050 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 950 0 0 {name=MC4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 0 {name=l161 lab=iota}
C {lab_pin.sym} 220 980 0 0 {name=l162 lab=x4}
C {lab_pin.sym} 180 950 0 0 {name=l163 lab=vc}
C {lab_pin.sym} 220 950 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1050 0 0 {name=MO2 l=4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1020 0 0 {name=l165 lab=x4}
C {lab_pin.sym} 220 1080 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 180 1050 0 0 {name=l167 lab=ng}
C {lab_pin.sym} 220 1050 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 950 0 0 {name=MC5 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 920 0 0 {name=l169 lab=idac}
C {lab_pin.sym} 420 980 0 0 {name=l170 lab=x5}
C {lab_pin.sym} 380 950 0 0 {name=l171 lab=vc}
C {lab_pin.sym} 420 950 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1050 0 0 {name=MO3 l=4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 0 {name=l173 lab=x5}
C {lab_pin.sym} 420 1080 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 380 1050 0 0 {name=l175 lab=ng}
C {lab_pin.sym} 420 1050 0 0 {name=l176 lab=vss}
T {sink outputs 2:1:1 of MN2, cascoded, within 1 % from 0.38 to 0.92 V} 0 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 950 0 0 {name=MC6 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 920 0 0 {name=l177 lab=pm}
C {lab_pin.sym} 1320 980 0 0 {name=l178 lab=x6}
C {lab_pin.sym} 1280 950 0 0 {name=l179 lab=vc}
C {lab_pin.sym} 1320 950 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1050 0 0 {name=MN3 l=4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1020 0 0 {name=l181 lab=x6}
C {lab_pin.sym} 1320 1080 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1280 1050 0 0 {name=l183 lab=ng}
C {lab_pin.sym} 1320 1050 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MP5 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1520 1030 0 0 {name=l186 lab=pm}
C {lab_pin.sym} 1480 1000 0 0 {name=l187 lab=pm}
C {lab_pin.sym} 1520 1000 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2400 700 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l193 lab=pg}
C {lab_pin.sym} 2400 730 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 700 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2500 670 0 0 {name=l195 lab=ng}
C {lab_pin.sym} 2500 730 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 700 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 670 0 0 {name=l197 lab=vc}
C {lab_pin.sym} 2600 730 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 700 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 670 0 0 {name=l199 lab=pm}
C {lab_pin.sym} 2700 730 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 700 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2800 670 0 0 {name=l201 lab=ictl}
C {lab_pin.sym} 2800 730 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 700 0 0 {name=C6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2900 670 0 0 {name=l203 lab=idet}
C {lab_pin.sym} 2900 730 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 700 0 0 {name=C7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3000 670 0 0 {name=l205 lab=iota}
C {lab_pin.sym} 3000 730 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3100 700 0 0 {name=C8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3100 670 0 0 {name=l207 lab=idac}
C {lab_pin.sym} 3100 730 0 0 {name=l208 lab=vss}
T {estimated routing, the outputs run to other blocks} 2400 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MP1C l=0.3u w=13.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l301 lab=p1}
C {lab_pin.sym} 20 -420 0 0 {name=l302 lab=pg}
C {lab_pin.sym} -20 -450 0 0 {name=l303 lab=pc}
C {lab_pin.sym} 20 -450 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=MP2C l=0.3u w=13.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -480 0 0 {name=l305 lab=p2}
C {lab_pin.sym} 220 -420 0 0 {name=l306 lab=ng}
C {lab_pin.sym} 180 -450 0 0 {name=l307 lab=pc}
C {lab_pin.sym} 220 -450 0 0 {name=l308 lab=vdd}
T {pmos cascodes hold the core drains at fixed vsd, so the short pair sees no supply through dibl} 0 -540 0 0 0.2 0.2 {}
T {equal cascodes put p1 and p2 at one voltage, so MP2 keeps MP1 vsd less IR} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -450 0 0 {name=MPC l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -480 0 0 {name=l309 lab=pcs}
C {lab_pin.sym} 1320 -420 0 0 {name=l310 lab=pc}
C {lab_pin.sym} 1280 -450 0 0 {name=l311 lab=pc}
C {lab_pin.sym} 1320 -450 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MNC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l313 lab=pc}
C {lab_pin.sym} 1320 -270 0 0 {name=l314 lab=pcn}
C {lab_pin.sym} 1280 -300 0 0 {name=l315 lab=vc}
C {lab_pin.sym} 1320 -300 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MNCB l=4u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l317 lab=pcn}
C {lab_pin.sym} 1320 -170 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 1280 -200 0 0 {name=l319 lab=ng}
C {lab_pin.sym} 1320 -200 0 0 {name=l320 lab=vss}
T {cascode gate one narrow pmos vgs below vdd, from a quarter of the core current} 1300 -540 0 0 0.2 0.2 {}
T {leaves about 0.3 V on MP1 at 1.08 V in ss} 1300 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=MP6 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 1720 1030 0 0 {name=l322 lab=ictl}
C {lab_pin.sym} 1680 1000 0 0 {name=l323 lab=pm}
C {lab_pin.sym} 1720 1000 0 0 {name=l324 lab=vdd}
T {ictl, a long mirror of pm; units of the short core pair here would add 6 percent of mismatch to the load current} 1700 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 700 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 670 0 0 {name=l399 lab=pc}
C {lab_pin.sym} 3200 730 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MH6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l402 lab=pcs}
C {lab_pin.sym} 980 600 0 0 {name=l403 lab=enb}
C {lab_pin.sym} 1020 600 0 0 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MH5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l405 lab=pc}
C {lab_pin.sym} 1020 730 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 980 700 0 0 {name=l407 lab=enb}
C {lab_pin.sym} 1020 700 0 0 {name=l408 lab=vss}
T {pc is held at vss while en is low, with MPC cut off, so the cascodes are fully on when the core starts} 1000 800 0 0 0.2 0.2 {}
T {pm feeds ictl and the start-up sense, which sees pm near vdd while the core is dead} 1300 1120 0 0 0.2 0.2 {}
