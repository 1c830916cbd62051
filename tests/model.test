package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts fit.tcl]
source [file join [file dirname [info script]] .. scripts model.tcl]

customMatch near {apply {{expected actual} {
    foreach value $expected got $actual {
        lassign $value centre tolerance
        if {abs($got - $centre) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

proc decades {from to count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$from * pow($to / $from, $i / double($count - 1))}]
    }
    return $result
}

# a stage response written out from known x, fz and fo
proc response {x fz fo} {
    set dbs {}
    set degrees {}
    set frequencies [decades 30e6 3e9 21]
    foreach f $frequencies {
        lassign [model::stage_response $f $x $fz $fo] db deg
        lappend dbs [expr {$db + 10.0}]
        lappend degrees $deg
    }
    return [list $frequencies $dbs $degrees]
}

test response-1 {between the moved pole and the output pole the stage gains 1 + x} -body {
    lindex [model::stage_response 1e11 1.0 1e8 1e14] 0
} -match near -result {{6.0206 1e-3}}

test response-2 {a pole alone gives -3 dB and -45 degrees at its frequency} -body {
    model::stage_response 1e9 1e-9 1e15 1e9
} -match near -result {{-3.0103 1e-3} {-45.0 1e-3}}

test response-3 {zero and output pole come back from a known response} -body {
    lassign [response 0.3 4e8 1.5e9] frequencies dbs degrees
    model::fit_stage_response $frequencies $dbs $degrees 0.3
} -match near -result {{4e8 4e6} {1.5e9 1.5e7}}

test response-4 {a lower zero than output pole is not read the other way round} -body {
    lassign [response 0.3 1.5e9 4e8] frequencies dbs degrees
    model::fit_stage_response $frequencies $dbs $degrees 0.3
} -match near -result {{1.5e9 1.5e7} {4e8 4e6}}

test response-5 {too few points fail} -body {
    model::fit_stage_response {1e7 1e8} {0 0} {0 0} 0.3
} -returnCodes error -match glob -result {*six or more*}

# swings at plus and minus 1 mV in, with an offset on every node
proc swings {ratio k} {
    set plus [list {0.001} [list [expr {0.0003 + $ratio * 0.001}]] [list [expr {0.002 + $k * $ratio * 0.001}]]]
    set minus [list {-0.001} [list [expr {0.0003 - $ratio * 0.001}]] [list [expr {0.002 - $k * $ratio * 0.001}]]]
    return [list $plus $minus]
}

test swings-1 {r and k come back from the swings, offsets left out} -body {
    lassign [model::stage_swings {*}[swings 0.22 14.9]] ratios ks
    list [lindex $ratios 0] [lindex $ks 0]
} -match near -result {{0.22 1e-9} {14.9 1e-9}}

test swings-2 {source nodes that swing more than the input fail} -body {
    model::stage_swings {*}[swings 1.2 14.9]
} -returnCodes error -match glob -result {*swing*times the input*}

test swings-3 {a swing that is no number fails} -body {
    model::stage_swings {0.001 0.0003 nan} {-0.001 0.0001 0.001}
} -returnCodes error -match glob -result {*not a number*}

test swings-4 {a missing output fails} -body {
    model::stage_swings {0.001 0.0003 {}} {-0.001 0.0001 0.001}
} -returnCodes error -match glob -result {*equal lists*}

# source-node ratios written out from a known x law
proc ratios {xa xb v0 vs alpha} {
    set vctls {}
    set ratios {}
    for {set i 0} {$i <= 35} {incr i} {
        set v [expr {$i * 0.02}]
        set x [model::stage_x $v $xa $xb $v0 $vs $alpha]
        lappend vctls $v
        lappend ratios [expr {$x / (1.0 + $x)}]
    }
    return [list $vctls $ratios]
}

test law-2 {the share's centre, width and power come back from the source-node ratios} -body {
    lassign [ratios 0.002 0.28 0.32 0.05 1.6] vctls ratios
    lrange [model::fit_share_law $vctls $ratios -60.0] 2 4
} -match near -result {{0.32 0.002} {0.05 0.001} {1.6 0.05}}

test law-3 {a floor of x, as the trim dac's current gives stage 1, comes back} -body {
    lassign [ratios 0.08 0.2 0.3 0.04 1.0] vctls ratios
    lindex [model::fit_share_law $vctls $ratios -60.0] 0
} -match near -result {{0.08 0.002}}

test law-4 {a ratio of one or more fails} -body {
    lassign [ratios 0.002 0.28 0.32 0.05 1.6] vctls ratios
    model::fit_share_law $vctls [lreplace $ratios 3 3 1.0] -60.0
} -returnCodes error -match glob -result {*source-node ratio of 1*}

test law-5 {a ratio that is no number fails} -body {
    model::fit_share_law {0 0.1 0.2 0.3 0.4 0.5} {0.2 0.19 nan 0.1 0.05 0.01} -60.0
} -returnCodes error -match glob -result {*not a number*}

test law-6 {too few points above the floor fail} -body {
    lassign [ratios 0.0 0.28 0.0 0.005 1.0] vctls ratios
    model::fit_share_law $vctls $ratios -60.0
} -returnCodes error -match glob -result {*six or more points*}

test ends-1 {the tail-on and tail-off ends come back in their order} -body {
    set shares {0.0 0.1 0.4 0.7 1.0}
    model::fit_ends $shares [lmap s $shares {expr {14.5 + 0.4 * $s}}]
} -match near -result {{14.9 1e-9} {14.5 1e-9}}

test ends-2 {a value that is not above zero fails} -body {
    model::fit_ends {0.0 0.5 1.0} {14.5 0 14.9}
} -returnCodes error -match glob -result {*not a positive number*}

test ends-3 {two pairs fail} -body {
    model::fit_ends {0.0 1.0} {14.5 14.9}
} -returnCodes error -match glob -result {*three or more*}

test square-1 {a small input gives k v^2, and a large one k vq^2 of either sign} -body {
    list [model::square 0.001 30.0 0.1] [model::square 1.0 30.0 0.1] [model::square -1.0 30.0 0.1]
} -match near -result {{3e-5 1e-9} {0.3 1e-9} {0.3 1e-9}}

test square-2 {a pair steers three quarters of its tail at v = vq} -body {
    model::steer 1.0
} -match near -result {{0.8660 1e-4}}

test square-3 {a small carrier gives k times half its peak squared} -body {
    model::square_mean 0.001 30.0 0.1
} -match near -result {{1.5e-5 1e-9}}

test square-4 {a lower pair delayed by 60 degrees gives half as much} -body {
    model::square_mean 0.001 30.0 0.1 1.0 [expr {acos(-1) / 3.0}]
} -match near -result {{0.75e-5 1e-9}}

test square-5 {k and vq come back from a dc transfer} -body {
    set inputs {0.005 0.01 0.02 0.03 0.04 0.05}
    model::fit_square $inputs [lmap u $inputs {model::square $u 31.8 0.12}] dc
} -match near -result {{31.8 0.01} {0.12 0.0005}}

test square-6 {k and vq come back from carrier peaks behind the lower pair's pole} -body {
    set peaks {0.02 0.035 0.05 0.065 0.08 0.095}
    model::fit_square $peaks [lmap a $peaks {model::square_mean $a 29.0 0.11 0.999 0.045}] carrier 0.999 0.045
} -match near -result {{29.0 0.01} {0.11 0.0005}}

test square-7 {an output at or below zero fails} -body {
    model::fit_square {0.01 0.02 0.03} {0.003 0.0 0.03} dc
} -returnCodes error -match glob -result {*not above zero*}

test square-8 {an unknown form fails} -body {
    model::fit_square {0.01 0.02 0.03} {0.003 0.01 0.03} ac
} -returnCodes error -match glob -result {*dc or carrier*}

proc transfer {gain linear} {
    set inputs {}
    set outputs {}
    for {set i 0} {$i <= 40} {incr i} {
        set u [expr {$i * 0.01}]
        lappend inputs $u
        lappend outputs [expr {0.01 + $gain * $linear * tanh($u / $linear)}]
    }
    return [list $inputs $outputs]
}

test limit-1 {the linear range of a tanh stage comes back, not twice or half of it} -body {
    model::fit_limit {*}[transfer 3.0 0.2]
} -match near -result {{0.2 0.004}}

test limit-2 {a stage that inverts fails} -body {
    model::fit_limit {*}[transfer -3.0 0.2]
} -returnCodes error -match glob -result {*amplifies*}

proc low_pass {p1 p2} {
    set frequencies [decades 1e5 1e9 81]
    set magnitudes {}
    set degrees {}
    foreach f $frequencies {
        lappend magnitudes [expr {2.0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        lappend degrees [expr {-180.0 / acos(-1) * (atan($f / $p1) + atan($f / $p2))}]
    }
    return [list $frequencies $magnitudes $degrees]
}

test poles-1 {poles at 10 and 50 MHz come back, lower first} -body {
    model::two_poles {*}[low_pass 50e6 10e6]
} -match near -result {{10e6 0.2e6} {50e6 1e6}}

test poles-2 {a single pole never reaches -90 degrees and fails} -body {
    model::two_poles {*}[low_pass 10e6 1e15]
} -returnCodes error -match glob -result {*never reaches -90*}

test corner-1 {a pole at 1 MHz has its corner at 1 MHz} -body {
    lassign [low_pass 1e6 1e12] frequencies magnitudes
    model::corner $frequencies $magnitudes
} -match near -result {{1e6 2e4}}

test corner-3 {a flat response fails} -body {
    model::corner {1 2 3} {1 1 1}
} -returnCodes error -match glob -result {*never falls*}

proc phases {count from to shape} {
    set frequencies [decades $from $to $count]
    set degrees [lmap f $frequencies {apply [list f $shape] $f}]
    return [list $frequencies $degrees]
}

test phase-1 {a pole at 1 GHz comes back from its phase} -body {
    model::phase_corner {*}[phases 81 1e6 1e10 {expr {-180.0 / acos(-1) * atan($f / 1e9)}}]
} -match near -result {{1e9 1e7}}

test phase-2 {an inverting response with its pole at 800 MHz is read from 180 degrees} -body {
    model::phase_corner {*}[phases 81 1e6 1e10 {expr {180.0 - 180.0 / acos(-1) * atan($f / 8e8)}}]
} -match near -result {{8e8 8e6}}

test phase-3 {a high-pass at 9 MHz has its corner there} -body {
    model::phase_corner {*}[phases 101 1e4 1e9 {expr {180.0 / acos(-1) * atan(9e6 / $f)}}]
} -match near -result {{9e6 1e5}}

test phase-4 {a phase that never falls 45 degrees fails} -body {
    model::phase_corner {*}[phases 21 1e6 1e8 {expr {-180.0 / acos(-1) * atan($f / 1e9)}}]
} -returnCodes error -match glob -result {*never falls*}

test phase-5 {a phase that is no number fails} -body {
    model::phase_corner {1e6 1e7 1e8} {0 -10 x}
} -returnCodes error -match glob -result {*not a frequency and a number*}

proc ota_sweep {balance gm imax} {
    set differences {}
    set currents {}
    for {set i -30} {$i <= 40} {incr i} {
        set d [expr {$i * 0.01}]
        lappend differences $d
        lappend currents [expr {$imax * tanh($gm * ($d - $balance) / $imax)}]
    }
    return [list $differences $currents]
}

test ota-1 {balance, transconductance and saturated current come back} -body {
    model::ota {*}[ota_sweep 0.043 90e-6 5e-6]
} -match near -result {{0.043 0.001} {90e-6 10e-6} {5e-6 0.05e-6}}

test ota-2 {an ota whose current falls with the detector difference fails} -body {
    lassign [ota_sweep 0.043 90e-6 5e-6] differences currents
    set falling {}
    foreach current $currents {
        lappend falling [expr {-$current}]
    }
    model::ota $differences $falling
} -returnCodes error -match glob -result {*falls*}

test ota-3 {a current that never crosses zero fails} -body {
    model::ota {0 0.1 0.2 0.3 0.4} {1 2 3 4 5}
} -returnCodes error -match glob -result {*never crosses*}

# a 200 MHz tone held at each amplitude for a time, peak to peak as given, with an ota current
# that grows with the square of the level and is zero at balance
proc tones {amplitudes length balance {slope 1e-3}} {
    set times {}
    set values {}
    set amps {}
    set currents {}
    set step 0.05e-9
    set count [expr {int(round($length / $step))}]
    set t0 0.0
    foreach amp $amplitudes {
        for {set i 0} {$i < $count} {incr i} {
            set t [expr {$t0 + $i * $step}]
            lappend times $t
            lappend values [expr {$amp / 2.0 * sin(2.0 * acos(-1) * 200e6 * $t)}]
            lappend amps $amp
            lappend currents [expr {$slope * ($amp * $amp - $balance * $balance)}]
        }
        set t0 [expr {$t0 + $count * $step}]
    }
    return [list $times $values $amps $currents]
}

test tone-1 {each tone's level comes back peak to peak} -body {
    lassign [tones {0.02 0.045 0.1} 0.4e-6 0.0] times values amps
    lmap entry [model::tone_levels $times $values $amps 5e-9 0.3e-6] {lindex $entry 1}
} -match near -result {{0.02 2e-5} {0.045 4.5e-5} {0.1 1e-4}}

test tone-2 {a tone shorter than the window fails} -body {
    lassign [tones {0.02 0.045} 0.2e-6 0.0] times values amps
    model::tone_levels $times $values $amps 5e-9 0.3e-6
} -returnCodes error -match glob -result {*less than*}

test tone-3 {a run without a tone fails} -body {
    lassign [tones {0.0} 0.2e-6 0.0] times values amps
    model::tone_levels $times $values $amps 5e-9 0.1e-6
} -returnCodes error -match glob -result {*no tone*}

test tone-4 {a missing amplitude fails} -body {
    lassign [tones {0.02} 0.2e-6 0.0] times values amps
    model::tone_levels $times $values [lrange $amps 1 end] 5e-9 0.1e-6
} -returnCodes error -match glob -result {*equal lists*}

test balance-1 {the level at which the current crosses zero comes back} -body {
    model::balance_level {*}[tones {0.085 0.105 0.13} 0.15e-6 0.0977] 5e-9 0.1e-6
} -match near -result {{0.0977 2e-4}}

test balance-2 {a current that falls as the level rises fails} -body {
    model::balance_level {*}[tones {0.085 0.105 0.13} 0.15e-6 0.0977 -1e-3] 5e-9 0.1e-6
} -returnCodes error -match glob -result {*does not rise through zero*}

test balance-3 {a current that is no number fails} -body {
    lassign [tones {0.085 0.105 0.13} 0.15e-6 0.0977] times values amps currents
    model::balance_level $times $values $amps [lreplace $currents end end nan] 5e-9 0.1e-6
} -returnCodes error -match glob -result {*not a number*}

test balance-4 {too few currents fail} -body {
    lassign [tones {0.085 0.105 0.13} 0.15e-6 0.0977] times values amps currents
    model::balance_level $times $values $amps [lrange $currents 1 end] 5e-9 0.1e-6
} -returnCodes error -match glob -result {*as many currents*}

test balance-5 {a level table without its current column fails} -body {
    model::balance_table [file join [file dirname [info script]] cases model_level_no_current.dat] 5e-9 0.1e-6
} -returnCodes error -match glob -result {*no column current*}

test balance-6 {a level table with a garbled line fails} -body {
    model::balance_table [file join [file dirname [info script]] cases model_level_garbled.dat] 5e-9 0.1e-6
} -returnCodes error -match glob -result {*not a number*}

test worst-1 {the level furthest from the reference is picked, above or below it} -body {
    concat [model::worst_db {0.1 0.11 0.095} 0.1] [model::worst_db {0.095 0.1 0.11} 0.1] [model::worst_db {0.11 0.089} 0.1]
} -match near -result {{0.8279 1e-4} {1 0} {0.8279 1e-4} {2 0} {1.0122 1e-4} {1 0}}

test worst-2 {a level that is no positive number fails} -body {
    model::worst_db {0.1 nan} 0.1
} -returnCodes error -match glob -result {*not a positive number*}

test worst-3 {a reference of zero fails} -body {
    model::worst_db {0.1} 0
} -returnCodes error -match glob -result {*reference*}

test card-1 {the card names the model and each parameter} -body {
    model::card corner {kon1 14.9 fz1 4.6e8}
} -result {.model corner belvar_model kon1=14.9 fz1=4.6e+08}

cleanupTests
