* belvar signal path: gain control, two gain stages and the trim dac on stage 1
.subckt vga_core vdd vss inp inn outp outn vctl ictl idac r0 r1
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vcm
xctl vdd vss ictl vctl vtail vbleed vcm gain_ctrl

* stage 1 leaves its tail share to the trim dac
xs1 vdd vss inp inn mid_p mid_n vtail vdd vbleed s1_p s1_n vga_stage
xs2 vdd vss mid_p mid_n outp outn vtail vtail vbleed s2_p s2_n vga_stage

* a set bit steers into s1_n, which raises outp - outn
xdac vdd vss idac r0 r1 b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 s1_n s1_p trim_dac
.ends vga_core
