* vga_stage: one gain stage at maximum gain, loaded by the next stage, gain at 100 MHz

vsup vdd 0 {vdd}

* bias from a replica load: the side current times rl is 0.33 V at every corner,
* the middle of the output common-mode window
vrep rep 0 0.33
xrep rep 0 0 rsil w=2.5u l=156u b=0 m=1

* tail diode and its series replica as in gain_ctrl, one seventh of a side
xdt dx vtail vdd vdd sg13_lv_pmos w=42u l=0.13u ng=6 m=1
xdr vtail cm dx dx sg13_lv_pmos w=40u l=0.13u ng=4 m=1
ftail vtail 0 vrep {-1/7}

* bleed diode, one seventh of a bleed, nearly off at maximum gain
xdb vbleed vbleed vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=1
ibleed vbleed 0 1u

* stage under test and the next stage as its load, both with their tail share on
xdut vdd 0 inp inn outp outn vtail vtail vbleed s1p s1n vga_stage
xnext vdd 0 outp outn nextp nextn vtail vtail vbleed s2p s2n vga_stage

* source at the stage's own output common mode, 50 ohm a side
bcm cm 0 v = (v(outp) + v(outn))/2
vip sp cm dc 0 ac 0.5
vin sn cm dc 0 ac -0.5
rip sp inp 50
rin sn inn 50

.control
op
let out_cm = (v(outp) + v(outn))/2
let tail_vsd = v(vdd) - v(s1p)
let pair_vsd = v(s1p) - v(outn)
echo "out_cm_v = $&out_cm"
echo "tail_vsd_v = $&tail_vsd"
echo "pair_vsd_v = $&pair_vsd"
ac dec 40 1meg 10g
let gain = db(v(outp, outn)/v(inp, inn))
meas ac stage_gain_db find gain at=100meg
let gain_3db = stage_gain_db - 3
meas ac stage_bw when gain=gain_3db fall=1
let stage_bw_mhz = stage_bw/1e6
echo "stage_bw_mhz = $&stage_bw_mhz"
.endc
.end
