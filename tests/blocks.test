package require tcltest
namespace import ::tcltest::*

# blocks.tcl reads its run folder and netlists from signoff's environment when it is sourced
set env(SIGNOFF_DIR) [configure -tmpdir]
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
source [file join [file dirname [info script]] .. scripts blocks.tcl]
set cases [file join [file dirname [info script]] cases]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test blocks-1 {gmin stepping that fails before source stepping completes is no problem} -body {
    blocks::log_problem [case_text blocks_source_stepping.log]
} -result {}

test blocks-2 {a transient fallback is a problem} -body {
    blocks::log_problem [case_text blocks_transient_op.log]
} -result {Warning: Dynamic gmin stepping failed}

test blocks-3 {failed gmin stepping with no source stepping after it is a problem} -body {
    blocks::log_problem "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
} -result {Warning: Dynamic gmin stepping failed}

test blocks-4 {an error line is a problem} -body {
    blocks::log_problem "Note: Source stepping completed\nError: no such vector v(xq)\n"
} -result {Error: no such vector v(xq)}

test blocks-5 {a step that gets too small is a problem} -body {
    blocks::log_problem "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-07}

test blocks-6 {a clean log gives nothing} -body {
    blocks::log_problem "Circuit: * belvar block run\nbalance 0.0127\n"
} -result {}

cleanupTests
