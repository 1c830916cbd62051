v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MOS junctions are computed from w and ng, so ng is the finger count of the layout} -600 -520 0 0 0.2 0.2 {}
T {each bias resistor is two rsil pieces, so that its end-lumped model capacitance splits; eight pieces moved the stage's gain and bandwidth by under 0.2 percent} -600 -500 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -180 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -150 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=cl}
C {ipin.sym} -600 -90 0 0 {name=p8 lab=cq}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=pbias}
T {tail, 15 uA from the detector bias, L = 1 um for output resistance} -20 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M8 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=tail}
T {coupling 1.1 pF a gate set, bottom plate on the driven side; the lower pair and the quad get the signal apart} -20 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=27.08e-6 l=27.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l5 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 330 0 1 {name=l6 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=C2 model=cap_cmim w=27.08e-6 l=27.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l7 sig_type=std_logic lab=gn}
C {lab_pin.sym} 100 330 0 1 {name=l8 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C3 model=cap_cmim w=27.08e-6 l=27.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l9 sig_type=std_logic lab=gqp}
C {lab_pin.sym} 200 330 0 1 {name=l10 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C4 model=cap_cmim w=27.08e-6 l=27.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l11 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 300 330 0 1 {name=l12 sig_type=std_logic lab=inn}
T {bias 16.4 k to cl, high-pass 9 MHz with the coupling; the two sets in parallel load the stage output as one 8.2 k would} -20 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=R1a w=0.5e-6 l=585.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l13 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 630 0 1 {name=l14 sig_type=std_logic lab=rgp1}
C {sg13g2_pr/rsil.sym} 100 600 0 0 {name=R1b w=0.5e-6 l=585.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 1 {name=l15 sig_type=std_logic lab=rgp1}
C {lab_pin.sym} 100 630 0 1 {name=l16 sig_type=std_logic lab=cl}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=R2a w=0.5e-6 l=585.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l17 sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 930 0 1 {name=l18 sig_type=std_logic lab=rgn1}
C {sg13g2_pr/rsil.sym} 100 900 0 0 {name=R2b w=0.5e-6 l=585.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 1 {name=l19 sig_type=std_logic lab=rgn1}
C {lab_pin.sym} 100 930 0 1 {name=l20 sig_type=std_logic lab=cl}
T {bias 16.4 k to cq, high-pass 9 MHz with the coupling; the two sets in parallel load the stage output as one 8.2 k would} -20 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1200 0 0 {name=R3a w=0.5e-6 l=585.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l21 sig_type=std_logic lab=gqp}
C {lab_pin.sym} 0 1230 0 1 {name=l22 sig_type=std_logic lab=rgqp1}
C {sg13g2_pr/rsil.sym} 100 1200 0 0 {name=R3b w=0.5e-6 l=585.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1170 0 1 {name=l23 sig_type=std_logic lab=rgqp1}
C {lab_pin.sym} 100 1230 0 1 {name=l24 sig_type=std_logic lab=cq}
C {sg13g2_pr/rsil.sym} 0 1500 0 0 {name=R4a w=0.5e-6 l=585.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l25 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 0 1530 0 1 {name=l26 sig_type=std_logic lab=rgqn1}
C {sg13g2_pr/rsil.sym} 100 1500 0 0 {name=R4b w=0.5e-6 l=585.71e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1470 0 1 {name=l27 sig_type=std_logic lab=rgqn1}
C {lab_pin.sym} 100 1530 0 1 {name=l28 sig_type=std_logic lab=cq}
T {lower pair, n-well on vdd; its gates sit 0.12 V above the quad's, which gives it Vsd at ss_cold} -20 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1800 0 0 {name=l30 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 1800 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l32 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=M2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 1800 0 0 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 1800 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1830 0 1 {name=l36 sig_type=std_logic lab=d2}
T {quad, gm/Id 22, body on its own source, short L to hold the input load} -20 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M3 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 2100 0 0 {name=l38 sig_type=std_logic lab=gqp}
C {lab_pin.sym} 20 2100 0 1 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 2130 0 1 {name=l40 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=M4 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 2100 0 0 {name=l42 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 220 2100 0 1 {name=l43 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 2130 0 1 {name=l44 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=M5 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l45 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 2100 0 0 {name=l46 sig_type=std_logic lab=gqp}
C {lab_pin.sym} 420 2100 0 1 {name=l47 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 2130 0 1 {name=l48 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=M6 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l49 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 2100 0 0 {name=l50 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 620 2100 0 1 {name=l51 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 2130 0 1 {name=l52 sig_type=std_logic lab=outp}
T {wire loads: inp and inn carry two coupling bottom plates, d1 and d2 the quad n-wells} -20 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=C10 model=cparasitic C=18f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l53 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 2430 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 2400 0 0 {name=C11 model=cparasitic C=18f spiceprefix=X}
C {lab_pin.sym} 100 2370 0 1 {name=l55 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 2430 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2400 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2370 0 1 {name=l57 sig_type=std_logic lab=gp}
C {lab_pin.sym} 200 2430 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 2370 0 1 {name=l59 sig_type=std_logic lab=gn}
C {lab_pin.sym} 300 2430 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2400 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 2370 0 1 {name=l61 sig_type=std_logic lab=gqp}
C {lab_pin.sym} 400 2430 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 2400 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 2370 0 1 {name=l63 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 500 2430 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=C16 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 1 {name=l65 sig_type=std_logic lab=d1}
C {lab_pin.sym} 600 2430 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 2400 0 0 {name=C17 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 700 2370 0 1 {name=l67 sig_type=std_logic lab=d2}
C {lab_pin.sym} 700 2430 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2400 0 0 {name=C18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 2430 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2400 0 0 {name=C19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 2370 0 1 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 2430 0 1 {name=l72 sig_type=std_logic lab=vss}
