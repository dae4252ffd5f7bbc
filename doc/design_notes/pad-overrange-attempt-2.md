# pad_overrange, attempt 2: a T-switch at each SHA input

Each input switch became two transmission gates in series, with the midpoint shunted to vss in hold, in the schematic and in the drawn slice (commit 788bea8). An over-ranged core can no longer reach the held charge, and the overrange row went from 63.6 mV to 1.48 mV at ff_hot.

pad_overrange does not improve. The outer pair still sees the pad's core on one side, and in hold the other side is now held at vss, so the row reads 2747 mV at ff_hot against 2714 mV before. The T-switch was kept for the overrange row. The design note on input switches beyond the rails has the figures at each corner.
