# Sequencer co-simulation in a path with capital letters

## What failed

bench/seq_tb.sh wrote the absolute path of its compiled co-simulation into the d_cosim model line. ngspice lowercases the strings of a .model line, so in a checkout whose path has a capital letter vvp looked for the lowercased path and printed "Unable to open input file". Here ngspice then ran its 1.81 us without the logic and the script failed on a missing figure after 35 s, but a co-simulation whose vvp cannot start can also wait forever, and the script had no time limit.

## Fix

The script now gives d_cosim the name seq_cosim.vvp, relative to the run folder where ngspice runs. The co-simulation top writes a file named cosim_started when vvp starts, and the script stops ngspice and fails with a plain message when that file has not appeared within 60 s, or when ngspice ends without it. The whole run is limited to 300 s. It took about 28 s of a core then, and about 65 s once the co-simulation gained the frame of channels 2 and 3 behind the 250-cycle power-up (seq_tb, tt, at 6c96093). The frame, overrange and phases benches name their vvp through $ROOT, which signoff replaces with a lowercase copy in the run folder (cosim1601 in the phases run), so they are not affected.

## Result

`signoff sim signoff/samux4.toml seq_tb` from a checkout whose path has a capital letter passes with 70,362 cycles and 177 co-simulated cycles, no failure and no unknown output (commit b0d5ca8). With the old absolute path put back in a scratch copy of the script, the run failed after 39 s with "the co-simulation never started". With a stand-in ngspice that never returns, the script failed after 67 s.
