package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts logic.tcl]
set cases [file join [file dirname [info script]] cases]

test logic-figure-1 {the failure count of a bench log} -body {
    logic::figure [file join $cases logic_bench.log] failures
} -result 3

test logic-figure-2 {each figure is read by its own name, in either order} -body {
    set path [file join $cases logic_both.log]
    list [logic::figure $path failures] [logic::figure $path unknown_outputs]
} -result {2 5}

test logic-figure-3 {a log without the figure line fails} -body {
    logic::figure [file join $cases logic_crash.log] unknown_outputs
} -returnCodes error -match glob -result {*has no line 'unknown_outputs = N'}

test logic-figure-4 {a garbled figure line fails} -body {
    logic::figure [file join $cases logic_garbled.log] failures
} -returnCodes error -match glob -result {*'failures = 3x' is not a count}

test logic-figure-5 {a negative count fails} -body {
    logic::figure [file join $cases logic_negative.log] failures
} -returnCodes error -match glob -result {*'failures = -1' is not a count}

test logic-figure-6 {a figure printed twice fails} -body {
    logic::figure [file join $cases logic_twice.log] failures
} -returnCodes error -match glob -result {*has 2 lines 'failures = N'}

test logic-figure-7 {a missing log fails} -body {
    logic::figure [file join $cases no_such_bench.log] failures
} -returnCodes error -match glob -result {cannot read *}

test logic-run-1 {a bench that does not compile fails} -setup {
    set folder [makeDirectory logic_broken]
} -body {
    logic::run [file join $folder compile.log] iverilog -g2012 -o [file join $folder broken.vvp] \
        [file join $cases logic_broken.sv]
} -cleanup {
    removeDirectory logic_broken
} -returnCodes error -match glob -result {iverilog failed with exit status *syntax error*}

test logic-run-2 {a bench that stops on a fatal error fails} -setup {
    set folder [makeDirectory logic_fatal]
    logic::run [file join $folder compile.log] iverilog -g2012 -o [file join $folder fatal.vvp] \
        [file join $cases logic_fatal.sv]
} -body {
    logic::run [file join $folder run.log] vvp -n [file join $folder fatal.vvp]
} -cleanup {
    removeDirectory logic_fatal
} -returnCodes error -match glob -result {vvp failed with exit status 1*stopped before its figure*}

test logic-run-3 {a simulator that is not installed fails} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory logic_empty_path]
    array unset ::auto_execs
} -body {
    logic::run [file join [temporaryDirectory] never.log] iverilog -V
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
    removeDirectory logic_empty_path
} -returnCodes error -result {iverilog is not installed}

cleanupTests
