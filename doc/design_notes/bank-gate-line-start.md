# The bank's gate line after power-up

The bank's mirror units grew from 6/2 um to 24/2 um to keep its cascodes saturated at the OTAs' bias inputs (bank-cascode-at-ota-load). With 14 + 3 x 9 output units, the reference and the cascode-bias branch, the gate line that iref drives now carries about 17 pF of gate, and the untapered copy in the taper bench about 24 pF. The reference current alone charges it, so the bank takes one to two microseconds to reach its currents after the supply and iref come up.

The taper bench took its currents from 400 to 600 ns, as it had with the small units, and read 113 to 5738% in the whole sign-off at 54149d2, because the untapered bank had hardly started. The mismatch bench's first reading of the bank's ratio error, taken at 800 to 950 ns, read 46 to 56% high for the same reason.

We now take the taper currents from 3.5 to 4 us (73.7% at tt, `signoff sim signoff/samux4.toml taper --corner tt`) and the mismatch bench's ratio error in track after the judged frame, against the current that actually enters the iref pin. The frame, over-range and start-up benches still met their rows in that run (start-up at 1.07 to 2.12 mV), but a hold that comes within about 2 us of power-up runs its OTAs below their bias.
