if {[info commands magic::gencell] eq "" || [info commands sg13g2::sg13_lv_pmos_draw] eq ""} {
    puts stderr "trim_dac: the sg13g2 device generators are not loaded"
    exit 1
}

load trim_dac

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# one cut of via level 1 to 4 with 0.4 um pads on both metals
proc via {level x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    foreach layer [lrange $metals [expr {$level - 1}] $level] {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# kit device, centred on x y, metal1 only on its terminals
proc device {name type x y args} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [snap [expr {$x - ($x1 + $x2) / 2.0}]]um [snap [expr {$y - ($y1 + $y2) / 2.0}]]um
    select clear
}

proc hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# tap strip, 1 um of diffusion (NBL.a) under a row of contacts
proc tap {kind x1 x2 y {metal_end ""}} {
    if {$metal_end eq ""} {set metal_end $x2}
    rect $kind $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect ${kind}c [expr {$x1 + 0.2}] [expr {$y - 0.18}] [expr {$x2 - 0.2}] [expr {$y + 0.18}]
    hline metal1 $x1 $metal_end $y 0.6
}

proc vtap {kind x y1 y2} {
    rect $kind [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    rect ${kind}c [expr {$x - 0.18}] [expr {$y1 + 0.2}] [expr {$x + 0.18}] [expr {$y2 - 0.2}]
    vline metal1 $x $y1 $y2 0.6
}

# a row of two-finger units sharing their source contacts
#
# units lists the drain net of each unit and tracks the metal2 track offsets
# of each net. The gate bars run on metal2 to the x of gate_end. Units whose
# drain is the rail are dummies, with their gates strapped to the taps at the
# distances in gate_end.
proc unit_row {name type x y w l units tracks track_left track_ends gate_end rail} {
    set pitch [expr {$l + 0.38}]
    set fingers [expr {2 * [llength $units]}]
    set half [expr {$w / 2.0}]
    set reach [expr {$l / 2.0 - 0.02}]
    device $name $type $x $y w $w l $l nf $fingers
    set contact0 [expr {$x - $fingers / 2.0 * $pitch}]

    foreach {net offsets} $tracks {
        foreach offset $offsets {
            hline metal2 $track_left [expr {[dict get $track_ends $net] + 0.3}] [expr {$y + $offset}] 0.3
        }
    }

    # sources on every rail track, drains on their own net
    set rails [dict get $tracks $rail]
    for {set unit 0} {$unit <= [llength $units]} {incr unit} {
        foreach offset $rails {
            via 1 [expr {$contact0 + 2 * $unit * $pitch}] [expr {$y + $offset}]
        }
    }
    set unit 0
    foreach net $units {
        foreach offset [dict get $tracks $net] {
            via 1 [expr {$contact0 + (2 * $unit + 1) * $pitch}] [expr {$y + $offset}]
        }
        incr unit
    }

    # gate bars above and below, dummies strapped to the taps
    set first [lsearch -not -exact $units $rail]
    set last [expr {[llength $units] - 1 - [lsearch -not -exact [lreverse $units] $rail]}]
    foreach side {1 -1} {
        set bar [expr {$y + $side * ($half + 0.29)}]
        set tap [lindex [dict get $gate_end tap] [expr {$side > 0 ? 0 : 1}]]
        set tap [expr {$y + $side * ($tap - 0.3)}]
        if {$first >= 0} {
            set left [expr {$contact0 + (2 * $first + 0.5) * $pitch - $reach}]
            set right [expr {$contact0 + (2 * $last + 1.5) * $pitch + $reach}]
            hline metal1 $left $right $bar 0.3
            set x_via [expr {$contact0 + (2 * $last + 1.5) * $pitch}]
            via 1 $x_via $bar
            hline metal2 $x_via [dict get $gate_end x] $bar 0.3
            via 2 [dict get $gate_end x] $bar
        }
        set unit 0
        foreach net $units {
            if {$first < 0 || $unit < $first || $unit > $last} {
                set left [expr {$contact0 + (2 * $unit + 0.5) * $pitch - $reach}]
                set right [expr {$contact0 + (2 * $unit + 1.5) * $pitch + $reach}]
                rect metal1 $left [expr {$y + $side * ($half + 0.14)}] $right $tap
            }
            incr unit
        }
    }
}

# unit array
#
# 13 by 8 units, each two 12 um by 3 um fingers round its own drain, the
# outer ring dummies. The 33 point-symmetric pairs of the inner 11 by 6 are
# taken in order of distance from the centre: b0 and a master unit share the
# central pair, then b5 takes every second pair, b4 every fourth, and so on,
# with the master's other pair halfway out.
set array_x 46.0
set array_y 32.0
set row_pitch 15.0
set unit_map {
    {1 4 3 2 4 3 5 5 5 5 5}
    {4 5 5 5 5 5 2 4 4 4 5}
    {5 5 4 3 4 m 5 5 5 3 m}
    {m 3 5 5 5 0 4 3 4 5 5}
    {5 4 4 4 2 5 5 5 5 5 4}
    {5 5 5 5 5 3 4 2 3 4 1}
}

set strap_x {vdd 92.5 pd 94.2 n0 95.4 n1 96.6 n2 97.8 n3 99.0 n4 100.2 n5 101.4}
set array_tracks {vdd {-4.8 4.8} n5 -3.6 n4 -2.4 n3 -1.2 n2 0.0 n1 1.2 n0 2.4 pd 3.6}
set left_contact [expr {$array_x - 13 * 3.38}]
set array_left [expr {$left_contact - 0.3}]

for {set row 0} {$row < 8} {incr row} {
    set y [expr {$array_y + $row * $row_pitch}]
    if {$row == 0 || $row == 7} {
        set units [lrepeat 13 vdd]
        set tracks {vdd {-4.8 4.8}}
    } else {
        set units vdd
        foreach bit [lindex $unit_map [expr {6 - $row}]] {
            lappend units [expr {$bit eq "m" ? "pd" : "n$bit"}]
        }
        lappend units vdd
        set tracks $array_tracks
    }
    unit_row row$row sg13_lv_pmos $array_x $y 12 3 $units $tracks $array_left $strap_x \
        [list x [dict get $strap_x pd] tap {7.5 7.5}] vdd
    foreach offset {-4.8 4.8} {
        via 2 [dict get $strap_x vdd] [expr {$y + $offset}]
    }
    if {$row > 0 && $row < 7} {
        foreach {net offset} {n5 -3.6 n4 -2.4 n3 -1.2 n2 0.0 n1 1.2 n0 2.4 pd 3.6} {
            via 2 [dict get $strap_x $net] [expr {$y + $offset}]
        }
    }
}

# one well under every pmos, painted before the taps
set top_tap [expr {$array_y + 7.5 * $row_pitch}]
set source_end 125.0
set steer_x 114.0
rect nwell 0.5 [expr {$array_y - $row_pitch - 6.5}] [expr {$steer_x + 12.5}] [expr {$top_tap + 1.0}]

# well taps between the rows, tied to the vdd strap
set tap_left 1.0
set tap_right 91.0
for {set row -1} {$row < 8} {incr row} {
    set y [expr {$array_y + ($row + 0.5) * $row_pitch}]
    tap ntap $tap_left $tap_right $y [expr {[dict get $strap_x vdd] + 0.6}]
    stack 1 3 [dict get $strap_x vdd] $y
}

# taps either side of the steering pairs (LU.a), fed from the tap above row 6
set tap_y [expr {$array_y + 6.5 * $row_pitch}]
tap ntap [expr {$tap_right - 0.2}] [expr {$steer_x + 12.0}] $tap_y
foreach side {-1 1} {
    vtap ntap [expr {$steer_x + $side * 11.5}] 80.0 [expr {$tap_y + 0.5}]
}

# range reference: Mcc Mpr Mca Mcb Mpr Mcc between dummies
set ref_y [expr {$array_y - $row_pitch}]
set ref_x [expr {$left_contact + 8 * 4.38}]
set ref_nets {idac 95.4 na 96.6 nb0 97.8 nc0 102.2}
set ref_tracks {vdd {-3.0 3.0} nc0 -1.8 na -0.6 nb0 0.6 idac 1.8}
unit_row ref sg13_lv_pmos $ref_x $ref_y 8 4 {vdd nc0 idac na nb0 idac nc0 vdd} $ref_tracks \
    $array_left [dict merge $strap_x $ref_nets] [list x [dict get $ref_nets idac] tap {7.5 5.5}] vdd
set ref_tap_y [expr {$ref_y - 5.5}]
tap ntap $tap_left $tap_right $ref_tap_y [expr {[dict get $strap_x vdd] + 0.6}]
stack 1 3 [dict get $strap_x vdd] $ref_tap_y
foreach offset {-3.0 3.0} {
    via 2 [dict get $strap_x vdd] [expr {$ref_y + $offset}]
}
foreach {net offset} {nc0 -1.8 na -0.6 nb0 0.6 idac 1.8} {
    via 2 [dict get $ref_nets $net] [expr {$ref_y + $offset}]
}
set nmos_y [expr {$ref_y - 12.0}]

# nmos mirror: Mns Mno Mno Mns between dummies
set nmos_x [expr {$left_contact + 6 * 4.38}]
set nmos_tracks {vss {-1.5 1.5} na -0.5 pd 0.5}
set nmos_ends [list vss [expr {$nmos_x + 6 * 4.38}] na [dict get $ref_nets na] pd [dict get $strap_x pd]]
unit_row mirror sg13_lv_nmos $nmos_x $nmos_y 4 4 {vss na pd pd na vss} $nmos_tracks \
    0.9 $nmos_ends [list x [dict get $ref_nets na] tap {4.0 4.0}] vss
via 2 [dict get $ref_nets na] [expr {$nmos_y - 0.5}]
via 2 [dict get $strap_x pd] [expr {$nmos_y + 0.5}]

# substrate taps, joined at the left end, where the vss tracks land
set ptap_right 103.0
foreach side {1 -1} {
    tap ptap 0.6 $ptap_right [expr {$nmos_y + $side * 4.0}]
    via 1 0.9 [expr {$nmos_y + $side * 1.5}]
}
rect metal1 0.6 [expr {$nmos_y - 4.3}] 1.2 [expr {$nmos_y + 4.3}]

# range switches Msb and Msc share na; gates contacted below
set switch_x 100.0
device range sg13_lv_nmos $switch_x $nmos_y w 1 l 0.13 nf 2 topc 0 botc 1
hline metal1 [dict get $ref_nets nb0] [expr {$switch_x - 0.38}] $nmos_y 0.3
stack 1 3 [dict get $ref_nets nb0] $nmos_y
hline metal1 [expr {$switch_x + 0.38}] [dict get $ref_nets nc0] $nmos_y 0.3
stack 1 3 [dict get $ref_nets nc0] $nmos_y
vline metal1 $switch_x [expr {$nmos_y + 0.43}] [expr {$nmos_y + 1.7}] 0.26
via 1 $switch_x [expr {$nmos_y + 1.5}]
hline metal2 [dict get $ref_nets na] $switch_x [expr {$nmos_y + 1.5}] 0.3
via 2 [dict get $ref_nets na] [expr {$nmos_y + 1.5}]
set range_pins {r0 98.6 r1 101.4}
foreach {pin side} {r0 -1 r1 1} {
    set x_gate [expr {$switch_x + $side * 0.255}]
    set x_pin [dict get $range_pins $pin]
    rect metal1 [expr {$x_gate - 0.13}] [expr {$nmos_y - 0.64}] [expr {$x_gate + 0.13}] [expr {$nmos_y - 1.8}]
    hline metal1 $x_pin $x_gate [expr {$nmos_y - 1.65}] 0.3
    stack 1 3 $x_pin [expr {$nmos_y - 1.65}]
    vline metal3 $x_pin 0.0 [expr {$nmos_y - 1.45}] 0.4
}

# reference verticals
vline metal3 [dict get $ref_nets idac] 0.0 [expr {$ref_y + 4.49}] 0.6
vline metal3 [dict get $ref_nets na] [expr {$nmos_y - 2.49}] [expr {$ref_y - 0.4}] 0.6
vline metal3 [dict get $ref_nets nb0] [expr {$nmos_y - 0.2}] [expr {$ref_y + 0.8}] 0.6
vline metal3 [dict get $ref_nets nc0] [expr {$nmos_y - 0.2}] [expr {$ref_y - 1.6}] 0.6

# straps beside the array
vline metal3 [dict get $strap_x vdd] [expr {$ref_tap_y - 0.2}] [expr {$top_tap + 0.2}] 1.2
vline metal3 [dict get $strap_x pd] [expr {$nmos_y + 0.3}] [expr {$array_y + 6 * $row_pitch + 6.49}] 0.6
foreach net {n0 n1 n2 n3 n4 n5} {
    vline metal3 [dict get $strap_x $net] [expr {$array_y + $row_pitch - 4.0}] \
        [expr {$array_y + 6 * $row_pitch + 4.0}] 0.6
}

# steering pairs
#
# Each pair is one two-finger device, iup on the left, idn on the right and
# the bit's source node in the middle, so the two sides mirror each other:
# iup and idn straps, bb and b lines, and the source line crossing both.
set iup_x 111.0
set idn_x 117.0
set steer {5 {115.0 8} 4 {105.0 4} 3 {98.0 2} 2 {92.5 1} 1 {87.5 0.5} 0 {82.5 0.5}}
dict for {bit place} $steer {
    lassign $place y w
    set half [expr {$w / 2.0}]
    device steer$bit sg13_lv_pmos $steer_x $y w $w l 0.13 nf 2 topc 1 botc 0

    foreach {strap side} [list $iup_x -1 $idn_x 1] {
        hline metal1 $strap [expr {$steer_x + $side * 0.38}] $y 0.3
        stack 1 3 $strap $y
    }

    set y_source [expr {$y - $half - 1.0}]
    vline metal1 $steer_x [expr {$y - $half + 0.1}] [expr {$y_source - 0.2}] 0.26
    stack 1 4 $steer_x $y_source
    hline metal4 [expr {[dict get $strap_x n$bit] - 0.2}] $source_end $y_source 0.4
    via 3 [dict get $strap_x n$bit] $y_source

    # Each bit line reaches its gate over a short Metal4 bridge under the
    # source line. The Metal3 run from the cell edge is over the kit's antenna
    # ratio on the small switch gates, and the bridge keeps it off the gate
    # until Metal4 is etched.
    set y_gate [expr {$y + $half + 0.65}]
    set bridge_top [expr {$y_source - 0.8}]
    set bridge_bottom [expr {$y_source - 2.4}]
    foreach {pin x_pin side} [list bb$bit [expr {109.0 - $bit}] -1 b$bit [expr {119.0 + $bit}] 1] {
        set x_gate [expr {$steer_x + $side * 0.255}]
        rect metal1 [expr {$x_gate - 0.13}] [expr {$y + $half + 0.14}] [expr {$x_gate + 0.13}] [expr {$y_gate + 0.15}]
        hline metal1 $x_pin [expr {$x_gate - $side * 0.13}] $y_gate 0.3
        stack 1 3 $x_pin $y_gate
        vline metal3 $x_pin [expr {$bridge_top - 0.2}] [expr {$y_gate + 0.2}] 0.4
        via 3 $x_pin $bridge_top
        vline metal4 $x_pin $bridge_bottom $bridge_top 0.4
        via 3 $x_pin $bridge_bottom
        vline metal3 $x_pin 0.0 [expr {$bridge_bottom + 0.2}] 0.4
        dict set pins $pin $x_pin
    }
}
set steer_top [expr {[lindex [dict get $steer 5] 0] + 0.3}]
vline metal3 $iup_x 0.0 $steer_top 0.6
vline metal3 $idn_x 0.0 $steer_top 0.6

# supply rails along the top and bottom edges
#
# vdd carries the whole array current, 0.26 mA at range 01 and ff_cold in the
# dac bench and twice that at range 11, against 2.4 mA for 1.2 um of Metal3.
# vss carries only the nmos mirror, under 0.1 mA, and runs on Metal2 so that
# the Metal3 pins cross it.
set cell_left 0.5
set cell_right [expr {$steer_x + 12.5}]
set cell_top [expr {$top_tap + 1.0}]
set vdd_rail [list $cell_left [expr {$cell_top - 1.2}] $cell_right $cell_top]
set vss_rail [list $cell_left 0.0 $cell_right 1.2]
rect metal3 {*}$vdd_rail
vline metal3 [dict get $strap_x vdd] $top_tap $cell_top 1.2
rect metal2 {*}$vss_rail
for {set x 2.0} {$x < $ptap_right} {set x [expr {$x + 10.0}]} {
    via 1 $x [expr {$nmos_y - 4.0}]
}

# ports, in the schematic's order
dict set pins idac [dict get $ref_nets idac]
dict set pins r0 [dict get $range_pins r0]
dict set pins r1 [dict get $range_pins r1]
dict set pins iup $iup_x
dict set pins idn $idn_x
set index 1
foreach pin {vdd vss idac r0 r1 b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 iup idn} {
    switch $pin {
        vdd {
            lassign $vdd_rail x1 y1 x2 y2
            box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
            label $pin c metal3
        }
        vss {
            lassign $vss_rail x1 y1 x2 y2
            box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
            label $pin c metal2
        }
        default {
            set x [dict get $pins $pin]
            box values [snap [expr {$x - 0.15}]]um 0.0um [snap [expr {$x + 0.15}]]um 0.4um
            label $pin c metal3
        }
    }
    port make $index
    incr index
}

select top cell
puts "trim_dac size: [box width] x [box height]"
gds write trim_dac.gds
quit -noprompt
