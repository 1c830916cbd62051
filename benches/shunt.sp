* belvar source offset: the share of a mixer offset that calibration sees through the input short
.include spice/vga_core.spice
.include spice/belvar_analog.spice

vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
ven en_s 0 {vddd}
ren en_s en 1k
vset vset 0 0.25
vhi hi 0 {vddd}
vlo lo 0 0
vshort short 0 {vddd}

* as during calibration: code 100000, range 01, short on, loop clamped at maximum gain, comparator connected
xdut vdd 0 vddd inp inn outp outn vset vcm en lo hi hi lo lo lo lo lo hi lo lo lo lo lo
+ short hi hi hi lo lo lo cmp belvar_analog

* mixer at vcm with a differential dc offset, 50 ohm a side
bip spb 0 v = v(vcm)
bin snb 0 v = v(vcm)
vop spb sp dc 0
von snb sn dc 0
rip sp inp 50
rin sn inn 50
cop outp 0 50f
con outn 0 50f

.nodeset v(xdut.cmp_q)=0

.control
* the sources sit between the mixer and the input, so a negative value raises that side
alter vop dc = -1.5m
alter von dc = 1.5m
op
let out = v(outp) - v(outn)
set plus_on = $&out
let across = v(inp) - v(inn)
set across_on = $&across
alter vop dc = 1.5m
alter von dc = -1.5m
op
let out = v(outp) - v(outn)
set minus_on = $&out

* the same with the short open
alter vshort dc = 0
op
let out = v(outp) - v(outn)
set minus_off = $&out
alter vop dc = -1.5m
alter von dc = 1.5m
op
let out = v(outp) - v(outn)
set plus_off = $&out

* the trim nulls the output with the short on, so it takes this share of the source offset as belvar's own
let trimmed_pct = 100*($plus_on - $minus_on)/($plus_off - $minus_off)
let across_mv = 1e3*$across_on
echo "source offset +3 mV: $&across_mv mV across the input with the short on"
echo "trimmed_pct = $&trimmed_pct"
.endc
.end
