package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable pi [expr {acos(-1)}]
}

# stage response about its zero: (1 + jf/fz)/((1 + jf/(fz (1 + x)))(1 + jf/fo)), as {dB degrees}
proc model::stage_response {f x fz fo} {
    variable pi
    set fp [expr {$fz * (1.0 + $x)}]
    set db [expr {10.0 * (log10(1.0 + ($f / $fz) ** 2) - log10(1.0 + ($f / $fp) ** 2) - log10(1.0 + ($f / $fo) ** 2))}]
    set deg [expr {180.0 / $pi * (atan($f / $fz) - atan($f / $fp) - atan($f / $fo))}]
    return [list $db $deg]
}

# fz and fo from a stage's response at maximum gain, normalised at its first frequency, with x
# known; a radian of phase weighs as much as a neper of gain
proc model::fit_stage_response {frequencies dbs degrees x} {
    if {[llength $frequencies] < 6 || [llength $dbs] != [llength $frequencies] || [llength $degrees] != [llength $frequencies]} {
        error "a stage response needs six or more points of gain and phase"
    }
    if {$x <= 0} {
        error "a stage response needs x above zero"
    }
    set reference [lindex $frequencies 0]
    set cost [list apply {{frequencies dbs degrees reference x point} {
        lassign $point lnfz lnfo
        set fz [expr {exp($lnfz)}]
        set fo [expr {exp($lnfo)}]
        lassign [model::stage_response $reference $x $fz $fo] db0 deg0
        set sum 0.0
        foreach f $frequencies db $dbs deg $degrees {
            lassign [model::stage_response $f $x $fz $fo] mdb mdeg
            set sum [expr {$sum + (($mdb - $db0) - ($db - [lindex $dbs 0])) ** 2
                + (0.1516 * (($mdeg - $deg0) - ($deg - [lindex $degrees 0]))) ** 2}]
        }
        return $sum
    }} $frequencies $dbs $degrees $reference $x]
    set point [fit::minimum $cost [list [expr {log(5e8)}] [expr {log(2e9)}]] {0.5 0.5}]
    lassign $point lnfz lnfo
    return [list [expr {exp($lnfz)}] [expr {exp($lnfo)}]]
}

# tail share of a stage against its tail gates
proc model::share {v v0 vs} {
    return [expr {1.0 / (1.0 + exp(($v - $v0) / $vs))}]
}

# x = gm Rs/2 of a stage against vctl: xa + xb s^alpha
proc model::stage_x {v xa xb v0 vs alpha} {
    return [expr {$xa + $xb * [model::share $v $v0 $vs] ** $alpha}]
}

# r and k of a stage from its swings at two input steps: the source nodes follow the input by
# r = x/(1 + x), and the output follows the source nodes by k = 2 RL/Rs, since one current
# runs through both; returns {ratios ks}
proc model::stage_swings {plus minus} {
    lassign $plus inputs_plus sources_plus outputs_plus
    lassign $minus inputs_minus sources_minus outputs_minus
    set count [llength $inputs_plus]
    if {$count == 0} {
        error "stage swings need one point or more"
    }
    foreach list [list $sources_plus $outputs_plus $inputs_minus $sources_minus $outputs_minus] {
        if {[llength $list] != $count} {
            error "stage swings need equal lists"
        }
    }
    set ratios {}
    set ks {}
    foreach i1 $inputs_plus i0 $inputs_minus s1 $sources_plus s0 $sources_minus o1 $outputs_plus o0 $outputs_minus {
        foreach value [list $i1 $i0 $s1 $s0 $o1 $o0] {
            if {![string is double -strict $value] || $value != $value} {
                error "stage swing '$value' is not a number"
            }
        }
        set input [expr {$i1 - $i0}]
        set source [expr {$s1 - $s0}]
        if {$input == 0 || $source == 0} {
            error "a stage swing of zero at the input or the source nodes"
        }
        set ratio [expr {$source / $input}]
        if {$ratio >= 1} {
            error "the source nodes swing [format %.4g $ratio] times the input"
        }
        lappend ratios $ratio
        lappend ks [expr {($o1 - $o0) / $source}]
    }
    return [list $ratios $ks]
}

# whether a source-node ratio is above the floor in dB, below which what little the tail still
# passes is lost in the feedthrough
proc model::above_floor {ratio floor_db} {
    return [expr {$ratio > 0 && 20.0 * log10($ratio) >= $floor_db}]
}

# xa, xb, v0, vs and alpha of a stage's x against vctl, fitted to its source-node ratio
# r = x/(1 + x) in dB over the points above the floor
proc model::fit_share_law {vctls ratios floor_db} {
    if {[llength $vctls] != [llength $ratios]} {
        error "a share law needs as many ratios as vctl points"
    }
    set used_v {}
    set used_x {}
    foreach v $vctls ratio $ratios {
        if {![string is double -strict $v] || ![string is double -strict $ratio] || $v != $v || $ratio != $ratio} {
            error "share law point '$v $ratio' is not a number"
        }
        if {$ratio >= 1} {
            error "a source-node ratio of [format %.4g $ratio] at vctl $v"
        }
        if {[model::above_floor $ratio $floor_db]} {
            lappend used_v $v
            lappend used_x [expr {$ratio / (1.0 - $ratio)}]
        }
    }
    if {[llength $used_v] < 6} {
        error "a share law needs six or more points above $floor_db dB"
    }

    # start from x at both ends and the vctl where it is halfway
    set xa [expr {max([lindex $used_x end], 1e-6)}]
    set xb [expr {max([lindex $used_x 0] - $xa, 1e-6)}]
    set v0 [lindex $used_v end]
    foreach v $used_v x $used_x {
        if {$x < $xa + $xb / 2.0} {
            set v0 $v
            break
        }
    }
    set cost [list apply {{vs xs point} {
        lassign $point lnxa lnxb v0 lnvs lnalpha
        set sum 0.0
        foreach v $vs x $xs {
            set model [model::stage_x $v [expr {exp($lnxa)}] [expr {exp($lnxb)}] $v0 [expr {exp($lnvs)}] [expr {exp($lnalpha)}]]
            set sum [expr {$sum + (20.0 * log10($model * (1.0 + $x) / ((1.0 + $model) * $x))) ** 2}]
        }
        return $sum
    }} $used_v $used_x]
    set start [list [expr {log($xa)}] [expr {log($xb)}] $v0 [expr {log(0.03)}] 0.0]
    set point [fit::minimum $cost $start {0.5 0.3 0.02 0.3 0.2}]
    lassign $point lnxa lnxb v0 lnvs lnalpha
    return [list [expr {exp($lnxa)}] [expr {exp($lnxb)}] $v0 [expr {exp($lnvs)}] [expr {exp($lnalpha)}]]
}

# the values with the tail on and off of a quantity that runs linearly with a tail's share
# (or a power of it), by least squares: {on off}
proc model::fit_ends {shares values} {
    if {[llength $shares] != [llength $values] || [llength $shares] < 3} {
        error "a law in the tail share needs three or more pairs"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "'$value' is not a positive number"
        }
    }
    lassign [fit::line $shares $values] slope off
    return [list [expr {$off + $slope}] $off]
}

# share of its tail that a square-law pair steers at y = v/vq, all of it from y = sqrt(2)
proc model::steer {y} {
    set clipped [expr {min(max($y, -sqrt(2.0)), sqrt(2.0))}]
    return [expr {$clipped * sqrt(1.0 - $clipped * $clipped / 4.0)}]
}

# tied-gate squarer: k vq^2 times the shares that its lower pair and its quad steer
proc model::square {v k vq} {
    return [expr {$k * $vq * $vq * [model::steer [expr {$v / $vq}]] ** 2}]
}

# mean of the square law over a carrier of the given peak, with the lower pair's signal scaled by
# gain and delayed by phase (radians) against the quad's
proc model::square_mean {peak k vq {gain 1.0} {phase 0.0}} {
    variable pi
    set count 64
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} {
        set angle [expr {2.0 * $pi * ($i + 0.5) / $count}]
        set lower [model::steer [expr {$gain * $peak * sin($angle - $phase) / $vq}]]
        set quad [model::steer [expr {$peak * sin($angle) / $vq}]]
        set sum [expr {$sum + $k * $vq * $vq * $lower * $quad}]
    }
    return [expr {$sum / $count}]
}

# k and vq of a square law from outputs counted from zero input, against a dc input or a
# carrier's peak (form dc or carrier, the latter with the lower pair's gain and phase); fitted in
# relative error, so that small outputs count
proc model::fit_square {inputs outputs form {gain 1.0} {phase 0.0}} {
    if {$form ni {dc carrier}} {
        error "a square law is fitted against dc or carrier, not '$form'"
    }
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 3} {
        error "a square law needs three or more input output pairs"
    }
    foreach u $inputs y $outputs {
        if {![string is double -strict $u] || ![string is double -strict $y] || $u != $u || $y != $y} {
            error "square law point '$u $y' is not a number"
        }
        if {$u <= 0 || $y <= 0} {
            error "square law point '$u $y' is not above zero"
        }
    }
    set k [expr {[lindex $outputs 0] / [lindex $inputs 0] ** 2 * ($form eq "carrier" ? 2.0 : 1.0)}]
    set cost [list apply {{inputs outputs form gain phase point} {
        lassign $point lnk lnvq
        set k [expr {exp($lnk)}]
        set vq [expr {exp($lnvq)}]
        set sum 0.0
        foreach u $inputs y $outputs {
            if {$form eq "carrier"} {
                set model [model::square_mean $u $k $vq $gain $phase]
            } else {
                set model [model::square $u $k $vq]
            }
            if {$model <= 0} {
                return 1e6
            }
            set sum [expr {$sum + log($model / $y) ** 2}]
        }
        return $sum
    }} $inputs $outputs $form $gain $phase]
    set start [list [expr {log($k)}] [expr {log(4.0 * [lindex $inputs end])}]]
    lassign [fit::minimum $cost $start {0.1 0.5}] lnk lnvq
    return [list [expr {exp($lnk)}] [expr {exp($lnvq)}]]
}

# frequency at which a response's phase has fallen 45 degrees from its first point, taken well
# below it: the pole of a low-pass or the corner of a high-pass
proc model::phase_corner {frequencies degrees} {
    if {[llength $frequencies] < 2 || [llength $degrees] != [llength $frequencies]} {
        error "a phase corner needs two or more points of phase"
    }
    set start [lindex $degrees 0]
    set previous ""
    foreach f $frequencies d $degrees {
        if {![string is double -strict $f] || ![string is double -strict $d] || $f <= 0} {
            error "phase point '$f $d' is not a frequency and a number"
        }
        set d [expr {$d - $start}]
        if {$previous ne "" && $d <= -45.0} {
            lassign $previous f0 d0
            set fraction [expr {(-45.0 - $d0) / ($d - $d0)}]
            return [expr {exp(log($f0) + $fraction * (log($f) - log($f0)))}]
        }
        set previous [list $f $d]
    }
    error "the phase never falls 45 degrees"
}

# linear input range of a limiting stage: output = a l tanh(input/l), a from the first points
proc model::fit_limit {inputs outputs} {
    if {[llength $inputs] < 6 || [llength $inputs] != [llength $outputs]} {
        error "a limit needs six or more input output pairs"
    }
    set u0 [lindex $inputs 0]
    set y0 [lindex $outputs 0]
    set du [expr {[lindex $inputs 1] - $u0}]
    if {$du == 0} {
        error "a limit needs a rising input"
    }
    set a [expr {([lindex $outputs 1] - $y0) / $du}]
    if {$a <= 0} {
        error "a limit needs a stage that amplifies"
    }
    set cost [list apply {{inputs outputs u0 y0 a point} {
        set l [expr {exp([lindex $point 0])}]
        set sum 0.0
        foreach u $inputs y $outputs {
            set sum [expr {$sum + ($a * $l * tanh(($u - $u0) / $l) - ($y - $y0)) ** 2}]
        }
        return $sum
    }} $inputs $outputs $u0 $y0 $a]
    set span [expr {[lindex $inputs end] - $u0}]
    set point [fit::minimum $cost [list [expr {log($span / 2.0)}]] {0.5}]
    return [expr {exp([lindex $point 0])}]
}

# two real poles from a low-pass response: at the -90 degree point f90^2 = p1 p2 and
# |H|^2 = 1/(2 + r + 1/r) with r = p2/p1; an inverting response is read from its 180 degrees
proc model::two_poles {frequencies magnitudes degrees} {
    if {[llength $frequencies] < 3 || [llength $magnitudes] != [llength $frequencies] || [llength $degrees] != [llength $frequencies]} {
        error "two poles need three or more points of gain and phase"
    }
    set reference [lindex $magnitudes 0]
    set start [expr {180.0 * round([lindex $degrees 0] / 180.0)}]
    set previous ""
    foreach f $frequencies m $magnitudes d $degrees {
        set d [expr {$d - $start}]
        if {$previous ne "" && $d <= -90.0} {
            lassign $previous f0 m0 d0
            set fraction [expr {(-90.0 - $d0) / ($d - $d0)}]
            set f90 [expr {exp(log($f0) + $fraction * (log($f) - log($f0)))}]
            set m90 [expr {exp(log($m0) + $fraction * (log($m) - log($m0))) / $reference}]
            set c [expr {1.0 / ($m90 * $m90) - 2.0}]
            set r [expr {$c > 2.0 ? ($c + sqrt($c * $c - 4.0)) / 2.0 : 1.0}]
            return [list [expr {$f90 / sqrt($r)}] [expr {$f90 * sqrt($r)}]]
        }
        set previous [list $f $m $d]
    }
    error "the response never reaches -90 degrees"
}

# frequency at which a response has fallen 3 dB below its first point
proc model::corner {frequencies magnitudes} {
    set target [expr {[lindex $magnitudes 0] / sqrt(2.0)}]
    set previous ""
    foreach f $frequencies m $magnitudes {
        if {$previous ne "" && $m <= $target} {
            lassign $previous f0 m0
            set fraction [expr {($target - $m0) / ($m - $m0)}]
            return [expr {exp(log($f0) + $fraction * (log($f) - log($f0)))}]
        }
        set previous [list $f $m]
    }
    error "the response never falls 3 dB"
}

# transconductance and saturated current of the ota from its output current against the
# detector difference: {balance gm imax}
proc model::ota {differences currents} {
    if {[llength $differences] < 5 || [llength $differences] != [llength $currents]} {
        error "the ota sweep needs five or more points"
    }
    set previous ""
    foreach d $differences i $currents {
        if {$previous ne ""} {
            lassign $previous d0 i0
            if {($i0 < 0) != ($i < 0)} {
                set gm [expr {($i - $i0) / ($d - $d0)}]
                set balance [expr {$d0 - $i0 / $gm}]
                set imax [expr {min(abs([lindex $currents 0]), abs([lindex $currents end]))}]
                if {$gm <= 0} {
                    error "the ota's current falls as the detector difference rises"
                }
                return [list $balance $gm $imax]
            }
        }
        set previous [list $d $i]
    }
    error "the ota's output current never crosses zero"
}

# mean peak-to-peak level over the last span of each tone run, the envelope taken over windows of
# one carrier period: a list of {amp level}
proc model::tone_levels {times values amps period span} {
    if {[llength $values] != [llength $times] || [llength $amps] != [llength $times]} {
        error "tone levels need equal lists of times, values and amplitudes"
    }
    set pieces [measure::segments $times $amps]
    if {[llength $pieces] == 0} {
        error "the run holds no tone"
    }
    set envelope [measure::envelope $times $values $period]
    set result {}
    foreach piece $pieces {
        lassign $piece amp from to
        if {$to - $from < $span} {
            error "the tone of $amp lasts [format %.3g [expr {$to - $from}]] s, less than $span s"
        }
        lappend result [list $amp [measure::level $envelope [expr {$to - $span}] $to]]
    }
    return $result
}

# level that the loop holds: the ota's mean output current over the last span of each tone run,
# interpolated to zero in the square of the level, since the current is close to linear in the
# detector's output
proc model::balance_level {times pins amps currents period span} {
    if {[llength $currents] != [llength $times]} {
        error "the balance needs as many currents as times"
    }
    set levels [model::tone_levels $times $pins $amps $period $span]
    if {[llength $levels] < 2} {
        error "the balance needs two tone levels or more"
    }
    set squares {}
    set means {}
    foreach piece [measure::segments $times $amps] entry $levels {
        lassign $piece amp from to
        set window {}
        foreach t $times i $currents {
            if {$t >= $to - $span && $t <= $to} {
                if {![string is double -strict $i] || $i != $i} {
                    error "ota current '$i' is not a number"
                }
                lappend window $t $i
            }
        }
        lappend squares [expr {[lindex $entry 1] ** 2}]
        lappend means [measure::time_mean $window]
    }
    if {[lindex $means 0] >= 0 || [lindex $means end] <= 0} {
        error "the ota current does not rise through zero between the tone levels"
    }
    return [expr {sqrt([measure::zero_crossing $squares $means])}]
}

# the balance level from a table of time, pins, amp and current, as the level bench writes it
proc model::balance_table {path period span} {
    set table [measure::read_table $path]
    return [model::balance_level [measure::column $table time] [measure::column $table pins] \
        [measure::column $table amp] [measure::column $table current] $period $span]
}

# the level furthest from a reference, as {dB index}
proc model::worst_db {levels reference} {
    if {![string is double -strict $reference] || $reference <= 0} {
        error "reference level '$reference' is not a positive number"
    }
    if {[llength $levels] == 0} {
        error "no levels to compare"
    }
    set worst ""
    set index 0
    foreach level $levels {
        if {![string is double -strict $level] || $level != $level || $level <= 0} {
            error "level '$level' is not a positive number"
        }
        set db [expr {abs(20.0 * log10($level / $reference))}]
        if {$worst eq "" || $db > [lindex $worst 0]} {
            set worst [list $db $index]
        }
        incr index
    }
    return $worst
}

# .model card of the verilog-a model
proc model::card {name parameters} {
    set card ".model $name belvar_model"
    foreach {key value} $parameters {
        append card " $key=[format %.6g $value]"
    }
    return $card
}
