package require Tcl 8.6

namespace eval measure {}

# columns of a table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "$path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

# peak-to-peak in consecutive windows: a list of {centre pp}
proc measure::envelope {times values window} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "envelope needs two equal lists of at least two points"
    }
    if {$window <= 0} {
        error "envelope window must be positive"
    }
    set result {}
    set start [lindex $times 0]
    set high -Inf
    set low Inf
    set count 0
    foreach t $times v $values {
        if {$t >= $start + $window} {
            if {$count >= 4} {
                lappend result [list [expr {$start + $window / 2.0}] [expr {$high - $low}]]
            }
            set start [expr {$start + $window * floor(($t - $start) / $window)}]
            set high -Inf
            set low Inf
            set count 0
        }
        set high [expr {max($high, $v)}]
        set low [expr {min($low, $v)}]
        incr count
    }
    return $result
}

# mean envelope between two times
proc measure::level {envelope from to} {
    set sum 0.0
    set count 0
    foreach point $envelope {
        lassign $point t pp
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $pp}]
            incr count
        }
    }
    if {$count == 0} {
        error "no envelope points between $from and $to"
    }
    return [expr {$sum / $count}]
}

proc measure::spread_db {levels} {
    if {[llength $levels] < 2} {
        error "spread needs two levels or more"
    }
    foreach value $levels {
        if {![string is double -strict $value] || $value <= 0} {
            error "level '$value' is not a positive number"
        }
    }
    set high [tcl::mathfunc::max {*}$levels]
    set low [tcl::mathfunc::min {*}$levels]
    return [expr {20.0 * log10($high / $low)}]
}

# time from the step until the envelope last leaves the band around final
proc measure::settle_time {envelope step final tolerance_db} {
    if {$final <= 0} {
        error "final level must be positive"
    }
    set upper [expr {$final * pow(10.0, $tolerance_db / 20.0)}]
    set lower [expr {$final / pow(10.0, $tolerance_db / 20.0)}]
    set last_out ""
    set seen 0
    foreach point $envelope {
        lassign $point t pp
        if {$t < $step} {
            continue
        }
        incr seen
        if {$pp > $upper || $pp < $lower} {
            set last_out $t
        }
    }
    if {$seen == 0} {
        error "no envelope after the step at $step"
    }
    if {$last_out eq ""} {
        return 0.0
    }
    return [expr {$last_out - $step}]
}

# input-referred offset and gain from the outputs at +step and -step
proc measure::offset_from_steps {plus minus step} {
    if {$step <= 0} {
        error "step must be positive"
    }
    set gain [expr {($plus - $minus) / (2.0 * $step)}]
    if {$gain <= 0} {
        error "gain from the steps is $gain, not positive"
    }
    return [list [expr {($plus + $minus) / (2.0 * $gain)}] $gain]
}

# crossover and phase margin of a loop gain given as magnitude (linear) and phase (degrees)
proc measure::phase_margin {frequencies magnitudes phases} {
    set n [llength $frequencies]
    if {$n < 2 || [llength $magnitudes] != $n || [llength $phases] != $n} {
        error "phase margin needs three equal lists of at least two points"
    }
    for {set i 1} {$i < $n} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set f1 [lindex $frequencies $i]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set crossover [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [list [expr {180.0 + $phase}] $crossover]
        }
    }
    error "loop gain never crosses unity"
}

# the smallest value and its label from a list of label value pairs
proc measure::worst_min {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst_min needs label value pairs"
    }
    set worst ""
    foreach {label value} $pairs {
        if {![string is double -strict $value]} {
            error "value '$value' of $label is not a number"
        }
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $label $value]
        }
    }
    return $worst
}

# tagged lines that a deck echoed: a list of field lists after the tag
proc measure::tagged {folder name tag} {
    set path [file join $folder $name.log]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set result {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $tag} {
            set values [lrange $fields 1 end]
            foreach value $values {
                if {![string is double -strict $value]} {
                    close $channel
                    error "$name: '$line' holds a value that is not a number"
                }
            }
            lappend result $values
        }
    }
    close $channel
    if {[llength $result] == 0} {
        error "$name printed no '$tag' lines"
    }
    return $result
}

# y at x by linear interpolation, xs ascending
proc measure::interpolate {xs ys x} {
    set n [llength $xs]
    for {set i 1} {$i < $n} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {$x >= $x0 && $x <= $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
}

# time constant of a step response by its area: the sum of the time constants of its poles,
# which also averages out a carrier ripple; the last fifth of the window gives the final value
proc measure::time_constant {times values from to} {
    set before {}
    set after {}
    set final_from [expr {$to - ($to - $from) / 5.0}]
    set initial_from [expr {$from - ($to - $from) / 5.0}]
    foreach t $times v $values {
        if {$t >= $initial_from && $t < $from} {
            lappend before $t $v
        } elseif {$t >= $final_from && $t <= $to} {
            lappend after $t $v
        }
    }
    if {[llength $before] < 8 || [llength $after] < 8} {
        error "too few points around the step at $from"
    }
    set initial [measure::time_mean $before]
    set final [measure::time_mean $after]
    if {abs($final - $initial) < 1e-12} {
        error "no step at $from"
    }
    set area 0.0
    set previous ""
    foreach t $times v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            set area [expr {$area + ($t - $t0) * (($final - $v0) + ($final - $v)) / 2.0}]
        }
        set previous [list $t $v]
    }
    return [expr {$area / ($final - $initial)}]
}

# time-weighted mean of a list of time value pairs
proc measure::time_mean {pairs} {
    set sum 0.0
    set span 0.0
    set previous ""
    foreach {t v} $pairs {
        if {$previous ne ""} {
            lassign $previous t0 v0
            set sum [expr {$sum + ($t - $t0) * ($v + $v0) / 2.0}]
            set span [expr {$span + $t - $t0}]
        }
        set previous [list $t $v]
    }
    if {$span <= 0} {
        error "time_mean needs increasing times"
    }
    return [expr {$sum / $span}]
}

# runs of one tone amplitude as {amp from to}; quiet runs and the short ramps between levels are dropped
proc measure::segments {times amps} {
    set runs {}
    set start [lindex $times 0]
    set previous [lindex $amps 0]
    foreach t $times a $amps {
        if {abs($a - $previous) > 1e-6} {
            lappend runs [list $previous $start $t]
            set start $t
            set previous $a
        }
    }
    lappend runs [list $previous $start [lindex $times end]]

    set result {}
    foreach run $runs {
        lassign $run amp from to
        if {$amp > 0 && $to - $from > 50e-9} {
            lappend result $run
        }
    }
    return $result
}

# x at which y crosses zero, by linear interpolation between the two points around the first crossing
proc measure::zero_crossing {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "zero_crossing needs two equal lists of at least two points"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        if {$y0 == 0} {
            return [lindex $xs [expr {$i - 1}]]
        }
        if {($y0 < 0) != ($y1 < 0) || $y1 == 0} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set x1 [lindex $xs $i]
            return [expr {$x0 + ($x1 - $x0) * double($y0) / ($y0 - $y1)}]
        }
    }
    error "no zero crossing between [lindex $xs 0] and [lindex $xs end]"
}
