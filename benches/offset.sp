* belvar offset across gain: trimmed code by a dc search at maximum gain, then the offset there
* and at the 100 mVpp operating point, where the bleeds carry most of the load current
.include spice/vga_core.spice

.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 vin_diff=0 control=0

vsup vdd 0 {vdd}
ven en 0 {vddd}
vhi hi 0 {vddd}
vlo lo 0 0
vc5 c5 0 {vddd*b5}
vc4 c4 0 {vddd*b4}
vc3 c3 0 {vddd*b3}
vc2 c2 0 {vddd*b2}
vc1 c1 0 {vddd*b1}
vc0 c0 0 {vddd*b0}
vcb5 cb5 0 {vddd*(1-b5)}
vcb4 cb4 0 {vddd*(1-b4)}
vcb3 cb3 0 {vddd*(1-b3)}
vcb2 cb2 0 {vddd*(1-b2)}
vcb1 cb1 0 {vddd*(1-b1)}
vcb0 cb0 0 {vddd*(1-b0)}

* the signal path with its bias and loads; vctl is set by the bench in place of the loop
xbias vdd 0 en ictl idet iota idac bias_gen
xcore vdd 0 inp inn outp outn vctl ictl idac hi lo c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 vcm vga_core
xdet vdd 0 outp outn vdp vdn idet detector
rota iota 0 50k
xsw 0 inp inn vctl outp outn cmp_p cmp_n lo lo lo cal_switch
xcmp vdd 0 lo cmp_p cmp_n cmp_q strongarm
vctl vctl 0 {control}
cop outp 0 50f
con outn 0 50f

* mixer at vcm, 50 ohm a side
bip spb 0 v = v(vcm) + vin_diff/2
bin snb 0 v = v(vcm) - vin_diff/2
vap spb sp dc 0 ac 0.5
van snb sn dc 0 ac -0.5
rip sp inp 50
rin sn inn 50

.control
* trim search at maximum gain
foreach bit b5 b4 b3 b2 b1 b0
  alterparam $bit = 0
end
foreach bit b5 b4 b3 b2 b1 b0
  alterparam $bit = 1
  reset
  op
  let out = v(outp) - v(outn)
  if out > 0
    alterparam $bit = 0
  end
end

* control voltage of the 100 mVpp point, where the chain gain at 200 MHz is 0 dB
set low = 0
set high = 0.6
repeat 14
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam control = $middle
  reset
  ac lin 1 200meg 200meg
  let gain = db(v(outp) - v(outn))
  if gain > 0
    set low = $middle
  else
    set high = $middle
  end
  destroy
end
set agc_control = $low

set worst = 0
foreach point 0 $agc_control
  alterparam control = $point
  alterparam vin_diff = 1m
  reset
  op
  let plus = v(outp) - v(outn)
  set plus = $&plus
  alterparam vin_diff = -1m
  reset
  op
  let minus = v(outp) - v(outn)
  let gain = ($plus - minus)/2m
  let offset_mv = abs(($plus + minus)/2/gain)*1e3
  let code = 32*(v(c5) gt 0.5) + 16*(v(c4) gt 0.5) + 8*(v(c3) gt 0.5) + 4*(v(c2) gt 0.5) + 2*(v(c1) gt 0.5) + (v(c0) gt 0.5)
  echo "at vctl $point V: code $&code, dc gain $&gain, offset $&offset_mv mV"
  if offset_mv > $worst
    set worst = $&offset_mv
  end
end
echo "offset_mv = $worst"
.endc
.end
