# data for the datasheet's figures from the folder of a whole run (build/signoff/belvar):
# offsets before and after trim and the regulated levels from its values, and the signal path's
# response at each corner
# usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER DATA_FOLDER
package require csv

lassign $argv run data
if {$data eq ""} {
    error "usage: datasheet_plots.tcl RUN_FOLDER DATA_FOLDER"
}
set corners {tt ss_hot ss_cold ff_cold}
file mkdir $data

# offsets by corner and sample: before and after trim
set values [file join $run spec values.csv]
if {![file readable $values]} {
    error "cannot read $values"
}
set channel [open $values r]
gets $channel header
set offsets [dict create]
set levels [dict create]
while {[gets $channel line] >= 0} {
    lassign [csv::split $line] row where value
    if {$row in {offset_pretrim offset_trimmed} && [regexp {^(\w+) sample (\d+)$} $where -> corner sample]} {
        dict set offsets $corner $sample $row $value
    }
    if {$row eq "level_trimmed" && [regexp {^(\w+) sample (\d+)$} $where -> corner sample]} {
        dict set levels $corner $sample $value
    }
}
close $channel

# levels at vset 0.25 V after the detector trim, by corner and sample
set channel [open [file join $data levels.dat] w]
set index 0
foreach corner $corners {
    if {![dict exists $levels $corner]} {
        error "$values has no levels at $corner"
    }
    foreach sample [lsort -integer [dict keys [dict get $levels $corner]]] {
        incr index
        puts $channel "$index [dict get $levels $corner $sample] $corner"
    }
    puts $channel ""
    puts $channel ""
}
close $channel
set channel [open [file join $data offsets.dat] w]
set index 0
foreach corner $corners {
    if {![dict exists $offsets $corner]} {
        error "$values has no offsets at $corner"
    }
    foreach sample [lsort -integer [dict keys [dict get $offsets $corner]]] {
        set pair [dict get $offsets $corner $sample]
        if {![dict exists $pair offset_pretrim] || ![dict exists $pair offset_trimmed]} {
            error "$values lacks an offset of $corner sample $sample"
        }
        incr index
        puts $channel "$index [dict get $pair offset_pretrim] [dict get $pair offset_trimmed] $corner"
    }
    puts $channel ""
    puts $channel ""
}
close $channel

# the signal path's response at each corner, input common mode at vcm - 30 mV
foreach corner $corners {
    set path [file join $run spec ac $corner response_-0.03.dat]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    file copy -force $path [file join $data response_$corner.dat]
}
