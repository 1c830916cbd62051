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
xdut vdd 0 vddd inp inn outp outn vset vcm en lo hi c5 c4 c3 c2 c1 c0
+ lo hi lo lo cmp belvar_analog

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

* every operating point here needs gmin stepping, so the plain attempt is skipped
.options noopiter

.control
set worst = -1000
foreach shift -0.03 0.03
  alter vshift dc = $shift
  op
  let high = v(vddd)
  set high = $&high
  foreach bit vc5 vc4 vc3 vc2 vc1 vc0
    alter $bit dc = 0
  end

  * trim search: a set bit raises the output, so a positive output clears it
  foreach bit vc5 vc4 vc3 vc2 vc1 vc0
    alter $bit dc = $high
    op
    let out = v(outp) - v(outn)
    if out > 0
      alter $bit dc = 0
    end
  end
  op
  let code = 32*(v(c5) gt 0.5) + 16*(v(c4) gt 0.5) + 8*(v(c3) gt 0.5) + 4*(v(c2) gt 0.5) + 2*(v(c1) gt 0.5) + (v(c0) gt 0.5)
  let out = v(outp) - v(outn)
  echo "at input common mode vcm $shift V: code $&code, residual output $&out V"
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
