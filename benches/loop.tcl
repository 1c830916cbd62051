# agc loop gain from transistor block runs at the corner that signoff sets
source [file join [file dirname [info script]] .. scripts measure.tcl]

set root [pwd]
set work $env(SIGNOFF_DIR)
set amplitudes {0.02 0.045 0.1}
set setpoints {0.15 0.3}
set carrier 200e6

proc deck {name body} {
    global env root work
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel "* belvar loop: $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root spice vga_core.spice]"
    puts $channel ".options method=gear reltol=1e-4 rshunt=1e12"
    puts $channel $body
    puts $channel ".end"
    close $channel

    set log [file join $work $name.log]
    set errors [file join $work $name.err]
    cd $work
    set failed [catch {exec ngspice -b $path > $log 2> $errors} message]
    cd $root
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set text ""
    foreach file [list $log $errors] {
        set channel [open $file r]
        append text [read $channel]
        close $channel
    }
    if {[regexp -line {^.*(Error|error:|failed|Timestep too small).*$} $text line]} {
        error "ngspice reported a problem in $name: $line"
    }
}

proc table {name} {
    global work
    return [measure::read_table [file join $work $name]]
}

# the signal path and its bias as in belvar: code 100000, range 01
set core_circuit {
vsup vdd 0 {vdd}
ven en 0 {vddd}
vhi hi 0 {vddd}
vlo lo 0 0
xbias vdd 0 en ictl idet iota idac bias_gen
xcore vdd 0 inp inn outp outn vctl ictl idac hi lo hi lo lo lo lo lo lo hi hi hi hi hi vcm vga_core
}

# loaded by the detector and 50 fF
set path_circuit [string cat $core_circuit {
xdet vdd 0 outp outn vdp vdn idet detector
xota vdd 0 vdp vdn vset ota_out iota error_ota
vset vset 0 0.25
xsw 0 inp inn ota_out outp outn cmp_p cmp_n lo lo lo hi cal_switch
xcmp vdd 0 lo cmp_p cmp_n cmp_q strongarm
cop outp 0 50f
con outn 0 50f
rip sp inp 50
rin sn inn 50
}]

# gain law: chain gain at the carrier against vctl, input common mode at vcm; each point's
# operating point needs gmin stepping, so the plain attempt is skipped
set sweep {}
for {set step 0} {$step <= 60} {incr step} {
    lappend sweep [format %.3f [expr {$step * 0.01}]]
}
deck gainlaw [string cat $path_circuit [subst -nocommands {
vctl vctl 0 0
vip sp 0 dc 0.33 ac 0.5
vin sn 0 dc 0.33 ac -0.5
.options noopiter
.control
op
let cm = v(vcm)
alter vip dc = \$&cm
alter vin dc = \$&cm
foreach value $sweep
  alter vctl dc = \$value
  ac lin 1 200meg 200meg
  let gain = db(v(outp) - v(outn))
  echo "law \$value \$&gain"
  destroy
end
.endc
}]]

set law_vctl {}
set law_gain {}
foreach point [measure::tagged $work gainlaw law] {
    lassign $point v g
    lappend law_vctl $v
    lappend law_gain $g
}

# detector: mean output difference against output amplitude, and its output pole
set levels {0.04 0.06 0.08 0.1 0.12 0.14 0.16 0.2}
set hold 0.4e-6
set pwl "0 [lindex $levels 0]"
set measures {}
set t 0.0
foreach level $levels {
    set next [expr {$t + $hold}]
    append pwl " [expr {$t + 1e-9}] $level $next $level"
    lappend measures "meas tran det_[expr {int($level * 1000)}] avg difference from=[expr {$next - 0.1e-6}] to=$next"
    lappend measures "meas tran cm_[expr {int($level * 1000)}] avg middle from=[expr {$next - 0.1e-6}] to=$next"
    set t $next
}
set echoes {}
foreach level $levels {
    set tag [expr {int($level * 1000)}]
    lappend echoes "echo \"det $level \$&det_$tag \$&cm_$tag\""
}
deck detector [string cat {
vsup vdd 0 {vdd}
ven en 0 {vddd}
xbias vdd 0 en ictl idet iota idac bias_gen
xdet vdd 0 outp outn vdp vdn idet detector
rnc ictl 0 20k
bamp amp 0 v = pwl(time, } [join [split $pwl " "] ", "] {)
bop sp 0 v = 0.33 + 0.25*v(amp)*sin(6.283185307*200e6*time)
bon sn 0 v = 0.33 - 0.25*v(amp)*sin(6.283185307*200e6*time)
rop sp outp 440
ron sn outn 440
cop outp 0 50f
con outn 0 50f
.tran 0.2n } $t {
.control
run
let difference = v(vdp) - v(vdn)
let middle = (v(vdp) + v(vdn))/2
} [join $measures \n] "\n" [join $echoes \n] {
set wr_singlescale
set wr_vecnames
wrdata detector.dat difference
.endc
}]

set det_level {}
set det_out {}
set det_cm {}
foreach point [measure::tagged $work detector det] {
    lassign $point level out cm
    lappend det_level $level
    lappend det_out $out
    lappend det_cm $cm
}
# first-order equivalent of the detector's envelope response, from the step from 100 to 120 mVpp
set step_index [lsearch $levels 0.12]
set step_time [expr {$step_index * $hold}]
set waveform [table detector.dat]
set tau [measure::time_constant [measure::column $waveform time] [measure::column $waveform difference] \
    $step_time [expr {$step_time + $hold}]]
set pole [expr {1.0 / (2 * acos(-1) * $tau)}]
set detector_cm [measure::interpolate $det_level $det_cm 0.1]
puts [format "detector: %.2f mV at 100 mVpp, output common mode %.3f V, pole %.2f MHz" \
    [expr {1e3 * [measure::interpolate $det_level $det_out 0.1]}] $detector_cm [expr {$pole / 1e6}]]

# operating points: the output amplitude that the set point asks for, and the vctl that gives it
proc detector_amplitude {target} {
    global det_level det_out
    return [measure::interpolate $det_out $det_level $target]
}

# the set-point pair balances the detector pair at a difference found by a dc sweep of the ota
proc ota_circuit {vset vctl} {
    global core_circuit detector_cm
    return [string cat $core_circuit [subst -nocommands {
xsw 0 inp inn vctl outp outn cmp_p cmp_n lo lo lo hi cal_switch
vip inp 0 0.33
vin inn 0 0.33
rnd idet 0 20k
vcmd cmd 0 $detector_cm
vdiff d 0 dc 0 ac 1
edp vdp cmd d 0 0.5
edn vdn cmd d 0 -0.5
vset vset 0 $vset
xota vdd 0 vdp vdn vset vctl iota error_ota
lhold vctl vh 1e6
vh vh 0 $vctl
}]]
}

set points {}
foreach vset $setpoints {
    # first pass at mid control to find the balance, which hardly depends on vctl
    deck balance_$vset [string cat [ota_circuit $vset 0.3] {
.control
dc vdiff -0.02 0.15 0.0005
meas dc zero_current when i(vh)=0
echo "balance $&zero_current"
.endc
}]
    set balance [lindex [measure::tagged $work balance_$vset balance] 0 0]
    set output [detector_amplitude $balance]
    foreach input $amplitudes {
        set gain [expr {20.0 * log10($output / $input)}]
        set ascending_gain [lreverse $law_gain]
        set ascending_vctl [lreverse $law_vctl]
        set vctl [measure::interpolate $ascending_gain $ascending_vctl $gain]
        lappend points [list $vset $input $balance $output $gain $vctl]
    }
}

# small-signal pieces at each operating point, on one frequency grid
set index 0
set results {}
foreach point $points {
    lassign $point vset input balance output gain vctl
    incr index

    deck ota_$index [string cat [ota_circuit $vset $vctl] [subst -nocommands {
.control
alter vdiff dc = $balance
ac dec 20 1k 1g
let mag = abs(v(vctl))
let phase = 180/pi*cph(v(vctl))
set wr_singlescale
set wr_vecnames
wrdata ota_$index.dat mag phase
.endc
}]]

    deck control_$index [string cat $path_circuit [subst -nocommands {
vctl vctl 0 dc $vctl ac 1
vip sp 0 0.33
vin sn 0 0.33
.control
ac dec 20 1k 1g
let mag = abs(v(xcore.vtail))
let phase = 180/pi*cph(v(xcore.vtail))
set wr_singlescale
set wr_vecnames
wrdata control_$index.dat mag phase
.endc
}]]

    # slopes of the gain law and of the detector, at the operating point
    set step 0.01
    set slope_gain [expr {abs([measure::interpolate $law_vctl $law_gain [expr {$vctl + $step}]] \
        - [measure::interpolate $law_vctl $law_gain [expr {$vctl - $step}]]) / (2 * $step)}]
    set near [expr {$output * 1.05}]
    set far [expr {$output / 1.05}]
    set slope_detector [expr {([measure::interpolate $det_level $det_out $near] - [measure::interpolate $det_level $det_out $far]) \
        / (20.0 * log10($near / $far))}]

    set ota [table ota_$index.dat]
    set control [table control_$index.dat]
    set frequencies [measure::column $ota frequency]
    set ota_mag [measure::column $ota mag]
    set ota_phase [measure::column $ota phase]
    set control_mag [measure::column $control mag]
    set control_phase [measure::column $control phase]
    set control_dc [lindex $control_mag 0]

    set magnitudes {}
    set phases {}
    foreach f $frequencies om $ota_mag op $ota_phase cm $control_mag cp $control_phase {
        set detector_mag [expr {1.0 / sqrt(1.0 + pow($f / $pole, 2))}]
        set detector_phase [expr {-180.0 / acos(-1) * atan($f / $pole)}]
        lappend magnitudes [expr {$om * $slope_gain * ($cm / $control_dc) * $slope_detector * $detector_mag}]
        lappend phases [expr {$op + ($cp - [lindex $control_phase 0]) + $detector_phase}]
    }
    lassign [measure::phase_margin $frequencies $magnitudes $phases] margin crossover
    puts [format "vset %.2f V, input %.0f mVpp: output %.1f mVpp, gain %.2f dB at vctl %.3f V, %.1f dB/V, %.2f mV/dB, crossover %.3f MHz, margin %.1f deg" \
        $vset [expr {$input * 1e3}] [expr {$output * 1e3}] $gain $vctl $slope_gain [expr {$slope_detector * 1e3}] \
        [expr {$crossover / 1e6}] $margin]
    lappend results "vset $vset input $input" [list $margin $crossover]
}

set margins {}
set crossovers {}
foreach {label value} $results {
    lappend margins $label [lindex $value 0]
    lappend crossovers [lindex $value 1]
}
lassign [measure::worst_min $margins] worst margin
puts "worst margin at $worst"
puts [format "pm_deg = %.2f" $margin]
puts [format "crossover_mhz = %.4f" [expr {[tcl::mathfunc::max {*}$crossovers] / 1e6}]]
puts [format "crossover_spread = %.3f" [expr {[tcl::mathfunc::max {*}$crossovers] / [tcl::mathfunc::min {*}$crossovers]}]]
