package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts pex.tcl]
set cases [file join [file dirname [info script]] cases]
set mos {sg13_lv_nmos sg13_lv_pmos}

proc case_text {name} {
    global cases
    return [pex::read_file [file join $cases $name]]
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

test pex-1 {two fingers with drain and source swapped become one instance of m=2} -body {
    device_lines [pex::netlist [case_text pex_two_cells.spice] pair_cell {out in src vdd vss} $mos]
} -result [list \
    {XM0 out in src vdd sg13_lv_pmos l=0.13u w=5u ad=2p as=4p pd=6u ps=10u m=2 pre_layout=0} \
    {XM1 out in src vdd sg13_lv_pmos l=0.13u w=5u ad=2p as=4p pd=6u ps=10u m=2 pre_layout=0} \
    {XE0 out vss vss rsil l=10u w=2u} \
    {CP0 in out 1f} \
    {CP1 out vss 2f}]

test pex-2 {the fingers give the same instance in either order} -body {
    set first "X0 D G S B sg13_lv_pmos ad=2p pd=6u as=4p ps=10u w=5u l=0.13u"
    set second "X1 S G D B sg13_lv_pmos ad=4p pd=10u as=2p ps=6u w=5u l=0.13u"
    set text [string map [list $first $second $second $first] [case_text pex_two_cells.spice]]
    lindex [device_lines [pex::netlist $text pair_cell {out in src vdd vss} $mos]] 0
} -result {XM0 out in src vdd sg13_lv_pmos l=0.13u w=5u ad=2p as=4p pd=6u ps=10u m=2 pre_layout=0}

test pex-3 {the ports come in the schematic's order} -body {
    lindex [split [pex::netlist [case_text pex_two_cells.spice] pair_cell {vss vdd in out src} $mos] \n] 1
} -result {.subckt pair_cell vss vdd in out src}

test pex-4 {fingers on other nets stay apart} -body {
    set text [string map {"X1 S G D B" "X1 S G D sub"} [case_text pex_two_cells.spice]]
    llength [lsearch -all [device_lines [pex::netlist $text pair_cell {out in src vdd vss} $mos]] XM*]
} -result 4

test pex-10 {a dummy with all four terminals on one net is dropped} -body {
    set text [string map {"C1 out vss 1.25f" "C1 out vss 1.25f\nXd src src src src vss two_fingers"} \
        [case_text pex_two_cells.spice]]
    llength [lsearch -all [device_lines [pex::netlist $text pair_cell {out in src vdd vss} $mos]] XM*]
} -result 2

test pex-5 {a port missing from the extraction fails} -body {
    pex::netlist [case_text pex_two_cells.spice] pair_cell {out in src vdd vss extra} $mos
} -returnCodes error -match glob -result {ports of pair_cell differ*}

test pex-6 {a subcircuit without .ends fails} -body {
    pex::netlist [case_text pex_no_ends.spice] pair_cell {out in src vdd vss} $mos
} -returnCodes error -result {subcircuit pair_cell has no .ends}

test pex-7 {a value that is no number fails} -body {
    pex::netlist [string map {1.25f 1.2.5f} [case_text pex_two_cells.spice]] pair_cell {out in src vdd vss} $mos
} -returnCodes error -result {value 1.2.5f is not a number}

test pex-8 {a missing cell fails} -body {
    pex::netlist [case_text pex_two_cells.spice] nocell {out} $mos
} -returnCodes error -result {no subcircuit nocell in the extraction}

test pex-9 {an instance with the wrong node count fails} -body {
    pex::netlist [string map {"Xa in out src vdd vss two_fingers" "Xa in out src vdd two_fingers"} \
        [case_text pex_two_cells.spice]] pair_cell {out in src vdd vss} $mos
} -returnCodes error -match glob -result {instance Xa of two_fingers has 4 nodes for 5 ports}

cleanupTests
