# Mux charge at the read instant

Without dummies, the LVT transmission gates sized for about 1 kOhm put their channel charge on the converter load when the enable falls. At +FS (outp 1.05 V, outn 0.55 V) only the PMOS conducts on outp and mostly the NMOS on outn, so the two charges have opposite signs and add in the differential reading. The mux bench with the dummies removed from the netlist read 7.8 mV at ss_cold and 10.8 mV at tt (schematic, 0.2 ns enable edges), against the 2 mV that the static budget gives the mux.

Each branch now has half-size dummies on the load side: an NMOS of 3 um driven by the complement and a PMOS of 9 um driven by the enable, each with drain and source on the output. A dummy turns on in the state that its main device leaves, at the same node voltage, so it takes back the half of the channel charge that went to the load at any signal level, and the overlap charge cancels as well. The mux bench now reads 0.002 mV at ss_cold, 0.09 mV at tt and 0.08 mV at ff_hot. The split depends on the edge rate, because slow edges let more charge flow back to the SHA side. With 1 ns enable edges the same bench read 0.50 mV at tt, which still fits the budget, so phase_gen edges up to about 1 ns are acceptable at tt.
