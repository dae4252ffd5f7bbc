# Enable edges in the model's slot run

The first transistor run of channel 4's slot in the model bench drove the phases and the mux enables from ideal sources with 0.2 ns edges behind 100 Ohm, as the slice bench does. Its charge at the read (the load's step from 1 ns before en4 falls to 2 ns after) was 1.91 mV at tt, against 0.86 mV in the mux bench, where phase_gen drives the enables. A sharp gate edge leaves the channel no time to drain back to the low-impedance SHA side, so more of its charge lands on the converter load.

The settling figures hardly moved, because the same charge is in the normal and the extended slot. But the model reports the mux charge as a static error, and 1.9 mV would have used almost the whole 2 mV share. The slot run now makes its phases and enables with phase_gen from trk and sel3 and sel4, as the whole circuit does, and reads 0.78 to 0.86 mV at tt.
