# Frame bench time with the extracted slice

signoff's own extraction of the slice writes every finger of every generator device as a device of its own, so each sha holds about 176 devices against 45 in the schematic. With it in all four channels, the frame bench at tt did not finish within its 15 minutes (908 s wall, 872 s of CPU on one thread, then stopped by signoff). The first cut's frame bench took 310 s on the schematic.

The slice is now extracted by our own Magic script, layout/extract.tcl, with the same capacitance extraction and parallel fingers merged (`ext2spice merge aggressive`). Magic writes a merged device once with M, and the Makefile rewrites that as mult and m, because the kit's mismatch term divides by the square root of l, w and mult. A merged device then draws one mismatch value scaled to its whole width, as the schematic's multi-finger device does. Both configurations point their sha at this netlist with `extracted`, and signoff checks that it matches the schematic and carries Magic's capacitance. The sha holds 71 devices, 16 of them shorted dummy MIMs, and the frame bench at tt takes 585 s of CPU (`signoff sim -j 1`).
