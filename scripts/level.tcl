# figures of the level bench from search.dat and level.dat: the output level at which the ota's
# output current crosses zero, from the tone's three levels
source [file join [file dirname [info script]] measure.tcl]

# an operating point that ngspice reached only by its transient fallback is not the bench's: the
# search's decisions and the replica's balance would rest on it
set log [file join $env(SIGNOFF_DIR) run.log]
if {![file readable $log]} {
    error "cannot read $log"
}
set channel [open $log r]
set text [read $channel]
close $channel
if {[regexp -line {^.*Transient op started.*$} $text line]} {
    error "an operating point fell back to a transient run ('[string trim $line]' in run.log), so the search and the balance are not the bench's"
}

set search [measure::read_table [file join $env(SIGNOFF_DIR) search.dat]]
set code [lindex [measure::column $search search_code] 0]
if {$code <= 0 || $code >= 63} {
    error "the detector search ended at code [expr {int($code)}], so the offset may lie beyond the trim range"
}

set table [measure::read_table [file join $env(SIGNOFF_DIR) level.dat]]
set times [measure::column $table time]
set pins [measure::column $table pins]
set currents [measure::column $table current]
set pieces [measure::segments $times [measure::column $table amp]]
if {[llength $pieces] != 3} {
    error "expected three tone levels, found [llength $pieces]"
}

# the ota current is close to linear in the detector's output, so in the square of the level
set envelope [measure::envelope $times $pins 5e-9]
set points {}
foreach piece $pieces {
    lassign $piece amp start stop
    set from [expr {$stop - 0.1e-6}]
    set level [measure::level $envelope $from $stop]
    set window {}
    foreach t $times i $currents {
        if {$t >= $from && $t <= $stop} {
            lappend window $t $i
        }
    }
    set mean [measure::time_mean $window]
    puts [format "tone at %.1f mVpp: ota output current %.4f uA" [expr {$level * 1e3}] [expr {$mean * 1e6}]]
    lappend points [list [expr {$level * $level}] $mean]
}
set squares {}
set means {}
foreach point [lsort -real -index 0 $points] {
    lappend squares [lindex $point 0]
    lappend means [lindex $point 1]
}
if {[lindex $means 0] > 0 || [lindex $means end] < 0} {
    error "the ota current does not cross zero between the tone levels, so the loop would settle outside them"
}
set level [expr {sqrt([measure::zero_crossing $squares $means])}]
puts [format "level_mvpp = %.3f" [expr {$level * 1e3}]]
puts [format "level_db = %.4f" [expr {20.0 * log10($level / 0.1)}]]
