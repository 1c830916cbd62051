* belvar supply: chain gain at 100 MHz against vctl, held fixed, at two supplies 100 mV apart
.include spice/vga_core.spice

vsup vdd 0 {vdd}
ven en 0 {vddd}
vhi hi 0 {vddd}
vlo lo 0 0
xbias vdd 0 en ictl pbias iota idac bias_gen
xcore vdd 0 inp inn outp outn vctl ictl idac hi lo hi lo lo lo lo lo lo hi hi hi hi hi vcm vga_core
vctl vctl 0 0.3

* what belvar hangs on the outputs
xrep vdd 0 vset lo pbias cl cq vrp vrn replica
xsq vdd 0 outp outn qp qn cl cq pbias squarer
xdl vdd 0 qp qn vdp vdn pbias lo hi hi lo lo lo lo lo lo hi hi hi hi hi det_load
vset vset 0 0.25
cop outp 0 50f
con outn 0 50f

* mixer at vcm, 50 ohm a side
bcm cm 0 v = v(vcm)
vip sp cm dc 0 ac 0.5
vin sn cm dc 0 ac -0.5
rip sp inp 50
rin sn inn 50

.control
* the pair of supplies: 50 mV either side of the corner's, kept inside 1.08 to 1.32 V
op
let low = v(vdd) - 0.05
if low < 1.08
  let low = 1.08
end
if low > 1.22
  let low = 1.22
end
set low = $&low

* gains where belvar regulates: 0 to 14 dB, the chain gain for 100 to 20 mVpp in
set worst = 0
set least = 1
set used = 0
set index = 0
while $index < 23
  let vnow = 0.2 + 0.01*$index
  set vnow = $&vnow
  alter vctl dc = $vnow
  alter vsup dc = $low
  ac lin 1 100meg 100meg
  let g = db(v(outp) - v(outn))
  set glow = $&g
  if $glow ge 0 and $glow le 14
    op
    let ctl = min(v(vdd) - v(xcore.xctl.dx) - @n.xcore.xctl.xmdt.nsg13_lv_pmos[vdss], v(xcore.xctl.dx) - v(xcore.vtail) - @n.xcore.xctl.xmdr.nsg13_lv_pmos[vdss])
    let ctl = min(ctl, min(v(xcore.xctl.ns) - v(xcore.xctl.nt) - @n.xcore.xctl.xmsa.nsg13_lv_pmos[vdss], v(xcore.xctl.ns) - v(xcore.xctl.nb) - @n.xcore.xctl.xmsb.nsg13_lv_pmos[vdss]))
    let ctl = min(ctl, min(v(xcore.vtail) - @n.xcore.xctl.xmnt2.nsg13_lv_nmos[vdss], v(xcore.vbleed) - @n.xcore.xctl.xmnb2.nsg13_lv_nmos[vdss]))
    set ctl = $&ctl
    let high = $low + 0.1
    alter vsup dc = $&high
    ac lin 1 100meg 100meg
    let g = db(v(outp) - v(outn))
    let change = abs(g - $glow)
    echo "vctl $vnow V: $glow dB at $low V, $&g dB 100 mV higher; least Vds - Vdsat in gain_ctrl $ctl V"
    if $ctl lt $least
      set least = $ctl
    end
    if change gt $worst
      set worst = $&change
    end
    let used = $used + 1
    set used = $&used
  end
  let next = $index + 1
  set index = $&next
end
echo "points_used = $used"
if $used lt 3
  echo "error: fewer than three vctl points give 0 to 14 dB"
  quit 1
end
echo "gain_supply_db = $worst"
let least_mv = 1e3*$least
echo "ctl_margin_mv = $&least_mv"
.endc
.end
