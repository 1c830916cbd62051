* belvar power: calibration with the input quiet, then supply power at maximum gain after done
.include spice/vga_core.spice
.include spice/belvar.spice

.param fclk=50meg t_en=0.1u t_stop=2.2u

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vset vset 0 0.25
vhi hi 0 {vddd}
vlo lo 0 0

ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vddd})
ren en_s en 1k
vclk clk 0 pulse(0 {vddd} 5n 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})

abridge_in [clk en sar_cmp] [clk_d en_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
asar [clk_d en_d cmp_d] [done_d cmpclk_d cmpen_d hold_d short_d c5_d c4_d c3_d c2_d c1_d c0_d] sar_cal
.model sar_cal d_cosim simulation="$ROOT/build/cosim/sar_cal_cosim.so" delay=100p
abridge_out [done_d cmpclk_d cmpen_d hold_d short_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [done cmp_clk cmp_en hold short c5 c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

xdut vdd 0 vddd inp inn outp outn vset vcm en lo hi c5 c4 c3 c2 c1 c0
+ short hold cmp_en cmp_clk sar_cmp belvar

bip sp 0 v = v(vcm)
bin sn 0 v = v(vcm)
rip sp inp 50
rin sn inn 50
cop outp 0 50f
con outn 0 50f

.save v(done) v(vdd) v(vddd) i(vsup) i(vsupd)
.tran 0.5n {t_stop}
* the comparator's output latch is bistable while its clock is low; start it low
.nodeset v(xdut.xcmp.q)=0

.control
run
let half = v(vddd)[0]/2
meas tran t_done when v(done)=$&half rise=1
if t_done > 1.9u
  echo "calibration had not finished before the power window"
  quit 1
end
meas tran idd avg i(vsup) from=2.0u to=2.2u
meas tran iddd avg i(vsupd) from=2.0u to=2.2u
let power_mw = -(idd*v(vdd)[0] + iddd*v(vddd)[0])*1e3
echo "power_mw = $&power_mw"
.endc
.end
