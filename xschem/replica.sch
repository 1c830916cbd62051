v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MOS junctions are computed from w and ng, so ng is the finger count of the layout} -600 -520 0 0 0.2 0.2 {}
T {every rsil is 0.5 um wide, 7 ohm a square, so its ratios hold over process and temperature} -600 -500 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=vset}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=hold}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=pbias}
C {opin.sym} -600 -150 0 0 {name=p6 lab=cl}
C {opin.sym} -600 -120 0 0 {name=p7 lab=cq}
C {opin.sym} -600 -90 0 0 {name=p8 lab=vrp}
C {opin.sym} -600 -60 0 0 {name=p9 lab=vrn}
T {detector bias: bias_gen sinks 20 uA from pbias; L = 1 um like every tail it feeds} -20 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M7 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M9 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l8 sig_type=std_logic lab=vbl}
T {gate bias levels, 20 uA in rsil so they follow the load drop; the dividers put the lower gates near 0.21 V and the quads near 0.09 V at tt} -20 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=Rvl w=0.5e-6 l=685.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l9 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 0 330 0 1 {name=l10 sig_type=std_logic lab=vbq}
C {sg13g2_pr/rsil.sym} 100 300 0 0 {name=Rvq w=0.5e-6 l=357.14e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 1 {name=l11 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 100 330 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=Cvl model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l13 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 200 330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=Cvq model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l15 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 300 330 0 1 {name=l16 sig_type=std_logic lab=vss}
T {set-point divider about vbl: pl - nl is vset (Rb || Rm)/(Ra + Rb || Rm), a ratio of rsil alone} -20 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=Ralp w=0.5e-6 l=2900.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l17 sig_type=std_logic lab=vset}
C {lab_pin.sym} 0 630 0 1 {name=l18 sig_type=std_logic lab=pl}
C {sg13g2_pr/rsil.sym} 100 600 0 0 {name=Raln w=0.5e-6 l=2900.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 1 {name=l19 sig_type=std_logic lab=nl}
C {lab_pin.sym} 100 630 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 200 600 0 0 {name=Rblp w=0.5e-6 l=714.29e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l21 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 200 630 0 1 {name=l22 sig_type=std_logic lab=pl}
C {sg13g2_pr/rsil.sym} 300 600 0 0 {name=Rbln w=0.5e-6 l=714.29e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l23 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 300 630 0 1 {name=l24 sig_type=std_logic lab=nl}
C {sg13g2_pr/rsil.sym} 400 600 0 0 {name=Rmlp w=0.5e-6 l=1071.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l25 sig_type=std_logic lab=pl}
C {lab_pin.sym} 400 630 0 1 {name=l26 sig_type=std_logic lab=cl}
C {sg13g2_pr/rsil.sym} 500 600 0 0 {name=Rmln w=0.5e-6 l=1071.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 1 {name=l27 sig_type=std_logic lab=cl}
C {lab_pin.sym} 500 630 0 1 {name=l28 sig_type=std_logic lab=nl}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=Ccl model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l29 sig_type=std_logic lab=cl}
C {lab_pin.sym} 600 630 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Mzl l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l31 sig_type=std_logic lab=pl}
C {lab_pin.sym} 680 600 0 0 {name=l32 sig_type=std_logic lab=hold}
C {lab_pin.sym} 720 600 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 630 0 1 {name=l34 sig_type=std_logic lab=nl}
T {the same divider about vbq for the quad gates} -20 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=Raqp w=0.5e-6 l=2900.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l35 sig_type=std_logic lab=vset}
C {lab_pin.sym} 0 930 0 1 {name=l36 sig_type=std_logic lab=pq}
C {sg13g2_pr/rsil.sym} 100 900 0 0 {name=Raqn w=0.5e-6 l=2900.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 1 {name=l37 sig_type=std_logic lab=nq}
C {lab_pin.sym} 100 930 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 200 900 0 0 {name=Rbqp w=0.5e-6 l=714.29e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l39 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 200 930 0 1 {name=l40 sig_type=std_logic lab=pq}
C {sg13g2_pr/rsil.sym} 300 900 0 0 {name=Rbqn w=0.5e-6 l=714.29e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 1 {name=l41 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 300 930 0 1 {name=l42 sig_type=std_logic lab=nq}
C {sg13g2_pr/rsil.sym} 400 900 0 0 {name=Rmqp w=0.5e-6 l=1071.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l43 sig_type=std_logic lab=pq}
C {lab_pin.sym} 400 930 0 1 {name=l44 sig_type=std_logic lab=cq}
C {sg13g2_pr/rsil.sym} 500 900 0 0 {name=Rmqn w=0.5e-6 l=1071.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 1 {name=l45 sig_type=std_logic lab=cq}
C {lab_pin.sym} 500 930 0 1 {name=l46 sig_type=std_logic lab=nq}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=Ccq model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l47 sig_type=std_logic lab=cq}
C {lab_pin.sym} 600 930 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=Mzq l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l49 sig_type=std_logic lab=pq}
C {lab_pin.sym} 680 900 0 0 {name=l50 sig_type=std_logic lab=hold}
C {lab_pin.sym} 720 900 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 930 0 1 {name=l52 sig_type=std_logic lab=nq}
T {replica squarer: sixteen times the signal squarer's widths and current, so the same current density and law; four units drawn apart, since the kit draws length and width mismatch once a device and one wide device would average none of it} -20 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M8r0 l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1200 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l56 sig_type=std_logic lab=tailr0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M1r0 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l57 sig_type=std_logic lab=tailr0}
C {lab_pin.sym} 180 1200 0 0 {name=l58 sig_type=std_logic lab=pl}
C {lab_pin.sym} 220 1200 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1230 0 1 {name=l60 sig_type=std_logic lab=d1r0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M2r0 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l61 sig_type=std_logic lab=tailr0}
C {lab_pin.sym} 380 1200 0 0 {name=l62 sig_type=std_logic lab=nl}
C {lab_pin.sym} 420 1200 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l64 sig_type=std_logic lab=d2r0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M3r0 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l65 sig_type=std_logic lab=d1r0}
C {lab_pin.sym} 580 1200 0 0 {name=l66 sig_type=std_logic lab=pq}
C {lab_pin.sym} 620 1200 0 1 {name=l67 sig_type=std_logic lab=d1r0}
C {lab_pin.sym} 620 1230 0 1 {name=l68 sig_type=std_logic lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M4r0 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l69 sig_type=std_logic lab=d1r0}
C {lab_pin.sym} 780 1200 0 0 {name=l70 sig_type=std_logic lab=nq}
C {lab_pin.sym} 820 1200 0 1 {name=l71 sig_type=std_logic lab=d1r0}
C {lab_pin.sym} 820 1230 0 1 {name=l72 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M5r0 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l73 sig_type=std_logic lab=d2r0}
C {lab_pin.sym} 980 1200 0 0 {name=l74 sig_type=std_logic lab=pq}
C {lab_pin.sym} 1020 1200 0 1 {name=l75 sig_type=std_logic lab=d2r0}
C {lab_pin.sym} 1020 1230 0 1 {name=l76 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M6r0 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l77 sig_type=std_logic lab=d2r0}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1220 1200 0 1 {name=l79 sig_type=std_logic lab=d2r0}
C {lab_pin.sym} 1220 1230 0 1 {name=l80 sig_type=std_logic lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M8r1 l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1200 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 1200 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1230 0 1 {name=l84 sig_type=std_logic lab=tailr1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M1r1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l85 sig_type=std_logic lab=tailr1}
C {lab_pin.sym} 1580 1200 0 0 {name=l86 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1620 1200 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1230 0 1 {name=l88 sig_type=std_logic lab=d1r1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M2r1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l89 sig_type=std_logic lab=tailr1}
C {lab_pin.sym} 1780 1200 0 0 {name=l90 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1820 1200 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1230 0 1 {name=l92 sig_type=std_logic lab=d2r1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M3r1 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l93 sig_type=std_logic lab=d1r1}
C {lab_pin.sym} 1980 1200 0 0 {name=l94 sig_type=std_logic lab=pq}
C {lab_pin.sym} 2020 1200 0 1 {name=l95 sig_type=std_logic lab=d1r1}
C {lab_pin.sym} 2020 1230 0 1 {name=l96 sig_type=std_logic lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=M4r1 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l97 sig_type=std_logic lab=d1r1}
C {lab_pin.sym} 2180 1200 0 0 {name=l98 sig_type=std_logic lab=nq}
C {lab_pin.sym} 2220 1200 0 1 {name=l99 sig_type=std_logic lab=d1r1}
C {lab_pin.sym} 2220 1230 0 1 {name=l100 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M5r1 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l101 sig_type=std_logic lab=d2r1}
C {lab_pin.sym} 2380 1200 0 0 {name=l102 sig_type=std_logic lab=pq}
C {lab_pin.sym} 2420 1200 0 1 {name=l103 sig_type=std_logic lab=d2r1}
C {lab_pin.sym} 2420 1230 0 1 {name=l104 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1200 0 0 {name=M6r1 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l105 sig_type=std_logic lab=d2r1}
C {lab_pin.sym} 2580 1200 0 0 {name=l106 sig_type=std_logic lab=nq}
C {lab_pin.sym} 2620 1200 0 1 {name=l107 sig_type=std_logic lab=d2r1}
C {lab_pin.sym} 2620 1230 0 1 {name=l108 sig_type=std_logic lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=M8r2 l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 1200 0 0 {name=l110 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2820 1200 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1230 0 1 {name=l112 sig_type=std_logic lab=tailr2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=M1r2 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l113 sig_type=std_logic lab=tailr2}
C {lab_pin.sym} 2980 1200 0 0 {name=l114 sig_type=std_logic lab=pl}
C {lab_pin.sym} 3020 1200 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 1230 0 1 {name=l116 sig_type=std_logic lab=d1r2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=M2r2 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l117 sig_type=std_logic lab=tailr2}
C {lab_pin.sym} 3180 1200 0 0 {name=l118 sig_type=std_logic lab=nl}
C {lab_pin.sym} 3220 1200 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1230 0 1 {name=l120 sig_type=std_logic lab=d2r2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1200 0 0 {name=M3r2 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1170 0 1 {name=l121 sig_type=std_logic lab=d1r2}
C {lab_pin.sym} 3380 1200 0 0 {name=l122 sig_type=std_logic lab=pq}
C {lab_pin.sym} 3420 1200 0 1 {name=l123 sig_type=std_logic lab=d1r2}
C {lab_pin.sym} 3420 1230 0 1 {name=l124 sig_type=std_logic lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=M4r2 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=l125 sig_type=std_logic lab=d1r2}
C {lab_pin.sym} 3580 1200 0 0 {name=l126 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3620 1200 0 1 {name=l127 sig_type=std_logic lab=d1r2}
C {lab_pin.sym} 3620 1230 0 1 {name=l128 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1200 0 0 {name=M5r2 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 1170 0 1 {name=l129 sig_type=std_logic lab=d2r2}
C {lab_pin.sym} 3780 1200 0 0 {name=l130 sig_type=std_logic lab=pq}
C {lab_pin.sym} 3820 1200 0 1 {name=l131 sig_type=std_logic lab=d2r2}
C {lab_pin.sym} 3820 1230 0 1 {name=l132 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1200 0 0 {name=M6r2 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 1 {name=l133 sig_type=std_logic lab=d2r2}
C {lab_pin.sym} 3980 1200 0 0 {name=l134 sig_type=std_logic lab=nq}
C {lab_pin.sym} 4020 1200 0 1 {name=l135 sig_type=std_logic lab=d2r2}
C {lab_pin.sym} 4020 1230 0 1 {name=l136 sig_type=std_logic lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1200 0 0 {name=M8r3 l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 1200 0 0 {name=l138 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4220 1200 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 1230 0 1 {name=l140 sig_type=std_logic lab=tailr3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1200 0 0 {name=M1r3 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1170 0 1 {name=l141 sig_type=std_logic lab=tailr3}
C {lab_pin.sym} 4380 1200 0 0 {name=l142 sig_type=std_logic lab=pl}
C {lab_pin.sym} 4420 1200 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 1230 0 1 {name=l144 sig_type=std_logic lab=d1r3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1200 0 0 {name=M2r3 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 1170 0 1 {name=l145 sig_type=std_logic lab=tailr3}
C {lab_pin.sym} 4580 1200 0 0 {name=l146 sig_type=std_logic lab=nl}
C {lab_pin.sym} 4620 1200 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 1230 0 1 {name=l148 sig_type=std_logic lab=d2r3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1200 0 0 {name=M3r3 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1170 0 1 {name=l149 sig_type=std_logic lab=d1r3}
C {lab_pin.sym} 4780 1200 0 0 {name=l150 sig_type=std_logic lab=pq}
C {lab_pin.sym} 4820 1200 0 1 {name=l151 sig_type=std_logic lab=d1r3}
C {lab_pin.sym} 4820 1230 0 1 {name=l152 sig_type=std_logic lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 1200 0 0 {name=M4r3 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1170 0 1 {name=l153 sig_type=std_logic lab=d1r3}
C {lab_pin.sym} 4980 1200 0 0 {name=l154 sig_type=std_logic lab=nq}
C {lab_pin.sym} 5020 1200 0 1 {name=l155 sig_type=std_logic lab=d1r3}
C {lab_pin.sym} 5020 1230 0 1 {name=l156 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1200 0 0 {name=M5r3 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 1170 0 1 {name=l157 sig_type=std_logic lab=d2r3}
C {lab_pin.sym} 5180 1200 0 0 {name=l158 sig_type=std_logic lab=pq}
C {lab_pin.sym} 5220 1200 0 1 {name=l159 sig_type=std_logic lab=d2r3}
C {lab_pin.sym} 5220 1230 0 1 {name=l160 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1200 0 0 {name=M6r3 l=0.13u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 1170 0 1 {name=l161 sig_type=std_logic lab=d2r3}
C {lab_pin.sym} 5380 1200 0 0 {name=l162 sig_type=std_logic lab=nq}
C {lab_pin.sym} 5420 1200 0 1 {name=l163 sig_type=std_logic lab=d2r3}
C {lab_pin.sym} 5420 1230 0 1 {name=l164 sig_type=std_logic lab=vrp}
T {loads a sixteenth of the signal's 27 k; the common 91 ohm lifts them by what the trim current adds in det_load, so both squarers sit at one output common mode} -20 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1500 0 0 {name=Rrp w=0.5e-6 l=120.54e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l165 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 0 1530 0 1 {name=l166 sig_type=std_logic lab=rcm}
C {sg13g2_pr/rsil.sym} 100 1500 0 0 {name=Rrn w=0.5e-6 l=120.54e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1470 0 1 {name=l167 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 100 1530 0 1 {name=l168 sig_type=std_logic lab=rcm}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=Crp model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 1 {name=l169 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 200 1530 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=Crn model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 1 {name=l171 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 300 1530 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 400 1500 0 0 {name=Rcm w=4e-6 l=51.8e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 1 {name=l195 sig_type=std_logic lab=rcm}
C {lab_pin.sym} 400 1530 0 1 {name=l196 sig_type=std_logic lab=vss}
T {wire loads} -20 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l173 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 1830 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1800 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 1770 0 1 {name=l175 sig_type=std_logic lab=d1r0}
C {lab_pin.sym} 100 1830 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l177 sig_type=std_logic lab=d2r0}
C {lab_pin.sym} 200 1830 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 1 {name=l179 sig_type=std_logic lab=d1r1}
C {lab_pin.sym} 300 1830 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l181 sig_type=std_logic lab=d2r1}
C {lab_pin.sym} 400 1830 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1800 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l183 sig_type=std_logic lab=d1r2}
C {lab_pin.sym} 500 1830 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 1 {name=l185 sig_type=std_logic lab=d2r2}
C {lab_pin.sym} 600 1830 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1800 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 1770 0 1 {name=l187 sig_type=std_logic lab=d1r3}
C {lab_pin.sym} 700 1830 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l189 sig_type=std_logic lab=d2r3}
C {lab_pin.sym} 800 1830 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=C19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1770 0 1 {name=l191 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 900 1830 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1800 0 0 {name=C20 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 1 {name=l193 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 1000 1830 0 1 {name=l194 sig_type=std_logic lab=vss}
