package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts measure.tcl]
set cases [file join [file dirname [info script]] cases]

proc sine {amplitude frequency step count} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$amplitude * sin(2 * acos(-1) * $frequency * $t)}]
    }
    return [list $times $values]
}


customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

test read-table-1 {a table reads back by column name} -setup {
    set path [makeFile "time vout\n0 1.5\n1e-9 -2.5\n" table.dat]
} -body {
    set table [measure::read_table $path]
    list [measure::column $table time] [measure::column $table vout]
} -result {{0 1e-9} {1.5 -2.5}}

test read-table-2 {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {cannot read *}

test read-table-3 {a field that is no number fails} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*'abc' is not a number}

test read-table-4 {a short row fails} -body {
    measure::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*has 2 fields, expected 3}

test read-table-5 {a header alone fails} -body {
    measure::read_table [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*has no data}

test read-table-6 {an absent column fails} -body {
    measure::column [dict create time {0 1}] vout
} -returnCodes error -result {no column vout}

test envelope-1 {the envelope of a 100 mVpp tone is 100 mVpp} -body {
    lassign [sine 0.05 200e6 50e-12 4000] times values
    measure::level [measure::envelope $times $values 5e-9] 20e-9 190e-9
} -match near -result {0.1 0.0005}

test envelope-2 {a 20 mVpp tone is not read as 40 or 10} -body {
    lassign [sine 0.01 200e6 50e-12 4000] times values
    measure::level [measure::envelope $times $values 5e-9] 20e-9 190e-9
} -match near -result {0.02 0.0002}

test envelope-3 {unequal lists fail} -body {
    measure::envelope {0 1 2} {0 1} 1
} -returnCodes error -match glob -result {envelope needs *}

test level-1 {a window with no envelope fails} -body {
    measure::level {{1e-9 0.1} {2e-9 0.1}} 5e-9 6e-9
} -returnCodes error -match glob -result {no envelope points *}

test spread-1 {levels 1 and 2 apart by a factor of 2 give 6.02 dB} -body {
    measure::spread_db {0.1 0.2}
} -match near -result {6.0206 0.001}

test spread-2 {the order of the levels does not matter} -body {
    list [format %.4f [measure::spread_db {0.2 0.1 0.15}]] [format %.4f [measure::spread_db {0.15 0.1 0.2}]]
} -result {6.0206 6.0206}

test spread-3 {a zero level fails} -body {
    measure::spread_db {0.1 0}
} -returnCodes error -match glob -result {level '0' *}

test spread-4 {one level alone fails} -body {
    measure::spread_db {0.1}
} -returnCodes error -result {spread needs two levels or more}

proc decaying {final start ratio tau} {
    set envelope {}
    for {set i 0} {$i < 400} {incr i} {
        set t [expr {$i * 5e-9}]
        if {$t < $start} {
            lappend envelope [list $t 0.02]
        } else {
            lappend envelope [list $t [expr {$final * (1 + $ratio * exp(-($t - $start) / $tau))}]]
        }
    }
    return $envelope
}

test settle-1 {an overshoot decaying with 100 ns leaves the 1 dB band after 1.41 tau} -body {
    measure::settle_time [decaying 0.1 0.5e-6 0.5 100e-9] 0.5e-6 0.1 1.0
} -match near -result {141e-9 5e-9}

test settle-2 {an undershoot from below is judged by the lower edge of the band} -body {
    measure::settle_time [decaying 0.1 0.5e-6 -0.5 100e-9] 0.5e-6 0.1 1.0
} -match near -result {153e-9 5e-9}

test settle-3 {points before the step are not counted} -body {
    measure::settle_time [decaying 0.1 0.5e-6 0.0 100e-9] 0.5e-6 0.1 1.0
} -result 0.0

test settle-4 {no envelope after the step fails} -body {
    measure::settle_time [decaying 0.1 0.5e-6 0.5 100e-9] 5e-6 0.1 1.0
} -returnCodes error -match glob -result {no envelope after *}

test offset-1 {gain 10 and 0.5 mV offset come back from the two steps} -body {
    lassign [measure::offset_from_steps [expr {10 * 1.5e-3}] [expr {10 * -0.5e-3}] 1e-3] offset gain
    list [format %.5f $offset] [format %.3f $gain]
} -result {0.00050 10.000}

test offset-2 {a negative offset keeps its sign} -body {
    lassign [measure::offset_from_steps [expr {10 * 0.2e-3}] [expr {10 * -1.8e-3}] 1e-3] offset gain
    format %.5f $offset
} -result {-0.00080}

test offset-3 {swapped steps give a negative gain and fail} -body {
    measure::offset_from_steps [expr {10 * -0.5e-3}] [expr {10 * 1.5e-3}] 1e-3
} -returnCodes error -match glob -result {gain from the steps is *}

proc one_pole_loop {unity pole} {
    set frequencies {}
    set magnitudes {}
    set phases {}
    for {set i 0} {$i <= 120} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 20.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {$unity / $f / sqrt(1 + pow($f / $pole, 2))}]
        lappend phases [expr {-90.0 - 180.0 / acos(-1) * atan($f / $pole)}]
    }
    return [list $frequencies $magnitudes $phases]
}

test margin-1 {an integrator with a pole at the crossover has 45 degrees} -body {
    set unity [expr {1e6 * sqrt(2)}]
    lassign [measure::phase_margin {*}[one_pole_loop $unity 1e6]] margin crossover
    list [format %.0f $margin] [format %.2f [expr {$crossover / 1e6}]]
} -result {45 1.00}

test margin-2 {a pole ten times above a 1 MHz crossover leaves 84.3 degrees} -body {
    lassign [measure::phase_margin {*}[one_pole_loop [expr {1e6 * sqrt(1.01)}] 10e6]] margin crossover
    format %.1f $margin
} -match near -result {84.3 0.3}

test margin-3 {a loop below unity everywhere fails} -body {
    measure::phase_margin {1 10} {0.5 0.1} {-90 -90}
} -returnCodes error -result {loop gain never crosses unity}

test worst-1 {the smaller margin is picked whichever comes first} -body {
    list [measure::worst_min {a 70 b 55}] [measure::worst_min {b 55 a 70}]
} -result {{b 55} {b 55}}

test worst-2 {a value that is no number fails} -body {
    measure::worst_min {a 70 b none}
} -returnCodes error -match glob -result {value 'none' *}

test worst-3 {an odd list fails} -body {
    measure::worst_min {a 70 b}
} -returnCodes error -result {worst_min needs label value pairs}

test interpolate-1 {a point between two samples lies on their line} -body {
    measure::interpolate {0 1 2} {10 20 40} 1.5
} -result 30.0

test interpolate-2 {a point outside the samples fails} -body {
    measure::interpolate {0 1 2} {10 20 40} 2.5
} -returnCodes error -result {2.5 lies outside 0 to 2}

test tagged-1 {tagged lines come back as numbers, other lines are skipped} -setup {
    set folder [makeDirectory decks]
    makeFile "law 0.1 20.5\nnoise on this line\nlaw 0.2 18.0\n" law.log $folder
} -body {
    measure::tagged $folder law law
} -cleanup {
    removeDirectory decks
} -result {{0.1 20.5} {0.2 18.0}}

test tagged-2 {a tagged line with no number fails} -setup {
    set folder [makeDirectory decks]
    makeFile "law 0.1 nan-ish\n" law.log $folder
} -body {
    measure::tagged $folder law law
} -cleanup {
    removeDirectory decks
} -returnCodes error -match glob -result {*not a number}

test tagged-3 {a log without the tag fails} -setup {
    set folder [makeDirectory decks]
    makeFile "nothing here\n" law.log $folder
} -body {
    measure::tagged $folder law law
} -cleanup {
    removeDirectory decks
} -returnCodes error -result {law printed no 'law' lines}

test tagged-4 {a missing log fails} -body {
    measure::tagged [file join $cases nowhere] law law
} -returnCodes error -match glob -result {cannot read *}

proc step_response {tau ripple} {
    set times {}
    set values {}
    for {set i 0} {$i < 4000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        set base [expr {$t < 100e-9 ? 0.030 : 0.030 + 0.014 * (1 - exp(-($t - 100e-9) / $tau))}]
        lappend values [expr {$base + $ripple * sin(2 * acos(-1) * 400e6 * $t)}]
    }
    return [list $times $values]
}

test tau-1 {a 10 ns step response gives 10 ns} -body {
    lassign [step_response 10e-9 0] times values
    measure::time_constant $times $values 100e-9 400e-9
} -match near -result {10e-9 0.2e-9}

test tau-2 {a 400 MHz ripple of a tenth of the step is averaged out} -body {
    lassign [step_response 10e-9 0.0014] times values
    measure::time_constant $times $values 100e-9 400e-9
} -match near -result {10e-9 0.5e-9}

test tau-3 {a falling step gives the same time constant} -body {
    lassign [step_response 25e-9 0] times values
    set falling {}
    foreach v $values {
        lappend falling [expr {-$v}]
    }
    measure::time_constant $times $falling 100e-9 400e-9
} -match near -result {25e-9 0.5e-9}

test tau-4 {no step fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i < 1000} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values 0.03
    }
    measure::time_constant $times $values 300e-9 600e-9
} -returnCodes error -match glob -result {no step at *}

cleanupTests
