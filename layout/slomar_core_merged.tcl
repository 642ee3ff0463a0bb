# Flattening first lets ext2spice merge the parallel fingers of each device.
# The unmerged netlist is written too, since a merged device keeps the junction areas of one finger.
cd build/layout
load slomar_core
flatten slomar_flat
load slomar_flat
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice -o slomar_fingers.spice
ext2spice merge aggressive
ext2spice -o slomar_flat.spice
quit -noprompt
