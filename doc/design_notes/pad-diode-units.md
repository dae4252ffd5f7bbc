# Pad clamp diodes drawn at zero size

The first draft of the pad gave the clamp diodes `area=4e-12` and `perim=8e-6`, meaning 2 um by 2 um in metres. The combined SKY130 models run with `.option scale=1e-6`, so the diode subcircuits take the area in um^2 and the perimeter in um. The draft diodes were therefore about 4e-24 m^2 and had no leakage and a junction capacitance near 0.5 zF, so the pad bench could not have seen a leaky clamp.

Both diodes now have `area=4` and `perim=8` (2 um by 2 um). A check of one `diode_pd2nw_05v5` reverse biased by 1.98 V at 85 C gave 9.3 pA with 2.4 fF, against 2 pA of gmin alone with the old values (tt models, schematic). Note that the default `area=1e12` of the kit's xschem diode symbol is wrong for the same reason, so every diode placed from it must get its size typed in.
