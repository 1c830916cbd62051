# mirror axis at x = 0, with the srcp and outn side on the left

if {[info commands sg13g2::sg13_lv_pmos_draw] eq "" || [info commands magic::gencell] eq ""} {
    puts stderr "vga_stage: the SG13G2 device generators are not loaded"
    exit 1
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

# metal2 stub from a unit's inner gate bar to its gate track, with the via2 at the track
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

# loads: four rsil bars, outn outp outn outp from the left, each side two bars
# in series joined at the bottom. No guard ring: the kit's ring sits closer to
# the EXTBlock than EXTB.c allows, so a separate substrate tap row is drawn above.

set load_l 77.355
set load_y 47.9
place rload rsil 0 $load_y 0 w 2.5 l $load_l nx 4 bar 0 guard 0
set load_pitch 2.68
set head [expr {$load_l / 2.0 + 0.2}]
set load_top [expr {$load_y + $head}]
set load_bottom [expr {$load_y - $head}]
foreach column {0 1 2 3} {
    set load_x($column) [expr {($column - 1.5) * $load_pitch}]
}

# substrate tap row (vss), with the inner bars' top heads tied to it
set tap_y [expr {$load_top + 1.6}]
rect psubdiff -5.5 [expr {$tap_y - 0.3}] 5.5 [expr {$tap_y + 0.3}]
rect psubdiffcont -5.3 [expr {$tap_y - 0.08}] 5.3 [expr {$tap_y + 0.08}]
rect metal1 -5.4 [expr {$tap_y - 0.13}] 5.4 [expr {$tap_y + 0.13}]
foreach column {1 2} {
    rect metal1 [expr {$load_x($column) - 0.7}] [expr {$load_top - 0.1}] \
        [expr {$load_x($column) + 0.7}] $tap_y
}

# series joints: outn through bars 0 and 2, outp through bars 1 and 3
hwire metal3 [expr {$load_x(0) - 0.3}] [expr {$load_x(2) + 0.3}] $load_bottom 0.5
via2 $load_x(0) $load_bottom 0.8 0.2
via2 $load_x(2) $load_bottom 0.8 0.2
set joint_y [expr {$load_bottom + 1.3}]
foreach column {1 3} {
    rect metal2 [expr {$load_x($column) - 0.6}] [expr {$load_bottom - 0.1}] \
        [expr {$load_x($column) + 0.6}] [expr {$joint_y + 0.35}]
    via2 $load_x($column) $joint_y 0.8 0.2
}
hwire metal3 [expr {$load_x(1) - 0.3}] [expr {$load_x(3) + 0.3}] $joint_y 0.5

# Cs: two columns of four cap_cmim, opposite plates, beside the loads

set cap_side 21.89
set cap_x 19.525
place ccsp cap_cmim [expr {-$cap_x}] $load_y 0 w $cap_side l $cap_side nx 1 ny 4
place ccsn cap_cmim $cap_x $load_y 0 w $cap_side l $cap_side nx 1 ny 4
set cap_top [expr {$load_y + 47.38}]

# bleeds: 2 x 2 cross-coupled quadrants of four two-finger units, 8.75 um fingers
# (l = 2 um), with taps on the axis and at both ends for LU.a. At the 100 mVpp point the
# length mismatch of a bleed, drawn once per device, outweighs its threshold
# mismatch, so each side is eight devices.
# The source vias stop short of the ends: at l = 2 um the gate contact pads come
# within 0.15 um of full-length metal2 strips. The drain vias cover only the
# middle, under the output tracks, to keep metal2 off the outputs.

set bleed_w 8.75
set bleed_units 4
set bleed_pitch 5.36
set bleed_first 3.44
set bleed_y2 104.0
set bleed_y1 [expr {$bleed_y2 + 12.15}]
foreach {row y left right} [list 1 $bleed_y1 n p 2 $bleed_y2 p n] {
    foreach {side sign flip} {left -1 0 right 1 1} {
        set unit [set $side]
        set names {}
        for {set k 0} {$k < $bleed_units} {incr k} {
            set x [expr {$sign * ($bleed_first + $k * $bleed_pitch)}]
            mos_unit mb${unit}_${row}_$k $x $y $bleed_w 2 2 vdd out$unit vbleed $flip viadrn 42 viasrc 18 diffcov 45
            lappend names mb${unit}_${row}_$k
        }
        join_bars $names
    }
}
set bleed_reach [expr {$bleed_first + ($bleed_units - 1) * $bleed_pitch + 0.4}]
set bleed_tap [expr {$bleed_reach + 3.04}]
set bleed_edge [expr {$bleed_tap + 0.64}]
foreach y [list $bleed_y1 $bleed_y2] {
    foreach x [list [expr {-$bleed_tap}] 0 $bleed_tap] {
        ntap vdd $x [expr {$y - 4.2}] [expr {$y + 4.2}]
    }
}
rect nwell [expr {-$bleed_edge}] [expr {$bleed_y2 - 4.7}] $bleed_edge [expr {$bleed_y1 + 4.7}]

# output tracks run only over their own units and on to the output rail
foreach y [list $bleed_y1 $bleed_y2] {
    track vdd [expr {-$bleed_edge}] $bleed_edge [expr {$y + 1.45}] 0.5
    track vdd [expr {-$bleed_edge}] $bleed_edge [expr {$y - 1.45}] 0.5
}
track outn [expr {-$bleed_reach}] -0.2 [expr {$bleed_y1 + 0.4}] 0.5
track outp 0.2 $bleed_reach [expr {$bleed_y1 - 0.4}] 0.5
track outn -4.6 $bleed_reach [expr {$bleed_y2 + 0.4}] 0.5
track outp [expr {-$bleed_reach}] 4.6 [expr {$bleed_y2 - 0.4}] 0.5
set vbleed_y [expr {($bleed_y1 + $bleed_y2) / 2.0}]
hwire metal3 [expr {-$bleed_edge}] $bleed_edge $vbleed_y 0.8
gate_stub mbn_1_2 bottom -12.95 $vbleed_y
gate_stub mbp_1_2 bottom 12.95 $vbleed_y
gate_stub mbp_2_1 top -7.6 $vbleed_y
gate_stub mbn_2_1 top 7.6 $vbleed_y

# input pair: 2 x 2 cross-coupled quadrants of five two-finger units, each quadrant
# in its own n-well with a dummy and a tap. The kit draws its length mismatch once
# per device, so five devices a quadrant average it where one would not.
# Drain vias only under the output tracks in the middle, as for the bleeds.

set pair_w 14
set pair_units 5
set pair_pitch 1.62
set pair_first 1.97
set pair_dummy [expr {$pair_first + ($pair_units - 1) * $pair_pitch + 1.94}]
set pair_y2 [expr {$bleed_y1 + 14.5}]
set pair_y1 [expr {$pair_y2 + 17.4}]
set pair_edge [expr {$pair_dummy + 2.31}]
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
            mos_unit mp${unit}_${row}_$k $x $y $pair_w 0.13 2 $src $drn $gate $flip viadrn 30 viasrc 15 diffcov 35
            lappend names mp${unit}_${row}_$k
        }
        join_bars $names
        mos_unit md${unit}_$row [expr {$sign * $pair_dummy}] $y $pair_w 0.13 2 $src $src $src $flip
        dummy_tie [expr {$sign * $pair_dummy}] $y $pair_w
        ntap $src [expr {$sign * ($pair_dummy + 1.57)}] [expr {$y - 6.8}] [expr {$y + 6.8}]
        rect nwell [expr {$sign * 1.0}] [expr {$y - 7.37}] [expr {$sign * $pair_edge}] [expr {$y + 7.37}]
    }
    track srcp [expr {-$pair_edge}] $pair_edge [expr {$y + 1.55}] 0.7
    track srcn [expr {-$pair_edge}] $pair_edge [expr {$y - 1.55}] 0.7
}
set pair_reach [expr {$pair_first + ($pair_units - 1) * $pair_pitch + 0.4}]
track outn [expr {-$pair_reach}] -0.9 [expr {$pair_y1 + 0.45}] 0.5
track outp 0.9 $pair_reach [expr {$pair_y1 - 0.45}] 0.5
track outn -4.6 $pair_reach [expr {$pair_y2 + 0.45}] 0.5
track outp [expr {-$pair_reach}] 4.6 [expr {$pair_y2 - 0.45}] 0.5

# input tracks only between their stubs, since they load the previous stage's outputs
set inp_y [expr {$pair_y1 - 8.2}]
set inn_y [expr {$pair_y1 - 9.2}]
hwire metal3 -5.5 4.3 $inp_y 0.5
hwire metal3 -4.3 5.5 $inn_y 0.5
gate_stub mpa_1_2 bottom -5.0 $inp_y
gate_stub mpb_1_2 bottom 5.0 $inn_y
gate_stub mpb_2_1 top -3.6 $inn_y
gate_stub mpa_2_1 top 3.6 $inp_y

# tails: 2 x 4, three main units outside and a vtail_aux unit inside each quadrant, one vdd well

set tail_w 7
set tail_units 3
set tail_pitch 3.66
set tail_first 5.04
set tail_y2 [expr {$pair_y1 + 13.5}]
set tail_y1 [expr {$tail_y2 + 10.4}]
set tail_tap [expr {$tail_first + ($tail_units - 1) * $tail_pitch + 2.59}]
set tail_edge [expr {$tail_tap + 0.6}]
foreach {row y left right} [list 1 $tail_y1 a b 2 $tail_y2 b a] {
    foreach {side sign flip} {left -1 0 right 1 1} {
        set unit [set $side]
        set drn [expr {$unit eq "a" ? "srcp" : "srcn"}]
        set names {}
        for {set k 0} {$k < $tail_units} {incr k} {
            set x [expr {$sign * ($tail_first + $k * $tail_pitch)}]
            mos_unit mt${unit}_${row}_$k $x $y $tail_w 0.13 6 vdd $drn vtail $flip
            lappend names mt${unit}_${row}_$k
        }
        join_bars $names
        mos_unit mx${unit}_$row [expr {$sign * 1.425}] $y $tail_w 0.13 3 vdd $drn vtail_aux $flip
        ntap vdd [expr {$sign * $tail_tap}] [expr {$y - 3.3}] [expr {$y + 3.3}]
    }
    track srcp -24.5 24.5 [expr {$y + 1.7}] 1.2
    track vdd [expr {-$tail_edge}] $tail_edge $y 1.2
    track srcn -24.5 24.5 [expr {$y - 1.7}] 1.2
}
rect nwell [expr {-$tail_edge}] [expr {$tail_y2 - 3.85}] $tail_edge [expr {$tail_y1 + 3.85}]
set vtail_y [expr {$tail_y1 - 4.7}]
set vaux_y [expr {$tail_y1 - 5.7}]
hwire metal3 [expr {-$tail_edge}] $tail_edge $vtail_y 0.5
hwire metal3 [expr {-$tail_edge}] $tail_edge $vaux_y 0.5
set tail_middle [expr {$tail_first + $tail_pitch}]
gate_stub mta_1_1 bottom [expr {-$tail_middle - 1.0}] $vtail_y
gate_stub mtb_1_1 bottom [expr {$tail_middle + 1.0}] $vtail_y
gate_stub mtb_2_1 top [expr {-$tail_middle + 0.8}] $vtail_y
gate_stub mta_2_1 top [expr {$tail_middle - 0.8}] $vtail_y
gate_stub mxa_1 bottom -1.425 $vaux_y
gate_stub mxb_1 bottom 1.425 $vaux_y
gate_stub mxb_2 top -1.425 $vaux_y
gate_stub mxa_2 top 1.425 $vaux_y

# Rs across the axis above the tails, srcp at its left end

set rs_l 41.6
set rs_y [expr {$tail_y1 + 9.0}]
place rrs rsil 0 $rs_y 0 w 5 l $rs_l bar 0 guard 0
select cell rrs
clockwise 90
set bbox [box values]
move to [grid [expr {-([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]]um \
    [grid [expr {$rs_y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]]um
select clear
set rs_head [expr {$rs_l / 2.0 + 0.2}]

# vertical metal4

# outputs straight down from the pair to the load heads
foreach {net x} [list outn $load_x(0) outp $load_x(3)] {
    vwire metal4 $x [expr {$load_top - 0.5}] [expr {$pair_y1 + 1.4}] 1.0
    via2 $x $load_top 0.8 0.2
    rect metal3 [expr {$x - 0.6}] [expr {$load_top - 0.25}] [expr {$x + 0.6}] [expr {$load_top + 0.25}]
    via 3 $x $load_top 0.8 0.3
    foreach y [list $bleed_y1 $bleed_y2] {
        set dy [expr {$net eq "outn" ? 0.4 : -0.4}]
        via 3 $x [expr {$y + $dy}] 0.6 0.3
    }
    foreach y [list $pair_y1 $pair_y2] {
        set dy [expr {$net eq "outn" ? 0.45 : -0.45}]
        via 3 $x [expr {$y + $dy}] 0.6 0.3
    }
}

# sources: tails to pair inside, and the outer pairs of rails to Rs and Cs
foreach {net x} {srcp -8.0 srcn 8.0} {
    vwire metal4 $x [expr {$pair_y2 - 3.2}] [expr {$tail_y1 + 2.4}] 1.0
    set dy [expr {$net eq "srcp" ? 1.7 : -1.7}]
    via 3 $x [expr {$tail_y1 + $dy}] 0.6 0.8
    via 3 $x [expr {$tail_y2 + $dy}] 0.6 0.8
    set dy [expr {$net eq "srcp" ? 1.55 : -1.55}]
    via 3 $x [expr {$pair_y1 + $dy}] 0.6 0.5
    via 3 $x [expr {$pair_y2 + $dy}] 0.6 0.5
}
foreach {net x} [list srcp [expr {-$cap_x}] srcn -24.0 srcn $cap_x srcp 24.0] {
    vwire metal4 $x [expr {$load_y - 40.0}] [expr {$rs_y + 1.0}] 1.0
    set dy [expr {$net eq "srcp" ? 1.7 : -1.7}]
    via 3 $x [expr {$tail_y1 + $dy}] 0.6 0.8
    via 3 $x [expr {$tail_y2 + $dy}] 0.6 0.8
}

# Rs heads to the inner rail of each side
foreach sign {-1 1} {
    set xh [expr {$sign * $rs_head}]
    set x [expr {$sign * $cap_x}]
    via2 $xh $rs_y 0.2 4.0
    hwire metal3 $xh $x $rs_y 1.0
    rect metal3 [expr {$xh - $sign * 0.2}] [expr {$rs_y - 2.1}] [expr {$xh + $sign * 0.2}] [expr {$rs_y + 2.1}]
    via 3 $x $rs_y 0.6 0.6
}

# Cs bottom plates straight from the outer rails, top plates through the
# TopMetal1 tab that the array already has at its upper end
foreach x {-24.0 24.0} {
    foreach dy {-35.535 -11.845 11.845 35.535} {
        via 4 $x [expr {$load_y + $dy}] 0.6 0.6
    }
}
foreach x [list [expr {-$cap_x}] $cap_x] {
    set ytab [expr {$cap_top + 1.4}]
    rect metal6 [expr {$x - 0.82}] [expr {$cap_top - 0.5}] [expr {$x + 0.82}] [expr {$ytab + 0.82}]
    rect via5 [expr {$x - 0.5}] [expr {$ytab - 0.5}] [expr {$x + 0.5}] [expr {$ytab + 0.5}]
    via 4 $x $ytab 0.6 0.6
}

# vdd between the tail and bleed wells
foreach x {-12.0 12.0} {
    vwire metal4 $x [expr {$bleed_y2 - 1.0}] [expr {$tail_y1 + 1.0}] 1.0
    foreach y [list [expr {$bleed_y1 + 1.45}] [expr {$bleed_y1 - 1.45}] \
            [expr {$bleed_y2 + 1.45}] [expr {$bleed_y2 - 1.45}] $tail_y1 $tail_y2] {
        via 3 $x $y 0.6 0.3
    }
}

# ports

port_label vdd metal4 -12.5 [expr {$tail_y1 - 0.5}] -11.5 [expr {$tail_y1 + 0.5}]
port_label vss metal1 -5.4 [expr {$tap_y - 0.13}] -4.4 [expr {$tap_y + 0.13}]
port_label inp metal3 -5.5 [expr {$inp_y - 0.25}] -5.0 [expr {$inp_y + 0.25}]
port_label inn metal3 5.0 [expr {$inn_y - 0.25}] 5.5 [expr {$inn_y + 0.25}]
port_label outp metal4 [expr {$load_x(3) - 0.5}] [expr {$pair_y1 + 0.4}] [expr {$load_x(3) + 0.5}] [expr {$pair_y1 + 1.4}]
port_label outn metal4 [expr {$load_x(0) - 0.5}] [expr {$pair_y1 + 0.4}] [expr {$load_x(0) + 0.5}] [expr {$pair_y1 + 1.4}]
port_label vtail metal3 [expr {-$tail_edge}] [expr {$vtail_y - 0.25}] [expr {-$tail_edge + 0.5}] [expr {$vtail_y + 0.25}]
port_label vtail_aux metal3 [expr {$tail_edge - 0.5}] [expr {$vaux_y - 0.25}] $tail_edge [expr {$vaux_y + 0.25}]
port_label vbleed metal3 [expr {-$bleed_edge}] [expr {$vbleed_y - 0.4}] [expr {-$bleed_edge + 0.5}] [expr {$vbleed_y + 0.4}]
port_label srcp metal4 [expr {-$cap_x - 0.5}] $rs_y [expr {-$cap_x + 0.5}] [expr {$rs_y + 1.0}]
port_label srcn metal4 [expr {$cap_x - 0.5}] $rs_y [expr {$cap_x + 0.5}] [expr {$rs_y + 1.0}]

select top cell
puts "vga_stage: [box values]"
writeall force
gds write vga_stage.gds
quit -noprompt
