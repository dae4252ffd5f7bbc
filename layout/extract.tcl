# Capacitance extraction of the slice with parallel fingers merged, for simulation

# Merged fingers keep the frame bench within its time. Magic writes each merged
# device with M, and the Makefile turns that into mult and m, so the kit's
# mismatch model still sees the whole width of the device.
set top [pwd]
gds read $top/build/layout/sha.gds
load sha
select top cell

# Magic writes its .ext files in the working folder
file mkdir $top/build/layout/ext
cd $top/build/layout/ext
extract all

ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o $top/build/layout/sha_merged.spice
quit -noprompt
