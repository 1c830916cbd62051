v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MOS junctions are computed from w and ng, so ng is the finger count of the layout} -600 -520 0 0 0.2 0.2 {}
T {long rsil is drawn as two series pieces so that its end-lumped model capacitance splits} -600 -500 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -180 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -150 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=pbias}
C {ipin.sym} -600 -90 0 0 {name=p8 lab=hold}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=holdb}
C {ipin.sym} -600 -30 0 0 {name=p10 lab=b5}
C {ipin.sym} -600 0 0 0 {name=p11 lab=b4}
C {ipin.sym} -600 30 0 0 {name=p12 lab=b3}
C {ipin.sym} -600 60 0 0 {name=p13 lab=b2}
C {ipin.sym} -600 90 0 0 {name=p14 lab=b1}
C {ipin.sym} -600 120 0 0 {name=p15 lab=b0}
C {ipin.sym} -600 150 0 0 {name=p16 lab=bb5}
C {ipin.sym} -600 180 0 0 {name=p17 lab=bb4}
C {ipin.sym} -600 210 0 0 {name=p18 lab=bb3}
C {ipin.sym} -600 240 0 0 {name=p19 lab=bb2}
C {ipin.sym} -600 270 0 0 {name=p20 lab=bb1}
C {ipin.sym} -600 300 0 0 {name=p21 lab=bb0}
T {load 27 k with a 3.75 k tap for the trim, output common mode 0.22 V at 7.5 uA and half the trim current, low enough for the quad at fast transistors hot} -20 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=Rupa w=0.5e-6 l=830.36e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=rp1}
C {sg13g2_pr/rsil.sym} 100 0 0 0 {name=Rupb w=0.5e-6 l=830.36e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l3 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 100 30 0 1 {name=l4 sig_type=std_logic lab=tp}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=Rtp w=0.5e-6 l=267.86e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 sig_type=std_logic lab=tp}
C {lab_pin.sym} 200 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cdp model=cap_cmim w=6.66e-6 l=6.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=Rfpa w=0.5e-6 l=500.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 30 0 1 {name=l10 sig_type=std_logic lab=rfp}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=Rfpb w=0.5e-6 l=500.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l11 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 500 30 0 1 {name=l12 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cfp model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=Runa w=0.5e-6 l=830.36e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 330 0 1 {name=l16 sig_type=std_logic lab=rn1}
C {sg13g2_pr/rsil.sym} 100 300 0 0 {name=Runb w=0.5e-6 l=830.36e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 1 {name=l17 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 100 330 0 1 {name=l18 sig_type=std_logic lab=tn}
C {sg13g2_pr/rsil.sym} 200 300 0 0 {name=Rtn w=0.5e-6 l=267.86e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l19 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 330 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=Cdn model=cap_cmim w=6.66e-6 l=6.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 330 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 400 300 0 0 {name=Rfna w=0.5e-6 l=500.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 330 0 1 {name=l24 sig_type=std_logic lab=rfn}
C {sg13g2_pr/rsil.sym} 500 300 0 0 {name=Rfnb w=0.5e-6 l=500.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 1 {name=l25 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 500 330 0 1 {name=l26 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=Cfn model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 330 0 1 {name=l28 sig_type=std_logic lab=vss}
T {trim dac: binary units of 0.19 uA from the detector bias, L = 6.6 um for the small current; a set bit steers into tp and raises outp} -20 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mu5 l=6.6u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 600 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l32 sig_type=std_logic lab=u5}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mu4 l=6.6u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 600 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l36 sig_type=std_logic lab=u4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mu3 l=6.6u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 600 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l40 sig_type=std_logic lab=u3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mu2 l=6.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 600 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l44 sig_type=std_logic lab=u2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mu1 l=6.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 600 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l48 sig_type=std_logic lab=u1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mu0 l=6.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 600 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 630 0 1 {name=l52 sig_type=std_logic lab=u0}
T {half a step after calibration: one more unit into tp once hold falls} -20 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Muh l=6.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 900 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l56 sig_type=std_logic lab=uh}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=Mhp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l57 sig_type=std_logic lab=uh}
C {lab_pin.sym} 180 900 0 0 {name=l58 sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 900 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 930 0 1 {name=l60 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mhn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l61 sig_type=std_logic lab=uh}
C {lab_pin.sym} 380 900 0 0 {name=l62 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 420 900 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 930 0 1 {name=l64 sig_type=std_logic lab=vss}
T {steering switches on vddd levels} -20 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Msp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 sig_type=std_logic lab=u5}
C {lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 20 1200 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l68 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Msn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l69 sig_type=std_logic lab=u5}
C {lab_pin.sym} 180 1200 0 0 {name=l70 sig_type=std_logic lab=b5}
C {lab_pin.sym} 220 1200 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1230 0 1 {name=l72 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Msp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l73 sig_type=std_logic lab=u4}
C {lab_pin.sym} 380 1200 0 0 {name=l74 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 420 1200 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l76 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=Msn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l77 sig_type=std_logic lab=u4}
C {lab_pin.sym} 580 1200 0 0 {name=l78 sig_type=std_logic lab=b4}
C {lab_pin.sym} 620 1200 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l80 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Msp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l81 sig_type=std_logic lab=u3}
C {lab_pin.sym} 780 1200 0 0 {name=l82 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 820 1200 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1230 0 1 {name=l84 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=Msn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l85 sig_type=std_logic lab=u3}
C {lab_pin.sym} 980 1200 0 0 {name=l86 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1020 1200 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1230 0 1 {name=l88 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Msp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l89 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1180 1200 0 0 {name=l90 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1220 1200 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1230 0 1 {name=l92 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=Msn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l93 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1380 1200 0 0 {name=l94 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1420 1200 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1230 0 1 {name=l96 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Msp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l97 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1580 1200 0 0 {name=l98 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1620 1200 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1230 0 1 {name=l100 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=Msn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l101 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1780 1200 0 0 {name=l102 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1820 1200 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1230 0 1 {name=l104 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=Msp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l105 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1980 1200 0 0 {name=l106 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 2020 1200 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1230 0 1 {name=l108 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=Msn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l109 sig_type=std_logic lab=u0}
C {lab_pin.sym} 2180 1200 0 0 {name=l110 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2220 1200 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1230 0 1 {name=l112 sig_type=std_logic lab=tn}
T {wire loads} -20 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l113 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1530 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1500 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 1470 0 1 {name=l115 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 1530 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1470 0 1 {name=l117 sig_type=std_logic lab=tp}
C {lab_pin.sym} 200 1530 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 1 {name=l119 sig_type=std_logic lab=tn}
C {lab_pin.sym} 300 1530 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 1 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 1530 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l123 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 1530 0 1 {name=l124 sig_type=std_logic lab=vss}
