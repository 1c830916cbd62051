* belvar trim at the 100 mVpp point: calibration, then a 100 mVpp tone that holds the loop, and plus and minus 1 mV
.include spice/vga_core.spice
.include spice/belvar_analog.spice
.include spice/belvar.spice

.param fclk=50meg fsig=200meg t_en=0.1u t_tone=2.6u t_plus=5.2u t_minus=5.6u t_stop=6u

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vset vset 0 0.25
* range 01 unless a recorded run sets it
.param range1=0 range0=1
vr1 r1 0 {vddd*range1}
vr0 r0 0 {vddd*range0}

* enable and clock with real edges
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vddd})
ren en_s en 1k
vclk clk 0 pulse(0 {vddd} 5n 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})

xdut vdd 0 vddd inp inn outp outn vcm vset en clk r1 r0 done overrange belvar

* mixer at the top of its common-mode window, vcm + 30 mV, 50 ohm a side; the tone holds the loop at the 100 mVpp point
bstep step 0 v = pwl(time, 0, 0, {t_plus}, 0, {t_plus+1n}, 1m, {t_minus}, 1m, {t_minus+1n}, -1m, {t_stop}, -1m)
bamp amp 0 v = pwl(time, 0, 0, {t_tone}, 0, {t_tone+1n}, 0.1, {t_stop}, 0.1)
bip sp 0 v = v(vcm) + 0.03 + 0.5*v(step) + 0.25*v(amp)*sin(6.283185307*{fsig}*time)
bin sn 0 v = v(vcm) + 0.03 - 0.5*v(step) - 0.25*v(amp)*sin(6.283185307*{fsig}*time)
rip sp inp 50
rin sn inn 50
cop outp 0 50f
con outn 0 50f

.save v(vddd) v(outp) v(outn) v(done) v(xdut.xana.vctl) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
* the default relative tolerance, as in the trim bench
.options reltol=1e-3
.tran 5n {t_stop}
* the comparator's output latch is bistable while its clock is low; start it low
.nodeset v(xdut.xana.cmp_q)=0

.control
run
let half = v(vddd)[0]/2
meas tran t_done when v(done)=$&half rise=1
if t_done > 2.6u
  echo "calibration had not finished when the tone started"
  quit 1
end
let vout = v(outp) - v(outn)

* means over whole carrier periods in the second half of each window (t_plus 5.2 us, t_minus 5.6 us)
meas tran plus avg vout from=5.4u to=5.6u
meas tran minus avg vout from=5.8u to=6u
meas tran vctl avg v(xdut.xana.vctl) from=5.4u to=6u
let gain = (plus - minus)/2m
let offset_mv = abs((plus + minus)/2/gain)*1e3
let code = 32*(v(xdut.code5) gt 0.5) + 16*(v(xdut.code4) gt 0.5) + 8*(v(xdut.code3) gt 0.5) + 4*(v(xdut.code2) gt 0.5) + 2*(v(xdut.code1) gt 0.5) + (v(xdut.code0) gt 0.5)
let trim_code = code[length(code) - 1]
echo "trim_code = $&trim_code"
echo "dc_gain = $&gain"
echo "agc_offset_mv = $&offset_mv"
.endc
.end
