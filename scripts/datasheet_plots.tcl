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

# the sampled rows' figures by corner and sample: offsets before and after trim, levels
set values [file join $run spec values.csv]
if {![file readable $values]} {
    error "cannot read $values"
}
set channel [open $values r]
gets $channel header
set samples [dict create]
while {[gets $channel line] >= 0} {
    lassign [csv::split $line] row where value
    if {$row in {offset_pretrim offset_trimmed level_trimmed} && [regexp {^(\w+) sample (\d+)$} $where -> corner sample]} {
        dict set samples $corner $sample $row $value
    }
}
close $channel

# one line a sample, numbered across the corners, with the figures of the given rows and its corner;
# a blank pair of lines between corners, so that gnuplot can tell them apart
proc write_samples {path rows noun} {
    global samples corners values
    set channel [open $path w]
    set index 0
    foreach corner $corners {
        if {![dict exists $samples $corner]} {
            error "$values has no ${noun}s at $corner"
        }
        foreach sample [lsort -integer [dict keys [dict get $samples $corner]]] {
            set figures [dict get $samples $corner $sample]
            set line [incr index]
            foreach row $rows {
                if {![dict exists $figures $row]} {
                    error "$values lacks $row of $corner sample $sample"
                }
                append line " [dict get $figures $row]"
            }
            puts $channel "$line $corner"
        }
        puts $channel ""
        puts $channel ""
    }
    close $channel
}

# levels at vset 0.25 V after the detector trim, and offsets before and after trim
write_samples [file join $data levels.dat] {level_trimmed} level
write_samples [file join $data offsets.dat] {offset_pretrim offset_trimmed} offset

# the signal path's response at each corner, input common mode at vcm - 30 mV
foreach corner $corners {
    set path [file join $run spec ac $corner response_-0.03.dat]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    file copy -force $path [file join $data response_$corner.dat]
}
