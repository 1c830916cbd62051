v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {junction areas and perimeters come from w and ng in the kit subcircuit} -600 -520 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=inp}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=inn}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=vctl}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=ota}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=outp}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=outn}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=cmpp}
C {iopin.sym} -600 -60 0 0 {name=p9 lab=cmpn}
C {ipin.sym} -600 -30 0 0 {name=p10 lab=short}
C {ipin.sym} -600 0 0 0 {name=p11 lab=hold}
C {ipin.sym} -600 30 0 0 {name=p12 lab=cmp_en}
C {ipin.sym} -600 60 0 0 {name=p13 lab=cmp_enb}
C {ipin.sym} -600 90 0 0 {name=p14 lab=cmp_sig}
C {ipin.sym} -600 120 0 0 {name=p15 lab=cmp_det}
C {ipin.sym} -600 150 0 0 {name=p16 lab=ota_rst}
T {input shunt, 7 ohm at ss_hot, so that calibration sees under a tenth of a source offset} -20 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msh l=0.13u w=360u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=short}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=inn}
T {clamp of vctl to the maximum-gain rail} -20 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mcl l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=vctl}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l8 sig_type=std_logic lab=vss}
T {comparator isolation, small to keep the outputs light: outp against outn in the stage search, the ota output against mid in the detector search} -20 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mip l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l10 sig_type=std_logic lab=cmp_sig}
C {lab_pin.sym} 20 600 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l12 sig_type=std_logic lab=cmpp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 600 0 0 {name=l14 sig_type=std_logic lab=cmp_sig}
C {lab_pin.sym} 220 600 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 630 0 1 {name=l16 sig_type=std_logic lab=cmpn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mdp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l17 sig_type=std_logic lab=ota}
C {lab_pin.sym} 380 600 0 0 {name=l18 sig_type=std_logic lab=cmp_det}
C {lab_pin.sym} 420 600 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 630 0 1 {name=l20 sig_type=std_logic lab=cmpp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mdn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 580 600 0 0 {name=l22 sig_type=std_logic lab=cmp_det}
C {lab_pin.sym} 620 600 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 630 0 1 {name=l24 sig_type=std_logic lab=cmpn}
T {mid, 0.9 of the outputs' common mode, the middle of the regulated vctl at every corner, switched in through the whole calibration so that it has settled when the detector search starts; 10 pF takes each reset's charge, which reaches the outputs as a slow common mode} -20 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Msa l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 900 0 0 {name=l26 sig_type=std_logic lab=cmp_en}
C {lab_pin.sym} 20 900 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l28 sig_type=std_logic lab=ma}
C {sg13g2_pr/rsil.sym} 200 900 0 0 {name=Rma w=0.5e-6 l=142.86e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l29 sig_type=std_logic lab=ma}
C {lab_pin.sym} 200 930 0 1 {name=l30 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Msb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 900 0 0 {name=l32 sig_type=std_logic lab=cmp_en}
C {lab_pin.sym} 320 900 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 930 0 1 {name=l34 sig_type=std_logic lab=mb}
C {sg13g2_pr/rsil.sym} 500 900 0 0 {name=Rmb w=0.5e-6 l=142.86e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 1 {name=l35 sig_type=std_logic lab=mb}
C {lab_pin.sym} 500 930 0 1 {name=l36 sig_type=std_logic lab=mid}
C {sg13g2_pr/rsil.sym} 600 900 0 0 {name=Rmc w=0.5e-6 l=1000.00e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 1 {name=l37 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 930 0 1 {name=l38 sig_type=std_logic lab=mc}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=Msc l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l39 sig_type=std_logic lab=mc}
C {lab_pin.sym} 680 900 0 0 {name=l40 sig_type=std_logic lab=cmp_en}
C {lab_pin.sym} 720 900 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 930 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=Cm model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 900 930 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=Mhm l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l45 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 900 0 0 {name=l46 sig_type=std_logic lab=cmp_enb}
C {lab_pin.sym} 1020 900 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 930 0 1 {name=l48 sig_type=std_logic lab=vss}
T {ota output held at mid for three clocks of each detector trial, so each trial integrates from the point where the loop settles} -20 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mrs l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l49 sig_type=std_logic lab=ota}
C {lab_pin.sym} -20 1200 0 0 {name=l50 sig_type=std_logic lab=ota_rst}
C {lab_pin.sym} 20 1200 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l52 sig_type=std_logic lab=mid}
T {comparator inputs held at vss while isolated, so no node floats} -20 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mhp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l53 sig_type=std_logic lab=cmpp}
C {lab_pin.sym} -20 1500 0 0 {name=l54 sig_type=std_logic lab=cmp_enb}
C {lab_pin.sym} 20 1500 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1530 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=Mhn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l57 sig_type=std_logic lab=cmpn}
C {lab_pin.sym} 180 1500 0 0 {name=l58 sig_type=std_logic lab=cmp_enb}
C {lab_pin.sym} 220 1500 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1530 0 1 {name=l60 sig_type=std_logic lab=vss}
