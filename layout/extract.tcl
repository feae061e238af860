# Extraction of one drawn block for the chain benches, run by Magic in batch:
#   CELL=tilvox_servo magic -dnull -noconsole -rcfile $MAGICRC layout/extract.tcl
# Reads build/layout/CELL.gds, flattens it and writes build/pex/CELL.flat.spice
# with every device and every capacitance Magic extracts (cthresh 0, no
# resistance, as the sign-off's own extraction). scripts/merge_fingers.tcl then
# joins the parallel fingers of each transistor and puts the ports in the
# schematic's order.

set cell $::env(CELL)
set root [pwd]
set gds [file join $root build layout $cell.gds]
set folder [file join $root build pex]
if {![file exists $gds]} {
    puts stderr "extract.tcl: no layout $gds"
    quit -noprompt
}
file mkdir $folder
cd $folder

gds read $gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o [file join $folder $cell.flat.spice]
quit -noprompt
