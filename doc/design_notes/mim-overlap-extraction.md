# MIM plate area counted twice in the extracted slice

Magic's SKY130 extraction puts a wire capacitor between the two plates of every `cap_mim_m3_1`, in parallel with the device itself. A lone 19.2 um unit extracted flat gives the device (about 0.75 pF from the model's area and perimeter terms) and 33.1 fF more between the same two nets. The tech file applies its metal4-to-metal3 overlap term (84 aF/um^2) under the top plate, although capm lies between the two metals and is on the top plate's net, so the plate area is counted a second time.

In the drawn slice this adds about 4.5% to Cs and 4% to Co, the same on both sides (`signoff extract` of the sha):

| nets | extracted wiring capacitance | of which plate overlap |
|---|---|---|
| sum_p to bottom_p | 135 fF | 4 units of 33 fF |
| sum_n to bottom_n | 137 fF | 4 units of 33 fF |
| outp to outn | 103 fF | 2 halves of about 41 fF |
| sum_p, sum_n to vss | 49 fF, 44 fF | none |
| outp, outn to vss | 50 fF, 48 fF | none |

Since the extra capacitance is symmetric, it does not unbalance the slice, but the extracted slice flips a Co that is a few percent larger than drawn. We keep the extraction as it is, because signoff characterises Magic's netlist and the kit's generator covers the whole top plate with metal4. Sizing that is done on the schematic should keep about 5% of margin on Cs and Co for it.
