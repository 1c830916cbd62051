# verilog-a model of the gain path and agc: parameters from block runs at the corner that
# signoff sets, then its chain gain at 100 MHz and its regulated level against the transistors
source [file join [file dirname [info script]] .. scripts blocks.tcl]
source [file join [file dirname [info script]] .. scripts fit.tcl]
source [file join [file dirname [info script]] .. scripts model.tcl]

set work $blocks::work
set osdi [file join $blocks::root build model belvar.osdi]
if {![file exists $osdi]} {
    error "no compiled model at $osdi: run make model"
}
set pi [expr {acos(-1)}]

# the two stages, their bias and their loads, assembled here from the leaf cells
set stages_circuit [string cat {
vsup vdd 0 {vdd}
ven en 0 {vddd}
vhi hi 0 {vddd}
vlo lo 0 0
xbias vdd 0 en ictl pbias iota idac bias_gen
xctl vdd 0 ictl vctl vtail vbleed vcm gain_ctrl
xfirst vdd 0 inp inn mid_p mid_n vtail vdd vbleed first_p first_n vga_stage
xdac vdd 0 idac hi lo hi lo lo lo lo lo lo hi hi hi hi hi first_n first_p trim_dac
xsecond vdd 0 mid_p mid_n outp outn vtail vtail vbleed second_p second_n vga_stage
} $blocks::loads]

# gain law: the swings of each stage's source nodes and outputs at every 20 mV of vctl, from dc sweeps
# at plus and minus 1 mV in, and the output resistance from 5 uA into each output; then the response
# at maximum gain, the feedthrough at the top of the control range, and the transfer at maximum gain
set law_step 0.02
set law_top 0.7
set floor_db -60.0
set swing_sweeps ""
foreach {input name} {1e-3 plus -1e-3 minus} {
    append swing_sweeps [subst -nocommands {alter vd dc = $input
dc vctl 0 $law_top $law_step
let input = v(inp) - v(inn)
let first_source = v(first_p) - v(first_n)
let middle = v(mid_p) - v(mid_n)
let second_source = v(second_p) - v(second_n)
let output = v(outp) - v(outn)
wrdata stages_$name.dat input first_source middle second_source output
destroy
}]
}
blocks::run stages [string cat $stages_circuit [subst -nocommands {
vctl vctl 0 0
vref cmref 0 0.33
vd d 0 dc 0 ac 1
esp sp cmref d 0 0.5
esn sn cmref d 0 -0.5
iop 0 outp 0
ion 0 outn 0
.options noopiter
.control
op
let cm = v(vcm)
alter vref dc = \$&cm
set wr_singlescale
set wr_vecnames
${swing_sweeps}alter vd dc = 0
alter iop dc = 5u
alter ion dc = -5u
dc vctl 0 $law_top $law_step
let output = v(outp) - v(outn)
wrdata stages_load.dat output
destroy
alter iop dc = 0
alter ion dc = 0
alter vctl dc = 0
ac dec 10 30meg 10g
let first = v(mid_p) - v(mid_n)
let second = (v(outp) - v(outn))/first
let first_db = db(first)
let first_deg = 180/pi*cph(first)
let second_db = db(second)
let second_deg = 180/pi*cph(second)
wrdata stages_response.dat first_db first_deg second_db second_deg
destroy
alter vctl dc = $law_top
ac lin 1 30meg 30meg
let through = abs((v(outp) - v(outn))/(v(mid_p) - v(mid_n)))
echo "through \$&through"
destroy
alter vctl dc = 0
dc vd 0 0.6 0.01
let input = v(inp) - v(inn)
let middle = v(mid_p) - v(mid_n)
let output = v(outp) - v(outn)
wrdata stages_transfer.dat input middle output
.endc
}]]

set plus [blocks::table stages_plus.dat]
set minus [blocks::table stages_minus.dat]
set loaded [blocks::table stages_load.dat]
set law_vctl [measure::column $plus v-sweep]
set response [blocks::table stages_response.dat]
set frequencies [measure::column $response frequency]
set parameters {}
foreach stage {1 2} name {first second} columns {{input first_source middle} {middle second_source output}} {
    set up [lmap column $columns {measure::column $plus $column}]
    set down [lmap column $columns {measure::column $minus $column}]
    lassign [model::stage_swings $up $down] ratios ks

    # x from the source nodes, then k over the same points against the tail share
    lassign [model::fit_share_law $law_vctl $ratios $floor_db] xa xb v0 vs alpha
    set shares {}
    set loads {}
    foreach v $law_vctl ratio $ratios k $ks {
        if {[model::above_floor $ratio $floor_db]} {
            lappend shares [expr {[model::share $v $v0 $vs] ** $alpha}]
            lappend loads $k
        }
    }
    lassign [model::fit_ends $shares $loads] kon koff

    # zero and output pole at maximum gain
    set x [expr {[lindex $ratios 0] / (1.0 - [lindex $ratios 0])}]
    set dbs {}
    set degrees {}
    foreach f $frequencies db [measure::column $response ${name}_db] deg [measure::column $response ${name}_deg] {
        if {$f <= 3e9} {
            lappend dbs $db
            lappend degrees $deg
        }
    }
    set used [lrange $frequencies 0 [expr {[llength $dbs] - 1}]]
    lassign [model::fit_stage_response $used $dbs $degrees $x] fz fo

    lappend parameters kon$stage $kon koff$stage $koff xa$stage $xa xb$stage $xb v0$stage $v0 vs$stage $vs al$stage $alpha \
        fz$stage $fz fo$stage $fo
    set stage_x($stage) $x
    set stage_shares($stage) [lmap v $law_vctl {expr {[model::share $v $v0 $vs] ** $alpha}}]
    puts [format "stage %d: x %.4f and k %.3f at maximum gain, share from vctl %.3f V over %.1f mV with power %.2f, x %.4f to %.4f, k %.3f to %.3f, zero %.0f MHz, output pole %.0f MHz" \
        $stage $x [lindex $ks 0] $v0 [expr {$vs * 1e3}] $alpha [expr {$xa + $xb}] $xa $kon $koff [expr {$fz / 1e6}] [expr {$fo / 1e6}]]
}

# output resistance of stage 2 against its tail share, from the output's move with 5 uA in each
set resistances {}
foreach up [measure::column $plus output] down [measure::column $minus output] moved [measure::column $loaded output] {
    lappend resistances [expr {($moved - ($up + $down) / 2.0) / 5e-6}]
}
lassign [model::fit_ends $stage_shares(2) $resistances] ron2 roff2
lappend parameters ron2 $ron2 roff2 $roff2
puts [format "stage 2: output resistance %.0f to %.0f ohm differential" $ron2 $roff2]

# feedthrough: what stage 2 still passes with its tail off, taken as rising with frequency
set through [expr {[lindex [measure::tagged $work stages through] 0 0] / (2 * $pi * 30e6)}]
lappend parameters ft2 $through
puts [format "stage 2: feedthrough %.2f dB at 100 MHz" [expr {20.0 * log10(2 * $pi * 100e6 * $through)}]]

# limiting: each stage's transfer at maximum gain
set transfer [blocks::table stages_transfer.dat]
set input [measure::column $transfer input]
set middle [measure::column $transfer middle]
set output [measure::column $transfer output]
foreach stage {1 2} from [list $input $middle] to [list $middle $output] {
    set linear [model::fit_limit $from $to]
    lappend parameters vov$stage [expr {$linear / (1.0 + $stage_x($stage))}]
    puts [format "stage %d: linear input range %.1f mV" $stage [expr {$linear * 1e3}]]
}

# signal detector at 50 MHz: mean output difference and pins level at each tone level, the replica at vset 0.25 V
set carrier 50e6
set levels {0.0 0.04 0.07 0.1 0.13 0.16 0.2}
set hold 0.2e-6
set pwl "0 [lindex $levels 0]"
set measures {}
set echoes {}
set t 0.0
foreach level $levels {
    set next [expr {$t + $hold}]
    set from [expr {$next - 0.1e-6}]
    set tag [expr {int(round($level * 1000))}]
    append pwl " [expr {$t + 1e-9}] $level $next $level"
    lappend measures "meas tran out_$tag avg difference from=$from to=$next" \
        "meas tran cm_$tag avg middle from=$from to=$next" "meas tran pp_$tag pp pins from=$from to=$next"
    lappend echoes "echo \"tone $level \$&pp_$tag \$&out_$tag \$&cm_$tag\""
    set t $next
}
set detector_circuit [string cat $blocks::detector_circuit {rop sp outp 440
ron sn outn 440
cop outp 0 50f
con outn 0 50f
}]
blocks::run detector_tone [string cat $detector_circuit {
bamp amp 0 v = pwl(time, } [join [split $pwl " "] ", "] [subst -nocommands {)
bop sp 0 v = 0.3 + 0.25*v(amp)*sin(6.283185307*$carrier*time)
bon sn 0 v = 0.3 - 0.25*v(amp)*sin(6.283185307*$carrier*time)
.tran 0.5n $t
.control
run
let difference = v(vdp) - v(vdn)
let middle = (v(vdp) + v(vdn))/2
let pins = v(outp) - v(outn)
}] [join $measures \n] \n [join $echoes \n] {
.endc
}]
set tone_level {}
set tone_pins {}
set tone_out {}
set tone_cm {}
foreach point [measure::tagged $work detector_tone tone] {
    lassign $point level pins out cm
    lappend tone_level $level
    lappend tone_pins $pins
    lappend tone_out $out
    lappend tone_cm $cm
}
if {[llength $tone_level] != [llength $levels] || [lindex $tone_level 0] != 0} {
    error "the detector run gave [llength $tone_level] of [llength $levels] tone levels"
}

# the detector's input coupling and output poles, and the replica's dc transfer against vset
blocks::run detector_ac [string cat $detector_circuit {
vop sp 0 dc 0.3 ac 0.5
von sn 0 dc 0.3 ac -0.5
iqp 0 qp dc 0 ac 0
iqn 0 qn dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 20 100k 10g
let pins = v(outp) - v(outn)
let coupled_deg = 180/pi*cph((v(xsq.gp) - v(xsq.gn))/pins)
let conductance = real(((v(sp) - v(outp))/440 - j(2*pi*frequency*50e-15)*v(outp))/pins)
let lag_deg = 180/pi*cph((v(xsq.d1) - v(xsq.d2))/(v(xsq.gp) - v(xsq.gn)))
wrdata detector_coupling.dat coupled_deg conductance lag_deg
destroy
alter vop acmag = 0
alter von acmag = 0
alter iqp acmag = 0.5u
alter iqn acmag = -0.5u
ac dec 20 100k 10g
let through = abs(v(vdp) - v(vdn))
let through_deg = 180/pi*cph(v(vdp) - v(vdn))
wrdata detector_poles.dat through through_deg
destroy
dc vset 0 0.4 0.01
let drive = v(xrep.pl) - v(xrep.nl)
let replica = v(vrp) - v(vrn)
wrdata replica.dat drive replica
.endc
}]
set coupling [blocks::table detector_coupling.dat]
set fhp [model::phase_corner [measure::column $coupling frequency] [measure::column $coupling coupled_deg]]
set fsq [model::phase_corner [measure::column $coupling frequency] [measure::column $coupling lag_deg]]
set rdet [expr {1.0 / [measure::interpolate [measure::column $coupling frequency] [measure::column $coupling conductance] 100e6]}]
set poles [blocks::table detector_poles.dat]
lassign [model::two_poles [measure::column $poles frequency] [measure::column $poles through] \
    [measure::column $poles through_deg]] fd1 fd2

# square law on the coupled peak, the lower pair's signal behind its drains' pole, the output
# counted from its value with no tone
set coupled_share [expr {($carrier / $fhp) / sqrt(1.0 + ($carrier / $fhp) ** 2)}]
set peaks {}
set rises {}
foreach pins [lrange $tone_pins 1 end] out [lrange $tone_out 1 end] {
    lappend peaks [expr {$pins / 2.0 * $coupled_share}]
    lappend rises [expr {$out - [lindex $tone_out 0]}]
}
set lag_gain [expr {1.0 / sqrt(1.0 + ($carrier / $fsq) ** 2)}]
set lag_phase [expr {atan($carrier / $fsq)}]
lassign [model::fit_square $peaks $rises carrier $lag_gain $lag_phase] kd vd
lappend parameters rdet $rdet fhp $fhp fsq $fsq kd $kd vd $vd fd1 $fd1 fd2 $fd2
set peak 0.05
set compression [expr {100.0 * (1.0 - [model::square_mean $peak $kd $vd] / ($kd * $peak * $peak / 2.0))}]
puts [format "detector at %.0f MHz: %.2f V/V^2, %.1f %% under the square law at 100 mVpp, lower pair's drains %.0f MHz, output poles %.2f and %.1f MHz, input %.2f kohm differential behind %.2f MHz, %.2f mV with no tone" \
    [expr {$carrier / 1e6}] $kd $compression [expr {$fsq / 1e6}] [expr {$fd1 / 1e6}] [expr {$fd2 / 1e6}] \
    [expr {$rdet / 1e3}] [expr {$fhp / 1e6}] [expr {[lindex $tone_out 0] * 1e3}]]

# replica: the divider's ratio, then its law from vset 0.05 V up, counted from zero input
set replica_table [blocks::table replica.dat]
set vsets [measure::column $replica_table v-sweep]
set drives [measure::column $replica_table drive]
set replicas [measure::column $replica_table replica]
lassign [fit::line $vsets $drives] ratio
set inputs {}
set outputs {}
foreach v $vsets u $drives y $replicas {
    if {$v >= 0.05 - 1e-9} {
        lappend inputs $u
        lappend outputs [expr {$y - [lindex $replicas 0]}]
    }
}
lassign [model::fit_square $inputs $outputs dc] kr vr
lappend parameters ratio $ratio kr $kr vr $vr
set drive [expr {$ratio * 0.25}]
set compression [expr {100.0 * (1.0 - [model::square $drive $kr $vr] / ($kr * $drive * $drive))}]
puts [format "replica: input %.5f vset, %.2f V/V^2, %.1f %% under the square law at vset 0.25 V, where it gives %.2f mV" \
    $ratio $kr $compression [expr {1e3 * [measure::interpolate $vsets $replicas 0.25]}]]

# error ota at vset 0.25 V: transconductance, saturated current, loop capacitor
set detector_cm [measure::interpolate $tone_level $tone_cm 0.1]
blocks::run ota_sweep [string cat [blocks::ota_circuit 0.25 0.3 $detector_cm] {
.control
dc vdiff -0.3 0.4 0.002
let current = i(vh)
set wr_singlescale
set wr_vecnames
wrdata ota_sweep.dat current
meas dc zero_current when i(vh)=0
alter vdiff dc = $&zero_current
ac lin 1 100k 100k
let gain = abs(v(vctl))
echo "ota_ac $&gain"
.endc
}]
set sweep [blocks::table ota_sweep.dat]
lassign [model::ota [measure::column $sweep v-sweep] [measure::column $sweep current]] balance gm imax
set ota_gain [lindex [measure::tagged $work ota_sweep ota_ac] 0 0]
set cloop [expr {$gm / (2 * $pi * 100e3 * $ota_gain)}]
lappend parameters gm $gm imax $imax cloop $cloop vhigh $env(SIGNOFF_VDD)
puts [format "ota: gm %.1f uS, %.2f uA at most, loop capacitor %.2f pF" [expr {$gm * 1e6}] [expr {$imax * 1e6}] [expr {$cloop * 1e12}]]

# control: vctl to the tail gates at mid control
blocks::run control [string cat $blocks::path_circuit {
vctl vctl 0 dc 0.3 ac 1
vip sp 0 0.33
vin sn 0 0.33
.control
ac dec 20 10k 10g
let mag = abs(v(xcore.vtail))
set wr_singlescale
set wr_vecnames
wrdata control.dat mag
.endc
}]
set control [blocks::table control.dat]
set fctl [model::corner [measure::column $control frequency] [measure::column $control mag]]
lappend parameters fctl $fctl
puts [format "control: pole %.1f MHz" [expr {$fctl / 1e6}]]

# transistors: the signal path of belvar at 100 MHz, loaded as in belvar, at vctl points halfway
# between those of the gain law's fit
set chain_points {}
for {set step 0} {$step < 20} {incr step} {
    lappend chain_points [format %.3f [expr {0.015 + $step * 0.03}]]
}
lassign [blocks::chain_gain chain $blocks::path_circuit $chain_points 100e6] chain_vctl chain_gain

# the control range runs from maximum gain to -20 dB, which regulates 1 Vpp to 100 mVpp
set compared_vctl {}
set compared_gain {}
foreach v $chain_vctl g $chain_gain {
    lappend compared_vctl $v
    lappend compared_gain $g
    if {$g <= -20.0} {
        break
    }
}
if {[llength $compared_vctl] < 7} {
    error "the chain reaches -20 dB within [llength $compared_vctl] points, fewer than seven"
}
if {[lindex $compared_gain end] > -20.0} {
    puts "note: the chain stays above -20 dB up to vctl [lindex $compared_vctl end] V"
}

# model: the same points, its parameters on one card
set card [model::card belvar_corner $parameters]
set channel [open [file join $work model_card.spice] w]
puts $channel $card
close $channel
blocks::run model_ac [subst -nocommands {
$card
nmodel in out vctl vset vdet belvar_corner
vin in 0 dc 0 ac 1
vctl vctl 0 0
vset vset 0 0.25
.control
pre_osdi $osdi
foreach value $chain_vctl
  alter vctl dc = \$value
  ac lin 1 100meg 100meg
  let gain = db(v(out))
  echo "model \$value \$&gain"
  destroy
end
.endc
}]
set model_gain {}
foreach point [measure::tagged $work model_ac model] {
    lappend model_gain [lindex $point 1]
}
if {[llength $model_gain] != [llength $chain_vctl]} {
    error "the model gave [llength $model_gain] points for [llength $chain_vctl] vctl values"
}

set channel [open [file join $work model_gain.dat] w]
puts $channel "vctl transistors model compared"
set worst 0.0
set worst_at ""
foreach v $chain_vctl g $chain_gain m $model_gain {
    set compared [expr {[lsearch -exact $compared_vctl $v] >= 0}]
    puts $channel "$v $g $m $compared"
    if {$compared && abs($m - $g) >= $worst} {
        set worst [expr {abs($m - $g)}]
        set worst_at $v
    }
}
close $channel
puts [format "compared at %d points from vctl %s to %s V (%.2f dB); worst at %s V" \
    [llength $compared_vctl] [lindex $compared_vctl 0] [lindex $compared_vctl end] [lindex $compared_gain end] $worst_at]

# the comparison figure, which names the run and the netlists; a missing gnuplot leaves the figure out, not the row
set run [string map [list $blocks::root/ ""] $work]
set extracted {}
set channel [open $env(SIGNOFF_NETLIST) r]
while {[gets $channel line] >= 0} {
    if {[regexp {^\* (\S+), extracted} $line -> cell]} {
        lappend extracted $cell
    }
}
close $channel
set netlists [expr {[llength $extracted] ? "[join $extracted { and }] extracted, other cells schematic" : "every cell schematic"}]
if {[auto_execok gnuplot] ne ""} {
    set script [file join $blocks::root scripts model_gain_plot.gp]
    if {[catch {exec gnuplot -e "data='[file join $work model_gain.dat]'; output='[file join $work model_gain.png]'; corner='$env(SIGNOFF_CORNER)'; run='$run'; netlists='$netlists'" $script} message]} {
        puts "note: the figure was not drawn: $message"
    }
} else {
    puts "note: no gnuplot, so no figure"
}
puts [format "gain_err_db = %.4f" $worst]

# transistors' level: the level bench's deck, whose title line and end come from blocks::run
set channel [open [file join $blocks::root benches level.sp] r]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
    error "benches/level.sp does not end in .end"
}
blocks::run level [join [lrange $lines 1 end-1] \n]
set code [lindex [measure::column [blocks::table search.dat] search_code] 0]
if {$code <= 0 || $code >= 63} {
    error "the detector search ended at code [expr {int($code)}], so the offset may lie beyond the trim range"
}
set transistor_level [model::balance_table [file join $work level.dat] 5e-9 0.1e-6]
puts [format "transistors: regulated level %.2f mVpp at vset 0.25 V, detector code %d" [expr {$transistor_level * 1e3}] [expr {int($code)}]]

# model's level: the loop closed, 200 MHz at 20, 45 and 100 mVpp in, the first from maximum gain
set tones {0.02 0.045 0.1}
set lengths {5e-6 2.5e-6 2.5e-6}
set pwl {}
set t 0.0
foreach tone $tones length $lengths {
    lappend pwl [expr {$t > 0 ? $t + 1e-9 : 0}] $tone
    set t [expr {$t + $length}]
    lappend pwl $t $tone
}
set pwl [join $pwl ", "]
blocks::run model_level [subst -nocommands {
$card
nmodel in out vctl vset vdet belvar_corner
bamp amp 0 v = pwl(time, $pwl)
bin in 0 v = 0.5*v(amp)*sin(6.283185307*200e6*time)
vset vset 0 0.25
.control
pre_osdi $osdi
tran 0.05n $t 0 0.05n
set wr_singlescale
set wr_vecnames
let output = v(out)
let amp = v(amp)
let control = v(vctl)
wrdata model_level.dat output amp control
.endc
}]
set table [blocks::table model_level.dat]
set model_levels [model::tone_levels [measure::column $table time] [measure::column $table output] \
    [measure::column $table amp] 5e-9 0.3e-6]
if {[llength $model_levels] != [llength $tones]} {
    error "the model run held [llength $model_levels] of [llength $tones] tone levels"
}
set held {}
foreach entry $model_levels {
    lassign $entry tone level
    lappend held $level
    puts [format "model: regulated level %.2f mVpp with %.0f mVpp in" [expr {$level * 1e3}] [expr {$tone * 1e3}]]
}
lassign [model::worst_db $held $transistor_level] level_error index
puts [format "level_err_db = %.4f" $level_error]
