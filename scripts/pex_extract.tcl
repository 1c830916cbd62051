gds readonly true
gds read $env(LAYOUT_GDS)
load $env(LAYOUT_CELL)
select top cell
extract all
ext2spice format ngspice
ext2spice hierarchy on
ext2spice merge none
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $env(LAYOUT_CELL)_magic.spice
quit -noprompt
