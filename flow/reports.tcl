package require Tcl 8.6
package require json

namespace eval flowreport {}

proc flowreport::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a count from the route stage's metrics; the file holds a key once for each antenna check, and the last is the final one
proc flowreport::metric_count {metrics key path} {
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![regexp {^[0-9]+$} $value]} {
        error "$path: $key is '$value', not a count"
    }
    return $value
}

# detailed-routing drc violations plus nets that break the antenna rule after routing
proc flowreport::violations {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "$path is no metrics file: $metrics"
    }
    if {[catch {dict size $metrics}]} {
        error "$path holds no object of metrics"
    }
    set drc [metric_count $metrics detailedroute__route__drc_errors $path]
    set antenna [metric_count $metrics detailedroute__antenna__violating__nets $path]
    return [expr {$drc + $antenna}]
}

# setup (max) and hold (min) slack as report_worst_slack printed them, in ns: {setup hold}
proc flowreport::slacks {path} {
    set text [read_text $path]
    set result {}
    foreach side {max min} {
        set lines [regexp -all -inline -line "^worst slack $side .*$" $text]
        if {[llength $lines] != 1} {
            error "$path has [llength $lines] worst slack $side lines, expected 1"
        }
        set line [lindex $lines 0]
        if {![regexp {^worst slack \w+ (-?[0-9]+(\.[0-9]+)?)$} [string trimright $line] -> value]} {
            error "$path: cannot read '$line'"
        }
        lappend result $value
    }
    return $result
}

# the lower of the setup and hold slack
proc flowreport::worst_slack {path} {
    return [tcl::mathfunc::min {*}[slacks $path]]
}
