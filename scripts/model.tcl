package require Tcl 8.6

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

# stage gain in dB against vctl: the tail share s = 1/(1 + exp((v - v0)/vs)) sets
# x = xa + xb s^alpha, and gain = k x/(1 + x)
proc model::stage_gain {v k xa xb v0 vs alpha} {
    set x [expr {$xa + $xb * (1.0 / (1.0 + exp(($v - $v0) / $vs))) ** $alpha}]
    return [expr {20.0 * log10($k * $x / (1.0 + $x))}]
}

# xa, xb, v0, vs and alpha of a stage's gain law, with k set at maximum gain; points below
# floor_db are left out, since the input's coupling past the stage carries them
proc model::fit_stage_law {vctls dbs k floor_db} {
    if {[llength $vctls] != [llength $dbs]} {
        error "a gain law needs as many gains as vctl points"
    }
    set used_v {}
    set used_db {}
    foreach v $vctls db $dbs {
        if {![string is double -strict $v] || ![string is double -strict $db] || $v != $v || $db != $db} {
            error "gain law point '$v $db' is not a number"
        }
        if {$db >= $floor_db} {
            lappend used_v $v
            lappend used_db $db
        }
    }
    if {[llength $used_v] < 6} {
        error "a gain law needs six or more points above $floor_db dB"
    }

    # start from the gain's x at both ends and its midpoint
    set xs {}
    foreach db $used_db {
        set gain [expr {10 ** ($db / 20.0)}]
        if {$gain >= $k} {
            error "stage gain [format %.2f $db] dB is above its limit k = [format %.2f $k]"
        }
        lappend xs [expr {$gain / ($k - $gain)}]
    }
    set xa [expr {max([lindex $xs end], 1e-6)}]
    set xb [expr {max([lindex $xs 0] - $xa, 1e-6)}]
    set v0 [lindex $used_v end]
    foreach v $used_v x $xs {
        if {$x < $xa + $xb / 2.0} {
            set v0 $v
            break
        }
    }
    set cost [list apply {{vs dbs k point} {
        lassign $point lnxa lnxb v0 lnvs lnalpha
        set sum 0.0
        foreach v $vs db $dbs {
            set sum [expr {$sum + ([model::stage_gain $v $k [expr {exp($lnxa)}] [expr {exp($lnxb)}] $v0 \
                [expr {exp($lnvs)}] [expr {exp($lnalpha)}]] - $db) ** 2}]
        }
        return $sum
    }} $used_v $used_db $k]
    set start [list [expr {log($xa)}] [expr {log($xb)}] $v0 [expr {log(0.03)}] 0.0]
    set point [fit::minimum $cost $start {0.5 0.3 0.02 0.3 0.2}]
    lassign $point lnxa lnxb v0 lnvs lnalpha
    return [list [expr {exp($lnxa)}] [expr {exp($lnxb)}] $v0 [expr {exp($lnvs)}] [expr {exp($lnalpha)}]]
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

# high-pass corner: where a response has risen to within 3 dB of its last point
proc model::highpass_corner {frequencies magnitudes} {
    return [model::corner [lreverse $frequencies] [lreverse $magnitudes]]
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

# .model card of the verilog-a model
proc model::card {name parameters} {
    set card ".model $name belvar_model"
    foreach {key value} $parameters {
        append card " $key=[format %.6g $value]"
    }
    return $card
}
