# Frame check of the slot opening at ff_hot

The frame bench fails a run unless the load sits within 5 mV of the opposite full scale when each judged slot opens, so that channel 1's judged slot really moves the load across the whole range. In the first whole sign-off with the extracted slice, the frame bench at ff_hot stopped on that check: channel 1's judged slot opened 6.35 mV away from -FS.

The load was where it should be. Read from the same waveforms, it sat at -501.35 mV from 2 ns to 0.2 ns before en1 crossed half the supply, and jumped to -506.35 mV at the crossing itself, then moved on toward +FS (frame bench, ff_hot, extracted slice). At ff_hot the LVT branch already conducts before its enable reaches half the supply, and the enable edges kick the load through the switch capacitances. The measure read that kick, not the load left by the previous slot.

The opening is now read 1 ns before the enable rises, which is what the check is meant to judge. The 5 mV tolerance is unchanged. A test in tests/test_frame.py puts a 6 mV kick on the load at the enable edge and expects no failure, and the test of a wrong starting value still fails the run.
