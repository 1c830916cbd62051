package require Tcl 8.6

namespace eval antenna {
    variable klayout klayout
    variable timeout 600
}

proc antenna::deck {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks antenna.drc]
    if {![file readable $path]} {
        error "cannot read the antenna deck $path"
    }
    return $path
}

proc antenna::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# xml as a flat tree: a dict of id -> {name parent body children}, the root at id 1
proc antenna::xml_tree {text} {
    set stack {}
    set count 0
    set position 0
    foreach range [regexp -all -indices -inline {<[^<>]*>} $text] {
        lassign $range first last
        set between [string range $text $position [expr {$first - 1}]]
        if {[string first < $between] >= 0} {
            error "stray '<' before character $first"
        }
        if {[llength $stack] > 0} {
            append body([lindex $stack end]) $between
        } elseif {[string trim $between] ne ""} {
            error "text outside the root element near character $position"
        }
        set position [expr {$last + 1}]
        set tag [string range $text [expr {$first + 1}] [expr {$last - 1}]]

        if {[string match {\?*\?} $tag]} {
            if {$count > 0} {
                error "processing instruction after the root element"
            }
            continue
        }
        if {[string match {!--*--} $tag]} {
            continue
        }
        if {[regexp {^/([A-Za-z_][-\w.:]*)\s*$} $tag -> closing]} {
            if {[llength $stack] == 0} {
                error "closing tag </$closing> with no element open"
            }
            if {$name([lindex $stack end]) ne $closing} {
                error "closing tag </$closing> inside <$name([lindex $stack end])>"
            }
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {![regexp {^([A-Za-z_][-\w.:]*)((?:\s+[-\w.:]+\s*=\s*("[^"]*"|'[^']*'))*)\s*(/?)$} $tag -> opening - - empty]} {
            error "unreadable tag <$tag>"
        }
        if {[llength $stack] == 0 && $count > 0} {
            error "a second root element <$opening>"
        }
        set id [incr count]
        set name($id) $opening
        set parent($id) [expr {[llength $stack] > 0 ? [lindex $stack end] : 0}]
        set body($id) ""
        set children($id) {}
        if {$parent($id) > 0} {
            lappend children($parent($id)) $id
        }
        if {$empty eq ""} {
            lappend stack $id
        }
    }
    set rest [string range $text $position end]
    if {[string first < $rest] >= 0} {
        error "stray '<' after the last tag"
    }
    if {[llength $stack] > 0} {
        error "<$name([lindex $stack end])> is never closed"
    }
    if {[string trim $rest] ne ""} {
        error "text after the root element"
    }
    if {$count == 0} {
        error "no root element"
    }
    set tree [dict create]
    for {set id 1} {$id <= $count} {incr id} {
        dict set tree $id [dict create name $name($id) parent $parent($id) body $body($id) children $children($id)]
    }
    return $tree
}

proc antenna::children {tree id name} {
    set result {}
    foreach child [dict get $tree $id children] {
        if {[dict get $tree $child name] eq $name} {
            lappend result $child
        }
    }
    return $result
}

# the one child of that name, or an error naming what is missing
proc antenna::only_child {tree id name} {
    set found [children $tree $id $name]
    if {[llength $found] != 1} {
        error "[llength $found] <$name> in <[dict get $tree $id name]>, expected 1"
    }
    return [lindex $found 0]
}

proc antenna::text {tree id} {
    set body [string trim [dict get $tree $id body]]
    return [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $body]
}

# a category path as the report writes it ('Ant.b_Metal3', or 'a'.'b' when nested), as a list of names
proc antenna::category_path {text} {
    set names {}
    set rest $text
    while {1} {
        if {[regexp {^'((?:[^'\\]|\\.)*)'(.*)$} $rest -> quoted rest]} {
            lappend names [regsub -all {\\(.)} $quoted {\1}]
        } elseif {[regexp {^([\w$]+)(.*)$} $rest -> word rest]} {
            lappend names $word
        } else {
            error "unreadable category '$text'"
        }
        if {$rest eq ""} {
            return $names
        }
        if {[string index $rest 0] ne "."} {
            error "unreadable category '$text'"
        }
        set rest [string range $rest 1 end]
    }
}

proc antenna::category_names {tree id prefix} {
    set result {}
    foreach category [children $tree $id category] {
        set name [text $tree [only_child $tree $category name]]
        if {$name eq ""} {
            error "a category without a name"
        }
        set path [concat $prefix [list $name]]
        lappend result $path
        foreach nested [children $tree $category categories] {
            lappend result {*}[category_names $tree $nested $path]
        }
    }
    return $result
}

# a report of the antenna deck as a dict: cell, categories (declared, in order), counts (category -> items)
proc antenna::parse_report {text} {
    if {[catch {xml_tree $text} tree]} {
        error "no readable XML: $tree"
    }
    if {[dict get $tree 1 name] ne "report-database"} {
        error "no report database but <[dict get $tree 1 name]>"
    }
    set generator [text $tree [only_child $tree 1 generator]]
    if {![string match *antenna.drc* $generator]} {
        error "written by '$generator', not the antenna deck"
    }
    set cell [text $tree [only_child $tree 1 top-cell]]
    if {$cell eq ""} {
        error "no top cell"
    }

    set categories [category_names $tree [only_child $tree 1 categories] {}]
    if {[llength $categories] == 0} {
        error "no rule categories"
    }
    if {[llength [lsort -unique $categories]] != [llength $categories]} {
        error "a category is declared twice"
    }

    set counts [dict create]
    foreach item [children $tree [only_child $tree 1 items] item] {
        set path [category_path [text $tree [only_child $tree $item category]]]
        if {$path ni $categories} {
            error "an item of the undeclared category [join $path .]"
        }
        dict incr counts [join $path .]
    }
    set names {}
    foreach path $categories {
        lappend names [join $path .]
    }
    return [dict create cell $cell categories $names counts $counts]
}

proc antenna::read_report {path} {
    set text [read_text $path]
    if {[catch {parse_report $text} report]} {
        error "$path: $report"
    }
    return $report
}

proc antenna::item_count {report} {
    set total 0
    dict for {category count} [dict get $report counts] {
        incr total $count
    }
    return $total
}

# lines that name an error, or the deck's one-thread line missing, from KLayout's output
proc antenna::log_problems {text} {
    set problems {}
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|\mfatal\M|exception|segmentation} $line]} {
            lappend problems [string trim $line]
        }
    }
    if {![regexp {use 1 thread\(s\)} $text]} {
        lappend problems "no line saying the deck ran on one thread"
    }
    return $problems
}

# KLayout takes the report's path relative to the layout's folder, so both are passed absolute
proc antenna::run_deck {gds report log} {
    variable klayout
    variable timeout
    set gds [file normalize $gds]
    set report [file normalize $report]
    set log [file normalize $log]
    if {![file isfile $gds]} {
        error "no GDS at $gds"
    }
    file mkdir [file dirname $report] [file dirname $log]
    file delete -force $report $log
    set command [list timeout $timeout {*}$klayout -b -r [deck] \
        -rd input=$gds -rd report=$report -rd threads=1]
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        switch [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
                if {$status == 124} {
                    error "KLayout timed out after $timeout s (log $log)"
                }
                error "KLayout exited with status $status (log $log)"
            }
            CHILDKILLED {
                error "KLayout was killed by [lindex $code 2] (log $log)"
            }
            default {
                error "KLayout could not run: $message"
            }
        }
    }
    set problems [log_problems [read_text $log]]
    if {[llength $problems] > 0} {
        error "KLayout's log $log: [join $problems {; }]"
    }
    if {![file isfile $report]} {
        error "KLayout wrote no report $report"
    }
    return $report
}

# one line for the cell, then a line for each category with items
proc antenna::summary {cell report} {
    set lines [list "$cell: [item_count $report] antenna items"]
    foreach category [dict get $report categories] {
        if {[dict exists $report counts $category]} {
            lappend lines "    $category [dict get $report counts $category]"
        }
    }
    return $lines
}

# every GDS in turn; returns the number of cells that failed
proc antenna::check {gds_files folder} {
    set failed 0
    set seen {}
    foreach gds $gds_files {
        set cell [file rootname [file tail $gds]]
        set out [expr {$folder eq "" ? [file dirname $gds] : $folder}]
        set report [file join $out ${cell}_antenna.lyrdb]
        set log [file join $out ${cell}_antenna.log]
        if {[file normalize $report] in $seen} {
            puts "$cell: named twice"
            incr failed
            continue
        }
        lappend seen [file normalize $report]
        if {[catch {
            run_deck $gds $report $log
            set result [read_report $report]
            if {[dict get $result cell] ne $cell} {
                error "$report is on cell [dict get $result cell], not $cell"
            }
            set result
        } result]} {
            puts "$cell: FAIL, $result"
            incr failed
            continue
        }
        puts [join [summary $cell $result] \n]
        if {[item_count $result] > 0} {
            incr failed
        }
    }
    return $failed
}

# tclsh scripts/antenna.tcl ?-out FOLDER? GDS ...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder ""
    if {[lindex $argv 0] eq "-out"} {
        set folder [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] == 0 || [string match -* [lindex $argv 0]]} {
        puts stderr "usage: tclsh antenna.tcl ?-out FOLDER? GDS ..."
        exit 2
    }
    set failed [antenna::check $argv $folder]
    if {$failed > 0} {
        puts "antenna: $failed of [llength $argv] cells fail"
        exit 1
    }
    puts "antenna: [llength $argv] cells clean"
}
