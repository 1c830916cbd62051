* belvar psrr: maximum gain, each sample trimmed by its own dc search, ac on vdd through 1 ohm
.include spice/vga_core.spice
.include spice/belvar_analog.spice

vsrc vsrc 0 dc {vdd} ac 1
rsup vsrc vdd 1
vsupd vddd 0 {vddd}
ven en_s 0 {vddd}
ren en_s en 1k
vset vset 0 0.25
vhi hi 0 {vddd}
vlo lo 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

* loop clamped at maximum gain, comparator off, input short open as after calibration
xdut vdd 0 vddd inp inn outp outn vset vcm en lo hi c5 c4 c3 c2 c1 c0 hi lo lo lo lo lo
+ lo hi lo lo lo lo lo cmp belvar_analog

* mixer at vcm + shift, 50 ohm a side
vshift shift 0 dc 0
bip sp 0 v = v(vcm) + v(shift)
bin sn 0 v = v(vcm) + v(shift)
rip sp inp 50
rin sn inn 50
cop outp 0 50f
con outn 0 50f

* the comparator's output latch is bistable while its clock is low; start it low
.nodeset v(xdut.cmp_q)=0

* the plain attempt fails on every operating point here, so it is skipped; source stepping, in place of
* gmin stepping, takes a third of the time and gave the same codes and figures to 0.002 dB and 0.001 mV
* over the 48 samples of each of the psrr, offset and level benches
.options noopiter gminsteps=0

.control
op
let high = v(vddd)
set high = $&high

* the trim search: the dac is monotonic, so sar_cal ends on the largest code whose output is not positive.
* Two codes give the dac's step and a first guess, and a walk over neighbours settles it; the second
* common mode starts from the first one's code
set worst = -1000
set code = 32
set first = 1
foreach shift -0.03 0.03
  alter vshift dc = $shift
  if $first = 1
    foreach trial 32 33
      foreach bit 5 4 3 2 1 0
        let level = $high*(floor($trial/2^$bit) - 2*floor($trial/2^($bit+1)))
        alter vc$bit dc = $&level
      end
      op
      let out = v(outp) - v(outn)
      set out_$trial = $&out
    end
    let guess = max(min(floor(32 - $out_32/($out_33 - $out_32)), 63), 0)
    set code = $&guess
    set first = 0
  end
  set settled = 0
  set walk = 0
  while $settled = 0
    foreach bit 5 4 3 2 1 0
      let level = $high*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
      alter vc$bit dc = $&level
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
        set upper = $&upper
        foreach bit 5 4 3 2 1 0
          let level = $high*(floor($upper/2^$bit) - 2*floor($upper/2^($bit+1)))
          alter vc$bit dc = $&level
        end
        op
        let above = v(outp) - v(outn)
        if above > 0
          set settled = 1
        else
          set code = $upper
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
  foreach bit 5 4 3 2 1 0
    let level = $high*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
    alter vc$bit dc = $&level
  end
  echo "at input common mode vcm $shift V: code $code after $walk steps"
  ac dec 20 1k 50meg
  let ratio = db(v(outp) - v(outn))
  meas ac peak max ratio
  if peak > $worst
    set worst = $&peak
  end
end
echo "psrr_db = $worst"
.endc
.end
