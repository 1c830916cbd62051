source [file join [file dirname [file normalize [info script]]] reports.tcl]

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set channel [open $log r]
        set lines [lrange [split [string trim [read $channel]] \n] end-15 end]
        close $channel
        error "[lindex $args 0] stopped ($message), see $log:\n[join $lines \n]"
    }
}

proc main {} {
    global env flow_dir root corners

    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        error "FLOW_HOME is not set to the OpenROAD flow's folder"
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set run [file normalize $env(SIGNOFF_DIR)]
    } else {
        set run [file join $root build flow]
    }
    foreach folder {logs objects reports results} {
        file delete -force [file join $run $folder]
    }
    file mkdir $run
    set start [clock seconds]

    # finish ends at the final database and gds, ahead of the flow's lvs step, which fails as installed
    cd $run
    run_logged [file join $run flow.log] make -j1 -f $env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$run NUM_CORES=2 finish
    cd $root

    set stage ihp-sg13g2/sar_cal/base
    set results [file join $run results $stage]
    set violations [flowreport::violations [file join $run logs $stage 5_2_route.json]]

    # one corner loaded at a time, with the flow's extracted parasitics
    set slack {}
    set sides {}
    dict for {corner lib} $corners {
        set env(TIMING_LIB) [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib $lib]
        set env(TIMING_ODB) [file join $results 6_final.odb]
        set env(TIMING_SPEF) [file join $results 6_final.spef]
        set env(TIMING_SDC) [file join $flow_dir constraint.sdc]
        set log [file join $run timing_$corner.log]
        run_logged $log openroad -exit -no_init -no_splash -threads 2 [file join $flow_dir timing.tcl]
        dict set slack $corner [flowreport::worst_slack $log]
        lassign [flowreport::slacks $log] setup hold
        dict set sides $corner [list $setup $hold]
    }

    set channel [open [file join $run flow.log] a]
    puts $channel "wall time [expr {[clock seconds] - $start}] s"
    close $channel

    puts "violations = $violations"
    dict for {corner lib} $corners {
        lassign [dict get $sides $corner] setup hold
        puts "${corner}_setup_ns = $setup"
        puts "${corner}_hold_ns = $hold"
    }
    puts "slack_slow_ns = [dict get $slack slow]"
    puts "slack_fast_ns = [dict get $slack fast]"
}

if {[catch main message]} {
    puts stderr "flow: $message"
    exit 1
}
