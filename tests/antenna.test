package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts antenna.tcl]
set cases [file join [file dirname [info script]] cases]
set script [file normalize [file join [file dirname [info script]] .. scripts antenna.tcl]]
set work [file normalize [file join [file dirname [info script]] .. build tests antenna]]
file delete -force $work
file mkdir $work

proc case_path {name} {
    global cases
    return [file join $cases $name]
}

proc case_text {name} {
    return [antenna::read_text [case_path $name]]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a stand-in for KLayout: the body runs with input, report and threads taken from the -rd options
proc fake_klayout {name body} {
    global work
    set path [write_file [file join $work $name.tcl] [string map [list @BODY@ $body] {
        foreach {option value} [lrange $argv 3 end] {
            regexp {^(\w+)=(.*)$} $value -> key setting
            set $key $setting
        }
        @BODY@
    }]]
    set antenna::klayout [list [info nameofexecutable] $path]
}

proc copy_report {case} {
    return "puts {KLayout will use 1 thread(s) in tiling mode.}
        file copy -force [list [case_path $case]] \$report"
}

# a kit tree with an empty deck, so that runs need no PDK
set fake_pdk [file join $work pdk]
file mkdir [file join $fake_pdk ihp-sg13g2 libs.tech klayout tech drc rule_decks]
write_file [file join $fake_pdk ihp-sg13g2 libs.tech klayout tech drc rule_decks antenna.drc] ""
set kit_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set gds [write_file [file join $work trim_dac.gds] ""]

proc with_fake_pdk {} {
    global env fake_pdk
    set env(PDK_ROOT) $fake_pdk
}

proc without_fake_pdk {} {
    global env kit_root
    if {$kit_root eq ""} {
        unset -nocomplain env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $kit_root
    }
    set antenna::klayout klayout
    set antenna::timeout 600
}

# reports
test antenna-report-1 {a clean report has no items} -body {
    set report [antenna::read_report [case_path antenna_clean.lyrdb]]
    list [dict get $report cell] [llength [dict get $report categories]] [antenna::item_count $report]
} -result {trim_dac 31 0}

test antenna-report-2 {items are counted by category} -body {
    dict get [antenna::read_report [case_path antenna_items.lyrdb]] counts
} -result {Ant.b_Metal3 6 Ant.b_Metal4 6 Ant.b_Metal5 6 Ant.b_TopMetal1 6 Ant.b_TopMetal2 6}

test antenna-report-3 {the summary gives the total, then each category with items} -body {
    antenna::summary trim_dac [antenna::read_report [case_path antenna_items.lyrdb]]
} -result [list {trim_dac: 30 antenna items} {    Ant.b_Metal3 6} {    Ant.b_Metal4 6} \
    {    Ant.b_Metal5 6} {    Ant.b_TopMetal1 6} {    Ant.b_TopMetal2 6}]

test antenna-report-4 {a missing report fails} -body {
    antenna::read_report [case_path antenna_no_such_report.lyrdb]
} -returnCodes error -match glob -result {cannot read *antenna_no_such_report.lyrdb}

test antenna-report-5 {a report cut short fails} -body {
    antenna::read_report [case_path antenna_cut.lyrdb]
} -returnCodes error -match glob -result {*antenna_cut.lyrdb: no readable XML: <*> is never closed}

test antenna-report-6 {a garbled report fails} -body {
    antenna::read_report [case_path antenna_garbled.lyrdb]
} -returnCodes error -match glob -result {*antenna_garbled.lyrdb: no readable XML: *}

test antenna-report-7 {a tag closed in the wrong place fails} -body {
    antenna::read_report [case_path antenna_mismatched.lyrdb]
} -returnCodes error -match glob -result {*closing tag </generator> inside <description>}

test antenna-report-8 {a report without its items section fails} -body {
    antenna::read_report [case_path antenna_no_items.lyrdb]
} -returnCodes error -match glob -result {*0 <items> in <report-database>, expected 1}

test antenna-report-9 {an item of an undeclared category fails} -body {
    antenna::read_report [case_path antenna_undeclared.lyrdb]
} -returnCodes error -match glob -result {*an item of the undeclared category Ant.z}

test antenna-report-10 {the report of another deck fails} -body {
    antenna::read_report [case_path antenna_other_deck.lyrdb]
} -returnCodes error -match glob -result {*not the antenna deck}

test antenna-report-11 {a report that declares no rules fails} -body {
    antenna::read_report [case_path antenna_no_categories.lyrdb]
} -returnCodes error -match glob -result {*no rule categories}

test antenna-report-12 {an empty report fails} -body {
    antenna::parse_report ""
} -returnCodes error -result {no readable XML: no root element}

test antenna-report-13 {two items sections fail} -body {
    set text [case_text antenna_clean.lyrdb]
    antenna::parse_report [string map {</report-database> " <items>\n </items>\n</report-database>"} $text]
} -returnCodes error -result {2 <items> in <report-database>, expected 1}

test antenna-report-14 {text after the report fails} -body {
    antenna::parse_report "[case_text antenna_clean.lyrdb]Ant.b_Metal3 6\n"
} -returnCodes error -result {no readable XML: text after the root element}

test antenna-report-15 {a second report appended fails} -body {
    set text [case_text antenna_clean.lyrdb]
    antenna::parse_report "$text[string range $text [string first <report-database> $text] end]"
} -returnCodes error -result {no readable XML: a second root element <report-database>}

test antenna-report-16 {an item without a category fails} -body {
    set text [case_text antenna_items.lyrdb]
    antenna::parse_report [regsub {<category>'Ant.b_Metal3'</category>} $text ""]
} -returnCodes error -result {0 <category> in <item>, expected 1}

# category paths
test antenna-category-1 {quoted, bare and nested names} -body {
    list [antenna::category_path 'Ant.b_Metal3'] [antenna::category_path Ant_a] \
        [antenna::category_path {'Ant.b'.'Metal 3'}] [antenna::category_path {'it\'s'}]
} -result {Ant.b_Metal3 Ant_a {Ant.b {Metal 3}} it's}

test antenna-category-2 {an unclosed quote fails} -body {
    antenna::category_path 'Ant.a
} -returnCodes error -result {unreadable category ''Ant.a'}

test antenna-category-3 {a name with nothing after the dot fails} -body {
    antenna::category_path 'Ant.a'.
} -returnCodes error -result {unreadable category ''Ant.a'.'}

# logs
test antenna-log-1 {a clean run's log has no problem} -body {
    antenna::log_problems [case_text antenna_clean.log]
} -result {}

test antenna-log-2 {KLayout's errors are found} -body {
    lmap line [antenna::log_problems [case_text antenna_unreadable_gds.log]] {string range $line 0 12}
} -result {{ERROR: In /op} {ERROR: Runtim} {no line sayin}}

test antenna-log-3 {a run on more than one thread is a problem} -body {
    antenna::log_problems [string map {"use 1 thread(s)" "use 8 thread(s)"} [case_text antenna_clean.log]]
} -result {{no line saying the deck ran on one thread}}

# runs, with a stand-in for KLayout
test antenna-run-1 {a missing GDS fails before KLayout runs} -setup with_fake_pdk -body {
    fake_klayout never {exit 0}
    antenna::run_deck [file join $work none.gds] [file join $work none.lyrdb] [file join $work none.log]
} -cleanup without_fake_pdk -returnCodes error -match glob -result {no GDS at *none.gds}

test antenna-run-2 {a report of the run passes through} -setup with_fake_pdk -body {
    fake_klayout clean [copy_report antenna_clean.lyrdb]
    set report [antenna::run_deck $gds [file join $work run2.lyrdb] [file join $work run2.log]]
    antenna::item_count [antenna::read_report $report]
} -cleanup without_fake_pdk -result 0

test antenna-run-3 {KLayout's report path and the layout are absolute} -setup with_fake_pdk -body {
    fake_klayout paths {
        puts {KLayout will use 1 thread(s) in tiling mode.}
        if {[file pathtype $input] ne "absolute" || [file pathtype $report] ne "absolute" || $threads != 1} {
            exit 1
        }
        close [open $report w]
    }
    set here [pwd]
    cd $work
    try {
        file exists [antenna::run_deck trim_dac.gds run3.lyrdb run3.log]
    } finally {
        cd $here
    }
} -cleanup without_fake_pdk -result 1

test antenna-run-4 {a failing KLayout fails} -setup with_fake_pdk -body {
    fake_klayout status {exit 3}
    antenna::run_deck $gds [file join $work run4.lyrdb] [file join $work run4.log]
} -cleanup without_fake_pdk -returnCodes error -match glob -result {KLayout exited with status 3 *}

test antenna-run-5 {an error in the log fails though KLayout exits 0} -setup with_fake_pdk -body {
    fake_klayout logged "puts {ERROR: RuntimeError: 'source': Stream has unknown format}
        [copy_report antenna_clean.lyrdb]"
    antenna::run_deck $gds [file join $work run5.lyrdb] [file join $work run5.log]
} -cleanup without_fake_pdk -returnCodes error -match glob -result {KLayout's log *ERROR: RuntimeError*}

test antenna-run-6 {no report fails} -setup with_fake_pdk -body {
    fake_klayout silent {puts {KLayout will use 1 thread(s) in tiling mode.}}
    antenna::run_deck $gds [file join $work run6.lyrdb] [file join $work run6.log]
} -cleanup without_fake_pdk -returnCodes error -match glob -result {KLayout wrote no report *run6.lyrdb}

test antenna-run-7 {an old report is not taken for a new one} -setup with_fake_pdk -body {
    write_file [file join $work run7.lyrdb] [case_text antenna_clean.lyrdb]
    fake_klayout silent {puts {KLayout will use 1 thread(s) in tiling mode.}}
    antenna::run_deck $gds [file join $work run7.lyrdb] [file join $work run7.log]
} -cleanup without_fake_pdk -returnCodes error -match glob -result {KLayout wrote no report *run7.lyrdb}

test antenna-run-8 {a time-out fails} -setup with_fake_pdk -body {
    fake_klayout slow {after 5000}
    set antenna::timeout 1
    antenna::run_deck $gds [file join $work run8.lyrdb] [file join $work run8.log]
} -cleanup without_fake_pdk -returnCodes error -match glob -result {KLayout timed out after 1 s *}

test antenna-run-9 {a missing KLayout fails} -setup with_fake_pdk -body {
    set antenna::klayout [file join $work no_such_klayout]
    antenna::run_deck $gds [file join $work run9.lyrdb] [file join $work run9.log]
} -cleanup without_fake_pdk -returnCodes error -match glob -result {KLayout exited with status 127 *}

test antenna-run-10 {a missing deck fails} -setup {
    set env(PDK_ROOT) [file join $work no_such_kit]
} -body {
    fake_klayout never {exit 0}
    antenna::run_deck $gds [file join $work run10.lyrdb] [file join $work run10.log]
} -cleanup without_fake_pdk -returnCodes error -match glob -result {cannot read the antenna deck *}

# cells in turn
test antenna-check-1 {a clean cell passes} -setup with_fake_pdk -body {
    fake_klayout clean [copy_report antenna_clean.lyrdb]
    antenna::check [list $gds] [file join $work check1]
} -cleanup without_fake_pdk -output "trim_dac: 0 antenna items\n" -result 0

test antenna-check-2 {a cell with items fails and lists them} -setup with_fake_pdk -body {
    fake_klayout items [copy_report antenna_items.lyrdb]
    antenna::check [list $gds] ""
} -cleanup without_fake_pdk -match glob -output "trim_dac: 30 antenna items\n    Ant.b_Metal3 6\n*" -result 1

test antenna-check-3 {a report on another cell fails} -setup with_fake_pdk -body {
    fake_klayout clean [copy_report antenna_clean.lyrdb]
    file copy -force $gds [file join $work vga_stage.gds]
    antenna::check [list [file join $work vga_stage.gds]] ""
} -cleanup without_fake_pdk -match glob -output "vga_stage: FAIL, *is on cell trim_dac, not vga_stage\n" -result 1

test antenna-check-4 {a missing GDS fails and the next cell still runs} -setup with_fake_pdk -body {
    fake_klayout clean [copy_report antenna_clean.lyrdb]
    antenna::check [list [file join $work none.gds] $gds] [file join $work check4]
} -cleanup without_fake_pdk -match glob -output "none: FAIL, no GDS at *\ntrim_dac: 0 antenna items\n" -result 1

test antenna-check-5 {two cells of one name into one folder fail} -setup with_fake_pdk -body {
    fake_klayout clean [copy_report antenna_clean.lyrdb]
    antenna::check [list $gds $gds] [file join $work check5]
} -cleanup without_fake_pdk -output "trim_dac: 0 antenna items\ntrim_dac: named twice\n" -result 1

# the command line
test antenna-script-1 {no GDS is a usage error} -body {
    list [catch {exec [info nameofexecutable] $script 2>@1} message options] [lindex [dict get $options -errorcode] 2]
} -result {1 2}

test antenna-script-2 {a missing GDS exits non-zero} -body {
    catch {exec [info nameofexecutable] $script [file join $work none.gds]} message options
    list [lindex [dict get $options -errorcode] 2] [lsearch -inline [split $message \n] antenna:*]
} -result {1 {antenna: 1 of 1 cells fail}}

cleanupTests
