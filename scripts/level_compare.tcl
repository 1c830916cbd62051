# the whole circuit's level beside the level bench's, from the run folders of the same corners and
# seeds: tclsh scripts/level_compare.tcl SYSTEM_RUN LEVEL_RUN. The kit draws each device's mismatch
# in the order of the netlist, so one seed is a different part in each bench: the two are compared
# as distributions at each corner, and the sample rows are listed side by side, not differenced
package require Tcl 8.6
package require math::statistics

namespace eval compare {}

# the value of the one line "name = value" in a log
proc compare::figure {path name} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "$path has [llength $values] lines '$name = ...', expected 1"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "$path: '$name = $value' is not a number"
    }
    return $value
}

# one row a sample folder of the system run: {folder code level block_code block_level}
proc compare::rows {system_run level_run} {
    set rows {}
    set folders [lsort -dictionary [glob -nocomplain -directory [file join $system_run spec system] -type d *]]
    if {[llength $folders] == 0} {
        error "$system_run holds no system runs"
    }
    foreach folder $folders {
        set name [file tail $folder]
        set block [file join $level_run spec level $name]
        if {![file isdirectory $block]} {
            error "the level run has no $name"
        }
        lappend rows [list $name \
            [figure [file join $folder run.log] det_code] [figure [file join $folder post.log] level_mvpp] \
            [figure [file join $block run.log] det_code] [figure [file join $block post.log] level_mvpp]]
    }
    return $rows
}

proc compare::table {rows} {
    set lines [list "| Run | Detector code, whole circuit | Detector code, level bench | Level, whole circuit (mVpp) | Level, level bench (mVpp) |" \
        "|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row name code level block_code block_level
        lappend lines [format "| %s | %d | %d | %.2f | %.2f |" [string map {_ " "} $name] \
            [expr {int($code)}] [expr {int($block_code)}] $level $block_level]
    }
    return [join $lines \n]
}

# the corner of a run folder's name: tt, or ss_cold for ss_cold_sample_3
proc compare::corner {name} {
    if {[regexp {^(.*)_sample_\d+$} $name -> corner]} {
        return $corner
    }
    return $name
}

# least, greatest, mean and sigma (n - 1) of a list of two or more values
proc compare::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count samples, expected two or more"
    }
    lassign [math::statistics::basic-stats $values] mean least greatest number sigma
    return [list $least $greatest $mean $sigma]
}

# each corner's level in each bench: the nominal run, then its samples as a distribution, and the
# level furthest from 100 mVpp in dB
proc compare::summary {rows} {
    set corners {}
    foreach row $rows {
        lassign $row name code level block_code block_level
        set corner [corner $name]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {$corner eq $name} {
            set nominal($corner) [list $level $block_level]
        } else {
            lappend samples($corner,0) $level
            lappend samples($corner,1) $block_level
        }
    }
    set lines [list "| Corner | Bench | Nominal (mVpp) | Samples | Least (mVpp) | Greatest (mVpp) | Mean (mVpp) | Sigma (mVpp) | Furthest from 100 mVpp (dB) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        if {![info exists nominal($corner)]} {
            error "no nominal run at $corner"
        }
        if {![info exists samples($corner,0)]} {
            error "no samples at $corner"
        }
        foreach index {0 1} bench {"whole circuit" "level bench"} {
            lassign [statistics $samples($corner,$index)] least greatest mean sigma
            set furthest 0.0
            foreach value [list $least $greatest] {
                set db [expr {20.0 * log10($value / 100.0)}]
                if {abs($db) > abs($furthest)} {
                    set furthest $db
                }
            }
            lappend lines [format "| %s | %s | %.2f | %d | %.2f | %.2f | %.2f | %.2f | %+.2f |" \
                $corner $bench [lindex $nominal($corner) $index] [llength $samples($corner,$index)] \
                $least $greatest $mean $sigma $furthest]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh scripts/level_compare.tcl SYSTEM_RUN LEVEL_RUN"
        exit 2
    }
    if {[catch {
        set rows [compare::rows {*}$argv]
        puts [compare::summary $rows]
        puts ""
        puts "Each run, the nominal one and one per seed; a seed is a different part in each bench."
        puts ""
        puts [compare::table $rows]
    } message]} {
        puts stderr "level_compare: $message"
        exit 1
    }
}
