package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. flow reports.tcl]
set cases [file join [file dirname [info script]] cases]

test flow-violations-1 {drc and the last antenna check add up} -body {
    flowreport::violations [file join $cases flow_route_metrics.json]
} -result 5

test flow-violations-2 {a clean route counts zero} -setup {
    set path [makeFile {{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}} clean.json]
} -body {
    flowreport::violations $path
} -result 0

test flow-violations-3 {a missing antenna count fails} -body {
    flowreport::violations [file join $cases flow_route_no_antenna.json]
} -returnCodes error -match glob -result {*has no detailedroute__antenna__violating__nets}

test flow-violations-4 {a negative count fails} -body {
    flowreport::violations [file join $cases flow_route_negative.json]
} -returnCodes error -match glob -result {*detailedroute__route__drc_errors is '-1', not a count}

test flow-violations-5 {a cut metrics file fails} -body {
    flowreport::violations [file join $cases flow_route_garbled.json]
} -returnCodes error -match glob -result {*is no metrics file*}

test flow-violations-6 {a missing metrics file fails} -body {
    flowreport::violations [file join $cases no_such_file.json]
} -returnCodes error -match glob -result {cannot read *}

test flow-violations-7 {a list in place of the metrics fails} -setup {
    set path [makeFile {[1, 2, 3]} list.json]
} -body {
    flowreport::violations $path
} -returnCodes error -match glob -result {*holds no object of metrics}

test flow-slack-1 {a setup miss is the worst} -body {
    flowreport::worst_slack [file join $cases flow_timing_setup_worse.log]
} -result -0.2150

test flow-slack-2 {a hold slack below the setup slack is the worst} -body {
    flowreport::worst_slack [file join $cases flow_timing_hold_worse.log]
} -result 0.3466

test flow-slack-3 {a log without the hold line fails} -body {
    flowreport::worst_slack [file join $cases flow_timing_no_hold.log]
} -returnCodes error -match glob -result {*has 0 worst slack min lines, expected 1}

test flow-slack-4 {no constrained path fails} -body {
    flowreport::worst_slack [file join $cases flow_timing_unconstrained.log]
} -returnCodes error -match glob -result {*cannot read 'worst slack max INF'}

test flow-slack-5 {a garbled number fails} -body {
    flowreport::worst_slack [file join $cases flow_timing_garbled.log]
} -returnCodes error -match glob -result {*cannot read 'worst slack min 0.34.66'}

test flow-slack-6 {two corners in one log fail} -body {
    flowreport::worst_slack [file join $cases flow_timing_twice.log]
} -returnCodes error -match glob -result {*has 2 worst slack max lines, expected 1}

test flow-slack-8 {setup and hold come back apart, setup first} -body {
    flowreport::slacks [file join $cases flow_timing_hold_worse.log]
} -result {8.7464 0.3466}

test flow-slack-9 {a setup miss comes back as the setup slack} -body {
    lindex [flowreport::slacks [file join $cases flow_timing_setup_worse.log]] 0
} -result -0.2150

test flow-slack-10 {a log without the setup line fails} -body {
    flowreport::slacks [file join $cases flow_timing_no_setup.log]
} -returnCodes error -match glob -result {*has 0 worst slack max lines, expected 1}

test flow-slack-7 {a missing log fails} -body {
    flowreport::worst_slack [file join $cases no_such_file.log]
} -returnCodes error -match glob -result {cannot read *}

cleanupTests
