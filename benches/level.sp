* belvar level: detector trim by the calibration's search, then the output level that the loop holds at vset 0.25 V
.param src=0.3 t_first=0.2u t_level=0.15u
.param amp1=0.085 amp2=0.105 amp3=0.13

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
ven en 0 {vddd}
vhold hold 0 {vddd}
vholdb holdb 0 0
vzero zero 0 {vddd}
vset vset 0 0.25
xbias vdd 0 en ictl pbias iota idac bias_gen
rdac vdd idac 50k
rctl ictl 0 20k

* detector, replica and error ota as in belvar; the second stage drives outp and outn through its load
xrep vdd 0 vset zero pbias cl cq vrp vrn replica
xsq vdd 0 outp outn qp qn cl cq pbias squarer
xdl vdd 0 qp qn vdl vdn pbias hold holdb d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 det_load
vres vdl vdp dc 0
xota vdd 0 vdp vdn vrp vrn ota vctl iota hold holdb error_ota
rctl2 vctl 0 10meg

* the ota's output at 0.9 of the outputs' common mode, where calibration holds it for the search
* (cal_switch's mid) and near where the loop settles
vota ota 0 {0.9*src}

* code 100000 before the search
vd5 d5 0 {vddd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vdb5 db5 0 0
vdb4 db4 0 {vddd}
vdb3 db3 0 {vddd}
vdb2 db2 0 {vddd}
vdb1 db1 0 {vddd}
vdb0 db0 0 {vddd}

* 200 MHz tone in three steps, quiet during the search
bamp amp 0 v = pwl(time, 0, {amp1}, {t_first}, {amp1}, {t_first+1n}, {amp2}, {t_first+t_level}, {amp2},
+ {t_first+t_level+1n}, {amp3}, {t_first+2*t_level}, {amp3})
bsp sp 0 v = {src} + 0.25*v(amp)*sin(6.283185307*200e6*time)
bsn sn 0 v = {src} - 0.25*v(amp)*sin(6.283185307*200e6*time)
rsp sp outp 440
rsn sn outn 440
cop outp 0 50f
con outn 0 50f

* the plain attempt fails on every operating point here, so it is skipped; source stepping, in place of
* gmin stepping, takes a third of the time and gave the same codes and figures to 0.002 dB and 0.001 mV
* over the 48 samples of each of the psrr, offset and level benches
.options noopiter gminsteps=0

.control
op
let high = v(vddd)
set high = $&high

* the search as sar_cal runs it, input quiet and the replica's input shorted: a set bit raises vdp,
* and current out of the ota into its output means the signal detector reads high, so the bit is cleared
foreach bit 5 4 3 2 1 0
  alter vd$bit dc = $high
  alter vdb$bit dc = 0
  op
  if i(vota) > 0
    alter vd$bit dc = 0
    alter vdb$bit dc = $high
  end
end

* residual: the detector difference that the ota still sees once hold has fallen and the half step is in,
* with no tone and the replica's input still shorted, from two operating points. The replica's own hold
* pin is apart here so that its input can stay shorted at the common mode of vset 0.25 V
alter vhold dc = 0
alter vholdb dc = $high
op
let code = 32*(v(d5) gt 0.5) + 16*(v(d4) gt 0.5) + 8*(v(d3) gt 0.5) + 4*(v(d2) gt 0.5) + 2*(v(d1) gt 0.5) + (v(d0) gt 0.5)
set code = $&code
let zero_current = i(vota)
set zero_current = $&zero_current
let replica_zero = v(vrp) - v(vrn)
set replica_zero = $&replica_zero
alter vres dc = 1e-3
op
let residual_mv = -1e-3*$zero_current/(i(vota) - $zero_current)*1e3
set residual_mv = $&residual_mv
alter vres dc = 0

* the replica's balance at the low end of the set-point range, against its shorted input at the same vset,
* and the headroom over the whole range, since the squarers' gate bias moves with vset
set lower_mv = 1000
set tails_mv = 1000
set quad_mv = 1000
alter vset dc = 0.15
op
let replica_low_zero = v(vrp) - v(vrn)
set replica_low_zero = $&replica_low_zero
alter vzero dc = 0
foreach setpoint 0.15 0.25 0.3
  alter vset dc = $setpoint
  op
  if $setpoint = 0.15
    let balance_low = (v(vrp) - v(vrn) - $replica_low_zero)*1e3
    set balance_low = $&balance_low
  end
  let lower = min(v(xsq.tail) - v(xsq.d1) - @n.xsq.xm1.nsg13_lv_pmos[vdss], v(xsq.tail) - v(xsq.d2) - @n.xsq.xm2.nsg13_lv_pmos[vdss])
  * the replica's four units one at a time: ngspice takes exponential time over deeply nested min()
  let lower_replica = min(v(xrep.tailr0) - v(xrep.d1r0) - @n.xrep.xm1r0.nsg13_lv_pmos[vdss], v(xrep.tailr0) - v(xrep.d2r0) - @n.xrep.xm2r0.nsg13_lv_pmos[vdss])
  let lower_replica = min(lower_replica, min(v(xrep.tailr1) - v(xrep.d1r1) - @n.xrep.xm1r1.nsg13_lv_pmos[vdss], v(xrep.tailr1) - v(xrep.d2r1) - @n.xrep.xm2r1.nsg13_lv_pmos[vdss]))
  let lower_replica = min(lower_replica, min(v(xrep.tailr2) - v(xrep.d1r2) - @n.xrep.xm1r2.nsg13_lv_pmos[vdss], v(xrep.tailr2) - v(xrep.d2r2) - @n.xrep.xm2r2.nsg13_lv_pmos[vdss]))
  let lower_replica = min(lower_replica, min(v(xrep.tailr3) - v(xrep.d1r3) - @n.xrep.xm1r3.nsg13_lv_pmos[vdss], v(xrep.tailr3) - v(xrep.d2r3) - @n.xrep.xm2r3.nsg13_lv_pmos[vdss]))
  let tails = min(v(vdd) - v(xota.sa) - @n.xota.xmta.nsg13_lv_pmos[vdss], v(vdd) - v(xota.sb) - @n.xota.xmtb.nsg13_lv_pmos[vdss])
  echo "at vset $setpoint V, Vsd - Vdsat: signal lower pair $&lower V, replica lower pair $&lower_replica V, ota tails $&tails V"
  * every biased device of the detector cells in mV, switches left out since they sit in triode by
  * design; the ota here has no tone to balance, so the loop bench prints its devices where it regulates
  let h_sq_8 = (@n.xsq.xm8.nsg13_lv_pmos[vds] - @n.xsq.xm8.nsg13_lv_pmos[vdss])*1e3
  let h_sq_1 = (@n.xsq.xm1.nsg13_lv_pmos[vds] - @n.xsq.xm1.nsg13_lv_pmos[vdss])*1e3
  let h_sq_2 = (@n.xsq.xm2.nsg13_lv_pmos[vds] - @n.xsq.xm2.nsg13_lv_pmos[vdss])*1e3
  let h_sq_3 = (@n.xsq.xm3.nsg13_lv_pmos[vds] - @n.xsq.xm3.nsg13_lv_pmos[vdss])*1e3
  let h_sq_4 = (@n.xsq.xm4.nsg13_lv_pmos[vds] - @n.xsq.xm4.nsg13_lv_pmos[vdss])*1e3
  let h_sq_5 = (@n.xsq.xm5.nsg13_lv_pmos[vds] - @n.xsq.xm5.nsg13_lv_pmos[vdss])*1e3
  let h_sq_6 = (@n.xsq.xm6.nsg13_lv_pmos[vds] - @n.xsq.xm6.nsg13_lv_pmos[vdss])*1e3
  echo "at vset $setpoint V, Vsd - Vdsat of squarer in mV: M8 $&h_sq_8, M1 $&h_sq_1, M2 $&h_sq_2, M3 $&h_sq_3, M4 $&h_sq_4, M5 $&h_sq_5, M6 $&h_sq_6"
  let h_rep_7 = (@n.xrep.xm7.nsg13_lv_pmos[vds] - @n.xrep.xm7.nsg13_lv_pmos[vdss])*1e3
  let h_rep_9 = (@n.xrep.xm9.nsg13_lv_pmos[vds] - @n.xrep.xm9.nsg13_lv_pmos[vdss])*1e3
  let h_rep_8r0 = (@n.xrep.xm8r0.nsg13_lv_pmos[vds] - @n.xrep.xm8r0.nsg13_lv_pmos[vdss])*1e3
  let h_rep_1r0 = (@n.xrep.xm1r0.nsg13_lv_pmos[vds] - @n.xrep.xm1r0.nsg13_lv_pmos[vdss])*1e3
  let h_rep_2r0 = (@n.xrep.xm2r0.nsg13_lv_pmos[vds] - @n.xrep.xm2r0.nsg13_lv_pmos[vdss])*1e3
  let h_rep_3r0 = (@n.xrep.xm3r0.nsg13_lv_pmos[vds] - @n.xrep.xm3r0.nsg13_lv_pmos[vdss])*1e3
  let h_rep_4r0 = (@n.xrep.xm4r0.nsg13_lv_pmos[vds] - @n.xrep.xm4r0.nsg13_lv_pmos[vdss])*1e3
  let h_rep_5r0 = (@n.xrep.xm5r0.nsg13_lv_pmos[vds] - @n.xrep.xm5r0.nsg13_lv_pmos[vdss])*1e3
  let h_rep_6r0 = (@n.xrep.xm6r0.nsg13_lv_pmos[vds] - @n.xrep.xm6r0.nsg13_lv_pmos[vdss])*1e3
  let h_rep_8r1 = (@n.xrep.xm8r1.nsg13_lv_pmos[vds] - @n.xrep.xm8r1.nsg13_lv_pmos[vdss])*1e3
  let h_rep_1r1 = (@n.xrep.xm1r1.nsg13_lv_pmos[vds] - @n.xrep.xm1r1.nsg13_lv_pmos[vdss])*1e3
  let h_rep_2r1 = (@n.xrep.xm2r1.nsg13_lv_pmos[vds] - @n.xrep.xm2r1.nsg13_lv_pmos[vdss])*1e3
  let h_rep_3r1 = (@n.xrep.xm3r1.nsg13_lv_pmos[vds] - @n.xrep.xm3r1.nsg13_lv_pmos[vdss])*1e3
  let h_rep_4r1 = (@n.xrep.xm4r1.nsg13_lv_pmos[vds] - @n.xrep.xm4r1.nsg13_lv_pmos[vdss])*1e3
  let h_rep_5r1 = (@n.xrep.xm5r1.nsg13_lv_pmos[vds] - @n.xrep.xm5r1.nsg13_lv_pmos[vdss])*1e3
  let h_rep_6r1 = (@n.xrep.xm6r1.nsg13_lv_pmos[vds] - @n.xrep.xm6r1.nsg13_lv_pmos[vdss])*1e3
  let h_rep_8r2 = (@n.xrep.xm8r2.nsg13_lv_pmos[vds] - @n.xrep.xm8r2.nsg13_lv_pmos[vdss])*1e3
  let h_rep_1r2 = (@n.xrep.xm1r2.nsg13_lv_pmos[vds] - @n.xrep.xm1r2.nsg13_lv_pmos[vdss])*1e3
  let h_rep_2r2 = (@n.xrep.xm2r2.nsg13_lv_pmos[vds] - @n.xrep.xm2r2.nsg13_lv_pmos[vdss])*1e3
  let h_rep_3r2 = (@n.xrep.xm3r2.nsg13_lv_pmos[vds] - @n.xrep.xm3r2.nsg13_lv_pmos[vdss])*1e3
  let h_rep_4r2 = (@n.xrep.xm4r2.nsg13_lv_pmos[vds] - @n.xrep.xm4r2.nsg13_lv_pmos[vdss])*1e3
  let h_rep_5r2 = (@n.xrep.xm5r2.nsg13_lv_pmos[vds] - @n.xrep.xm5r2.nsg13_lv_pmos[vdss])*1e3
  let h_rep_6r2 = (@n.xrep.xm6r2.nsg13_lv_pmos[vds] - @n.xrep.xm6r2.nsg13_lv_pmos[vdss])*1e3
  let h_rep_8r3 = (@n.xrep.xm8r3.nsg13_lv_pmos[vds] - @n.xrep.xm8r3.nsg13_lv_pmos[vdss])*1e3
  let h_rep_1r3 = (@n.xrep.xm1r3.nsg13_lv_pmos[vds] - @n.xrep.xm1r3.nsg13_lv_pmos[vdss])*1e3
  let h_rep_2r3 = (@n.xrep.xm2r3.nsg13_lv_pmos[vds] - @n.xrep.xm2r3.nsg13_lv_pmos[vdss])*1e3
  let h_rep_3r3 = (@n.xrep.xm3r3.nsg13_lv_pmos[vds] - @n.xrep.xm3r3.nsg13_lv_pmos[vdss])*1e3
  let h_rep_4r3 = (@n.xrep.xm4r3.nsg13_lv_pmos[vds] - @n.xrep.xm4r3.nsg13_lv_pmos[vdss])*1e3
  let h_rep_5r3 = (@n.xrep.xm5r3.nsg13_lv_pmos[vds] - @n.xrep.xm5r3.nsg13_lv_pmos[vdss])*1e3
  let h_rep_6r3 = (@n.xrep.xm6r3.nsg13_lv_pmos[vds] - @n.xrep.xm6r3.nsg13_lv_pmos[vdss])*1e3
  echo "at vset $setpoint V, Vsd - Vdsat of replica in mV: M7 $&h_rep_7, M9 $&h_rep_9, M8R0 $&h_rep_8r0, M1R0 $&h_rep_1r0, M2R0 $&h_rep_2r0, M3R0 $&h_rep_3r0, M4R0 $&h_rep_4r0, M5R0 $&h_rep_5r0, M6R0 $&h_rep_6r0, M8R1 $&h_rep_8r1, M1R1 $&h_rep_1r1, M2R1 $&h_rep_2r1, M3R1 $&h_rep_3r1, M4R1 $&h_rep_4r1, M5R1 $&h_rep_5r1, M6R1 $&h_rep_6r1, M8R2 $&h_rep_8r2, M1R2 $&h_rep_1r2, M2R2 $&h_rep_2r2, M3R2 $&h_rep_3r2, M4R2 $&h_rep_4r2, M5R2 $&h_rep_5r2, M6R2 $&h_rep_6r2, M8R3 $&h_rep_8r3, M1R3 $&h_rep_1r3, M2R3 $&h_rep_2r3, M3R3 $&h_rep_3r3, M4R3 $&h_rep_4r3, M5R3 $&h_rep_5r3, M6R3 $&h_rep_6r3"
  let h_dl_u5 = (@n.xdl.xmu5.nsg13_lv_pmos[vds] - @n.xdl.xmu5.nsg13_lv_pmos[vdss])*1e3
  let h_dl_u4 = (@n.xdl.xmu4.nsg13_lv_pmos[vds] - @n.xdl.xmu4.nsg13_lv_pmos[vdss])*1e3
  let h_dl_u3 = (@n.xdl.xmu3.nsg13_lv_pmos[vds] - @n.xdl.xmu3.nsg13_lv_pmos[vdss])*1e3
  let h_dl_u2 = (@n.xdl.xmu2.nsg13_lv_pmos[vds] - @n.xdl.xmu2.nsg13_lv_pmos[vdss])*1e3
  let h_dl_u1 = (@n.xdl.xmu1.nsg13_lv_pmos[vds] - @n.xdl.xmu1.nsg13_lv_pmos[vdss])*1e3
  let h_dl_u0 = (@n.xdl.xmu0.nsg13_lv_pmos[vds] - @n.xdl.xmu0.nsg13_lv_pmos[vdss])*1e3
  let h_dl_uh = (@n.xdl.xmuh.nsg13_lv_pmos[vds] - @n.xdl.xmuh.nsg13_lv_pmos[vdss])*1e3
  echo "at vset $setpoint V, Vsd - Vdsat of det_load in mV: MU5 $&h_dl_u5, MU4 $&h_dl_u4, MU3 $&h_dl_u3, MU2 $&h_dl_u2, MU1 $&h_dl_u1, MU0 $&h_dl_u0, MUH $&h_dl_uh"
  let quads = h_sq_3
  let quads = min(quads, h_sq_4)
  let quads = min(quads, h_sq_5)
  let quads = min(quads, h_sq_6)
  let quads = min(quads, h_rep_3r0)
  let quads = min(quads, h_rep_4r0)
  let quads = min(quads, h_rep_5r0)
  let quads = min(quads, h_rep_6r0)
  let quads = min(quads, h_rep_3r1)
  let quads = min(quads, h_rep_4r1)
  let quads = min(quads, h_rep_5r1)
  let quads = min(quads, h_rep_6r1)
  let quads = min(quads, h_rep_3r2)
  let quads = min(quads, h_rep_4r2)
  let quads = min(quads, h_rep_5r2)
  let quads = min(quads, h_rep_6r2)
  let quads = min(quads, h_rep_3r3)
  let quads = min(quads, h_rep_4r3)
  let quads = min(quads, h_rep_5r3)
  let quads = min(quads, h_rep_6r3)
  if quads < $quad_mv
    set quad_mv = $&quads
  end
  let both = min(lower, lower_replica)*1e3
  if both < $lower_mv
    set lower_mv = $&both
  end
  let tails = tails*1e3
  if tails < $tails_mv
    set tails_mv = $&tails
  end
end
alter vset dc = 0.25
echo "det_code = $code"
echo "residual_mv = $residual_mv"
echo "balance_low_mv = $balance_low"
let offset_pct = 100*$residual_mv/$balance_low
echo "offset_pct = $&offset_pct"
echo "lower_margin_mv = $lower_mv"
echo "ota_tail_margin_mv = $tails_mv"
echo "quad_margin_mv = $quad_mv"
let search_code = $code
set wr_singlescale
set wr_vecnames
wrdata search.dat search_code

* the tone, loop open: the ota's output current at each level
tran 0.2n 0.65u
let pins = v(outp) - v(outn)
let amp = v(amp)
let current = i(vota)
wrdata level.dat pins amp current
.endc
.end

