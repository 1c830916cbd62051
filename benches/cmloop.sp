* belvar cmloop: the output common-mode loop answering a current step into its replica node
.include spice/vga_core.spice

vsup vdd 0 {vdd}
ven en 0 {vddd}
vhi hi 0 {vddd}
vlo lo 0 0
xbias vdd 0 en ictl pbias iota idac bias_gen
xcore vdd 0 inp inn outp outn vctl ictl idac hi lo hi lo lo lo lo lo lo hi hi hi hi hi vcm vga_core
vctl vctl 0 {control}
.param control = 0.32

* what belvar hangs on the outputs
xrep vdd 0 vset lo pbias cl cq vrp vrn replica
xsq vdd 0 outp outn qp qn cl cq pbias squarer
xdl vdd 0 qp qn vdp vdn pbias lo hi hi lo lo lo lo lo lo hi hi hi hi hi det_load
vset vset 0 0.25
cop outp 0 50f
con outn 0 50f

* mixer at vcm, 50 ohm a side
bcm cm 0 v = v(vcm)
vip sp cm dc 0
vin sn cm dc 0
rip sp inp 50
rin sn inn 50

* 2 uA into the replica node, about 8 mV before the loop answers
istep 0 vcm pulse(0 2u 0.3u 1n 1n 10u 20u)

.save v(vcm) v(outp) v(outn)
.options method=gear reltol=1e-4

.control
set worst = 0
foreach control 0 0.32
  alterparam control = $control
  reset
  tran 2n 1.5u 0.1u
  meas tran before avg v(vcm) from=0.15u to=0.3u
  meas tran peak max v(vcm) from=0.3u to=1u
  meas tran peak_at max_at v(vcm) from=0.3u to=1u
  meas tran final avg v(vcm) from=1.3u to=1.5u
  meas tran dip min v(vcm) from=$&peak_at to=1.5u
  let jump = peak - before
  let ring = 100*(final - dip)/jump
  if ring < 0
    let ring = 0
  end
  let last = length(v(outp)) - 1
  let out_cm = (v(outp)[$&last] + v(outn)[$&last])/2
  echo "vctl $control V: vcm $&before V, jump $&jump V, final $&final V, ring $&ring percent, output common mode $&out_cm V"
  if jump < 1e-3
    echo "error: the step did not move vcm"
    quit 1
  end
  if ring > $worst
    set worst = $&ring
  end
end
echo "cm_ring_pct = $worst"
.endc
.end
