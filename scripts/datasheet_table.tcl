# datasheet table of every row: limit, worst, typical and best over the corners, from a run's
# spec/values.csv and the configuration's rows; a printed row has its highest figure under
# worst and its lowest under best, and a row with a window has the figure nearest an edge under
# worst and the one farthest from both under best
# usage: tclsh scripts/datasheet_table.tcl VALUES_CSV CONFIG...
package require csv

lassign $argv values
set configs [lrange $argv 1 end]
if {$values eq "" || [llength $configs] == 0} {
    error "usage: datasheet_table.tcl VALUES_CSV CONFIG..."
}

# what a bench simulates: the drawn cells extracted and the others schematic, the model against
# those, the logic's RTL, or the routed logic
proc source_of {figure} {
    switch -- [lindex [split $figure .] 0] {
        model {return "model against extracted and schematic"}
        logic {return "RTL"}
        flow {return "routed layout"}
        comparator - level {return "schematic"}
        default {return "extracted and schematic"}
    }
}

# rows in the order of the configurations, with their bounds
set rows {}
foreach config $configs {
    set channel [open $config r]
    set text [read $channel]
    close $channel
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set from [lindex $block 1]
        set rest [string range $text [expr {$from + 1}] end]
        set end [string first "\[\[" $rest]
        if {$end >= 0} {
            set rest [string range $rest 0 [expr {$end - 1}]]
        }
        set row [dict create min "" max "" unit "" stretch false]
        foreach line [split $rest \n] {
            if {[regexp {^(\w+)\s*=\s*(.*)$} [string trim $line] -> key value]} {
                dict set row $key [string trim $value \"]
            }
        }
        if {![dict exists $row name]} {
            error "$config has a row without a name"
        }
        lappend rows $row
    }
}

# figures by row, tt apart
set channel [open $values r]
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    error "$values does not start with the header of spec/values.csv"
}
set figures [dict create]
set netlists [dict create]
while {[gets $channel line] >= 0} {
    lassign [csv::split $line] name where value unit netlist
    if {![string is double -strict $value]} {
        error "$values: '$line' holds no number"
    }
    dict lappend figures $name [list $where $value]
    dict set netlists $name $netlist
}
close $channel

puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - Row"
puts "     - Limit"
puts "     - Worst"
puts "     - Typical (tt)"
puts "     - Best"
puts "     - Unit"
puts "     - Netlist"
foreach row $rows {
    set name [dict get $row name]
    set window [expr {[dict get $row min] ne "" && [dict get $row max] ne ""}]
    set limit [expr {$window ? "[dict get $row min] to [dict get $row max]" :
        [dict get $row max] ne "" ? "at most [dict get $row max]" :
        [dict get $row min] ne "" ? "at least [dict get $row min]" : "printed"}]
    if {[dict get $row stretch] && $limit ne "printed"} {
        append limit " (stretch)"
    }
    if {![dict exists $figures $name]} {
        set cells [list "not measured" "" ""]
    } else {
        set points [dict get $figures $name]
        if {$window} {
            set margins {}
            foreach point $points {
                set value [lindex $point 1]
                set margin [expr {min($value - [dict get $row min], [dict get $row max] - $value)}]
                lappend margins [list $margin $point]
            }
            set sorted [lsort -real -index 0 $margins]
            set worst [lindex $sorted 0 1]
            set best [lindex $sorted end 1]
        } else {
            set sorted [lsort -real -index 1 $points]
            set low [lindex $sorted 0]
            set high [lindex $sorted end]
            if {[dict get $row min] ne ""} {
                lassign [list $low $high] worst best
            } else {
                lassign [list $high $low] worst best
            }
        }
        # the median of the typical corner's samples
        set typical {}
        foreach point $points {
            if {[regexp {^tt( sample \d+|, sigma of \d+ samples)?$} [lindex $point 0]]} {
                lappend typical [lindex $point 1]
            }
        }
        set typical [lsort -real $typical]
        set typical [expr {[llength $typical] ? [format %.4g [lindex $typical [expr {[llength $typical] / 2}]]] : "-"}]
        set cells [list "[format %.4g [lindex $worst 1]] ([lindex $worst 0])" $typical \
            "[format %.4g [lindex $best 1]] ([lindex $best 0])"]
    }
    puts "   * - [dict get $row about]"
    puts "     - $limit"
    foreach cell $cells {
        puts "     - $cell"
    }
    puts "     - [dict get $row unit]"
    if {[dict exists $netlists $name] && [dict get $netlists $name] eq "layout"} {
        puts "     - extracted"
    } else {
        puts "     - [source_of [dict get $row figure]]"
    }
}
