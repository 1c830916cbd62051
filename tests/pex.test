package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts pex.tcl]
set cases [file join [file dirname [info script]] cases]
set script [file join [file dirname [info script]] .. scripts pex.tcl]
set mos {sg13_lv_nmos sg13_lv_pmos}
set ports {out in src vdd vss}

proc case_text {name} {
    global cases
    return [pex::read_file [file join $cases $name]]
}

proc pair_cell {{spice {}} {ext {}} {boxes {}} {order {}}} {
    global mos ports
    foreach {name file} {spice pex_flat.spice ext pex_flat.ext boxes pex_flat_devices.txt} {
        if {[set $name] eq ""} {
            set $name [case_text $file]
        }
    }
    if {$order eq ""} {
        set order $ports
    }
    return [pex::netlist $spice $ext $boxes pair_cell $order $mos]
}

proc device_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match X* $line] || [string match C* $line]} {
            lappend result $line
        }
    }
    return $result
}

proc transistors {text} {
    return [lsearch -all -inline [device_lines $text] XM*]
}

# a folder holding the case as pex_extract.tcl leaves it
proc extraction {folder {skip {}}} {
    global cases
    file delete -force $folder
    file mkdir $folder
    foreach {case name} {pex_flat.spice pair_cell_magic.spice pex_flat.ext pair_cell_flat.ext
            pex_flat_devices.txt pair_cell_devices.txt} {
        if {$case ne $skip} {
            file copy [file join $cases $case] [file join $folder $name]
        }
    }
    set channel [open [file join $folder schematic.spice] w]
    puts $channel ".subckt pair_cell out in src vdd vss\n.ends"
    close $channel
}

proc run_script {folder} {
    global script
    set status [catch {exec tclsh $script [file join $folder pair_cell_magic.spice] \
        [file join $folder schematic.spice] pair_cell [file join $folder pair_cell_pex.spice]} output]
    return [list $status $output]
}

test pex-1 {the fingers of each drawn device become one instance of m=2} -body {
    device_lines [pair_cell]
} -result [list \
    {XM0 out in src vdd sg13_lv_pmos l=0.13u w=5u ad=2p as=4p pd=6u ps=10u m=2 pre_layout=0} \
    {XM1 out in src vdd sg13_lv_pmos l=0.13u w=5u ad=2p as=4p pd=6u ps=10u m=2 pre_layout=0} \
    {XE0 out vss vss rsil l=10u w=2u} \
    {CP0 in out 1f} \
    {CP1 out vss 2f}]

test pex-2 {the fingers give the same instance in either order} -body {
    set first "X0 out in src vdd sg13_lv_pmos ad=2p pd=6u as=4p ps=10u"
    set second "X0 src in out vdd sg13_lv_pmos ad=4p pd=10u as=2p ps=6u"
    lindex [device_lines [pair_cell [string map [list $first $second] [case_text pex_flat.spice]]]] 0
} -result {XM0 out in src vdd sg13_lv_pmos l=0.13u w=5u ad=2p as=4p pd=6u ps=10u m=2 pre_layout=0}

test pex-3 {the ports come in the schematic's order} -body {
    lindex [split [pair_cell {} {} {} {vss vdd in out src}] \n] 1
} -result {.subckt pair_cell vss vdd in out src}

test pex-4 {drawn devices on the same nets stay apart} -body {
    llength [transistors [pair_cell]]
} -result 2

test pex-5 {the fingers of one drawn device merge} -body {
    transistors [pair_cell {} {} "xa 0 0 7 2"]
} -result [list {XM0 out in src vdd sg13_lv_pmos l=0.13u w=5u ad=2p as=4p pd=6u ps=10u m=4 pre_layout=0}]

test pex-6 {fingers on other nets stay apart} -body {
    set spice [string map {"X3 src in out vdd" "X3 src in out vss"} [case_text pex_flat.spice]]
    set ext [string map {{1200 100 1201 101 l=26 w=1000 "vdd"} {1200 100 1201 101 l=26 w=1000 "vss"}} \
        [case_text pex_flat.ext]]
    llength [transistors [pair_cell $spice $ext]]
} -result 3

test pex-7 {a dummy with all four terminals on one net is dropped} -body {
    lsearch -all -inline [transistors [pair_cell]] {*src src src src*}
} -result {}

test pex-8 {an equiv name of the .ext file is the netlist's net} -body {
    set ext [string map {{"xa.S"} {"src"} {"xa.D"} {"out"}} [case_text pex_flat.ext]]
    expr {[pair_cell {} $ext] eq [pair_cell]}
} -result 1

test pex-9 {a resistor body is dropped with its capacitors} -body {
    lsearch -all -inline [split [pair_cell] \n] *a_3000_100*
} -result {}

test pex-10 {a node with capacitors only that is no resistor body fails} -body {
    pair_cell [string map {"C0 in out 1f" "C0 in out 1f\nC9 float vss 3f"} [case_text pex_flat.spice]]
} -returnCodes error -result {node float has capacitors only and is no resistor body}

test pex-11 {a node left with a dummy only fails} -body {
    set spice [string map {"X4 src src src src" "X4 well well well well" "C0 in out 1f" "C0 in out 1f\nC9 well vss 3f"} \
        [case_text pex_flat.spice]]
    set ext [string map {{1300 100 1301 101 l=26 w=1000 "src" "src" 52 0 "src" 0 0 "src"}
        {1300 100 1301 101 l=26 w=1000 "well" "well" 52 0 "well" 0 0 "well"}} [case_text pex_flat.ext]]
    pair_cell $spice $ext
} -returnCodes error -result {node well has capacitors only and is no resistor body}

test pex-12 {a port missing from the extraction fails} -body {
    pair_cell {} {} {} {out in src vdd vss extra}
} -returnCodes error -match glob -result {ports of pair_cell differ*}

test pex-13 {a subcircuit without .ends fails} -body {
    pair_cell [case_text pex_no_ends.spice]
} -returnCodes error -result {subcircuit pair_cell has no .ends}

test pex-14 {a netlist with no subcircuit fails} -body {
    pair_cell [regsub -all -line {^\.(subckt|ends).*$} [case_text pex_flat.spice] ""]
} -returnCodes error -result {the extraction holds no subcircuit}

test pex-15 {a netlist with two subcircuits fails} -body {
    pair_cell "[case_text pex_flat.spice]\n.subckt other a b\nC0 a b 1f\n.ends\n"
} -returnCodes error -result {the extraction holds 2 subcircuits, not one: pair_cell_flat, other}

test pex-16 {a value that is no number fails} -body {
    pair_cell [string map {1.25f 1.2.5f} [case_text pex_flat.spice]]
} -returnCodes error -result {value 1.2.5f is not a number}

test pex-17 {a transistor that the .ext file lacks fails} -body {
    pair_cell [string map {"X2 out in src vdd sg13_lv_pmos ad=2p pd=6u as=4p ps=10u w=5u" \
        "X2 out in src vdd sg13_lv_pmos ad=2p pd=6u as=4p ps=10u w=6u"} [case_text pex_flat.spice]]
} -returnCodes error -result {transistor X2 of the netlist is not in the .ext file}

test pex-18 {a finger in two boxes belongs to the smaller} -body {
    transistors [pair_cell {} {} "ring 0 0 8 3\nxa 0 0 2 2\nxb 5 0 7 2"]
} -result [transistors [pair_cell]]

test pex-19 {a finger in two boxes of one size fails} -body {
    pair_cell {} {} "xa 0 0 2 2\nxc 0.2 0 2.2 2\nxb 5 0 7 2"
} -returnCodes error -result {the finger at 0.5 0.5 lies in two drawn devices of one size: xa, xc}

test pex-20 {boxes that hold no transistor fail} -body {
    pair_cell {} {} "xa 100 100 102 102"
} -returnCodes error -result {no transistor of the .ext file lies in a drawn device box}

test pex-21 {a hierarchical .ext file fails} -body {
    pair_cell {} "[case_text pex_flat.ext]\nuse sg13_lv_pmos_AB12 xc 1 0 0 0 1 0\n"
} -returnCodes error -result {the extraction is not flat: it uses sg13_lv_pmos_AB12}

test pex-22 {the script writes the merged netlist} -body {
    set folder [file join [temporaryDirectory] pex_script]
    extraction $folder
    list [run_script $folder] [llength [transistors [pex::read_file [file join $folder pair_cell_pex.spice]]]]
} -cleanup {
    file delete -force $folder
} -result {{0 {}} 2}

test pex-23 {the script fails on a missing extraction} -body {
    set folder [file join [temporaryDirectory] pex_missing]
    extraction $folder pex_flat.ext
    lassign [run_script $folder] status output
    list $status [string match "pex.tcl: */pair_cell_flat.ext is missing" $output] \
        [file exists [file join $folder pair_cell_pex.spice]]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

test pex-24 {the script fails on a netlist that is missing} -body {
    set folder [file join [temporaryDirectory] pex_no_netlist]
    extraction $folder pex_flat.spice
    lassign [run_script $folder] status output
    list $status [string match "pex.tcl: */pair_cell_magic.spice is missing" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

cleanupTests
