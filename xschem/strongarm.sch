v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=inn}
C {opin.sym} -600 -150 0 0 {name=p6 lab=q}
T {ng is the finger count: the lv MOS model derives junction areas and perimeters from w and ng (as = ad = 0)} -600 -420 0 0 0.25 0.25 {}
T {clock inverter, sized for the tail
and four reset gates} -600 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 40 0 0 {name=MCLKP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 10 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -520 40 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -480 40 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -480 70 0 1 {name=l4 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 160 0 0 {name=MCLKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 130 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -520 160 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -480 160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -480 190 0 1 {name=l8 lab=vss}
T {tail, 4u/0.13u: its current trades integration
gain against speed; short L spreads least over corners} -300 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 40 0 0 {name=MTAIL l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -220 40 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} -180 40 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -180 70 0 1 {name=l12 lab=tail}
T {input pair, 16 units of 16u/0.5u per side, 128 um2 per side for offset;
wide units stay near weak inversion, and separate units average the per-instance dL draw} 0 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MINP1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 120 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l16 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=MINN1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 80 150 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 120 150 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 180 0 1 {name=l20 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 0 0 0 {name=MINP2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 -30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 210 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 250 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 250 30 0 1 {name=l24 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 150 0 0 {name=MINN2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 120 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 210 150 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 250 150 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 250 180 0 1 {name=l28 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MINP3 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 380 0 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 380 30 0 1 {name=l32 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 150 0 0 {name=MINN3 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 340 150 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 380 150 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 380 180 0 1 {name=l36 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 0 0 0 {name=MINP4 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 510 -30 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 470 0 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 510 0 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 510 30 0 1 {name=l40 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 150 0 0 {name=MINN4 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 510 120 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 470 150 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 510 150 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 510 180 0 1 {name=l44 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MINP5 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 600 0 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 640 0 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 640 30 0 1 {name=l48 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 150 0 0 {name=MINN5 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 120 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 600 150 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 640 150 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 640 180 0 1 {name=l52 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MINP6 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 730 0 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 770 0 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 770 30 0 1 {name=l56 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 150 0 0 {name=MINN6 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 730 150 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 770 150 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 770 180 0 1 {name=l60 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MINP7 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 860 0 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 900 0 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 900 30 0 1 {name=l64 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 150 0 0 {name=MINN7 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 860 150 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 900 150 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 900 180 0 1 {name=l68 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1010 0 0 0 {name=MINP8 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 -30 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 990 0 0 0 {name=l70 lab=inp}
C {lab_pin.sym} 1030 0 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1030 30 0 1 {name=l72 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1010 150 0 0 {name=MINN8 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 120 0 1 {name=l73 lab=tail}
C {lab_pin.sym} 990 150 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 1030 150 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1030 180 0 1 {name=l76 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=MINP9 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 1120 0 0 0 {name=l78 lab=inp}
C {lab_pin.sym} 1160 0 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1160 30 0 1 {name=l80 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 150 0 0 {name=MINN9 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 120 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 1120 150 0 0 {name=l82 lab=inn}
C {lab_pin.sym} 1160 150 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1160 180 0 1 {name=l84 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 0 0 0 {name=MINP10 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1290 -30 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 1250 0 0 0 {name=l86 lab=inp}
C {lab_pin.sym} 1290 0 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1290 30 0 1 {name=l88 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 150 0 0 {name=MINN10 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1290 120 0 1 {name=l89 lab=tail}
C {lab_pin.sym} 1250 150 0 0 {name=l90 lab=inn}
C {lab_pin.sym} 1290 150 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1290 180 0 1 {name=l92 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MINP11 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l94 lab=inp}
C {lab_pin.sym} 1420 0 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l96 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=MINN11 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l97 lab=tail}
C {lab_pin.sym} 1380 150 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 1420 150 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1420 180 0 1 {name=l100 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 0 0 0 {name=MINP12 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1550 -30 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 1510 0 0 0 {name=l102 lab=inp}
C {lab_pin.sym} 1550 0 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1550 30 0 1 {name=l104 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 150 0 0 {name=MINN12 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1550 120 0 1 {name=l105 lab=tail}
C {lab_pin.sym} 1510 150 0 0 {name=l106 lab=inn}
C {lab_pin.sym} 1550 150 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1550 180 0 1 {name=l108 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 0 {name=MINP13 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l109 lab=tail}
C {lab_pin.sym} 1640 0 0 0 {name=l110 lab=inp}
C {lab_pin.sym} 1680 0 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1680 30 0 1 {name=l112 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 150 0 0 {name=MINN13 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 120 0 1 {name=l113 lab=tail}
C {lab_pin.sym} 1640 150 0 0 {name=l114 lab=inn}
C {lab_pin.sym} 1680 150 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1680 180 0 1 {name=l116 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1790 0 0 0 {name=MINP14 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1810 -30 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 1770 0 0 0 {name=l118 lab=inp}
C {lab_pin.sym} 1810 0 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1810 30 0 1 {name=l120 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1790 150 0 0 {name=MINN14 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1810 120 0 1 {name=l121 lab=tail}
C {lab_pin.sym} 1770 150 0 0 {name=l122 lab=inn}
C {lab_pin.sym} 1810 150 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1810 180 0 1 {name=l124 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MINP15 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l125 lab=tail}
C {lab_pin.sym} 1900 0 0 0 {name=l126 lab=inp}
C {lab_pin.sym} 1940 0 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1940 30 0 1 {name=l128 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 150 0 0 {name=MINN15 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 120 0 1 {name=l129 lab=tail}
C {lab_pin.sym} 1900 150 0 0 {name=l130 lab=inn}
C {lab_pin.sym} 1940 150 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1940 180 0 1 {name=l132 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 0 0 0 {name=MINP16 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -30 0 1 {name=l133 lab=tail}
C {lab_pin.sym} 2030 0 0 0 {name=l134 lab=inp}
C {lab_pin.sym} 2070 0 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2070 30 0 1 {name=l136 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 150 0 0 {name=MINN16 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 120 0 1 {name=l137 lab=tail}
C {lab_pin.sym} 2030 150 0 0 {name=l138 lab=inn}
C {lab_pin.sym} 2070 150 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2070 180 0 1 {name=l140 lab=dp}
T {cross PMOS, 4 units of 24u/0.35u per side, 34 um2 per side for offset;
longer L loads the outputs and costs more gain than it saves} 0 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=MXPN1 l=0.35u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l141 lab=dn}
C {lab_pin.sym} 80 350 0 0 {name=l142 lab=outp}
C {lab_pin.sym} 120 350 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 120 380 0 1 {name=l144 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 350 0 0 {name=MXPP1 l=0.35u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 320 0 1 {name=l145 lab=dp}
C {lab_pin.sym} 600 350 0 0 {name=l146 lab=outn}
C {lab_pin.sym} 640 350 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 640 380 0 1 {name=l148 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 350 0 0 {name=MXPN2 l=0.35u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 320 0 1 {name=l149 lab=dn}
C {lab_pin.sym} 210 350 0 0 {name=l150 lab=outp}
C {lab_pin.sym} 250 350 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 250 380 0 1 {name=l152 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 350 0 0 {name=MXPP2 l=0.35u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 320 0 1 {name=l153 lab=dp}
C {lab_pin.sym} 730 350 0 0 {name=l154 lab=outn}
C {lab_pin.sym} 770 350 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 770 380 0 1 {name=l156 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 350 0 0 {name=MXPN3 l=0.35u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 320 0 1 {name=l157 lab=dn}
C {lab_pin.sym} 340 350 0 0 {name=l158 lab=outp}
C {lab_pin.sym} 380 350 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 380 380 0 1 {name=l160 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 350 0 0 {name=MXPP3 l=0.35u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 320 0 1 {name=l161 lab=dp}
C {lab_pin.sym} 860 350 0 0 {name=l162 lab=outn}
C {lab_pin.sym} 900 350 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 900 380 0 1 {name=l164 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 350 0 0 {name=MXPN4 l=0.35u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 510 320 0 1 {name=l165 lab=dn}
C {lab_pin.sym} 470 350 0 0 {name=l166 lab=outp}
C {lab_pin.sym} 510 350 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 510 380 0 1 {name=l168 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1010 350 0 0 {name=MXPP4 l=0.35u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 320 0 1 {name=l169 lab=dp}
C {lab_pin.sym} 990 350 0 0 {name=l170 lab=outn}
C {lab_pin.sym} 1030 350 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1030 380 0 1 {name=l172 lab=outp}
T {cross NMOS, 4 units of 3u/1.5u per side;
narrow and long keeps their gm/Id low while the outputs sit near Vtn} 1200 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 350 0 0 {name=MXNN1 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l173 lab=outn}
C {lab_pin.sym} 1280 350 0 0 {name=l174 lab=outp}
C {lab_pin.sym} 1320 350 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1320 380 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 350 0 0 {name=MXNP1 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 320 0 1 {name=l177 lab=outp}
C {lab_pin.sym} 1800 350 0 0 {name=l178 lab=outn}
C {lab_pin.sym} 1840 350 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1840 380 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 350 0 0 {name=MXNN2 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1450 320 0 1 {name=l181 lab=outn}
C {lab_pin.sym} 1410 350 0 0 {name=l182 lab=outp}
C {lab_pin.sym} 1450 350 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1450 380 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 350 0 0 {name=MXNP2 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 320 0 1 {name=l185 lab=outp}
C {lab_pin.sym} 1930 350 0 0 {name=l186 lab=outn}
C {lab_pin.sym} 1970 350 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1970 380 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 350 0 0 {name=MXNN3 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 320 0 1 {name=l189 lab=outn}
C {lab_pin.sym} 1540 350 0 0 {name=l190 lab=outp}
C {lab_pin.sym} 1580 350 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1580 380 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 350 0 0 {name=MXNP3 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 320 0 1 {name=l193 lab=outp}
C {lab_pin.sym} 2060 350 0 0 {name=l194 lab=outn}
C {lab_pin.sym} 2100 350 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2100 380 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 350 0 0 {name=MXNN4 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1710 320 0 1 {name=l197 lab=outn}
C {lab_pin.sym} 1670 350 0 0 {name=l198 lab=outp}
C {lab_pin.sym} 1710 350 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1710 380 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 350 0 0 {name=MXNP4 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 320 0 1 {name=l201 lab=outp}
C {lab_pin.sym} 2190 350 0 0 {name=l202 lab=outn}
C {lab_pin.sym} 2230 350 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2230 380 0 1 {name=l204 lab=vss}
T {reset to vss while clk is low, minimum size settles in 10 ns} 0 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 530 0 0 {name=MRST1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 500 0 1 {name=l205 lab=dn}
C {lab_pin.sym} 80 530 0 0 {name=l206 lab=clkb}
C {lab_pin.sym} 120 530 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 120 560 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 530 0 0 {name=MRST2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 500 0 1 {name=l209 lab=dp}
C {lab_pin.sym} 210 530 0 0 {name=l210 lab=clkb}
C {lab_pin.sym} 250 530 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 250 560 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 530 0 0 {name=MRST3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 1 {name=l213 lab=outn}
C {lab_pin.sym} 340 530 0 0 {name=l214 lab=clkb}
C {lab_pin.sym} 380 530 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 380 560 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 530 0 0 {name=MRST4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 510 500 0 1 {name=l217 lab=outp}
C {lab_pin.sym} 470 530 0 0 {name=l218 lab=clkb}
C {lab_pin.sym} 510 530 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 510 560 0 1 {name=l220 lab=vss}
T {1.35 pF per input (30 um square MIM), holds the gate difference against
the turn-on kick of the pair through the 1 kohm source} 700 450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 550 0 0 {name=CINP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 520 0 1 {name=l221 lab=inp}
C {lab_pin.sym} 800 580 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 950 550 0 0 {name=CINN model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 520 0 1 {name=l223 lab=inn}
C {lab_pin.sym} 950 580 0 1 {name=l224 lab=vss}
T {wire loads} 1200 450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1250 550 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1250 520 0 1 {name=l225 lab=inp}
C {lab_pin.sym} 1250 580 0 1 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 550 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1350 520 0 1 {name=l227 lab=inn}
C {lab_pin.sym} 1350 580 0 1 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 550 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1450 520 0 1 {name=l229 lab=tail}
C {lab_pin.sym} 1450 580 0 1 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1550 550 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1550 520 0 1 {name=l231 lab=dn}
C {lab_pin.sym} 1550 580 0 1 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 550 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1650 520 0 1 {name=l233 lab=dp}
C {lab_pin.sym} 1650 580 0 1 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 550 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1750 520 0 1 {name=l235 lab=outn}
C {lab_pin.sym} 1750 580 0 1 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1850 550 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1850 520 0 1 {name=l237 lab=outp}
C {lab_pin.sym} 1850 580 0 1 {name=l238 lab=vss}
T {output inverters, minimum size; they load outp and outn
equally whatever q holds, so the latch adds no hysteresis} 0 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 740 0 0 {name=MSBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 80 740 0 0 {name=l240 lab=outp}
C {lab_pin.sym} 120 740 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 120 770 0 1 {name=l242 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 860 0 0 {name=MSBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l243 lab=sb}
C {lab_pin.sym} 80 860 0 0 {name=l244 lab=outp}
C {lab_pin.sym} 120 860 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 120 890 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 740 0 0 {name=MRBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 710 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 210 740 0 0 {name=l248 lab=outn}
C {lab_pin.sym} 250 740 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 250 770 0 1 {name=l250 lab=rb}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 860 0 0 {name=MRBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 830 0 1 {name=l251 lab=rb}
C {lab_pin.sym} 210 860 0 0 {name=l252 lab=outn}
C {lab_pin.sym} 250 860 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 250 890 0 1 {name=l254 lab=vss}
T {NAND latch, minimum size, holds q while clk is low
and drives one standard cell input} 450 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 740 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 710 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 480 740 0 0 {name=l256 lab=sb}
C {lab_pin.sym} 520 740 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 520 770 0 1 {name=l258 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 740 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 650 710 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 610 740 0 0 {name=l260 lab=qb}
C {lab_pin.sym} 650 740 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 650 770 0 1 {name=l262 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 860 0 0 {name=MQN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 1 {name=l263 lab=q}
C {lab_pin.sym} 480 860 0 0 {name=l264 lab=sb}
C {lab_pin.sym} 520 860 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 520 890 0 1 {name=l266 lab=nq}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 980 0 0 {name=MQN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 950 0 1 {name=l267 lab=nq}
C {lab_pin.sym} 480 980 0 0 {name=l268 lab=qb}
C {lab_pin.sym} 520 980 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 520 1010 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 740 0 0 {name=MQBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 710 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 780 740 0 0 {name=l272 lab=rb}
C {lab_pin.sym} 820 740 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 820 770 0 1 {name=l274 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 930 740 0 0 {name=MQBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 950 710 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 910 740 0 0 {name=l276 lab=q}
C {lab_pin.sym} 950 740 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 950 770 0 1 {name=l278 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=MQBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l279 lab=qb}
C {lab_pin.sym} 780 860 0 0 {name=l280 lab=rb}
C {lab_pin.sym} 820 860 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 820 890 0 1 {name=l282 lab=nqb}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 980 0 0 {name=MQBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l283 lab=nqb}
C {lab_pin.sym} 780 980 0 0 {name=l284 lab=q}
C {lab_pin.sym} 820 980 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 820 1010 0 1 {name=l286 lab=vss}
