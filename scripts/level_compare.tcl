# the whole circuit's level beside the level bench's, sample by sample, from the run folders of
# the same corners and samples: tclsh scripts/level_compare.tcl SYSTEM_RUN LEVEL_RUN
package require Tcl 8.6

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
    set lines [list "| Run | Detector code, whole circuit | Detector code, level bench | Level, whole circuit (mVpp) | Level, level bench (mVpp) | Difference (dB) |" \
        "|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row name code level block_code block_level
        lappend lines [format "| %s | %d | %d | %.2f | %.2f | %.3f |" [string map {_ " "} $name] \
            [expr {int($code)}] [expr {int($block_code)}] $level $block_level [expr {20.0 * log10($level / $block_level)}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh scripts/level_compare.tcl SYSTEM_RUN LEVEL_RUN"
        exit 2
    }
    if {[catch {puts [compare::table [compare::rows {*}$argv]]} message]} {
        puts stderr "level_compare: $message"
        exit 1
    }
}
