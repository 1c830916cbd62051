* belvar power: calibration with the input quiet, then supply power at maximum gain after done
.include spice/vga_core.spice
.include spice/belvar_analog.spice
.include spice/belvar.spice

.param fclk=50meg t_en=0.02u t_stop=2.72u

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vset vset 0 0.25
vhi hi 0 {vddd}
vlo lo 0 0

ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vddd})
ren en_s en 1k
* clk feeds only the logic's threshold bridge, so its edges shape nothing analog; 2 ns edges cross
* the threshold at 5 ns as 0.2 ns edges did, with fewer time points at each. It runs 120 periods, past
* done at the 115th rising edge, then stops, as the clock may once calibration is over: sar_cal changes
* no output after done (logic bench), and each edge would cost time points for nothing; power at tt
* was 5.078 mW either way
vclk clk 0 pulse(0 {vddd} 4n 2n 2n {0.5/fclk-2n} {1/fclk} 120)

xdut vdd 0 vddd inp inn outp outn vcm vset en clk lo hi done overrange belvar

bip sp 0 v = v(vcm)
bin sn 0 v = v(vcm)
rip sp inp 50
rin sn inn 50
cop outp 0 50f
con outn 0 50f

.save v(done) v(vdd) v(vddd) i(vsup) i(vsupd)
* the default relative tolerance, as in the trim bench
.options reltol=1e-3
.tran 5n {t_stop}
* the comparator's output latch is bistable while its clock is low; start it low
.nodeset v(xdut.xana.cmp_q)=0

.control
run
let half = v(vddd)[0]/2
meas tran t_done when v(done)=$&half rise=1
if t_done > 2.42u
  echo "calibration had not finished before the power window"
  quit 1
end
meas tran idd avg i(vsup) from=2.52u to=2.72u
meas tran iddd avg i(vsupd) from=2.52u to=2.72u
let power_mw = -(idd*v(vdd)[0] + iddd*v(vddd)[0])*1e3
echo "power_mw = $&power_mw"
.endc
.end
