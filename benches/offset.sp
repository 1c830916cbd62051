* belvar offset across gain: trimmed code by a dc search at maximum gain, then the offset there
* and at the 100 mVpp operating point, where the bleeds carry most of the load current
.include spice/vga_core.spice


vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
ven en 0 {vddd}
vhi hi 0 {vddd}
vlo lo 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vcb5 cb5 0 {vddd}
vcb4 cb4 0 {vddd}
vcb3 cb3 0 {vddd}
vcb2 cb2 0 {vddd}
vcb1 cb1 0 {vddd}
vcb0 cb0 0 {vddd}

* the signal path with its bias and loads; vctl is set by the bench in place of the loop
xbias vdd 0 en ictl idet iota idac bias_gen
xcore vdd 0 inp inn outp outn vctl ictl idac hi lo c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 vcm vga_core
vset vset 0 0.25
xrep vdd 0 vset lo idet cl cq vrp vrn replica
xsq vdd 0 outp outn qp qn cl cq idet squarer
xdl vdd 0 qp qn vdp vdn idet lo hi hi lo lo lo lo lo lo hi hi hi hi hi det_load
rota iota 0 50k
xsw 0 inp inn vctl vctl outp outn cmp_p cmp_n lo lo lo hi lo lo lo cal_switch
xcmp vdd 0 lo cmp_p cmp_n cmp_q strongarm
vctl vctl 0 0
cop outp 0 50f
con outn 0 50f

* mixer at vcm, 50 ohm a side
bip spb 0 v = v(vcm)
bin snb 0 v = v(vcm)
vdp spb spc dc 0
vdn snb snc dc 0
vap spc sp dc 0 ac 0.5
van snc sn dc 0 ac -0.5
rip sp inp 50
rin sn inn 50

* the comparator's output latch is bistable while its clock is low; start it low
.nodeset v(cmp_q)=0

* the plain attempt fails on every operating point here, so it is skipped; source stepping, in place of
* gmin stepping, takes a third of the time and gave the same codes and figures to 0.002 dB and 0.001 mV
* over the 48 samples of each of the psrr, offset and level benches
.options noopiter gminsteps=0

.control
op
let high = v(vddd)
set high = $&high

* trim search at maximum gain: the dac is monotonic, so sar_cal ends on the largest code whose output is
* not positive. Two codes give the dac's step and a first guess, and a walk over neighbours settles it
foreach trial 32 33
  foreach bit 5 4 3 2 1 0
    let level = floor($trial/2^$bit) - 2*floor($trial/2^($bit+1))
    let set_level = $high*level
    let clear_level = $high*(1 - level)
    alter vc$bit dc = $&set_level
    alter vcb$bit dc = $&clear_level
  end
  op
  let out = v(outp) - v(outn)
  set out_$trial = $&out
end
let guess = max(min(floor(32 - $out_32/($out_33 - $out_32)), 63), 0)
set code = $&guess
set settled = 0
set walk = 0
while $settled = 0
  set trial = $code
  foreach bit 5 4 3 2 1 0
    let level = floor($trial/2^$bit) - 2*floor($trial/2^($bit+1))
    let set_level = $high*level
    let clear_level = $high*(1 - level)
    alter vc$bit dc = $&set_level
    alter vcb$bit dc = $&clear_level
  end
  op
  let out = v(outp) - v(outn)
  if out > 0
    if $code = 0
      set settled = 1
    else
      let lower = $code - 1
      set code = $&lower
    end
  else
    if $code = 63
      set settled = 1
    else
      let upper = $code + 1
      set trial = $&upper
      foreach bit 5 4 3 2 1 0
        let level = floor($trial/2^$bit) - 2*floor($trial/2^($bit+1))
        let set_level = $high*level
        let clear_level = $high*(1 - level)
        alter vc$bit dc = $&set_level
        alter vcb$bit dc = $&clear_level
      end
      op
      let above = v(outp) - v(outn)
      if above > 0
        set settled = 1
      else
        set code = $trial
      end
    end
  end
  let walked = $walk + 1
  set walk = $&walked
  if $walk > 8
    echo "the trim search did not settle"
    quit 1
  end
end
set trial = $code
foreach bit 5 4 3 2 1 0
  let level = floor($trial/2^$bit) - 2*floor($trial/2^($bit+1))
  let set_level = $high*level
  let clear_level = $high*(1 - level)
  alter vc$bit dc = $&set_level
  alter vcb$bit dc = $&clear_level
end

* control voltage of the 100 mVpp point, where the chain gain at 200 MHz is 0 dB, to 5 mV
set low = 0
set high_control = 0.6
repeat 7
  let middle = ($low + $high_control)/2
  set middle = $&middle
  alter vctl dc = $middle
  ac lin 1 200meg 200meg
  let gain = db(v(outp) - v(outn))
  if gain > 0
    set low = $middle
  else
    set high_control = $middle
  end
  destroy
end
set agc_control = $low

set worst = 0
foreach point 0 $agc_control
  alter vctl dc = $point
  * the sources sit between the mixer and the input, so a negative value raises the input
  alter vdp dc = -0.5m
  alter vdn dc = 0.5m
  op
  let plus = v(outp) - v(outn)
  set plus = $&plus
  alter vdp dc = 0.5m
  alter vdn dc = -0.5m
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
