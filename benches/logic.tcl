# calibration logic in icarus: the self-checking bench and the reset test
source [file join [file dirname [info script]] .. scripts logic.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

set benches {sar_cal_tb failures sar_cal_reset_tb unknown_outputs}
set figures {}
if {[catch {
    foreach {bench figure} $benches {
        set image [file join $work $bench.vvp]
        set log [file join $work $bench.log]
        file delete $image $log
        logic::run [file join $work $bench.compile.log] iverilog -g2012 -o $image \
            [file join $root benches $bench.sv] [file join $root rtl sar_cal.sv]
        logic::run $log vvp -n $image
        lappend figures $figure [logic::figure $log $figure]

        # what the bench printed besides its figure
        set channel [open $log r]
        foreach line [split [string trim [read $channel]] \n] {
            if {![regexp "^$figure\\s*=" $line]} {
                puts "$bench: $line"
            }
        }
        close $channel
    }
} message]} {
    puts stderr "logic bench: $message"
    exit 1
}

foreach {figure value} $figures {
    puts "$figure = $value"
}
