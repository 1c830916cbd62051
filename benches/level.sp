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

