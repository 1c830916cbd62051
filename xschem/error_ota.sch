v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {junction areas and perimeters come from w and ng in the kit subcircuit} -600 -520 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=vdp}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=vdn}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=vrp}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=vrn}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=out}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=vctl}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=iota}
C {ipin.sym} -600 -30 0 0 {name=p10 lab=hold}
C {ipin.sym} -600 0 0 0 {name=p11 lab=holdb}
T {iota from bias_gen, 10 uA into each tail; 8 um tails keep 50 mV over Vdsat at ss_cold} -20 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpd l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iota}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=iota}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mta l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=iota}
C {lab_pin.sym} 220 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l8 sig_type=std_logic lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mtb l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=iota}
C {lab_pin.sym} 420 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l12 sig_type=std_logic lab=sb}
T {two equal pairs in weak inversion, signal detector against replica; their drains sit on diodes, so the output sees none of their conductance} -20 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Ma1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=vdp}
C {lab_pin.sym} 20 300 0 1 {name=l15 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=nr}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Ma2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 sig_type=std_logic lab=sa}
C {lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=vdn}
C {lab_pin.sym} 220 300 0 1 {name=l19 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 330 0 1 {name=l20 sig_type=std_logic lab=nl}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mb3 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=sb}
C {lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 420 300 0 1 {name=l23 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 330 0 1 {name=l24 sig_type=std_logic lab=nl}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mb4 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 620 300 0 1 {name=l27 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 330 0 1 {name=l28 sig_type=std_logic lab=nr}
T {bleeds take 8.75 of each side's 10 uA, so the mirrors and the output run on 1.25 uA and the output conductance falls with it} -20 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mtc l=1u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=iota}
C {lab_pin.sym} 20 600 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l32 sig_type=std_logic lab=bd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mbd l=2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l33 sig_type=std_logic lab=bd}
C {lab_pin.sym} 180 600 0 0 {name=l34 sig_type=std_logic lab=bd}
C {lab_pin.sym} 220 600 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 630 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mbl l=2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=nl}
C {lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=bd}
C {lab_pin.sym} 420 600 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 630 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mbr l=2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l41 sig_type=std_logic lab=nr}
C {lab_pin.sym} 580 600 0 0 {name=l42 sig_type=std_logic lab=bd}
C {lab_pin.sym} 620 600 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 630 0 1 {name=l44 sig_type=std_logic lab=vss}
T {mirrors at 1.25 uA, small so that their poles stay near 20 MHz; lambda hardly falls with length in this kit} -20 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mdl l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l45 sig_type=std_logic lab=nl}
C {lab_pin.sym} -20 900 0 0 {name=l46 sig_type=std_logic lab=nl}
C {lab_pin.sym} 20 900 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=Mnl l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l49 sig_type=std_logic lab=np}
C {lab_pin.sym} 180 900 0 0 {name=l50 sig_type=std_logic lab=nl}
C {lab_pin.sym} 220 900 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 930 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mpp l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=np}
C {lab_pin.sym} 420 900 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 930 0 1 {name=l56 sig_type=std_logic lab=np}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Mpo l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l58 sig_type=std_logic lab=np}
C {lab_pin.sym} 620 900 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 930 0 1 {name=l60 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mdr l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l61 sig_type=std_logic lab=nr}
C {lab_pin.sym} 780 900 0 0 {name=l62 sig_type=std_logic lab=nr}
C {lab_pin.sym} 820 900 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 930 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=Mno l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 900 0 0 {name=l66 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1020 900 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 930 0 1 {name=l68 sig_type=std_logic lab=vss}
T {loop switch, open while calibrating so that the output can be read; its zero lies above 10 MHz} -20 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Msn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l69 sig_type=std_logic lab=vctl}
C {lab_pin.sym} -20 1200 0 0 {name=l70 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 20 1200 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l72 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Msp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 1200 0 0 {name=l74 sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 1200 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1230 0 1 {name=l76 sig_type=std_logic lab=vctl}
T {loop capacitor 5 pF behind 3 k: the zero near 10 MHz buys phase where the crossover is highest (ff_cold), while the flat loop gain above it stays near 0.5} -20 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 1500 0 0 {name=Rz w=0.5e-6 l=214.3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1470 0 1 {name=l300 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 200 1530 0 1 {name=l301 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=Ccl model=cap_cmim w=57.74e-6 l=57.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l77 sig_type=std_logic lab=cz}
C {lab_pin.sym} 0 1530 0 1 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire loads} -20 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l200 sig_type=std_logic lab=sa}
C {lab_pin.sym} 0 1830 0 1 {name=l201 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 1770 0 1 {name=l202 sig_type=std_logic lab=sb}
C {lab_pin.sym} 100 1830 0 1 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l204 sig_type=std_logic lab=nl}
C {lab_pin.sym} 200 1830 0 1 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 1 {name=l206 sig_type=std_logic lab=nr}
C {lab_pin.sym} 300 1830 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l208 sig_type=std_logic lab=np}
C {lab_pin.sym} 400 1830 0 1 {name=l209 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1800 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l210 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 1830 0 1 {name=l211 sig_type=std_logic lab=vss}
