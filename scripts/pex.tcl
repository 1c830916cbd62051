# Magic gives every finger a device of its own, which made the trim bench about
# three times slower. Fingers of one drawn device with the same four nets and
# size become one instance with m and the mean of their junction areas, so each
# node keeps its own junction capacitance. Drawn devices stay apart, because the
# kit draws its mismatch once an instance. The extraction is flat, because a
# hierarchical one left mirror-image nodes with unequal capacitance. Each finger
# then finds its drawn device by its position in the .ext file, inside the leaf
# instance boxes that pex_extract.tcl lists. Dummies with all four terminals on
# one net are dropped, as LVS drops them.

namespace eval pex {}

# logical lines: comments dropped, continuation lines joined
proc pex::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {\s\$.*} $line ""]]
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


proc pex::map_node {node ports} {
    if {$node eq "0" || [lsearch -exact $ports $node] >= 0} {
        return $node
    }
    return [regsub -all {[^A-Za-z0-9_]} $node _]
}

# words of an .ext line, quotes kept
proc pex::ext_words {line} {
    return [regexp -all -inline {"[^"]*"|\S+} $line]
}

proc pex::unquote {word} {
    if {[string index $word 0] eq "\"" && [string index $word end] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

# devices and aliases of a flat .ext file, lengths in microns
proc pex::read_ext {text} {
    set unit ""
    set devices {}
    set aliases {}
    foreach line [split $text \n] {
        set words [ext_words $line]
        switch -- [lindex $words 0] {
            scale {
                set unit [expr {[lindex $words 3] / 100.0}]
            }
            use {
                error "the extraction is not flat: it uses [lindex $words 1]"
            }
            equiv - merge {
                lappend aliases [list [unquote [lindex $words 1]] [unquote [lindex $words 2]]]
            }
            device {
                if {$unit eq ""} {
                    error "device before the scale line in the .ext file"
                }
                lassign $words - class model left bottom
                set params [dict create]
                set index 7
                while {$index < [llength $words] && [string index [lindex $words $index] 0] ne "\""} {
                    lassign [split [lindex $words $index] =] key number
                    dict set params $key $number
                    incr index
                }
                set substrate [unquote [lindex $words $index]]
                set terminals {}
                foreach {name length attributes} [lrange $words $index+1 end] {
                    lappend terminals [list [unquote $name] $attributes]
                }
                lappend devices [dict create class $class model $model \
                    x [expr {$left * $unit}] y [expr {$bottom * $unit}] unit $unit \
                    params $params substrate $substrate terminals $terminals]
            }
        }
    }
    return [dict create devices $devices aliases $aliases]
}

proc pex::alias_root {parent name} {
    while {[dict exists $parent $name] && [dict get $parent $name] ne $name} {
        set name [dict get $parent $name]
    }
    return $name
}

# the netlist's name of each .ext name, through the equiv lines
proc pex::name_map {aliases names} {
    set parent [dict create]
    foreach pair $aliases {
        lassign $pair first second
        foreach name $pair {
            if {![dict exists $parent $name]} {
                dict set parent $name $name
            }
        }
        set first [alias_root $parent $first]
        set second [alias_root $parent $second]
        if {$first ne $second} {
            dict set parent $second $first
        }
    }
    set members [dict create]
    foreach name [dict keys $parent] {
        dict lappend members [alias_root $parent $name] $name
    }
    set result [dict create]
    foreach name $names {
        dict set result $name $name
    }
    dict for {root group} $members {
        set named {}
        foreach name $group {
            if {[lsearch -exact $names $name] >= 0} {
                lappend named $name
            }
        }
        if {[llength $named] > 1} {
            error "nets [join $named {, }] of the netlist are one net in the .ext file"
        }
        if {[llength $named] == 1} {
            foreach name $group {
                dict set result $name [lindex $named 0]
            }
        }
    }
    return $result
}

# leaf instances as {path left bottom right top}
proc pex::read_boxes {text} {
    set boxes {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 5} {
            error "drawn device line has [llength $words] fields: $line"
        }
        foreach number [lrange $words 1 end] {
            if {![string is double -strict $number]} {
                error "drawn device line has no box: $line"
            }
        }
        lappend boxes $words
    }
    return $boxes
}

# the leaf instance that holds a point, or "" for the top cell
# the smallest box wins, since a leaf such as a guard ring can enclose a device
proc pex::drawn_device {boxes x y} {
    set found {}
    foreach box $boxes {
        lassign $box path left bottom right top
        if {$x >= $left - 1e-6 && $x <= $right + 1e-6 && $y >= $bottom - 1e-6 && $y <= $top + 1e-6} {
            lappend found [list $path [expr {($right - $left) * ($top - $bottom)}]]
        }
    }
    set found [lsort -real -index 1 $found]
    if {[llength $found] > 1 && [lindex $found 0 1] == [lindex $found 1 1]} {
        error "the finger at $x $y lies in two drawn devices of one size: [lindex $found 0 0], [lindex $found 1 0]"
    }
    return [lindex $found 0 0]
}

proc pex::size {number} {
    return [format %.4g $number]
}

# transistor key from nets and sizes in microns, drain and source unordered
proc pex::finger_key {model w l gate bulk first second} {
    return [list $model [size $w] [size $l] $gate $bulk [lsort [list $first $second]]]
}

# junction areas and perimeters in the key's order of drain and source
proc pex::junctions {first second} {
    return [lmap diffusion [lsort -index 0 [list $first $second]] {lrange $diffusion 1 2}]
}

# drawn device of each transistor finger of the .ext, as lists under finger keys
proc pex::ext_fingers {ext boxes names mos_models} {
    set fingers [dict create]
    foreach device [dict get $ext devices] {
        if {[lsearch -exact $mos_models [dict get $device model]] < 0} {
            continue
        }
        set unit [dict get $device unit]
        set params [dict get $device params]
        set terminals [dict get $device terminals]
        if {[llength $terminals] != 3 || ![dict exists $params w] || ![dict exists $params l]} {
            error "transistor at [dict get $device x] [dict get $device y] lacks a gate, two diffusions, w or l"
        }
        set nets {}
        foreach terminal [list [dict get $device substrate] {*}[lmap terminal $terminals {lindex $terminal 0}]] {
            if {![dict exists $names $terminal]} {
                error "net $terminal of the .ext file is not in the netlist"
            }
            lappend nets [dict get $names $terminal]
        }
        if {[llength [lsort -unique $nets]] == 1} {
            continue
        }
        lassign $nets bulk gate first second
        set diffusions {}
        foreach terminal [lrange $terminals 1 2] net [lrange $nets 2 3] {
            lassign [split [lindex $terminal 1] ,] area perimeter
            if {$perimeter eq ""} {
                lassign {0 0} area perimeter
            }
            lappend diffusions [list $net [size [expr {$area * $unit * $unit}]] [size [expr {$perimeter * $unit}]]]
        }
        set key [finger_key [dict get $device model] [expr {[dict get $params w] * $unit}] \
            [expr {[dict get $params l] * $unit}] $gate $bulk $first $second]
        set drawn [drawn_device $boxes [dict get $device x] [dict get $device y]]
        if {$drawn ne ""} {
            set placed 1
        }
        dict lappend fingers $key [list $drawn [junctions {*}$diffusions]]
    }

    # a unit mismatch would silently merge every drawn device into one
    if {[llength $boxes] > 0 && [dict size $fingers] > 0 && ![info exists placed]} {
        error "no transistor of the .ext file lies in a drawn device box"
    }
    return $fingers
}

# resistor bodies of the .ext, by their names in the netlist
proc pex::resistor_bodies {ext names} {
    set bodies {}
    foreach device [dict get $ext devices] {
        set body [lindex [dict get $device terminals] 0 0]
        if {[dict get $device class] eq "rsubckt" && [dict exists $names $body]} {
            lappend bodies [dict get $names $body]
        }
    }
    return $bodies
}

# the flat, merged netlist of cell, with the ports in the given order
proc pex::netlist {text ext_text box_text cell ports mos_models} {
    set cells [subcircuits [logical_lines $text]]
    if {[dict size $cells] == 0} {
        error "the extraction holds no subcircuit"
    }
    if {[dict size $cells] > 1} {
        error "the extraction holds [dict size $cells] subcircuits, not one: [join [dict keys $cells] {, }]"
    }
    lassign [dict values $cells] extracted
    lassign $extracted extracted_ports body
    if {[lsort $extracted_ports] ne [lsort $ports]} {
        error "ports of $cell differ: extracted {$extracted_ports}, schematic {$ports}"
    }

    set netlist_names $extracted_ports
    foreach words $body {
        if {[string tolower [string index [lindex $words 0] 0]] eq "x"} {
            lappend netlist_names {*}[lindex [split_instance $words] 0]
        } else {
            lappend netlist_names {*}[lrange $words 1 2]
        }
    }
    set ext [read_ext $ext_text]
    set names [name_map [dict get $ext aliases] [lsort -unique $netlist_names]]
    set fingers [ext_fingers $ext [read_boxes $box_text] $names $mos_models]
    set bodies [lmap node [resistor_bodies $ext $names] {map_node $node $ports}]

    # place each finger in its drawn device
    set elements {}
    foreach words $body {
        set element [lindex $words 0]
        switch -- [string tolower [string index $element 0]] {
            x {
                lassign [split_instance $words] nodes model params
                set mapped [lmap node $nodes {map_node $node $ports}]
                if {[lsearch -exact $mos_models $model] >= 0} {
                    if {[llength $nodes] != 4} {
                        error "transistor $element has [llength $nodes] nodes"
                    }
                    set sizes [dict create ad 0 as 0 pd 0 ps 0]
                    foreach param $params {
                        lassign [split $param =] key number
                        dict set sizes [string tolower $key] [value $number]
                    }
                    if {![dict exists $sizes w] || ![dict exists $sizes l]} {
                        error "transistor $element has no w and l"
                    }
                    lassign $nodes drain gate source bulk
                    if {[llength [lsort -unique $nodes]] > 1} {
                        set key [finger_key $model [expr {[dict get $sizes w] * 1e6}] \
                            [expr {[dict get $sizes l] * 1e6}] $gate $bulk $drain $source]
                        if {![dict exists $fingers $key] || [llength [dict get $fingers $key]] == 0} {
                            error "transistor $element of the netlist is not in the .ext file"
                        }
                        # the finger with the same junctions, else any of the key
                        set areas [junctions \
                            [list $drain [size [expr {[dict get $sizes ad] * 1e12}]] [size [expr {[dict get $sizes pd] * 1e6}]]] \
                            [list $source [size [expr {[dict get $sizes as] * 1e12}]] [size [expr {[dict get $sizes ps] * 1e6}]]]]
                        set candidates [dict get $fingers $key]
                        set position [lsearch -exact -index 1 $candidates $areas]
                        if {$position < 0} {
                            set position 0
                        }
                        set drawn [lindex $candidates $position 0]
                        dict set fingers $key [lreplace $candidates $position $position]
                        if {$drawn ne ""} {
                            set element $drawn/$element
                        }
                    }
                }
                lappend elements [list $element {*}$mapped $model {*}$params]
            }
            c - r {
                if {[llength $words] != 4} {
                    error "element $element has [llength $words] fields"
                }
                lassign $words element first second number
                lappend elements [list $element [map_node $first $ports] [map_node $second $ports] $number]
            }
            default {
                error "element $element is not handled"
            }
        }
    }
    dict for {key left} $fingers {
        if {[llength $left] > 0} {
            error "[llength $left] transistors of the .ext file are not in the netlist: $key"
        }
    }

    # drawn devices in name order, so that the kit's mismatch draws follow the layout
    set sorted [lsort -dictionary -index 0 [lmap element $elements {list [file dirname [lindex $element 0]] $element}]]
    set merged [merge [lmap pair $sorted {lindex $pair 1}] $mos_models]

    # resistor bodies
    # a body has capacitors only and leaves the operating point singular. It is
    # dropped with its capacitors, since the kit's resistor model holds that capacitance.
    set connected [dict create 0 1]
    foreach port $ports {
        dict set connected $port 1
    }
    foreach element $merged {
        if {[string index [lindex $element 0] 0] ne "C"} {
            foreach node [lindex [split_instance $element] 0] {
                dict set connected $node 1
            }
        }
    }
    set capacitors 0
    set output [list "* $cell, flat magic extraction, parallel fingers merged by scripts/pex.tcl" \
        ".subckt $cell [join $ports]"]
    foreach element $merged {
        if {[string index [lindex $element 0] 0] ne "C"} {
            lappend output [join $element]
            continue
        }
        set floating 0
        foreach node [lrange $element 1 2] {
            if {[dict exists $connected $node]} {
                continue
            }
            if {[lsearch -exact $bodies $node] < 0} {
                error "node $node has capacitors only and is no resistor body"
            }
            set floating 1
        }
        if {!$floating} {
            lappend output [join [list CP$capacitors {*}[lrange $element 1 end]]]
            incr capacitors
        }
    }
    lappend output ".ends $cell"
    return "[join $output \n]\n"
}

proc pex::read_file {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# tclsh scripts/pex.tcl EXTRACTED SCHEMATIC CELL OUTPUT
# pex_extract.tcl leaves CELL_flat.ext and CELL_devices.txt beside EXTRACTED
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh pex.tcl EXTRACTED SCHEMATIC CELL OUTPUT"
        exit 2
    }
    lassign $argv extracted schematic cell output
    set folder [file dirname $extracted]
    if {[catch {
        set schematic_cells [pex::subcircuits [pex::logical_lines [pex::read_file $schematic]]]
        if {![dict exists $schematic_cells $cell]} {
            error "no subcircuit $cell in $schematic"
        }
        set ports [lindex [dict get $schematic_cells $cell] 0]
        set text [pex::netlist [pex::read_file $extracted] \
            [pex::read_file [file join $folder ${cell}_flat.ext]] \
            [pex::read_file [file join $folder ${cell}_devices.txt]] \
            $cell $ports {sg13_lv_nmos sg13_lv_pmos}]
    } problem]} {
        puts stderr "pex.tcl: $problem"
        exit 1
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
