* belvar noise: signal path at maximum gain, input-referred noise at 100 MHz from .noise
.include spice/vga_core.spice
.include spice/belvar_analog.spice

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
ven en_s 0 {vddd}
ren en_s en 1k
vset vset 0 0.25
vhi hi 0 {vddd}
vlo lo 0 0
vc0 c0 0 0
xdut vdd 0 vddd inp inn outp outn vset vcm en lo hi hi c0 c0 c0 c0 c0 hi lo lo lo lo lo
+ lo hi lo lo lo lo lo cmp belvar_analog

* mixer at vcm, 50 ohm a side; the source resistors are made noiseless so the figure is the amplifier's own
vd d 0 dc 0 ac 1
bcm cm 0 v = v(vcm)
edp sp cm d 0 0.5
edn sn cm d 0 -0.5
rip sp inp 50 noisy=0
rin sn inn 50 noisy=0
cop outp 0 50f
con outn 0 50f

* the comparator's output latch is bistable while its clock is low; start it low
.nodeset v(xdut.cmp_q)=0

.control
noise v(outp,outn) vd lin 1 100meg 100meg
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
.endc
.end
