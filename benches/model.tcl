# verilog-a model of the gain path and agc: parameters from block runs at the corner that
# signoff sets, then its chain gain at 100 MHz against the transistors across the control range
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
xbias vdd 0 en ictl idet iota idac bias_gen
xctl vdd 0 ictl vctl vtail vbleed vcm gain_ctrl
xfirst vdd 0 inp inn mid_p mid_n vtail vdd vbleed first_p first_n vga_stage
xdac vdd 0 idac hi lo hi lo lo lo lo lo lo hi hi hi hi hi first_n first_p trim_dac
xsecond vdd 0 mid_p mid_n outp outn vtail vtail vbleed second_p second_n vga_stage
} $blocks::loads]

# gain law of each stage at 30 MHz, above the detector's coupling and below the stage poles;
# the source nodes follow the input by x/(1 + x), which gives x = gm Rs/2 itself
set law_points {}
for {set step 0} {$step <= 35} {incr step} {
    lappend law_points [format %.3f [expr {$step * 0.02}]]
}
blocks::run stages [string cat $stages_circuit [subst -nocommands {
vctl vctl 0 0
vip sp 0 dc 0.33 ac 0.5
vref cmref 0 0.33
ein sn cmref sp cmref -1
.options noopiter
.control
op
let cm = v(vcm)
alter vip dc = \$&cm
alter vref dc = \$&cm
foreach value $law_points
  alter vctl dc = \$value
  ac lin 1 30meg 30meg
  let first = db(v(mid_p) - v(mid_n))
  let second = db(v(outp) - v(outn)) - first
  let first_source = abs(v(first_p) - v(first_n))/abs(v(inp) - v(inn))
  let second_source = abs(v(second_p) - v(second_n))/abs(v(mid_p) - v(mid_n))
  echo "law \$value \$&first \$&second \$&first_source \$&second_source"
  destroy
end
alter vctl dc = 0
ac dec 10 30meg 10g
let first = v(mid_p) - v(mid_n)
let second = (v(outp) - v(outn))/first
let first_db = db(first)
let first_deg = 180/pi*cph(first)
let second_db = db(second)
let second_deg = 180/pi*cph(second)
set wr_singlescale
set wr_vecnames
wrdata stages_response.dat first_db first_deg second_db second_deg
destroy
let top = cm + 0.3
dc vip \$&cm \$&top 0.005
set wr_singlescale
set wr_vecnames
let input = v(inp) - v(inn)
let middle = v(mid_p) - v(mid_n)
let output = v(outp) - v(outn)
wrdata stages_transfer.dat input middle output
.endc
}]]

set law_vctl {}
set law_first {}
set law_second {}
set law_x1 {}
set law_x2 {}
foreach point [measure::tagged $work stages law] {
    lassign $point v first second ratio1 ratio2
    lappend law_vctl $v
    lappend law_first $first
    lappend law_second $second
    lappend law_x1 [expr {$ratio1 / (1.0 - $ratio1)}]
    lappend law_x2 [expr {$ratio2 / (1.0 - $ratio2)}]
}

# each stage's k = a (1 + x)/x at maximum gain, its zero and output pole there, then its gain law
set response [blocks::table stages_response.dat]
set frequencies [measure::column $response frequency]
set parameters {}
foreach stage {1 2} name {first second} law [list $law_first $law_second] xs [list $law_x1 $law_x2] {
    set x [lindex $xs 0]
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
    set gain [expr {10 ** ([lindex $law 0] / 20.0)}]
    set k [expr {$gain * (1.0 + $x) / $x}]
    lassign [model::fit_stage_law $law_vctl $law $k -25.0] xa xb v0 vs alpha
    lappend parameters k$stage $k xa$stage $xa xb$stage $xb v0$stage $v0 vs$stage $vs al$stage $alpha fz$stage $fz fo$stage $fo
    set stage_x($stage) $x
    puts [format "stage %d: %.2f dB at maximum gain, x %.3f, k %.2f, zero %.0f MHz, output pole %.0f MHz; law from vctl %.3f V over %.1f mV, power %.2f" \
        $stage [lindex $law 0] $x $k [expr {$fz / 1e6}] [expr {$fo / 1e6}] $v0 [expr {$vs * 1e3}] $alpha]
}

# feedthrough: what stage 2 still passes with its tail off, taken as rising with frequency
set through [expr {10 ** ([lindex $law_second end] / 20.0) / (2 * $pi * 30e6)}]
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

# detector: square law from its mean output, poles from its tail current, input coupling
set levels {0.04 0.06 0.08 0.1 0.12 0.14 0.16}
lassign [blocks::detector_sweep $levels 0.3e-6] det_level det_out det_cm
set squares {}
foreach level $det_level {
    lappend squares [expr {$level * $level / 8.0}]
}
lassign [fit::line $squares $det_out] kd vd0
set detector_cm [measure::interpolate $det_level $det_cm 0.1]

blocks::run detector_ac {
vsup vdd 0 {vdd}
ven en 0 {vddd}
xbias vdd 0 en ictl idet iota idac bias_gen
xdet vdd 0 outp outn vdp vdn idet detector
rnc ictl 0 20k
iac idet 0 dc 0 ac 1u
vop sp 0 dc 0.33 ac 0.5
von sn 0 dc 0.33 ac -0.5
rop sp outp 440
ron sn outn 440
cop outp 0 50f
con outn 0 50f
.control
ac dec 20 10k 1g
let coupled = abs(v(xdet.gp) - v(xdet.gn))
let through = abs(v(vdp))
let through_deg = 180/pi*cph(v(vdp))
set wr_singlescale
set wr_vecnames
wrdata detector_ac.dat coupled through through_deg
.endc
}
set detector_response [blocks::table detector_ac.dat]
set det_frequencies [measure::column $detector_response frequency]
lassign [model::two_poles $det_frequencies [measure::column $detector_response through] \
    [measure::column $detector_response through_deg]] fd1 fd2
set fhp [model::highpass_corner $det_frequencies [measure::column $detector_response coupled]]
lappend parameters kd $kd vd0 $vd0 fd1 $fd1 fd2 $fd2 fhp $fhp
puts [format "detector: %.2f V/V^2 from %.1f mV, poles %.2f and %.2f MHz, input corner %.2f MHz" \
    $kd [expr {$vd0 * 1e3}] [expr {$fd1 / 1e6}] [expr {$fd2 / 1e6}] [expr {$fhp / 1e6}]]

# error ota: balance against the set point, transconductance, saturated current, loop capacitor
set balances {}
foreach vset {0.15 0.3} {
    lappend balances [blocks::ota_balance $vset $detector_cm]
}
lassign [fit::line {0.15 0.3} $balances] bal1 bal0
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
lappend parameters gm $gm imax $imax bal0 $bal0 bal1 $bal1 cloop $cloop vhigh $env(SIGNOFF_VDD)
puts [format "ota: balance %.2f mV + %.3f vset, gm %.1f uS, %.2f uA at most, loop capacitor %.2f pF" \
    [expr {$bal0 * 1e3}] $bal1 [expr {$gm * 1e6}] [expr {$imax * 1e6}] [expr {$cloop * 1e12}]]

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

# transistors: the signal path of belvar at 100 MHz, loaded as in belvar
set chain_points {}
for {set step 0} {$step <= 28} {incr step} {
    lappend chain_points [format %.3f [expr {$step * 0.025}]]
}
lassign [blocks::chain_gain chain $blocks::path_circuit $chain_points 100e6] chain_vctl chain_gain

# the control range runs from the clamp at maximum gain to -20 dB, which regulates 1 Vpp to 100 mVpp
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
puts [format "compared at %d points from vctl 0 to %s V (%.2f dB); worst at %s V" \
    [llength $compared_vctl] [lindex $compared_vctl end] [lindex $compared_gain end] $worst_at]

# the comparison figure; a missing gnuplot leaves the figure out, not the row
if {[auto_execok gnuplot] ne ""} {
    set script [file join $blocks::root scripts model_gain_plot.gp]
    if {[catch {exec gnuplot -e "data='[file join $work model_gain.dat]'; output='[file join $work model_gain.png]'; corner='$env(SIGNOFF_CORNER)'" $script} message]} {
        puts "note: the figure was not drawn: $message"
    }
} else {
    puts "note: no gnuplot, so no figure"
}
puts [format "gain_err_db = %.4f" $worst]
