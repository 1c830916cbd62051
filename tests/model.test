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

# a gain law written out from known parameters
proc law {k xa xb v0 vs alpha} {
    set vctls {}
    set dbs {}
    for {set i 0} {$i <= 30} {incr i} {
        set v [expr {$i * 0.02}]
        lappend vctls $v
        lappend dbs [model::stage_gain $v $k $xa $xb $v0 $vs $alpha]
    }
    return [list $vctls $dbs]
}

test law-1 {a stage at x = 0.28 and k = 14.9 gains 10.3 dB} -body {
    model::stage_gain -1.0 14.9 0.0 0.28 0.3 0.04 1.0
} -match near -result {{10.26 0.01}}

test law-2 {the law's centre, width and power come back from its gains} -body {
    lassign [law 14.9 0.002 0.28 0.32 0.05 1.6] vctls dbs
    lrange [model::fit_stage_law $vctls $dbs 14.9 -25.0] 2 4
} -match near -result {{0.32 0.002} {0.05 0.001} {1.6 0.05}}

test law-3 {a floor of x, as the trim dac's current gives stage 1, comes back} -body {
    lassign [law 14.9 0.08 0.2 0.3 0.04 1.0] vctls dbs
    lindex [model::fit_stage_law $vctls $dbs 14.9 -25.0] 0
} -match near -result {{0.08 0.002}}

test law-4 {a gain above k fails} -body {
    lassign [law 14.9 0.002 0.28 0.32 0.05 1.6] vctls dbs
    model::fit_stage_law $vctls $dbs 2.0 -25.0
} -returnCodes error -match glob -result {*above its limit*}

test law-5 {a gain that is no number fails} -body {
    model::fit_stage_law {0 0.1 0.2 0.3 0.4 0.5} {10 9 nan 5 3 1} 14.9 -25.0
} -returnCodes error -match glob -result {*not a number*}

test law-6 {too few points above the floor fail} -body {
    lassign [law 14.9 0.0 0.28 0.0 0.02 1.0] vctls dbs
    model::fit_stage_law $vctls $dbs 14.9 -25.0
} -returnCodes error -match glob -result {*six or more points*}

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

test corner-2 {a high-pass at 5 MHz has its corner there} -body {
    set frequencies [decades 1e4 1e9 101]
    set magnitudes {}
    foreach f $frequencies {
        lappend magnitudes [expr {($f / 5e6) / sqrt(1 + ($f / 5e6) ** 2)}]
    }
    model::highpass_corner $frequencies $magnitudes
} -match near -result {{5e6 1e5}}

test corner-3 {a flat response fails} -body {
    model::corner {1 2 3} {1 1 1}
} -returnCodes error -match glob -result {*never falls*}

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

test card-1 {the card names the model and each parameter} -body {
    model::card corner {k1 14.9 fz1 4.6e8}
} -result {.model corner belvar_model k1=14.9 fz1=4.6e+08}

cleanupTests
