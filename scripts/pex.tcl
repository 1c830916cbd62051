# flatten a hierarchical magic extraction and merge parallel fingers
#
# Magic gives every finger a device of its own, which made the trim bench about
# three times slower. Fingers of one drawn device with the same four nets and
# size become one instance with m and the mean of their junction areas, so each
# node keeps its own junction capacitance. Drawn devices stay
# apart, because the kit draws its length and width mismatch once an instance.
# Dummies with all four terminals on one net are dropped, as LVS drops them.
# The extraction stays hierarchical until here, since a flat one puts a whole
# node's diffusion on one device.

namespace eval pex {}

# logical lines: comments dropped, continuation lines joined
proc pex::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# subcircuits as a dict: name -> {ports body}
proc pex::subcircuits {lines} {
    set result [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "nested subcircuit $name"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                error ".ends without .subckt"
            }
            dict set result $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $words
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $result
}

# instance words split into nodes, model and parameters
proc pex::split_instance {words} {
    set nodes {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend params $word
        } else {
            lappend nodes $word
        }
    }
    if {[llength $nodes] < 2} {
        error "instance [lindex $words 0] has no model"
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end] $params]
}

proc pex::map_node {node map prefix} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node eq "0"} {
        return 0
    }
    return [regsub -all {[^A-Za-z0-9_]} $prefix$node _]
}

# elements of subcircuit name with its ports mapped, as lists of words
proc pex::flatten {cells name map prefix} {
    lassign [dict get $cells $name] ports body
    set elements {}
    foreach words $body {
        set element [lindex $words 0]
        switch -- [string tolower [string index $element 0]] {
            x {
                lassign [split_instance $words] nodes model params
                set mapped {}
                foreach node $nodes {
                    lappend mapped [map_node $node $map $prefix]
                }
                if {[dict exists $cells $model]} {
                    set inner_ports [lindex [dict get $cells $model] 0]
                    if {[llength $inner_ports] != [llength $mapped]} {
                        error "instance $element of $model has [llength $mapped] nodes for [llength $inner_ports] ports"
                    }
                    set inner_map [dict create]
                    foreach port $inner_ports node $mapped {
                        dict set inner_map $port $node
                    }
                    lappend elements {*}[flatten $cells $model $inner_map $prefix$element/]
                } else {
                    lappend elements [list $prefix$element {*}$mapped $model {*}$params]
                }
            }
            c - r {
                if {[llength $words] != 4} {
                    error "element $element has [llength $words] fields"
                }
                lassign $words element first second value
                lappend elements [list $prefix$element [map_node $first $map $prefix] \
                    [map_node $second $map $prefix] $value]
            }
            default {
                error "element $element is not handled"
            }
        }
    }
    return $elements
}

proc pex::value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number unit]} {
        error "value $text is not a number"
    }
    if {![string is double -strict $number]} {
        error "value $text is not a number"
    }
    if {$unit eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

# transistors with equal terminals and finger size become one instance with m
proc pex::merge {elements mos_models} {
    set groups [dict create]
    set order {}
    set capacitors [dict create]
    set others {}
    foreach element $elements {
        set name [lindex $element 0]
        set kind [string tolower [string index [file tail $name] 0]]
        if {$kind eq "c"} {
            lassign $element name first second value
            set pair [lsort [list $first $second]]
            if {$first eq $second} {
                continue
            }
            if {![dict exists $capacitors $pair]} {
                dict set capacitors $pair 0.0
            }
            dict set capacitors $pair [expr {[dict get $capacitors $pair] + [value $value]}]
            continue
        }
        set model [lindex $element end]
        set params {}
        set position [lsearch -glob $element *=*]
        if {$position >= 0} {
            set model [lindex $element $position-1]
            set params [lrange $element $position end]
        }
        if {$kind ne "x" || [lsearch -exact $mos_models $model] < 0} {
            lappend others $element
            continue
        }
        lassign [lrange $element 1 4] drain gate source bulk
        if {[llength [lsort -unique [list $drain $gate $source $bulk]]] == 1} {
            continue
        }
        set sizes [dict create ad 0 as 0 pd 0 ps 0 m 1]
        set rest {}
        foreach param $params {
            lassign [split $param =] key text
            set key [string tolower $key]
            if {[dict exists $sizes $key]} {
                dict set sizes $key [value $text]
            } elseif {$key ne "pre_layout"} {
                lappend rest $key=$text
            }
        }
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            lassign [list [dict get $sizes as] [dict get $sizes ad]] area_drain area_source
            lassign [list [dict get $sizes ps] [dict get $sizes pd]] perimeter_drain perimeter_source
            dict set sizes ad $area_drain
            dict set sizes as $area_source
            dict set sizes pd $perimeter_drain
            dict set sizes ps $perimeter_source
        }
        set key [list $drain $gate $source $bulk $model [lsort $rest] [file dirname $name]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create ad 0 as 0 pd 0 ps 0 m 0]
            lappend order $key
        }
        set count [dict get $sizes m]
        foreach field {ad as pd ps} {
            dict set groups $key $field [expr {[dict get $groups $key $field] + $count * [dict get $sizes $field]}]
        }
        dict set groups $key m [expr {[dict get $groups $key m] + $count}]
    }

    set result {}
    set index 0
    foreach key $order {
        lassign $key drain gate source bulk model rest
        set sums [dict get $groups $key]
        set count [dict get $sums m]
        set line [list XM$index $drain $gate $source $bulk $model {*}$rest]
        foreach field {ad as} {
            lappend line [format %s=%.6gp $field [expr {[dict get $sums $field] / $count * 1e12}]]
        }
        foreach field {pd ps} {
            lappend line [format %s=%.6gu $field [expr {[dict get $sums $field] / $count * 1e6}]]
        }
        lappend line [format m=%.10g $count] pre_layout=0
        lappend result $line
        incr index
    }
    set index 0
    foreach element $others {
        lappend result [list XE$index {*}[lrange $element 1 end]]
        incr index
    }
    set index 0
    foreach pair [lsort [dict keys $capacitors]] {
        set farads [dict get $capacitors $pair]
        if {$farads > 0} {
            lappend result [list CP$index {*}$pair [format %.6gf [expr {$farads * 1e15}]]]
            incr index
        }
    }
    return $result
}

# the flat, merged netlist of cell, with the ports in the given order
proc pex::netlist {text cell ports mos_models} {
    set cells [subcircuits [logical_lines $text]]
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell in the extraction"
    }
    set extracted_ports [lindex [dict get $cells $cell] 0]
    if {[lsort $extracted_ports] ne [lsort $ports]} {
        error "ports of $cell differ: extracted {$extracted_ports}, schematic {$ports}"
    }
    set map [dict create]
    foreach port $extracted_ports {
        dict set map $port $port
    }
    set elements [merge [flatten $cells $cell $map ""] $mos_models]
    set output [list "* $cell, extracted by magic, parallel fingers merged by scripts/pex.tcl" \
        ".subckt $cell [join $ports]"]
    foreach element $elements {
        lappend output [join $element]
    }
    lappend output ".ends $cell"
    return "[join $output \n]\n"
}

proc pex::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# tclsh scripts/pex.tcl EXTRACTED SCHEMATIC CELL OUTPUT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh pex.tcl EXTRACTED SCHEMATIC CELL OUTPUT"
        exit 2
    }
    lassign $argv extracted schematic cell output
    set schematic_cells [pex::subcircuits [pex::logical_lines [pex::read_file $schematic]]]
    if {![dict exists $schematic_cells $cell]} {
        puts stderr "no subcircuit $cell in $schematic"
        exit 1
    }
    set ports [lindex [dict get $schematic_cells $cell] 0]
    set text [pex::netlist [pex::read_file $extracted] $cell $ports {sg13_lv_nmos sg13_lv_pmos}]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
