# agc loop gain from transistor block runs at the corner that signoff sets
source [file join [file dirname [info script]] .. scripts blocks.tcl]

set work $blocks::work
set amplitudes {0.02 0.045 0.1}
set setpoints {0.15 0.3}
set carrier 200e6

# gain law: chain gain at the carrier against vctl
set sweep {}
for {set step 0} {$step <= 60} {incr step} {
    lappend sweep [format %.3f [expr {$step * 0.01}]]
}
lassign [blocks::chain_gain gainlaw $blocks::path_circuit $sweep $carrier] law_vctl law_gain

# detector: mean output difference against output amplitude, and its output pole
set levels {0.0 0.04 0.06 0.08 0.1 0.12 0.14 0.16 0.2}
set hold 0.3e-6
lassign [blocks::detector_sweep $levels $hold] det_level det_out det_cm
# first-order equivalent of the detector's envelope response, from the step from 100 to 120 mVpp
set step_index [lsearch $levels 0.12]
set step_time [expr {$step_index * $hold}]
set waveform [blocks::table detector.dat]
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

# calibration trims the detector so that with no tone it balances the ota against the zeroed replica,
# with the ota's output held at 0.9 vcm, the middle of the regulated vctl; the sweep ran at the
# untrimmed code, so its curve is moved by the difference
set trim [expr {[blocks::ota_balance 0.25 $detector_cm 1 0.9*v(vcm)] - [lindex $det_out 0]}]
puts [format "detector trim %.2f mV" [expr {$trim * 1e3}]]

set points {}
set levels_at {}
foreach vset $setpoints {
    # the balance hardly depends on vctl, so it is found once at mid control
    set balance [expr {[blocks::ota_balance $vset $detector_cm 0 0.9*v(vcm)] - $trim}]
    set output [detector_amplitude $balance]
    lappend levels_at $vset $output
    foreach input $amplitudes {
        set gain [expr {20.0 * log10($output / $input)}]
        set ascending_gain [lreverse $law_gain]
        set ascending_vctl [lreverse $law_vctl]
        set vctl [measure::interpolate $ascending_gain $ascending_vctl $gain]
        lappend points [list $vset $input $balance $output $gain $vctl]
    }
}

# Vsd - Vdsat in mV of every biased device of the error ota, its switches left out, which each
# operating point's run prints as one 'headroom' line in this order
set ota_nmos {bd bl br dl nl dr no}
set ota_devices [concat {pd ta tb tc a1 a2 b3 b4 pp po} $ota_nmos]
set margins {}
set values {}
foreach device $ota_devices {
    set model "@n.xota.xm$device.nsg13_lv_[expr {$device in $ota_nmos ? "n" : "p"}]mos"
    lappend margins "let h_$device = ($model\[vds\] - $model\[vdss\])*1e3"
    lappend values "\$&h_$device"
}
set ota_headroom "[join $margins \n]\necho headroom [join $values]"

# small-signal pieces at each operating point, on one frequency grid
set index 0
set results {}
set ota_margins {}
set ota_gains {}
foreach point $points {
    lassign $point vset input balance output gain vctl
    incr index

    blocks::run ota_$index [string cat [blocks::ota_circuit $vset $vctl $detector_cm] [subst -nocommands {
.control
alter vdiff dc = $balance
op
$ota_headroom
ac dec 20 1k 1g
let mag = abs(v(vctl))
let phase = 180/pi*cph(v(vctl))
set wr_singlescale
set wr_vecnames
wrdata ota_$index.dat mag phase
.endc
}]]

    blocks::run control_$index [string cat $blocks::path_circuit [subst -nocommands {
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

    set ota [blocks::table ota_$index.dat]
    set control [blocks::table control_$index.dat]
    set frequencies [measure::column $ota frequency]
    set ota_mag [measure::column $ota mag]

    # the ota's pole, its output conductance on the loop capacitor, lies near 10 kHz, so its gain at
    # the sweep's first point, 1 kHz, is its DC gain within a percent
    if {[lindex $frequencies 0] > 1.001e3} {
        error "ota_$index starts at [lindex $frequencies 0] Hz, not 1 kHz"
    }
    lappend ota_gains "vset $vset input $input" [lindex $ota_mag 0]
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
    puts [format "vset %.2f V, input %.0f mVpp: output %.1f mVpp, gain %.2f dB at vctl %.3f V, %.1f dB/V, %.2f mV/dB, crossover %.3f MHz, margin %.1f deg, ota gain %.0f" \
        $vset [expr {$input * 1e3}] [expr {$output * 1e3}] $gain $vctl $slope_gain [expr {$slope_detector * 1e3}] \
        [expr {$crossover / 1e6}] $margin [lindex $ota_mag 0]]
    lappend results "vset $vset input $input" [list $margin $crossover]

    set headroom [lindex [measure::tagged $work ota_$index headroom] 0]
    if {[llength $headroom] != [llength $ota_devices]} {
        error "ota_$index printed [llength $headroom] headroom values for [llength $ota_devices] devices"
    }
    set line {}
    foreach device $ota_devices value $headroom {
        lappend line "M$device [format %.1f $value]"
        lappend ota_margins "vset $vset input $input M$device" $value
    }
    puts "vset $vset V, input [expr {$input * 1e3}] mVpp, ota Vsd - Vdsat in mV: [join $line {, }]"
}

# the replica makes the level proportional to vset
lassign $levels_at low_vset low_level high_vset high_level
set law_db [expr {20.0 * log10(($high_level / $low_level) / ($high_vset / $low_vset))}]
puts [format "level %.1f mVpp at vset %.2f V and %.1f mVpp at %.2f V" \
    [expr {$low_level * 1e3}] $low_vset [expr {$high_level * 1e3}] $high_vset]
puts [format "vset_law_db = %.4f" $law_db]

set margins {}
set crossovers {}
foreach {label value} $results {
    lappend margins $label [lindex $value 0]
    lappend crossovers [lindex $value 1]
}
lassign [measure::worst_min $margins] worst margin
puts "worst margin at $worst"
puts [format "pm_deg = %.2f" $margin]
lassign [measure::worst_min $ota_margins] worst_device ota_margin
puts "least ota headroom at $worst_device"
puts [format "ota_margin_mv = %.2f" $ota_margin]
lassign [measure::worst_min $ota_gains] worst_gain ota_gain
puts "least ota gain at $worst_gain"
puts [format "ota_dc_gain = %.1f" $ota_gain]
puts [format "crossover_mhz = %.4f" [expr {[tcl::mathfunc::max {*}$crossovers] / 1e6}]]
puts [format "crossover_spread = %.3f" [expr {[tcl::mathfunc::max {*}$crossovers] / [tcl::mathfunc::min {*}$crossovers]}]]
