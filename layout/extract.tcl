# Flat capacitance extraction of the slice, for simulation

# Flatten first, because a hierarchical extraction loses part of each net's
# capacitance to ground at the OTA's cell edge. The OTA's own labels are erased
# before, because they would give its nets the names of the slice's ports.
set top [pwd]
gds read $top/build/layout/sha.gds
load sha_ota
select top cell
erase labels
cellname rename sha sha_drawn
load sha_drawn
flatten sha
load sha

# Magic writes its .ext files in the working folder
file mkdir $top/build/layout/ext
cd $top/build/layout/ext
extract all

# Fingers stay apart here, and layout/merge_fingers.py merges them with their own junction areas
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice merge none
ext2spice subcircuit top on
ext2spice -o $top/build/layout/sha_flat.spice
quit -noprompt
