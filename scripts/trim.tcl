# figures of the trim bench from trim.dat: time, vout and the bench's window marks
source [file join [file dirname [info script]] measure.tcl]

# mean of vout over the second half of the window marked with mark
proc window_mean {times values marks mark} {
    set inside {}
    foreach t $times v $values m $marks {
        if {abs($m - $mark) < 0.01} {
            lappend inside $t $v
        }
    }
    if {[llength $inside] < 8} {
        error "window $mark has too few points"
    }
    set start [lindex $inside 0]
    set stop [lindex $inside end-1]
    set middle [expr {($start + $stop) / 2.0}]
    set sum 0.0
    set count 0
    foreach {t v} $inside {
        if {$t >= $middle} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

set table [measure::read_table [file join $env(SIGNOFF_DIR) trim.dat]]
set times [measure::column $table time]
set vout [measure::column $table vout]
set marks [measure::column $table mark]

set before [window_mean $times $vout $marks 1]
set plus [window_mean $times $vout $marks 2]
set minus [window_mean $times $vout $marks 3]
lassign [measure::offset_from_steps $plus $minus 1e-3] offset gain

puts [format "gain_db = %.3f" [expr {20.0 * log10($gain)}]]
puts [format "offset_mv = %.4f" [expr {abs($offset) * 1e3}]]
puts [format "pretrim_mv = %.4f" [expr {abs($before / $gain) * 1e3}]]
