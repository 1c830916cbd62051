* belvar ac: signal path at maximum gain, input common mode at both ends of its window
.include spice/vga_core.spice
.include spice/belvar_analog.spice

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
ven en_s 0 {vddd}
ren en_s en 1k
vset vset 0 0.25

* static logic levels: loop clamped at maximum gain, comparator off; code and range as parameters
.param code=32 range1=0 range0=1
.func bit(weight) {vddd*(floor(code/weight) - 2*floor(code/(2*weight)))}
vc5 c5 0 {bit(32)}
vc4 c4 0 {bit(16)}
vc3 c3 0 {bit(8)}
vc2 c2 0 {bit(4)}
vc1 c1 0 {bit(2)}
vc0 c0 0 {bit(1)}
vr1 r1 0 {vddd*range1}
vr0 r0 0 {vddd*range0}
vhi hi 0 {vddd}
vlo lo 0 0
xdut vdd 0 vddd inp inn outp outn vset vcm en r1 r0 c5 c4 c3 c2 c1 c0 hi lo lo lo lo lo
+ lo hi lo lo lo lo lo cmp belvar_analog

* mixer: 50 ohm a side; its common mode follows vcm within 30 mV
vip sp 0 dc 0.33 ac 0.5
vin sn 0 dc 0.33 ac -0.5
rip sp inp 50
rin sn inn 50
cop outp 0 50f
con outn 0 50f

* the comparator's output latch is bistable while its clock is low; start it low
.nodeset v(xdut.cmp_q)=0

.control
op
let vcm0 = v(vcm)
set vcm0 = $&vcm0
echo "vcm_v = $vcm0"
set worst_gain = 1e3
set worst_bw = 1e12
foreach shift -0.03 0.03
  let vin0 = $vcm0 + $shift
  alter vip dc = vin0
  alter vin dc = vin0
  op
  let cm1 = (v(xdut.xcore.mid_p) + v(xdut.xcore.mid_n))/2
  let cm2 = (v(outp) + v(outn))/2
  let tail1 = v(vdd) - v(xdut.xcore.s1_p)
  let tail2 = v(vdd) - v(xdut.xcore.s2_p)
  let pair1 = v(xdut.xcore.s1_p) - v(xdut.xcore.mid_n)
  let pair2 = v(xdut.xcore.s2_p) - v(outn)
  echo "at input common mode vcm $shift V: stage 1 out $&cm1 V, stage 2 out $&cm2 V, tail vsd $&tail1 and $&tail2 V, pair vsd $&pair1 and $&pair2 V"
  ac dec 40 1meg 5g
  let g = db(v(outp) - v(outn))
  set wr_singlescale
  set wr_vecnames
  wrdata response_{$shift}.dat g
  meas ac g100 find g at=100meg
  * the passband is the largest gain of the sweep, the flat low-frequency gain unless the response peaks
  meas ac gpass max g
  let g3 = gpass - 3
  meas ac bw when g=g3 fall=1
  echo "at input common mode vcm $shift V: passband $&gpass dB, 100 MHz $&g100 dB, -3 dB at $&bw Hz"
  if g100 < $worst_gain
    set worst_gain = $&g100
  end
  if bw < $worst_bw
    set worst_bw = $&bw
  end
end
let bw_mhz = $worst_bw/1e6
echo "gain_db = $worst_gain"
echo "bw_mhz = $&bw_mhz"
.endc
.end
