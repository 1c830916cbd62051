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
T {gate bias levels, 20 uA in rsil so they follow the load drop: vbl 0.22 V for the lower pairs, vbq 0.10 V for the quads} -20 210 0 0 0.2 0.2 {}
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
T {replica squarer: sixteen times the signal squarer's widths and current, so the same current density and law with a quarter of its mismatch} -20 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M8r l=1u w=96u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1200 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l56 sig_type=std_logic lab=tailr}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M1r l=0.13u w=80u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l57 sig_type=std_logic lab=tailr}
C {lab_pin.sym} 180 1200 0 0 {name=l58 sig_type=std_logic lab=pl}
C {lab_pin.sym} 220 1200 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1230 0 1 {name=l60 sig_type=std_logic lab=d1r}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M2r l=0.13u w=80u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l61 sig_type=std_logic lab=tailr}
C {lab_pin.sym} 380 1200 0 0 {name=l62 sig_type=std_logic lab=nl}
C {lab_pin.sym} 420 1200 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l64 sig_type=std_logic lab=d2r}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M3r l=0.13u w=104u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l65 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 580 1200 0 0 {name=l66 sig_type=std_logic lab=pq}
C {lab_pin.sym} 620 1200 0 1 {name=l67 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 620 1230 0 1 {name=l68 sig_type=std_logic lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M4r l=0.13u w=104u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l69 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 780 1200 0 0 {name=l70 sig_type=std_logic lab=nq}
C {lab_pin.sym} 820 1200 0 1 {name=l71 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 820 1230 0 1 {name=l72 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M5r l=0.13u w=104u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l73 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 980 1200 0 0 {name=l74 sig_type=std_logic lab=pq}
C {lab_pin.sym} 1020 1200 0 1 {name=l75 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 1020 1230 0 1 {name=l76 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M6r l=0.13u w=104u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l77 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1220 1200 0 1 {name=l79 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 1220 1230 0 1 {name=l80 sig_type=std_logic lab=vrp}
T {loads a sixteenth of the signal's 36 k, output common mode 0.30 V like det_load's} -20 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1500 0 0 {name=Rrp w=0.5e-6 l=160.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l81 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 0 1530 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 100 1500 0 0 {name=Rrn w=0.5e-6 l=160.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1470 0 1 {name=l83 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 100 1530 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=Crp model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 1 {name=l85 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 200 1530 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=Crn model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 1 {name=l87 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 300 1530 0 1 {name=l88 sig_type=std_logic lab=vss}
T {wire loads} -20 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l89 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 1830 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1800 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 1770 0 1 {name=l91 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 100 1830 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l93 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 200 1830 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 1 {name=l95 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 300 1830 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l97 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 400 1830 0 1 {name=l98 sig_type=std_logic lab=vss}
