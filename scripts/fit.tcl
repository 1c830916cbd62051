package require Tcl 8.6

namespace eval fit {}

# Nelder-Mead minimum of a cost command over a parameter list; it restarts once from its
# result, since a collapsed simplex can stop short of the minimum
proc fit::minimum {cost start steps {tolerance 1e-10} {limit 4000}} {
    if {[llength $start] != [llength $steps] || [llength $start] == 0} {
        error "fit needs as many steps as parameters"
    }
    set point $start
    foreach pass {1 2} {
        set point [fit::simplex $cost $point $steps $tolerance $limit]
    }
    return $point
}

proc fit::simplex {cost start steps tolerance limit} {
    set n [llength $start]
    set vertices [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend vertices $vertex
    }
    set values {}
    foreach vertex $vertices {
        lappend values [fit::evaluate $cost $vertex]
    }

    for {set iteration 0} {$iteration < $limit} {incr iteration} {
        # order best first
        set order [lsort -real -indices $values]
        set sorted_vertices {}
        set sorted_values {}
        foreach i $order {
            lappend sorted_vertices [lindex $vertices $i]
            lappend sorted_values [lindex $values $i]
        }
        set vertices $sorted_vertices
        set values $sorted_values

        set best [lindex $values 0]
        set worst [lindex $values end]
        if {abs($worst - $best) <= $tolerance * (abs($best) + $tolerance)} {
            return [lindex $vertices 0]
        }

        # centroid of all but the worst
        set centroid [lrepeat $n 0.0]
        foreach vertex [lrange $vertices 0 end-1] {
            for {set i 0} {$i < $n} {incr i} {
                lset centroid $i [expr {[lindex $centroid $i] + [lindex $vertex $i] / double($n)}]
            }
        }
        set far [lindex $vertices end]
        set reflected [fit::towards $centroid $far -1.0]
        set reflected_value [fit::evaluate $cost $reflected]

        if {$reflected_value < $best} {
            set expanded [fit::towards $centroid $far -2.0]
            set expanded_value [fit::evaluate $cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset vertices end $expanded
                lset values end $expanded_value
            } else {
                lset vertices end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset vertices end $reflected
            lset values end $reflected_value
        } else {
            set contracted [fit::towards $centroid $far 0.5]
            set contracted_value [fit::evaluate $cost $contracted]
            if {$contracted_value < $worst} {
                lset vertices end $contracted
                lset values end $contracted_value
            } else {
                # shrink towards the best vertex
                set first [lindex $vertices 0]
                for {set j 1} {$j <= $n} {incr j} {
                    set vertex [fit::towards $first [lindex $vertices $j] 0.5]
                    lset vertices $j $vertex
                    lset values $j [fit::evaluate $cost $vertex]
                }
            }
        }
    }
    error "fit did not converge in $limit steps"
}

# the point a fraction of the way from the centroid to a vertex
proc fit::towards {centroid vertex fraction} {
    set result {}
    foreach c $centroid v $vertex {
        lappend result [expr {$c + $fraction * ($v - $c)}]
    }
    return $result
}

proc fit::evaluate {cost point} {
    set value [{*}$cost $point]
    if {![string is double -strict $value] || $value != $value} {
        error "cost is not a number at $point"
    }
    return $value
}

# least-squares line through x y pairs: {slope intercept}
proc fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more x y pairs"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {abs($denominator) < 1e-30} {
        error "a line needs two different x"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}
