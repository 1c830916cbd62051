package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# run a post script on a folder and return its figures as a dict
proc figures {script folder} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $root scripts $script] 2>@1]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# a 200 MHz tone whose envelope steps through the three levels; after the step to the
# 100 mVpp input it overshoots by ratio and decays with tau
proc write_system {path levels ratio tau {modes {0.33 0.33 0.33}}} {
    set channel [open $path w]
    puts $channel "time vout vcmo amp vctl"
    set segments [list {0 2e-6 0 0 0.33} [list 2e-6 3.5e-6 0.02 [lindex $levels 0] [lindex $modes 0]] \
        [list 3.5e-6 5e-6 0.1 [lindex $levels 1] [lindex $modes 1]] \
        [list 5e-6 6.2e-6 0.045 [lindex $levels 2] [lindex $modes 2]]]
    set step 0.25e-9
    for {set i 0} {$i * $step <= 6.2e-6} {incr i} {
        set t [expr {$i * $step}]
        foreach segment $segments {
            lassign $segment from to amp level mode
            if {$t >= $from && $t < $to} {
                break
            }
        }
        if {$amp == 0} {
            set envelope 0.0
        } else {
            set envelope $level
            if {$from == 3.5e-6} {
                set envelope [expr {$level * (1 + $ratio * exp(-($t - $from) / $tau))}]
            }
        }
        set vout [expr {$envelope / 2 * sin(2 * acos(-1) * 200e6 * $t)}]
        puts $channel [format "%.6e %.6e %g %g 0.3" $t $vout $mode $amp]
    }
    close $channel
}

test system-cm {the output common mode is read over each level's last 0.3 us} -setup {
    set folder [makeDirectory system_cm]
    write_system [file join $folder system.dat] {0.1 0.1 0.1} 0.0 100e-9 {0.32 0.40 0.345}
} -body {
    set figures [figures system.tcl $folder]
    list [dict get $figures vcmo_min_v] [dict get $figures vcmo_max_v]
} -cleanup {
    removeDirectory system_cm
} -result {0.3200 0.4000}

test system-1 {levels 98, 100 and 102 mVpp give a spread of 0.35 dB} -setup {
    set folder [makeDirectory system1]
    write_system [file join $folder system.dat] {0.098 0.1 0.102} 0.0 100e-9
} -body {
    dict get [figures system.tcl $folder] spread_db
} -cleanup {
    removeDirectory system1
} -match near -result {0.3475 0.01}

test system-2 {the spread does not depend on which level is highest} -setup {
    set folder [makeDirectory system2]
    write_system [file join $folder system.dat] {0.102 0.1 0.098} 0.0 100e-9
} -body {
    dict get [figures system.tcl $folder] spread_db
} -cleanup {
    removeDirectory system2
} -match near -result {0.3475 0.01}

test system-3 {an overshoot of half decaying with 200 ns settles in 1.41 tau} -setup {
    set folder [makeDirectory system3]
    write_system [file join $folder system.dat] {0.1 0.1 0.1} 0.5 200e-9
} -body {
    dict get [figures system.tcl $folder] settle_us
} -cleanup {
    removeDirectory system3
} -match near -result {0.283 0.006}

test system-3b {the overshoot is read in percent} -setup {
    set folder [makeDirectory system3b]
    write_system [file join $folder system.dat] {0.1 0.1 0.1} 0.5 200e-9
} -body {
    dict get [figures system.tcl $folder] overshoot_pct
} -cleanup {
    removeDirectory system3b
} -match near -result {49.4 0.5}

test system-3c {the level after the settling window does not count as settling} -setup {
    set folder [makeDirectory system3c]
    write_system [file join $folder system.dat] {0.1 0.1 0.08} 0.5 200e-9
} -body {
    dict get [figures system.tcl $folder] settle_us
} -cleanup {
    removeDirectory system3c
} -match near -result {0.283 0.006}

test system-4 {the regulated level is reported in mVpp} -setup {
    set folder [makeDirectory system4]
    write_system [file join $folder system.dat] {0.09 0.09 0.09} 0.0 100e-9
} -body {
    dict get [figures system.tcl $folder] level_mvpp
} -cleanup {
    removeDirectory system4
} -match near -result {90.0 0.5}

test system-5 {a missing waveform fails} -setup {
    set folder [makeDirectory system5]
} -body {
    figures system.tcl $folder
} -cleanup {
    removeDirectory system5
} -returnCodes error -match glob -result {*cannot read*}

test system-6 {a garbled waveform fails} -setup {
    set folder [makeDirectory system6]
    file copy [file join $cases garbled.dat] [file join $folder system.dat]
} -body {
    figures system.tcl $folder
} -cleanup {
    removeDirectory system6
} -returnCodes error -match glob -result {*not a number*}

test system-7 {a run with two tone levels fails} -setup {
    set folder [makeDirectory system7]
    set channel [open [file join $folder system.dat] w]
    puts $channel "time vout vcmo amp vctl"
    for {set i 0} {$i < 4000} {incr i} {
        set t [expr {$i * 0.25e-9}]
        set amp [expr {$t < 0.5e-6 ? 0.02 : 0.1}]
        puts $channel [format "%.6e %.6e 0.33 %g 0.3" $t [expr {0.05 * sin(2 * acos(-1) * 200e6 * $t)}] $amp]
    }
    close $channel
} -body {
    figures system.tcl $folder
} -cleanup {
    removeDirectory system7
} -returnCodes error -match glob -result {*expected three tone levels, found 2*}

# windows 1 to 3 of the trim bench, holding gain times the input-referred value
proc write_trim {path gain before offset} {
    set channel [open $path w]
    puts $channel "time vout mark"
    set windows [list [list 0 1.2e-6 0 0] [list 1.2e-6 1.42e-6 1 $before] [list 1.42e-6 1.9e-6 0 0] \
        [list 1.9e-6 2.2e-6 2 [expr {$offset + 1e-3}]] [list 2.2e-6 2.5e-6 3 [expr {$offset - 1e-3}]]]
    for {set i 0} {$i <= 2500} {incr i} {
        set t [expr {$i * 1e-9}]
        foreach window $windows {
            lassign $window from to mark input
            if {$t >= $from && $t < $to} {
                break
            }
        }
        puts $channel [format "%.6e %.6e %d" $t [expr {$gain * $input}] $mark]
    }
    close $channel
}

test trim-1 {gain 10, 4 mV before and 0.6 mV after trim come back} -setup {
    set folder [makeDirectory trim1]
    write_trim [file join $folder trim.dat] 10.0 4e-3 0.6e-3
} -body {
    set result [figures trim.tcl $folder]
    list [dict get $result gain_db] [dict get $result pretrim_mv] [dict get $result offset_mv]
} -cleanup {
    removeDirectory trim1
} -result {20.000 4.0000 0.6000}

test trim-2 {a negative offset is reported by its magnitude} -setup {
    set folder [makeDirectory trim2]
    write_trim [file join $folder trim.dat] 10.0 -2e-3 -1.3e-3
} -body {
    set result [figures trim.tcl $folder]
    list [dict get $result pretrim_mv] [dict get $result offset_mv]
} -cleanup {
    removeDirectory trim2
} -result {2.0000 1.3000}

test trim-3 {an inverted output fails} -setup {
    set folder [makeDirectory trim3]
    write_trim [file join $folder trim.dat] -10.0 4e-3 0.6e-3
} -body {
    figures trim.tcl $folder
} -cleanup {
    removeDirectory trim3
} -returnCodes error -match glob -result {*gain from the steps is*}

test trim-4 {a waveform without the minus window fails} -setup {
    set folder [makeDirectory trim4]
    set channel [open [file join $folder trim.dat] w]
    puts $channel "time vout mark"
    for {set i 0} {$i < 100} {incr i} {
        puts $channel "[expr {$i * 1e-9}] 0.01 [expr {$i < 50 ? 1 : 2}]"
    }
    close $channel
} -body {
    figures trim.tcl $folder
} -cleanup {
    removeDirectory trim4
} -returnCodes error -match glob -result {*window 3 has too few points*}

test trim-5 {a missing waveform fails} -setup {
    set folder [makeDirectory trim5]
} -body {
    figures trim.tcl $folder
} -cleanup {
    removeDirectory trim5
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
