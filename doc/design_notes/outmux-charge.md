# Mux charge at the read instant

Without dummies, the LVT transmission gates sized for about 1 kOhm put their channel charge on the converter load when the enable falls. At +FS (outp 1.05 V, outn 0.55 V) only the PMOS conducts on outp and mostly the NMOS on outn, so the two charges have opposite signs and add in the differential reading. The mux bench with the dummies removed from the netlist read 7.8 mV at ss_cold and 10.8 mV at tt (schematic, 0.2 ns enable edges), against the 2 mV that the static budget gives the mux.

Each branch now has half-size dummies on the load side: an NMOS of 3 um driven by the complement and a PMOS of 9 um driven by the enable, each with drain and source on the output. A dummy turns on in the state that its main device leaves, at the same node voltage, so it takes back the half of the channel charge that went to the load at any signal level, and the overlap charge cancels as well. The mux bench now reads 0.002 mV at ss_cold, 0.09 mV at tt and 0.08 mV at ff_hot. The split depends on the edge rate, because slow edges let more charge flow back to the SHA side. With 1 ns enable edges the same bench read 0.50 mV at tt, which still fits the budget, so phase_gen edges up to about 1 ns are acceptable at tt.

In the whole circuit the cancellation is not as good. The frame bench at tt reads the load 2.4 mV below the SHA output at full scale (1.0 mV at half scale), taken as the change from 1 ns before en falls to 2 ns after (frame bench, tt, schematic). The real SHA output is a low impedance behind Co rather than the bench's 1 kOhm, so more than half of the channel charge goes back to the SHA side, and the half-size dummies then take back too much. This is still above the 2 mV share of the static budget, and the dummy size is open. The function row holds at 2.68 mV against 5 mV at every corner.
