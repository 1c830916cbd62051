package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc table {values config} {
    global root
    return [exec tclsh [file join $root scripts datasheet_table.tcl] [makeFile $values values.csv] [makeFile $config rows.toml]]
}

set rows {
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 18
unit = "dB"
about = "Gain"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
max = 3
unit = "mV"
about = "Offset"
}

test table-1 {a lower bound's worst is its least figure, an upper bound's its greatest, whichever comes first} -body {
    set text [table "row,where,value,unit,netlist\ngain,tt,20.3,dB,schematic\ngain,ss_cold,18.8,dB,schematic\ngain,ff_cold,20.6,dB,schematic\noffset,tt sample 1,0.2,mV,schematic\noffset,ff_cold sample 2,1.6,mV,schematic\noffset,tt sample 2,0.4,mV,schematic\n" $rows]
    list [regexp {18.8 \(ss_cold\)\n +- 20.3\n +- 20.6 \(ff_cold\)} $text] [regexp {1.6 \(ff_cold sample 2\)\n +- 0.4\n +- 0.2 \(tt sample 1\)} $text]
} -result {1 1}

test table-2 {the same figures in the other order give the same worst and best} -body {
    set text [table "row,where,value,unit,netlist\ngain,ff_cold,20.6,dB,schematic\ngain,ss_cold,18.8,dB,schematic\ngain,tt,20.3,dB,schematic\noffset,tt sample 2,0.4,mV,schematic\noffset,ff_cold sample 2,1.6,mV,schematic\noffset,tt sample 1,0.2,mV,schematic\n" $rows]
    list [regexp {18.8 \(ss_cold\)\n +- 20.3\n +- 20.6 \(ff_cold\)} $text] [regexp {1.6 \(ff_cold sample 2\)} $text]
} -result {1 1}

test table-3 {a figure that is no number fails} -body {
    table "row,where,value,unit,netlist\ngain,tt,high,dB,schematic\n" $rows
} -returnCodes error -match glob -result {*holds no number*}

test table-4 {a file without the header of values.csv fails} -body {
    table "gain,tt,20.3,dB,schematic\n" $rows
} -returnCodes error -match glob -result {*header*}

test table-5 {a row without figures reads not measured} -body {
    string match "*Offset\n     - at most 3\n     - not measured*" [table "row,where,value,unit,netlist\ngain,tt,20.3,dB,schematic\n" $rows]
} -result 1

cleanupTests
