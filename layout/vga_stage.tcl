# mirror axis at x = 0, with the srcp and outn side on the left

if {[info commands sg13g2::sg13_lv_pmos_draw] eq "" || [info commands magic::gencell] eq ""} {
    puts stderr "vga_stage: the SG13G2 device generators are not loaded"
    exit 1
}

# device sizes, as in xschem/vga_stage.sch

set mos_l 0.13
set pair_w 240
set pair_nf 20
set tail_w 252
set tail_nf 36
set aux_w 42
set aux_nf 6
set bleed_w 70
set bleed_l 1
set bleed_nf 8
set rs_w 5.78
set rs_l 41.6
set cs_side 26.9
set cs_m 4
set load_w 2.5
set load_l 77.355

# the arrays split every device into two quadrants or rows of equal units
set tail_units 3
foreach {count parts} [list $pair_nf 4 $tail_nf [expr {2 * $tail_units}] $aux_nf 2 $bleed_nf 4] {
    if {$count % $parts != 0} {
        puts stderr "vga_stage: $count fingers do not split into $parts equal units"
        exit 1
    }
}

drc off
load vga_stage
snap internal

# drawing helpers, in um

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# via cuts centred on (x, y): via2 alone, other levels with their own metal on both sides
proc via2 {x y width height} {
    rect via2 [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via {level x y width height} {
    foreach layer [list metal$level metal[expr {$level + 1}]] {
        rect $layer [expr {$x - $width / 2.0 - 0.05}] [expr {$y - $height / 2.0 - 0.05}] \
            [expr {$x + $width / 2.0 + 0.05}] [expr {$y + $height / 2.0 + 0.05}]
    }
    rect via$level [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via arrays filling a rectangle, one level after another
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
            [expr {abs($x2 - $x1) - 0.1}] [expr {abs($y2 - $y1) - 0.1}]
    }
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# place a generated device with its bounding box centred on (x, y); flip mirrors it left to right
proc place {name device x y flip args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    if {$flip} {
        sideways
    }
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um
    select clear
    return [list $width $height]
}

# MOS unit: every even diffusion strip is the common terminal, every odd one the drain.
# Records its strips and gate bars for the track connections below.
set strips {}
set gate_bars {}

proc unit_width {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.92}]
}

proc mos_unit {name x y w l nf common drain gate flip args} {
    global strips gate_bars
    place $name sg13_lv_pmos $x $y $flip w $w l $l nf $nf conn_gates 1 {*}$args
    set pitch [expr {$l + 0.38}]
    set sign [expr {$flip ? -1 : 1}]

    # the generator's drains are the even strips, its sources the odd ones
    set cover [dict merge {viadrn 100 viasrc 100} $args]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + $sign * ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            set net $common
            set reach [expr {[dict get $cover viadrn] / 100.0 * ($w / 2.0 - 0.18)}]
        } else {
            set net $drain
            set reach [expr {[dict get $cover viasrc] / 100.0 * ($w / 2.0 - 0.18)}]
        }
        lappend strips [list $net $xs [expr {$y - $reach}] [expr {$y + $reach}]]
    }
    set half [expr {$nf / 2.0 * $pitch}]
    foreach side {1 -1} {
        lappend gate_bars [list $gate [expr {$x - $half}] [expr {$x + $half}] \
            [expr {$y + $side * ($w / 2.0 + 0.22)}] $name $pitch]
    }
}

# n-well tap strip at x, from y1 to y2, brought up to metal2
proc ntap {net x y1 y2} {
    global strips
    rect nsubdiff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect nsubdiffcont [expr {$x - 0.08}] [expr {$y1 + 0.2}] [expr {$x + 0.08}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.12}] [expr {$x + 0.13}] [expr {$y2 - 0.12}]
    rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.25}] [expr {$x + 0.1}] [expr {$y2 - 0.25}]
    rect metal2 [expr {$x - 0.1}] [expr {$y1 + 0.2}] [expr {$x + 0.1}] [expr {$y2 - 0.2}]
    lappend strips [list $net $x [expr {$y1 + 0.25}] [expr {$y2 - 0.25}]]
}

# p+ substrate tap strip with its metal1, from (x1, y1) to (x2, y2)
proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect psubdiffcont [expr {$x - 0.08}] [expr {$y1 + 0.2}] [expr {$x + 0.08}] [expr {$y2 - 0.2}]
    }
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# metal3 track over strips: a via2 wherever a strip of its own net crosses it
proc track {net x1 x2 y width} {
    global strips
    hwire metal3 $x1 $x2 $y $width
    foreach strip $strips {
        lassign $strip strip_net xs ys1 ys2
        if {$strip_net ne $net || $xs < $x1 || $xs > $x2} continue
        if {$y - $width / 2.0 < $ys1 || $y + $width / 2.0 > $ys2} continue
        via2 $xs $y 0.2 [expr {$width - 0.1}]
    }
}

# metal2 stub from a unit's gate bar to its gate track, with the via2 at the track
proc gate_stub {name side x track_y} {
    global gate_bars
    set ys {}
    foreach bar $gate_bars {
        lassign $bar net bar_x1 bar_x2 bar_y bar_name bar_pitch
        if {$bar_name eq $name} {
            lappend ys $bar_y
            set bx1 $bar_x1
            set pitch $bar_pitch
        }
    }
    set ys [lsort -real $ys]
    set by [expr {$side eq "bottom" ? [lindex $ys 0] : [lindex $ys end]}]

    # on the nearest gate contact, since the contact pads stand proud of the bar
    set finger [expr {round(($x - $bx1) / $pitch - 0.5)}]
    set x [expr {$bx1 + ($finger + 0.5) * $pitch}]
    vwire metal2 $x $by $track_y 0.3
    rect metal2 [expr {$x - 0.15}] [expr {$track_y - 0.2}] [expr {$x + 0.15}] [expr {$track_y + 0.2}]
    via2 $x $track_y 0.2 0.2
}

# metal1 and metal2 along the gate bars of units placed side by side, so that one stub serves them all
proc join_bars {names} {
    global gate_bars
    set spans [dict create]
    foreach bar $gate_bars {
        lassign $bar net bar_x1 bar_x2 bar_y bar_name bar_pitch
        if {$bar_name ni $names} continue
        if {[dict exists $spans $bar_y]} {
            lassign [dict get $spans $bar_y] x1 x2
            dict set spans $bar_y [list [expr {min($x1, $bar_x1)}] [expr {max($x2, $bar_x2)}]]
        } else {
            dict set spans $bar_y [list $bar_x1 $bar_x2]
        }
    }
    dict for {bar_y span} $spans {
        lassign $span x1 x2
        hwire metal1 $x1 $x2 $bar_y 0.2
        hwire metal2 $x1 $x2 $bar_y 0.2
    }
}

# ties a dummy's gate bars to its middle strip
proc dummy_tie {x y w} {
    foreach side {1 -1} {
        set ys [expr {$y + $side * ($w / 2.0 - 0.2)}]
        set yb [expr {$y + $side * ($w / 2.0 + 0.2)}]
        vwire metal2 $x $ys $yb 0.31
    }
}

# derived sizes

set pair_finger [expr {double($pair_w) / $pair_nf}]
set pair_units [expr {$pair_nf / 4}]
set pair_unit [unit_width $mos_l 2]
set pair_pitch [expr {$pair_unit - 0.32}]
set pair_half [expr {$pair_finger / 2.0 + 0.37}]
set pair_contact [expr {0.5 * ($pair_finger / 2.0 - 0.18)}]
set drain_cover [expr {round(100.0 * 1.25 / ($pair_finger / 2.0 - 0.18))}]

set tail_finger [expr {double($tail_w) / $tail_nf}]
set tail_unit_nf [expr {$tail_nf / 2 / $tail_units}]
set tail_unit [unit_width $mos_l $tail_unit_nf]
set tail_pitch [expr {$tail_unit - 0.32}]
set aux_finger [expr {double($aux_w) / $aux_nf}]
set aux_unit [unit_width $mos_l [expr {$aux_nf / 2}]]
set tail_half [expr {max($tail_finger, $aux_finger) / 2.0 + 0.37}]

set bleed_finger [expr {double($bleed_w) / $bleed_nf}]
set bleed_units [expr {$bleed_nf / 4}]
set bleed_pitch [expr {[unit_width $bleed_l 2] - 0.32}]

set load_pitch [expr {$load_w + 0.18}]
set load_head [expr {$load_l / 2.0 + 0.35}]
set load_height [expr {$load_l + 0.7}]
set cs_pitch [expr {$cs_side + 1.8}]
set cs_width [expr {$cs_side + 1.2}]
set cs_height [expr {$cs_m * $cs_pitch}]
set rs_head [expr {$rs_l / 2.0 + 0.2}]

# x positions, right half; the left half is the mirror image

set pair_first [expr {1.0 + $pair_unit / 2.0}]
set pair_last [expr {$pair_first + ($pair_units - 1) * $pair_pitch}]
set pair_dummy [expr {$pair_last + $pair_unit}]
set pair_tap [expr {$pair_dummy + 1.57}]
set pair_edge [expr {$pair_dummy + 2.31}]

set aux_x [expr {0.2 + $aux_unit / 2.0}]
set tail_first [expr {$aux_x + $aux_unit / 2.0 + 0.4 + $tail_unit / 2.0}]
set tail_last [expr {$tail_first + ($tail_units - 1) * $tail_pitch}]
set tail_dummy [expr {$tail_last + ($tail_unit + $pair_unit) / 2.0}]
set tail_tap [expr {$tail_dummy + 1.57}]
set tail_edge [expr {$tail_dummy + 2.31}]

set bleed_first [expr {0.64 + [unit_width $bleed_l 2] / 2.0 + 0.05}]
set bleed_last [expr {$bleed_first + ($bleed_units - 1) * $bleed_pitch}]
set bleed_reach [expr {$bleed_last + 0.4}]
set bleed_tap [expr {$bleed_reach + 3.04}]
set bleed_edge [expr {$bleed_tap + 0.64}]

# source strap: metal4 from the Cs plates past the Rs head and the pair rows to the tails
set strap_in [expr {$rs_head + 0.5}]
set strap_out [expr {$rs_head + 4.3}]
set strap_x [expr {($strap_in + $strap_out) / 2.0}]
set ring_in [expr {$strap_out + 0.4}]
set ring_out [expr {$ring_in + 0.8}]
set vdd_x [expr {max($tail_edge, $strap_in - 3.6) + 1.7}]
set out_x [expr {$load_pitch * 2 + 0.7}]
set cs_x [expr {$out_x + 2.5 + $cs_width / 2.0}]
set edge [expr {max($cs_x + $cs_width / 2.0, $ring_out + 2.0, $bleed_edge) + 0.5}]

# y positions, bottom up

set vss_top 2.4
set band_y [expr {$vss_top + 1.5}]
set cs_y [expr {$band_y + $cs_height / 2.0}]
set cs_top [expr {$band_y + $cs_height}]
set load_y [expr {$band_y + 0.6 + $load_height / 2.0}]

# bleed rows between the loads and the guard ring, so that the output straps end at the pair
set load_top [expr {$load_y + $load_height / 2.0 + 4.0}]
set ring_y1 [expr {max($cs_top + 3.0, $load_top + 1.0 + 12.15 + 2 * 4.7 + 1.5)}]
set bleed_y1 [expr {$ring_y1 - 1.5 - 4.7}]
set bleed_y2 [expr {$bleed_y1 - 12.15}]
set pair_y2 [expr {$ring_y1 + 0.8 + 0.8 + $pair_half}]
set rs_y [expr {$pair_y2 + $pair_half + 2.7 + $rs_w / 2.0}]
set pair_y1 [expr {2 * $rs_y - $pair_y2}]
set ring_y2 [expr {$pair_y1 + $pair_half + 0.8}]

set tail_y2 [expr {$ring_y2 + 0.8 + 1.0 + $tail_half}]
set tail_y1 [expr {$tail_y2 + 10.4}]
set vdd_bottom [expr {$tail_y1 + $tail_half + 1.5}]
set vdd_top [expr {$vdd_bottom + 2.4}]

# loads: four rsil bars, outn outp outp outn from the left. Each side is two bars in
# series, joined at the top, with the output head and the vss head at the bottom.

place rload rsil 0 $load_y 0 w $load_w l $load_l nx 4 bar 0 guard 0
foreach column {0 1 2 3} {
    set load_x($column) [expr {($column - 1.5) * $load_pitch}]
}
set head_bottom [expr {$load_y - $load_l / 2.0 - 0.35}]
set head_top [expr {$load_y + $load_l / 2.0 + 0.35}]

# vss rail: substrate taps under metal1 to metal3, 2.4 um carries the 3 mA of both loads
ptap [expr {-$edge}] 0 $edge $vss_top
foreach layer {metal2 metal3} {
    rect $layer [expr {-$edge}] 0 $edge $vss_top
}
stack 1 3 [expr {-$edge + 0.5}] 0.3 [expr {$edge - 0.5}] [expr {$vss_top - 0.3}]

# vss heads of bars 1 and 3 straight down to the rail in metal1 as wide as the bar
foreach column {1 3} {
    rect metal1 [expr {$load_x($column) - $load_w / 2.0 + 0.05}] [expr {$vss_top - 0.2}] \
        [expr {$load_x($column) + $load_w / 2.0 - 0.05}] [expr {$head_bottom + 0.1}]
}

# output heads of bars 0 and 2: metal1 pads below the head with ten via1 each, for 1.5 mA,
# kept 0.3 um off the head's own via1 row
set out_pad [expr {$head_bottom - 1.05}]
foreach {net column} {outn 0 outp 2} {
    set x1 [expr {$load_x($column) - $load_w / 2.0 + 0.05}]
    set x2 [expr {$load_x($column) + $load_w / 2.0 - 0.05}]
    rect metal1 $x1 [expr {$head_bottom - 1.5}] $x2 [expr {$head_bottom + 0.1}]
    rect metal2 $x1 [expr {$head_bottom - 1.5}] $x2 [expr {$head_bottom + 0.3}]
    stack 1 2 $x1 [expr {$head_bottom - 1.5}] $x2 [expr {$head_bottom - 0.2}]
}

# series joints at the top: bars 1 and 2 in metal1 two um tall, bars 0 and 3 in metal2 over them
rect metal1 [expr {$load_x(1) - $load_w / 2.0 + 0.05}] [expr {$head_top - 0.1}] \
    [expr {$load_x(2) + $load_w / 2.0 - 0.05}] [expr {$head_top + 2.0}]
foreach column {0 3} {
    set x1 [expr {$load_x($column) - $load_w / 2.0 + 0.05}]
    set x2 [expr {$load_x($column) + $load_w / 2.0 - 0.05}]
    rect metal1 $x1 [expr {$head_top - 0.1}] $x2 [expr {$head_top + 1.6}]
    stack 1 2 $x1 [expr {$head_top + 0.25}] $x2 [expr {$head_top + 1.6}]
}
rect metal2 [expr {$load_x(0) - $load_w / 2.0}] [expr {$head_top + 2.4}] \
    [expr {$load_x(3) + $load_w / 2.0}] [expr {$head_top + 4.0}]
foreach column {0 3} {
    rect metal2 [expr {$load_x($column) - $load_w / 2.0}] [expr {$head_top - 0.3}] \
        [expr {$load_x($column) + $load_w / 2.0}] [expr {$head_top + 4.0}]
}

# Cs: a column of cap_cmim beside the loads on each side. The left column is Ccsn, whose
# bottom plate is srcp, so each bottom plate sits on the strap of its own side.

place ccsn cap_cmim [expr {-$cs_x}] $cs_y 0 w $cs_side l $cs_side nx 1 ny $cs_m
place ccsp cap_cmim $cs_x $cs_y 0 w $cs_side l $cs_side nx 1 ny $cs_m

# input pair: 2 x 2 cross-coupled quadrants of two-finger units, each quadrant in its
# own n-well, with a dummy and a tap at the outer end. The kit draws its length
# mismatch once per device, so several devices a quadrant average it where one would not.
# Drain vias only near the output tracks in the middle, to keep metal2 off the outputs.

foreach {row y left right} [list 1 $pair_y1 a b 2 $pair_y2 b a] {
    foreach {side sign flip} {left -1 0 right 1 1} {
        set unit [set $side]
        if {$unit eq "a"} {
            set src srcp; set drn outn; set gate inp
        } else {
            set src srcn; set drn outp; set gate inn
        }
        set names {}
        for {set k 0} {$k < $pair_units} {incr k} {
            set x [expr {$sign * ($pair_first + $k * $pair_pitch)}]
            mos_unit mp${unit}_${row}_$k $x $y $pair_finger $mos_l 2 $src $drn $gate $flip viadrn 0 viasrc $drain_cover diffcov 50
            lappend names mp${unit}_${row}_$k
        }
        join_bars $names
        mos_unit md${unit}_$row [expr {$sign * $pair_dummy}] $y $pair_finger $mos_l 2 $src $src $src $flip
        dummy_tie [expr {$sign * $pair_dummy}] $y $pair_finger
        ntap $src [expr {$sign * $pair_tap}] [expr {$y - $pair_half + 0.57}] [expr {$y + $pair_half - 0.57}]
        rect nwell [expr {$sign * 1.0}] [expr {$y - $pair_half}] [expr {$sign * $pair_edge}] [expr {$y + $pair_half}]
    }
}

# pair tracks: sources 1.5 um wide (3 mA) in metal3 and again in metal4, outputs 0.5 um
# (1 mA, half a side each) in metal3. A source track runs from its strap across the whole row.
# Contacts cover half the finger and the source strips get metal2 only under their own
# track, because full-length metal1 and metal2 beside the drains added about 35 fF to each output.
set src_dy [expr {$pair_contact - 0.8}]
set pair_out_dy 0.6
set pair_strips {}
foreach strip $strips {
    lassign $strip net xs ys1 ys2
    if {$net in {srcp srcn} && $ys1 == $ys2} {
        set dy [expr {($net eq "srcp" ? 1 : -1) * (abs($ys1 - $pair_y1) < 1 ? 1 : -1) * $src_dy}]
        set y [expr {$ys1 + $dy}]
        rect metal1 [expr {$xs - 0.105}] [expr {$y - 0.75}] [expr {$xs + 0.105}] [expr {$y + 0.75}]
        rect via1 [expr {$xs - 0.1}] [expr {$y - 0.65}] [expr {$xs + 0.1}] [expr {$y + 0.65}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y - 0.75}] [expr {$xs + 0.1}] [expr {$y + 0.75}]
        lappend pair_strips [list $net $xs [expr {$y - 0.8}] [expr {$y + 0.8}]]
    } else {
        lappend pair_strips $strip
    }
}
set strips $pair_strips
foreach {row y dy} [list 1 $pair_y1 1 2 $pair_y2 -1] {
    foreach {net sign} {srcp -1 srcn 1} {
        set ys [expr {$y - $sign * $dy * $src_dy}]
        set x1 [expr {$sign * $strap_out}]
        set x2 [expr {-$sign * $pair_edge}]
        track $net [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $ys 1.5
        rect metal4 [expr {min($x1, $x2)}] [expr {$ys - 0.75}] [expr {max($x1, $x2)}] [expr {$ys + 0.75}]
        set x3 [expr {min($x1, $x2) + 0.2}]
        set x4 [expr {max($x1, $x2) - 0.2}]
        for {set x $x3} {$x < $x4 - 1.0} {set x [expr {$x + 2.5}]} {
            set xe [expr {min($x + 2.0, $x4)}]
            via 3 [expr {($x + $xe) / 2.0}] $ys [expr {$xe - $x - 0.1}] 1.3
        }
    }
}
set outer [expr {$pair_first - $pair_unit / 2.0}]
track outn [expr {-$pair_edge}] [expr {-$outer}] [expr {$pair_y1 + $pair_out_dy}] 0.5
track outp $outer $pair_edge [expr {$pair_y1 - $pair_out_dy}] 0.5
track outn [expr {-$out_x - 1.0}] $pair_edge [expr {$pair_y2 - $pair_out_dy}] 0.5
track outp [expr {-$pair_edge}] [expr {$out_x + 1.0}] [expr {$pair_y2 + $pair_out_dy}] 0.5

# input tracks: one pair above Rs for row 1 and one below for row 2, joined at the cell edge
set gate_gap [expr {$rs_w / 2.0 + 0.75}]
set inp_y1 [expr {$rs_y + $gate_gap}]
set inn_y1 [expr {$rs_y + $gate_gap + 0.8}]
set inp_y2 [expr {$rs_y - $gate_gap - 0.8}]
set inn_y2 [expr {$rs_y - $gate_gap}]
set stub [expr {$pair_first + 2 * $pair_pitch}]
hwire metal3 [expr {-$edge}] [expr {$stub + 0.5}] $inp_y1 0.5
hwire metal3 [expr {-$edge}] [expr {$stub + 0.5}] $inp_y2 0.5
hwire metal3 [expr {-$stub - 0.5}] $edge $inn_y1 0.5
hwire metal3 [expr {-$stub - 0.5}] $edge $inn_y2 0.5
gate_stub mpa_1_2 bottom [expr {-$stub}] $inp_y1
gate_stub mpb_1_2 bottom $stub $inn_y1
gate_stub mpb_2_2 top [expr {-$stub}] $inn_y2
gate_stub mpa_2_2 top $stub $inp_y2
foreach {sign y1 y2} [list -1 $inp_y1 $inp_y2 1 $inn_y1 $inn_y2] {
    set x [expr {$sign * ($edge - 0.4)}]
    vwire metal2 $x [expr {$y2 - 0.25}] [expr {$y1 + 0.25}] 0.4
    via2 $x $y1 0.2 0.3
    via2 $x $y2 0.2 0.3
}

# Rs across the axis between the pair rows, srcp at its left end

place rrs rsil 0 $rs_y 0 w $rs_w l $rs_l bar 0 guard 0
select cell rrs
clockwise 90
set bbox [box values]
move to [grid [expr {-([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]]um \
    [grid [expr {$rs_y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]]um
select clear

# Rs heads: a metal1 pad outside each end, then via1 to via3 arrays of about sixty cuts a
# level up to the strap. Each cut is about 9 ohm, so the cut count sets the head's share.
foreach sign {-1 1} {
    set x1 [expr {$sign * ($rs_l / 2.0 + 0.1)}]
    set x2 [expr {$sign * $strap_out}]
    rect metal1 $x1 [expr {$rs_y - $rs_w / 2.0}] $x2 [expr {$rs_y + $rs_w / 2.0}]
    rect metal2 $x1 [expr {$rs_y - $rs_w / 2.0}] $x2 [expr {$rs_y + $rs_w / 2.0}]
    set x3 [expr {$sign * ($strap_in + 0.05)}]
    stack 1 4 [expr {min($x3, $x2)}] [expr {$rs_y - $rs_w / 2.0 + 0.05}] \
        [expr {max($x3, $x2)}] [expr {$rs_y + $rs_w / 2.0 - 0.05}]
}

# substrate guard ring round the pair and Rs, tied to the vss rail by metal2 at both sides
ptap [expr {-$ring_out}] $ring_y1 $ring_out [expr {$ring_y1 + 0.8}]
ptap [expr {-$ring_out}] [expr {$ring_y2}] $ring_out [expr {$ring_y2 + 0.8}]
ptap [expr {-$ring_out}] $ring_y1 [expr {-$ring_in}] [expr {$ring_y2 + 0.8}]
ptap $ring_in $ring_y1 $ring_out [expr {$ring_y2 + 0.8}]
foreach sign {-1 1} {
    set x [expr {$sign * ($ring_out + 1.0)}]
    vwire metal2 $x 0 [expr {$ring_y1 + 0.8}] 1.0
    hwire metal2 [expr {$sign * ($ring_in + 0.2)}] $x [expr {$ring_y1 + 0.4}] 0.6
    via 1 [expr {$sign * ($ring_in + 0.4)}] [expr {$ring_y1 + 0.4}] 0.2 0.2
}

# tails: 2 x 4, the main units outside and a vtail_aux unit inside each quadrant,
# a vdd dummy at each row end, one vdd well

foreach {row y left right} [list 1 $tail_y1 a b 2 $tail_y2 b a] {
    foreach {side sign flip} {left -1 0 right 1 1} {
        set unit [set $side]
        set drn [expr {$unit eq "a" ? "srcp" : "srcn"}]
        set names {}
        for {set k 0} {$k < $tail_units} {incr k} {
            set x [expr {$sign * ($tail_first + $k * $tail_pitch)}]
            mos_unit mt${unit}_${row}_$k $x $y $tail_finger $mos_l $tail_unit_nf vdd $drn vtail $flip
            lappend names mt${unit}_${row}_$k
        }
        join_bars $names
        mos_unit mx${unit}_$row [expr {$sign * $aux_x}] $y $aux_finger $mos_l [expr {$aux_nf / 2}] vdd $drn vtail_aux $flip
        mos_unit mtd${unit}_$row [expr {$sign * $tail_dummy}] $y $tail_finger $mos_l 2 vdd vdd vdd $flip
        dummy_tie [expr {$sign * $tail_dummy}] $y $tail_finger
        ntap vdd [expr {$sign * $tail_tap}] [expr {$y - $tail_half + 0.5}] [expr {$y + $tail_half - 0.5}]
    }

    # tail tracks 1.2 um wide, 2.4 mA, each carrying one row's share
    track srcp [expr {-$strap_out}] $tail_edge [expr {$y + 1.7}] 1.2
    track vdd [expr {-$vdd_x - 1.5}] [expr {$vdd_x + 1.5}] $y 1.2
    track srcn [expr {-$tail_edge}] $strap_out [expr {$y - 1.7}] 1.2
}
rect nwell [expr {-$tail_edge}] [expr {$tail_y2 - $tail_half - 0.1}] $tail_edge [expr {$tail_y1 + $tail_half + 0.1}]
set vtail_y [expr {$tail_y1 - 4.7}]
set vaux_y [expr {$tail_y1 - 5.7}]
hwire metal3 [expr {-$edge}] $tail_edge $vtail_y 0.5
hwire metal3 [expr {-$tail_edge}] $edge $vaux_y 0.5
set tail_middle [expr {$tail_first + $tail_pitch}]
gate_stub mta_1_1 bottom [expr {-$tail_middle - 1.0}] $vtail_y
gate_stub mtb_1_1 bottom [expr {$tail_middle + 1.0}] $vtail_y
gate_stub mtb_2_1 top [expr {-$tail_middle + 0.8}] $vtail_y
gate_stub mta_2_1 top [expr {$tail_middle - 0.8}] $vtail_y
gate_stub mxa_1 bottom [expr {-$aux_x}] $vaux_y
gate_stub mxb_1 bottom $aux_x $vaux_y
gate_stub mxb_2 top [expr {-$aux_x}] $vaux_y
gate_stub mxa_2 top $aux_x $vaux_y

# bleeds below the guard ring: two rows of two-finger units, outn and outp alternating along each row and
# swapped between the rows, with taps on the axis and at both ends for LU.a.
# The source vias stop short of the ends: at l = 2 um the gate contact pads come
# within 0.15 um of full-length metal2 strips.

foreach {row y first} [list 1 $bleed_y1 n 2 $bleed_y2 p] {
    set other [expr {$first eq "n" ? "p" : "n"}]
    foreach {side sign flip} {left -1 0 right 1 1} {
        set names {}
        for {set k 0} {$k < $bleed_units} {incr k} {
            set x [expr {$sign * ($bleed_first + $k * $bleed_pitch)}]
            set position [expr {$sign < 0 ? $bleed_units - 1 - $k : $bleed_units + $k}]
            set unit [expr {$position % 2 == 0 ? $first : $other}]
            mos_unit mb${unit}_${row}_${side}_$k $x $y $bleed_finger $bleed_l 2 vdd out$unit vbleed $flip viadrn 50 viasrc 20 diffcov 45
            lappend names mb${unit}_${row}_${side}_$k
        }
        join_bars $names
        set bars($row,$side) $names
    }
}
foreach y [list $bleed_y1 $bleed_y2] {
    foreach x [list [expr {-$bleed_tap}] 0 $bleed_tap] {
        ntap vdd $x [expr {$y - 4.2}] [expr {$y + 4.2}]
    }
}
rect nwell [expr {-$bleed_edge}] [expr {$bleed_y2 - 4.7}] $bleed_edge [expr {$bleed_y1 + 4.7}]

# bleed tracks: 0.5 um, 1 mA each, and each side's bleed current splits over two rows.
# The vdd tracks run out to the vdd feeds, which a short bleed row leaves outside its well.
set bleed_vdd [expr {max($bleed_edge, $vdd_x + 0.75)}]
set bleed_out_dy 0.55
foreach y [list $bleed_y1 $bleed_y2] {
    track vdd [expr {-$bleed_vdd}] $bleed_vdd [expr {$y + 1.75}] 0.5
    track vdd [expr {-$bleed_vdd}] $bleed_vdd [expr {$y - 1.75}] 0.5
    track outn [expr {-$bleed_reach}] $bleed_reach [expr {$y + $bleed_out_dy}] 0.5
    track outp [expr {-$bleed_reach}] $bleed_reach [expr {$y - $bleed_out_dy}] 0.5
}
set vbleed_y [expr {($bleed_y1 + $bleed_y2) / 2.0}]
hwire metal3 [expr {-$edge}] $bleed_edge $vbleed_y 0.8
set bleed_stub [expr {$bleed_first + $bleed_pitch}]
gate_stub [lindex $bars(1,left) 1] bottom [expr {-$bleed_stub}] $vbleed_y
gate_stub [lindex $bars(1,right) 1] bottom $bleed_stub $vbleed_y
gate_stub [lindex $bars(2,left) 1] top [expr {-$bleed_stub}] $vbleed_y
gate_stub [lindex $bars(2,right) 1] top $bleed_stub $vbleed_y

# vdd rail at the top, metal1 to metal4, 2.4 um carries the tails' 3 mA and the bleeds
foreach layer {metal1 metal2 metal3 metal4} {
    rect $layer [expr {-$edge}] $vdd_bottom $edge $vdd_top
}
stack 1 4 [expr {-$edge + 0.5}] [expr {$vdd_bottom + 0.3}] [expr {$edge - 0.5}] [expr {$vdd_top - 0.3}]

# vdd straps: metal4 3 um wide (6 mA) with at least twelve via3 (4.8 mA) at every tail vdd
# track. The width is set by the drop, about 3 mV at 1.5 mA a side.
foreach sign {-1 1} {
    set x [expr {$sign * $vdd_x}]
    vwire metal4 $x [expr {$tail_y2 - 0.8}] $vdd_bottom 3.0
    foreach y [list $tail_y1 $tail_y2] {
        via 3 $x $y 2.8 1.0
    }
}

# bleed vdd feeds from the vdd straps
# Metal5 crosses the pair's source tracks and metal4 runs on under the Cs column. At 1.5 um
# each carries 3 mA, twice the current a side's bleeds take at minimum gain.
set feed_y [expr {$cs_top + 1.5}]
foreach sign {-1 1} {
    set x [expr {$sign * $vdd_x}]
    vwire metal5 $x [expr {$feed_y - 0.75}] [expr {$tail_y2 + 0.5}] 1.5
    via 4 $x $tail_y2 1.3 0.8
    via 4 $x $feed_y 1.3 1.3
    vwire metal4 $x [expr {$bleed_y2 - 2.0}] [expr {$feed_y + 0.7}] 1.5
    foreach y [list $bleed_y1 $bleed_y2] {
        via 3 $x [expr {$y + 1.75}] 1.3 0.3
        via 3 $x [expr {$y - 1.75}] 1.3 0.3
    }
}

# source straps: metal4 3.8 um wide, from the Cs bottom plates to the tail tracks
foreach sign {-1 1} {
    set x1 [expr {$sign * $strap_in}]
    set x2 [expr {$sign * $strap_out}]
    rect metal4 $x1 [expr {$band_y + 0.5}] $x2 [expr {$tail_y1 + 2.4}]
    foreach y [list $tail_y1 $tail_y2] {
        set dy [expr {$sign < 0 ? 1.7 : -1.7}]
        via 3 [expr {$sign * $strap_x}] [expr {$y + $dy}] 3.4 1.0
    }
}
foreach sign {-1 1} {
    set strap [expr {$sign * $strap_x}]
    for {set k 0} {$k < $cs_m} {incr k} {
        set y [expr {$band_y + 0.3 + ($k + 0.5) * $cs_pitch}]
        via 4 $strap $y 3.4 [expr {$cs_side - 1.0}]
    }
}

# Cs top plates: TopMetal1 from each column's tab across to the other side's source
# track in row 2, down through TopVia1 and via4
foreach sign {-1 1} {
    set xc [expr {$sign * $cs_x}]
    set xt [expr {$sign * ($out_x + 3.0)}]
    set yt [expr {$pair_y2 - $sign * $src_dy}]
    rect metal6 [expr {$xc - 0.82}] [expr {$cs_top - 0.2}] [expr {$xc + 0.82}] [expr {$cs_top + 2.6}]
    rect metal6 [expr {min($xc, $xt) - 1.5}] [expr {$cs_top + 0.6}] [expr {max($xc, $xt) + 1.5}] [expr {$cs_top + 2.6}]
    rect metal6 [expr {$xt - 1.5}] [expr {$cs_top + 0.6}] [expr {$xt + 1.5}] [expr {$yt + 1.5}]
    rect metal5 [expr {$xt - 1.5}] [expr {$yt - 1.5}] [expr {$xt + 1.5}] [expr {$yt + 1.5}]
    rect via5 [expr {$xt - 1.3}] [expr {$yt - 0.9}] [expr {$xt + 1.3}] [expr {$yt + 0.9}]
    rect via4 [expr {$xt - 1.4}] [expr {$yt - 1.0}] [expr {$xt + 1.4}] [expr {$yt + 1.0}]
}

# outputs: metal5 1 um wide (2 mA) from the pair down past the bleeds to the load heads and the pins
foreach {net sign column} {outn -1 0 outp 1 2} {
    set x [expr {$sign * $out_x}]
    vwire metal5 $x 0 [expr {$pair_y1 + 1.0}] 1.0
    foreach y [list [expr {$bleed_y1 - $sign * $bleed_out_dy}] [expr {$bleed_y2 - $sign * $bleed_out_dy}]] {
        stack 3 5 [expr {$x - 0.95}] [expr {$y - 0.25}] [expr {$x + 0.95}] [expr {$y + 0.25}]
    }
    foreach y [list [expr {$pair_y1 - $sign * $pair_out_dy}] [expr {$pair_y2 + $sign * $pair_out_dy}]] {
        stack 3 5 [expr {$x - 0.95}] [expr {$y - 0.25}] [expr {$x + 0.95}] [expr {$y + 0.25}]
    }
    stack 2 5 [expr {$x - 0.95}] [expr {$out_pad - 0.45}] [expr {$x + 0.95}] [expr {$out_pad + 0.45}]
    rect metal2 $x [expr {$out_pad - 0.45}] $load_x($column) [expr {$out_pad + 0.45}]
}

# ports, every one on the cell edge

port_label vdd metal4 [expr {-$edge}] $vdd_bottom $edge $vdd_top
port_label vss metal3 [expr {-$edge}] 0 $edge $vss_top
port_label outn metal5 [expr {-$out_x - 0.5}] 0 [expr {-$out_x + 0.5}] 1.0
port_label outp metal5 [expr {$out_x - 0.5}] 0 [expr {$out_x + 0.5}] 1.0
port_label inp metal3 [expr {-$edge}] [expr {$inp_y1 - 0.25}] [expr {-$edge + 0.5}] [expr {$inp_y1 + 0.25}]
port_label inn metal3 [expr {$edge - 0.5}] [expr {$inn_y1 - 0.25}] $edge [expr {$inn_y1 + 0.25}]
port_label vtail metal3 [expr {-$edge}] [expr {$vtail_y - 0.25}] [expr {-$edge + 0.5}] [expr {$vtail_y + 0.25}]
port_label vtail_aux metal3 [expr {$edge - 0.5}] [expr {$vaux_y - 0.25}] $edge [expr {$vaux_y + 0.25}]
port_label vbleed metal3 [expr {-$edge}] [expr {$vbleed_y - 0.4}] [expr {-$edge + 0.5}] [expr {$vbleed_y + 0.4}]
foreach {net sign} {srcp -1 srcn 1} {
    set x1 [expr {$sign * $edge}]
    set x2 [expr {$sign * $strap_out}]
    rect metal4 [expr {min($x1, $x2)}] [expr {$cs_y - 1.0}] [expr {max($x1, $x2)}] [expr {$cs_y + 1.0}]
    port_label $net metal4 [expr {min($x1, $x1 - $sign * 0.5)}] [expr {$cs_y - 1.0}] \
        [expr {max($x1, $x1 - $sign * 0.5)}] [expr {$cs_y + 1.0}]
}

select top cell
puts "vga_stage: [box values]"
writeall force
gds write vga_stage.gds
quit -noprompt
