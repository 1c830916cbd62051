v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {junction areas and perimeters come from w and ng in the kit subcircuit} -400 -400 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -180 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -150 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=vtail}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=vtail_aux}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=vbleed}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=srcp}
C {iopin.sym} -400 0 0 0 {name=p11 lab=srcn}
T {split tails, about 0.75 mA a side from vtail at tt, set by the common-mode loop in gain_ctrl; drawn as six devices a side, since the kit draws length mismatch once per device} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtp l=0.13u w=252u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=srcp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vtail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=Mtn l=0.13u w=252u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=srcn}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=vtail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {tail share of 0.1 mA a side, off in stage 1 where the trim dac supplies it} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mtap l=0.13u w=42u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=srcp}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=vtail_aux}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Mtan l=0.13u w=42u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=srcn}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=vtail_aux}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {rs 52 ohm, gm rs/2 about 0.3} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1040 0 0 0 {name=Rrs w=5.78e-6 l=41.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=srcp}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=srcn}
T {cs 8.7 pF, zero 1/(rs cs) just under the output pole. Eight 26.9 um units, half of them each way round so that both source nodes see the same plates} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=Ccsp model=cap_cmim w=26.9e-6 l=26.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=srcp}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=srcn}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=Ccsn model=cap_cmim w=26.9e-6 l=26.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l49 lab=srcn}
C {lab_pin.sym} 1560 30 0 0 {name=l50 lab=srcp}
T {pair 240 um rather than 280, since its gate and drain load the previous stage at ss_hot; vsg 0.6 V at ss_cold, n-well on its own source; drawn as ten devices a side to average the length mismatch} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mpp l=0.13u w=240u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=srcp}
C {lab_pin.sym} 20 250 0 0 {name=l22 lab=outn}
C {lab_pin.sym} -20 220 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=srcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=Mpn l=0.13u w=240u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l25 lab=srcn}
C {lab_pin.sym} 280 250 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 240 220 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 280 220 0 0 {name=l28 lab=srcn}
T {loads 440 ohm, i_l rl held at 0.31 to 0.39 V by the common-mode loop; 2.5 um wide for matching. Two interleaved bars a side, each 0.645 um short of half of 156 um to pay for the extra pair of end contacts} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 220 0 0 {name=Rrlp1 w=2.5e-6 l=77.355e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 520 250 0 0 {name=l30 lab=loadp}
C {sg13g2_pr/rsil.sym} 520 330 0 0 {name=Rrlp2 w=2.5e-6 l=77.355e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 300 0 0 {name=l51 lab=loadp}
C {lab_pin.sym} 520 360 0 0 {name=l52 lab=vss}
C {sg13g2_pr/rsil.sym} 780 220 0 0 {name=Rrln1 w=2.5e-6 l=77.355e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 190 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 780 250 0 0 {name=l32 lab=loadn}
C {sg13g2_pr/rsil.sym} 780 330 0 0 {name=Rrln2 w=2.5e-6 l=77.355e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 300 0 0 {name=l53 lab=loadn}
C {lab_pin.sym} 780 360 0 0 {name=l54 lab=vss}
T {bleeds, seven times the gain_ctrl diode; 70 um2, half the earlier area, which halves their drain and overlap load on the outputs. At the 100 mVpp point their mismatch goes straight to the input, so the area is not cut further. Drawn as four devices a side} 1080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=Mbp l=1u w=70u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 1020 220 0 0 {name=l35 lab=vbleed}
C {lab_pin.sym} 1060 220 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=Mbn l=1u w=70u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1320 250 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1280 220 0 0 {name=l39 lab=vbleed}
C {lab_pin.sym} 1320 220 0 0 {name=l40 lab=vdd}
