# figures of the system bench from system.dat: time, vout, vcmo and the bench's tone amplitude amp
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) system.dat]]
set times [measure::column $table time]
set vout [measure::column $table vout]
set vcmo [measure::column $table vcmo]
set amps [measure::column $table amp]

set envelope [measure::envelope $times $vout 5e-9]
set pieces [measure::segments $times $amps]
if {[llength $pieces] != 3} {
    error "expected three tone levels, found [llength $pieces]"
}

set levels {}
set modes {}
foreach piece $pieces {
    lassign $piece amp start stop
    set from [expr {$stop - 0.3e-6}]
    set level [measure::level $envelope $from $stop]
    lappend levels $level
    set cm 0
    set count 0
    foreach t $times v $vcmo {
        if {$t >= $from && $t < $stop} {
            set cm [expr {$cm + $v}]
            incr count
        }
    }
    lappend modes [expr {$cm / $count}]
    puts [format "input %.0f mVpp: output %.2f mVpp, common mode %.4f V" \
        [expr {$amp * 1e3}] [expr {$level * 1e3}] [expr {$cm / $count}]]
}

lassign [lindex $pieces 1] amp step stop
set final [lindex $levels 1]
set segment {}
foreach point $envelope {
    if {[lindex $point 0] < $stop} {
        lappend segment $point
    }
}
set settle [measure::settle_time $segment $step $final 1.0]
set peak 0.0
foreach point $envelope {
    lassign $point t pp
    if {$t > $step && $t < $stop} {
        set peak [expr {max($peak, $pp)}]
    }
}

puts [format "overshoot_pct = %.3f" [expr {100.0 * ($peak / $final - 1.0)}]]
puts [format "spread_db = %.4f" [measure::spread_db $levels]]
puts [format "level_mvpp = %.3f" [expr {1e3 * ([tcl::mathop::+ {*}$levels] / [llength $levels])}]]
puts [format "settle_us = %.4f" [expr {$settle * 1e6}]]
puts [format "vcmo_min_v = %.4f" [tcl::mathfunc::min {*}$modes]]
puts [format "vcmo_max_v = %.4f" [tcl::mathfunc::max {*}$modes]]
