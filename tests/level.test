package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts level_compare.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# the level post script on a folder: its figures as a dict
proc level_figures {folder} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $root scripts level.tcl] 2>@1]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc write_search {folder code {log "Note: Starting source stepping\nNote: Source stepping completed"}} {
    set channel [open [file join $folder search.dat] w]
    puts $channel " a               search_code"
    puts $channel " 1.00000000e+00  $code"
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
}

# a 200 MHz tone at the given levels, 0.2 us each after 0.25 us at the first; the ota current is
# slope (pp^2 - balance^2), so the balance comes back exactly
proc write_level {folder levels balance slope} {
    set channel [open [file join $folder level.dat] w]
    puts $channel "time pins amp current"
    set step 0.2e-9
    set stops {}
    set stop 0.25e-6
    foreach level $levels {
        lappend stops $stop
        set stop [expr {$stop + 0.2e-6}]
    }
    set end [expr {$stop - 0.2e-6}]
    for {set i 0} {$i * $step <= $end + 1e-15} {incr i} {
        set t [expr {$i * $step}]
        set index 0
        while {$index < [llength $stops] - 1 && $t > [lindex $stops $index]} {
            incr index
        }
        set level [lindex $levels $index]
        set pins [expr {$level / 2.0 * sin(2 * acos(-1) * 200e6 * $t)}]
        set current [expr {$slope * ($level * $level - $balance * $balance)}]
        puts $channel [format "%.6e %.6e %g %.6e" $t $pins $level $current]
    }
    close $channel
}

test level-1 {three tone levels around a 96 mVpp balance give 96 mVpp} -setup {
    set folder [makeDirectory level1]
    write_search $folder 30
    write_level $folder {0.08 0.1 0.12} 0.096 1e-3
} -body {
    dict get [level_figures $folder] level_mvpp
} -match near -result {96.0 0.3}

test level-2 {the levels in falling order give the same balance} -setup {
    set folder [makeDirectory level2]
    write_search $folder 30
    write_level $folder {0.12 0.1 0.08} 0.096 1e-3
} -body {
    dict get [level_figures $folder] level_mvpp
} -match near -result {96.0 0.3}

test level-3 {the level is also given in dB against 100 mVpp} -setup {
    set folder [makeDirectory level3]
    write_search $folder 30
    write_level $folder {0.1 0.12 0.14} 0.125 1e-3
} -body {
    dict get [level_figures $folder] level_db
} -match near -result {1.938 0.03}

test level-4 {a search that ended on code 0 fails} -setup {
    set folder [makeDirectory level4]
    write_search $folder 0
    write_level $folder {0.08 0.1 0.12} 0.096 1e-3
} -body {
    level_figures $folder
} -returnCodes error -match glob -result {*ended at code 0*beyond the trim range*}

test level-5 {a search that ended on code 63 fails} -setup {
    set folder [makeDirectory level5]
    write_search $folder 63
    write_level $folder {0.08 0.1 0.12} 0.096 1e-3
} -body {
    level_figures $folder
} -returnCodes error -match glob -result {*ended at code 63*}

test level-6 {a balance above every tone level fails} -setup {
    set folder [makeDirectory level6]
    write_search $folder 30
    write_level $folder {0.08 0.1 0.12} 0.15 1e-3
} -body {
    level_figures $folder
} -returnCodes error -match glob -result {*does not cross zero*}

test level-7 {two tone levels fail} -setup {
    set folder [makeDirectory level7]
    write_search $folder 30
    write_level $folder {0.08 0.12} 0.096 1e-3
} -body {
    level_figures $folder
} -returnCodes error -match glob -result {*expected three tone levels, found 2*}

test level-8 {a missing waveform fails} -setup {
    set folder [makeDirectory level8]
    write_search $folder 30
} -body {
    level_figures $folder
} -returnCodes error -match glob -result {*cannot read*level.dat*}

test level-9 {a garbled search file fails} -setup {
    set folder [makeDirectory level9]
    set channel [open [file join $folder search.dat] w]
    puts $channel " a               search_code"
    puts $channel " 1.00000000e+00  3O"
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "Note: Starting source stepping"
    close $channel
    write_level $folder {0.08 0.1 0.12} 0.096 1e-3
} -body {
    level_figures $folder
} -returnCodes error -match glob -result {*'3O' is not a number*}

test zero-1 {a rising line crosses zero where expected} -body {
    measure::zero_crossing {1 2 3 4} {-3 -1 1 3}
} -match near -result {2.5 1e-12}

test zero-2 {a falling line crosses zero where expected} -body {
    measure::zero_crossing {1 2 3 4} {3 1 -1 -3}
} -match near -result {2.5 1e-12}

test zero-3 {the first crossing is taken} -body {
    measure::zero_crossing {0 1 2 3} {-1 1 -1 1}
} -match near -result {0.5 1e-12}

test zero-4 {no crossing fails} -body {
    measure::zero_crossing {1 2 3} {1 2 3}
} -returnCodes error -match glob -result {no zero crossing between 1 and 3}

test zero-5 {unequal lists fail} -body {
    measure::zero_crossing {1 2 3} {1 2}
} -returnCodes error -match glob -result {*two equal lists*}

test level-10 {an operating point reached by the transient fallback fails} -setup {
    set folder [makeDirectory level10]
    write_search $folder 30 "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"
    write_level $folder {0.08 0.1 0.12} 0.096 1e-3
} -body {
    level_figures $folder
} -returnCodes error -match glob -result {*fell back to a transient run ('Note: Transient op started' in run.log)*}

test level-11 {a missing run log fails} -setup {
    set folder [makeDirectory level11]
    write_search $folder 30
    file delete [file join $folder run.log]
    write_level $folder {0.08 0.1 0.12} 0.096 1e-3
} -body {
    level_figures $folder
} -returnCodes error -match glob -result {*cannot read*run.log*}

# run folders of both benches, one sample each
proc write_runs {folder system_code system_level block_code block_level} {
    foreach {bench code level} [list system $system_code $system_level level $block_code $block_level] {
        set run [file join $folder $bench spec $bench tt_sample_1]
        file mkdir $run
        set channel [open [file join $run run.log] w]
        puts $channel "det_code = $code"
        close $channel
        set channel [open [file join $run post.log] w]
        puts $channel "level_mvpp = $level"
        close $channel
    }
}

test compare-1 {a sample's two levels and codes come back side by side} -setup {
    set folder [makeDirectory compare1]
    write_runs $folder 30 101.0 31 99.0
} -body {
    compare::rows [file join $folder system] [file join $folder level]
} -result {{tt_sample_1 30 101.0 31 99.0}}

test compare-2 {the table lists a sample's two runs side by side, without a difference} -setup {
    set folder [makeDirectory compare2]
    write_runs $folder 30 125.89 31 100.0
} -body {
    lindex [split [compare::table [compare::rows [file join $folder system] [file join $folder level]]] \n] end
} -result {| tt sample 1 | 30 | 31 | 125.89 | 100.00 |}

test compare-6 {the summary gives each bench's nominal level and its samples' spread} -body {
    set rows {{tt 30 100.0 31 98.0} {tt_sample_1 0 90.0 0 110.0} {tt_sample_2 0 110.0 0 100.0}}
    lrange [split [compare::summary $rows] \n] 2 end
} -result {{| tt | whole circuit | 100.00 | 2 | 90.00 | 110.00 | 100.00 | 14.14 | -0.92 |} {| tt | level bench | 98.00 | 2 | 100.00 | 110.00 | 105.00 | 7.07 | +0.83 |}}

test compare-7 {a corner without its nominal run fails} -body {
    compare::summary {{tt_sample_1 0 90.0 0 110.0} {tt_sample_2 0 110.0 0 100.0}}
} -returnCodes error -result {no nominal run at tt}

test compare-8 {a corner with one sample fails} -body {
    compare::summary {{tt 30 100.0 31 98.0} {tt_sample_1 0 90.0 0 110.0}}
} -returnCodes error -result {1 samples, expected two or more}

test compare-3 {a sample that the level run lacks fails} -setup {
    set folder [makeDirectory compare3]
    write_runs $folder 30 101.0 31 99.0
    file rename [file join $folder level spec level tt_sample_1] [file join $folder level spec level tt_sample_2]
} -body {
    compare::rows [file join $folder system] [file join $folder level]
} -returnCodes error -match glob -result {the level run has no tt_sample_1}

test compare-4 {a garbled level fails} -setup {
    set folder [makeDirectory compare4]
    write_runs $folder 30 10l.0 31 99.0
} -body {
    compare::rows [file join $folder system] [file join $folder level]
} -returnCodes error -match glob -result {*'level_mvpp = 10l.0' is not a number}

test compare-5 {an empty system run fails} -setup {
    set folder [makeDirectory compare5]
    file mkdir [file join $folder system spec system]
} -body {
    compare::rows [file join $folder system] [file join $folder level]
} -returnCodes error -match glob -result {*holds no system runs}

cleanupTests
