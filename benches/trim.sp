* belvar trim: calibration with the input quiet, then plus and minus 1 mV at the input
.include spice/vga_core.spice
.include spice/belvar_analog.spice
.include spice/belvar.spice

.param fclk=50meg t_en=0.02u t_pre=1.12u t_wait_end=1.34u t_plus=2.42u t_minus=2.54u t_stop=2.66u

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
* clk feeds only the logic's threshold bridge, so its edges shape nothing analog; 2 ns edges cross
* the threshold at 5 ns as 0.2 ns edges did, with fewer time points at each. It runs 120 periods, past
* done at the 115th rising edge, then stops, as the clock may once calibration is over: sar_cal changes
* no output after done (logic bench), and each edge would cost time points for nothing
vclk clk 0 pulse(0 {vddd} 4n 2n 2n {0.5/fclk-2n} {1/fclk} 120)

xdut vdd 0 vddd inp inn outp outn vcm vset en clk r1 r0 done overrange belvar

* mixer at the top of its common-mode window, vcm + 30 mV, 50 ohm a side
bstep step 0 v = pwl(time, 0, 0, {t_plus}, 0, {t_plus+1n}, 1m, {t_minus}, 1m, {t_minus+1n}, -1m, {t_stop}, -1m)
bip sp 0 v = v(vcm) + 0.03 + 0.5*v(step)
bin sn 0 v = v(vcm) + 0.03 - 0.5*v(step)
rip sp inp 50
rin sn inn 50
cop outp 0 50f
con outn 0 50f

* windows for the measurement: 1 before the first trial, 2 at +1 mV, 3 at -1 mV
vmark mark 0 pwl(0 0 {t_pre} 0 {t_pre+1n} 1 {t_wait_end} 1 {t_wait_end+1n} 0 {t_plus} 0 {t_plus+1n} 2
+ {t_minus} 2 {t_minus+1n} 3 {t_stop} 3)

.save v(vddd) v(outp) v(outn) v(mark) v(done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
* the default relative tolerance: 1e-4 took a third longer here and moved no figure in 12 samples at ss_cold
.options reltol=1e-3
.tran 5n {t_stop}
* the comparator's output latch is bistable while its clock is low; start it low
.nodeset v(xdut.xana.cmp_q)=0

.control
* ngspice cuts trtol from 7, its default, to 1 wherever there are XSPICE devices. This bench reads
* settled levels, not a tone: trtol 7 with the 2 ns clock edges took a quarter less time and, over 12
* samples at ss_cold, moved no code and no offset by more than 0.0002 mV, and with the clock stopped
* after done as well, neither moved over 12 samples at tt and 12 at ss_cold. At 7 one sample stopped
* with a time step too small where the comparator resolved a nearly balanced stage trial, so it is 6,
* which took the same time. The system bench keeps trtol 1 and its clock running: with either change
* its level at tt moved 1 to 2 percent, which is how closely its envelope reads a 200 MHz tone off the
* time points
set xtrtol=6
run
let half = v(vddd)[0]/2
meas tran t_done when v(done)=$&half rise=1
let done_us = t_done*1e6
echo "done_us = $&done_us"
let vout = v(outp) - v(outn)
let mark = v(mark)
set wr_singlescale
set wr_vecnames
wrdata trim.dat vout mark
let code = 32*(v(xdut.code5) gt 0.5) + 16*(v(xdut.code4) gt 0.5) + 8*(v(xdut.code3) gt 0.5) + 4*(v(xdut.code2) gt 0.5) + 2*(v(xdut.code1) gt 0.5) + (v(xdut.code0) gt 0.5)
let trim_code = code[length(code) - 1]
echo "trim_code = $&trim_code"
.endc
.end
