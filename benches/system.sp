* belvar system: enable, calibration with the input quiet, then 200 MHz at 20, 100 and 45 mVpp
.include spice/vga_core.spice
.include spice/belvar_analog.spice
.include spice/belvar.spice

.param fclk=50meg fsig=200meg t_en=0.02u t_tone=2.52u t_step=4.32u t_last=5.32u t_stop=6.32u

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vset vset 0 0.25
vhi hi 0 {vddd}
vlo lo 0 0

* enable and clock with real edges
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vddd})
ren en_s en 1k
vclk clk 0 pulse(0 {vddd} 5n 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})

xdut vdd 0 vddd inp inn outp outn vcm vset en clk lo hi done overrange belvar

* mixer: 50 ohm a side, common mode following vcm, tone steps between the three levels
bamp amp 0 v = pwl(time, 0, 0, {t_tone}, 0, {t_tone+1n}, 0.02, {t_step}, 0.02, {t_step+1n}, 0.1, {t_last}, 0.1, {t_last+1n}, 0.045, {t_stop}, 0.045)
bip sp 0 v = v(vcm) + 0.25*v(amp)*sin(6.283185307*{fsig}*time)
bin sn 0 v = v(vcm) - 0.25*v(amp)*sin(6.283185307*{fsig}*time)
rip sp inp 50
rin sn inn 50
cop outp 0 50f
con outn 0 50f

.save v(vddd) v(outp) v(outn) v(amp) v(xdut.xana.vctl) v(done) v(overrange) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
.save v(xdut.dcode5) v(xdut.dcode4) v(xdut.dcode3) v(xdut.dcode2) v(xdut.dcode1) v(xdut.dcode0)
* the default relative tolerance: at 1e-4 the 200 MHz tone took about twice as many steps
.options reltol=1e-3
.tran 5n {t_stop}
* the comparator's output latch is bistable while its clock is low; start it low
.nodeset v(xdut.xana.cmp_q)=0

.control
run
let half = v(vddd)[0]/2
meas tran t_done when v(done)=$&half rise=1
let done_us = t_done*1e6
echo "done_us = $&done_us"
let vout = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn))/2
let amp = v(amp)
let vctl = v(xdut.xana.vctl)
set wr_singlescale
set wr_vecnames
wrdata system.dat vout vcmo amp vctl
let code = 32*(v(xdut.code5) gt 0.5) + 16*(v(xdut.code4) gt 0.5) + 8*(v(xdut.code3) gt 0.5) + 4*(v(xdut.code2) gt 0.5) + 2*(v(xdut.code1) gt 0.5) + (v(xdut.code0) gt 0.5)
let trim_code = code[length(code) - 1]
echo "trim_code = $&trim_code"
let dcode = 32*(v(xdut.dcode5) gt 0.5) + 16*(v(xdut.dcode4) gt 0.5) + 8*(v(xdut.dcode3) gt 0.5) + 4*(v(xdut.dcode2) gt 0.5) + 2*(v(xdut.dcode1) gt 0.5) + (v(xdut.dcode0) gt 0.5)
let det_code = dcode[length(dcode) - 1]
echo "det_code = $&det_code"
let flag = v(overrange)[length(v(overrange)) - 1] gt half
echo "overrange = $&flag"
.endc
.end
