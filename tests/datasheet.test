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

set window {
[[spec]]
name = "level"
figure = "level.level_mvpp"
min = 89.13
max = 112.2
unit = "mVpp"
about = "Level"

[[spec]]
name = "spread"
figure = "level.offset_pct"
statistic = "sigma"
max = 6.67
unit = "percent"
about = "Spread"
}

test table-6 {a window's worst is the figure nearest an edge and its best the one farthest from both} -body {
    set text [table "row,where,value,unit,netlist\nlevel,tt sample 1,99.0,mVpp,schematic\nlevel,ss_cold sample 5,91.0,mVpp,schematic\nlevel,ff_cold sample 2,105.0,mVpp,schematic\n" $window]
    list [regexp {89.13 to 112.2\n +- 91 \(ss_cold sample 5\)\n +- 99\n +- 99 \(tt sample 1\)} $text]
} -result 1

test table-7 {the same window figures in the other order, and one near the upper edge, give the same kind of answer} -body {
    set text [table "row,where,value,unit,netlist\nlevel,ff_cold sample 2,111.0,mVpp,schematic\nlevel,ss_cold sample 5,91.0,mVpp,schematic\nlevel,tt sample 1,100.0,mVpp,schematic\n" $window]
    list [regexp {111 \(ff_cold sample 2\)\n +- 100\n +- 100 \(tt sample 1\)} $text]
} -result 1

test table-8 {a sigma row's typical figure is the one of tt} -body {
    set text [table "row,where,value,unit,netlist\nspread,\"tt, sigma of 12 samples\",4.1,percent,schematic\nspread,\"ss_hot, sigma of 12 samples\",5.1,percent,schematic\n" $window]
    regexp {5.1 \(ss_hot, sigma of 12 samples\)\n +- 4.1\n} $text
} -result 1

cleanupTests
