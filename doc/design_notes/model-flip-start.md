# Channel 1's start in the model

Channel 1's output is reset to vcm in track, so the model first started its flip with the whole output node a full scale (0.25 V a side) away from its final value, the load another full scale beyond. With the measured transfer curve and the fitted pole, that read channel 1 18% high at ss_cold: 209 uV at ratio 11 against 171 uV on transistors, and 561 uV at ratio 10 against 460 uV.

Not all of the output node was reset. When p2 closes, Cs's bottom plate joins the output, and the bottom plate, like Cs in series with the sum node, was charged to the input in track, which is where the flip ends. So only the output node without the bottom plate starts at vcm. The model now reads the bottom plate's own capacitance from the extracted slice (its parasitics and its switches' junctions, about 0.15 to 0.16 pF a side), and starts channel 1's output at -target x (output - bottom plate) / self capacitance. At ss_cold that is 94% of the full step.

With that start channel 1 agrees within 2.8 uV at ss_cold and 4.2 uV at ss_hot, and within 8.8 and 12.8 uV at tt and ff_hot (model runs before the sign-off). The model also starts the OTA's current at zero, because the OTA leaves reset with its inputs at vcm, and it lets the load join only at en1's edge, 0.2 to 0.4 ns after p2 closes.
