# Channel 1's bias with the extracted slice

With the sizes of the noise repair (Co of two 0.98 pF halves), the slice bench read 29.4 uV of settling error on channel 1 at ss_cold on the schematic, at the first-cut bias of 100 uA (k1 = 10). The same bench on the extracted slice read 216.7 uV, close to the 250 uV limit and far above the 125 uV that we hold the extracted slice to.

The extraction adds capacitance where channel 1 feels it most. Each output carries about 0.22 pF more (0.12 pF of it between outp and outn, from the Co halves' edges and the output wiring), each bottom plate 0.23 pF, and each sum node about 0.05 pF to ground (extracted slice, ss_cold). Channel 1 must flip all of it from vcm within its slot, while channels 2 to 4 only restore their outputs after the load connects. The schematic sweep of Co had already shown how steep this is: 5.7, 13.2, 29.4 and about 120 uV for halves of 0.81, 0.9, 0.98 and 1.2 pF.

We raised channel 1's mirror ratio rather than give back the noise margin. On the extracted slice at ss_cold the slice bench read 216.7 uV at 100 uA, 95.4 uV at 110 uA and 38.0 uV at 120 uA. k1 is now 12 and k2 stays 7. The stability rows keep 83 degrees or more at channel 1's new bias, the OTA keeps 63.2 dB of gain at the ends of the swing at ss_cold, and the taper bench reads 69.2% at tt (all schematic), so the tapered bank saves more than before.
