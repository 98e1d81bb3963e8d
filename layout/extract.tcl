# Merged extraction of a drawn block
crashbackups stop
drc off
set cell $env(CELL)

# read and flatten the block
gds read ../../gds/$cell.gds
if {[cellname list exists $cell] eq 0} { puts "no cell $cell in the GDS"; quit -noprompt }
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
expand

# extract capacitance only
extract do local
extract no resistance
extract do aliases
extract all

# write both netlists with every capacitor
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $cell.fingers.spice
ext2spice merge conservative
ext2spice -o $cell.magic.spice
quit -noprompt
