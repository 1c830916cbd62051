package require Tcl 8.6

namespace eval logic {}

# runs a tool with its output in log; a missing tool or a non-zero exit is an error
proc logic::run {log args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} {
        error "$tool is not installed"
    }
    if {[catch {exec {*}$args >& $log} message options]} {
        set lines {}
        if {[file readable $log]} {
            set channel [open $log r]
            set lines [lrange [split [string trim [read $channel]] \n] 0 9]
            close $channel
        }
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set how "exit status [lindex $code 2]"}
            CHILDKILLED {set how "killed by [lindex $code 2]"}
            default {set how $message}
        }
        error "$tool failed with $how, log $log:\n[join $lines \n]"
    }
}

# the count that a bench log gives on its one line "NAME = N"
proc logic::figure {path name} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=(.*)$} $line -> key value] && $key eq $name} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "$path has no line '$name = N'"
    }
    if {[llength $values] > 1} {
        error "$path has [llength $values] lines '$name = N'"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "$path: '$name = $value' is not a count"
    }
    return [scan $value %d]
}
