v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -840 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -810 0 0 {name=p4 lab=inn}
C {opin.sym} -700 -780 0 0 {name=p5 lab=vdp}
C {opin.sym} -700 -750 0 0 {name=p6 lab=vdn}
C {ipin.sym} -700 -720 0 0 {name=p7 lab=ibias}
T {MOS junctions are computed from w and ng, so ng is the finger count of the layout} -700 -1130 0 0 0.2 0.2 {}
T {long rsil is drawn as series pieces so that its end-lumped model capacitance comes out distributed} -700 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=M7 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -900 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -870 0 1 {name=l4 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -900 0 0 {name=M8 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -900 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 -900 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -870 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=M9 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -900 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -900 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -870 0 1 {name=l12 sig_type=std_logic lab=vb}
T {mirror, 2 um fingers, 20 : 15 : 20 uA, L = 1 um for output resistance} -20 -990 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -880 0 0 {name=R9 w=0.5e-6 l=571.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -910 0 1 {name=l13 sig_type=std_logic lab=vb}
C {lab_pin.sym} 600 -850 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -880 0 0 {name=C5 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -910 0 1 {name=l15 sig_type=std_logic lab=vb}
C {lab_pin.sym} 700 -850 0 1 {name=l16 sig_type=std_logic lab=vss}
T {vb 0.16 V from 20 uA in 8 k, tracks the load drop} 560 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -550 0 0 {name=C1 model=cap_cmim w=38.30e-6 l=38.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -580 0 1 {name=l17 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 -520 0 1 {name=l18 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 200 -550 0 0 {name=C2 model=cap_cmim w=38.30e-6 l=38.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -580 0 1 {name=l19 sig_type=std_logic lab=gn}
C {lab_pin.sym} 200 -520 0 1 {name=l20 sig_type=std_logic lab=inn}
T {coupling 2.2 pF, bottom plate on the driven side} -20 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -550 0 0 {name=R1a w=0.5e-6 l=146.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -580 0 1 {name=l21 sig_type=std_logic lab=gp}
C {lab_pin.sym} 400 -520 0 1 {name=l22 sig_type=std_logic lab=rbp1}
C {sg13g2_pr/rsil.sym} 500 -550 0 0 {name=R1b w=0.5e-6 l=146.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -580 0 1 {name=l23 sig_type=std_logic lab=rbp1}
C {lab_pin.sym} 500 -520 0 1 {name=l24 sig_type=std_logic lab=rbp2}
C {sg13g2_pr/rsil.sym} 600 -550 0 0 {name=R1c w=0.5e-6 l=146.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -580 0 1 {name=l25 sig_type=std_logic lab=rbp2}
C {lab_pin.sym} 600 -520 0 1 {name=l26 sig_type=std_logic lab=rbp3}
C {sg13g2_pr/rsil.sym} 700 -550 0 0 {name=R1d w=0.5e-6 l=146.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -580 0 1 {name=l27 sig_type=std_logic lab=rbp3}
C {lab_pin.sym} 700 -520 0 1 {name=l28 sig_type=std_logic lab=vb}
C {sg13g2_pr/rsil.sym} 850 -550 0 0 {name=R2a w=0.5e-6 l=146.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -580 0 1 {name=l29 sig_type=std_logic lab=gn}
C {lab_pin.sym} 850 -520 0 1 {name=l30 sig_type=std_logic lab=rbn1}
C {sg13g2_pr/rsil.sym} 950 -550 0 0 {name=R2b w=0.5e-6 l=146.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -580 0 1 {name=l31 sig_type=std_logic lab=rbn1}
C {lab_pin.sym} 950 -520 0 1 {name=l32 sig_type=std_logic lab=rbn2}
C {sg13g2_pr/rsil.sym} 1050 -550 0 0 {name=R2c w=0.5e-6 l=146.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -580 0 1 {name=l33 sig_type=std_logic lab=rbn2}
C {lab_pin.sym} 1050 -520 0 1 {name=l34 sig_type=std_logic lab=rbn3}
C {sg13g2_pr/rsil.sym} 1150 -550 0 0 {name=R2d w=0.5e-6 l=146.43e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 -580 0 1 {name=l35 sig_type=std_logic lab=rbn3}
C {lab_pin.sym} 1150 -520 0 1 {name=l36 sig_type=std_logic lab=vb}
T {bias 8.2 k per side, high-pass 9 MHz, sized for the input load} 380 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l38 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -200 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l40 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=l42 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 -200 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l44 sig_type=std_logic lab=d2}
T {lower pair, gm/Id 17, body on vdd raises Vth to give it Vsd} -20 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M3 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 -200 0 0 {name=l46 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 -200 0 1 {name=l47 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 -170 0 1 {name=l48 sig_type=std_logic lab=qp}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M4 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l49 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 -200 0 0 {name=l50 sig_type=std_logic lab=gn}
C {lab_pin.sym} 720 -200 0 1 {name=l51 sig_type=std_logic lab=d1}
C {lab_pin.sym} 720 -170 0 1 {name=l52 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M5 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} 880 -200 0 0 {name=l54 sig_type=std_logic lab=gp}
C {lab_pin.sym} 920 -200 0 1 {name=l55 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 -170 0 1 {name=l56 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M6 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l57 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1080 -200 0 0 {name=l58 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1120 -200 0 1 {name=l59 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1120 -170 0 1 {name=l60 sig_type=std_logic lab=qp}
T {quad, gm/Id 22, body on its own source, short L to hold the input load} 480 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 150 0 0 {name=R3a w=0.5e-6 l=844.64e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 1 {name=l61 sig_type=std_logic lab=qp}
C {lab_pin.sym} 0 180 0 1 {name=l62 sig_type=std_logic lab=rdp1}
C {sg13g2_pr/rsil.sym} 100 150 0 0 {name=R3b w=0.5e-6 l=844.64e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 120 0 1 {name=l63 sig_type=std_logic lab=rdp1}
C {lab_pin.sym} 100 180 0 1 {name=l64 sig_type=std_logic lab=rdp2}
C {sg13g2_pr/rsil.sym} 200 150 0 0 {name=R3c w=0.5e-6 l=844.64e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 120 0 1 {name=l65 sig_type=std_logic lab=rdp2}
C {lab_pin.sym} 200 180 0 1 {name=l66 sig_type=std_logic lab=rdp3}
C {sg13g2_pr/rsil.sym} 300 150 0 0 {name=R3d w=0.5e-6 l=844.64e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 120 0 1 {name=l67 sig_type=std_logic lab=rdp3}
C {lab_pin.sym} 300 180 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=C3 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 1 {name=l69 sig_type=std_logic lab=qp}
C {lab_pin.sym} 400 180 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 500 150 0 0 {name=R5a w=0.5e-6 l=500.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 120 0 1 {name=l71 sig_type=std_logic lab=qp}
C {lab_pin.sym} 500 180 0 1 {name=l72 sig_type=std_logic lab=rfp1}
C {sg13g2_pr/rsil.sym} 600 150 0 0 {name=R5b w=0.5e-6 l=500.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 120 0 1 {name=l73 sig_type=std_logic lab=rfp1}
C {lab_pin.sym} 600 180 0 1 {name=l74 sig_type=std_logic lab=vdp}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=C6 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l75 sig_type=std_logic lab=vdp}
C {lab_pin.sym} 500 330 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 700 150 0 0 {name=R4a w=0.5e-6 l=844.64e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 120 0 1 {name=l77 sig_type=std_logic lab=qn}
C {lab_pin.sym} 700 180 0 1 {name=l78 sig_type=std_logic lab=rdn1}
C {sg13g2_pr/rsil.sym} 800 150 0 0 {name=R4b w=0.5e-6 l=844.64e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 120 0 1 {name=l79 sig_type=std_logic lab=rdn1}
C {lab_pin.sym} 800 180 0 1 {name=l80 sig_type=std_logic lab=rdn2}
C {sg13g2_pr/rsil.sym} 900 150 0 0 {name=R4c w=0.5e-6 l=844.64e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 120 0 1 {name=l81 sig_type=std_logic lab=rdn2}
C {lab_pin.sym} 900 180 0 1 {name=l82 sig_type=std_logic lab=rdn3}
C {sg13g2_pr/rsil.sym} 1000 150 0 0 {name=R4d w=0.5e-6 l=844.64e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 120 0 1 {name=l83 sig_type=std_logic lab=rdn3}
C {lab_pin.sym} 1000 180 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 150 0 0 {name=C4 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 120 0 1 {name=l85 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1100 180 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 1200 150 0 0 {name=R6a w=0.5e-6 l=500.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 120 0 1 {name=l87 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1200 180 0 1 {name=l88 sig_type=std_logic lab=rfn1}
C {sg13g2_pr/rsil.sym} 1300 150 0 0 {name=R6b w=0.5e-6 l=500.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 120 0 1 {name=l89 sig_type=std_logic lab=rfn1}
C {lab_pin.sym} 1300 180 0 1 {name=l90 sig_type=std_logic lab=vdn}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C7 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l91 sig_type=std_logic lab=vdn}
C {lab_pin.sym} 1200 330 0 1 {name=l92 sig_type=std_logic lab=vss}
T {load 47.3 k, output common mode 0.34 V at 15 uA} -20 80 0 0 0.2 0.2 {}
T {Cd 20 fF, the load rsil itself carries most of the pole capacitance} -20 60 0 0 0.2 0.2 {}
T {ripple filter 14 k, the OTA pair gates and 20 fF} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 550 0 0 {name=C10 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 0 520 0 1 {name=l93 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 580 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 550 0 0 {name=C11 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 100 520 0 1 {name=l95 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 580 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 550 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 520 0 1 {name=l97 sig_type=std_logic lab=gp}
C {lab_pin.sym} 200 580 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 550 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 520 0 1 {name=l99 sig_type=std_logic lab=gn}
C {lab_pin.sym} 300 580 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 550 0 0 {name=C14 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 520 0 1 {name=l101 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 580 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 550 0 0 {name=C15 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 500 520 0 1 {name=l103 sig_type=std_logic lab=d2}
C {lab_pin.sym} 500 580 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 550 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 520 0 1 {name=l105 sig_type=std_logic lab=qp}
C {lab_pin.sym} 600 580 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 550 0 0 {name=C17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 520 0 1 {name=l107 sig_type=std_logic lab=qn}
C {lab_pin.sym} 700 580 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 550 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 520 0 1 {name=l109 sig_type=std_logic lab=vdp}
C {lab_pin.sym} 800 580 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 550 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 520 0 1 {name=l111 sig_type=std_logic lab=vdn}
C {lab_pin.sym} 900 580 0 1 {name=l112 sig_type=std_logic lab=vss}
T {wire loads: inp and inn carry the coupling bottom plate, d1 and d2 the quad n-wells} -20 470 0 0 0.2 0.2 {}
