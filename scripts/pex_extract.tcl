gds readonly true
gds read $env(LAYOUT_GDS)
load $env(LAYOUT_CELL)
units microns

# drawn devices
# the flat extraction loses the cell hierarchy, so each leaf instance's box is
# written out for pex.tcl to tell apart the fingers of separately drawn devices
proc leaf_boxes {path channel} {
    if {$path eq ""} {
        select top cell
    } else {
        select cell $path
    }
    set children [instance list children]
    if {$path ne "" && [llength $children] == 0} {
        puts $channel "$path [select bbox]"
        return
    }
    foreach child $children {
        if {$path eq ""} {
            leaf_boxes $child $channel
        } else {
            leaf_boxes $path/$child $channel
        }
    }
}

set channel [open $env(LAYOUT_CELL)_devices.txt w]
leaf_boxes "" $channel
close $channel

# flat extraction
# a hierarchical one adds per-node corrections that left mirror-image nodes
# with unequal capacitance
select top cell
flatten $env(LAYOUT_CELL)_flat
load $env(LAYOUT_CELL)_flat
select top cell
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice merge none
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $env(LAYOUT_CELL)_magic.spice
quit -noprompt
