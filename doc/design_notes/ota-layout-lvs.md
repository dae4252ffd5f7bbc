# OTA layout against LVS

## What failed

The first drawn OTA (sha_ota) was clean in both DRC decks but failed LVS twice. First the layout had one `nfet_01v8_lvt` more than the schematic, with its gate on vss and both diffusions on tail. Once that was mended, LVS refused four devices (the tail row, M17, M23 and M19) because each reached the rest of its net only through the substrate or the n-well.

## Cause

The input pair has a dummy finger at each end of its ABBA row. The dummies share a diffusion with the pair's sources, so their source and drain are tail, and their gates were tied to the guard ring (vss). LVS drops a dummy only when its gate, source and drain are all one net, so it kept them as an extra device.

The devices whose sources are a supply had those sources tied to their own guard rings with met1, and the rings sat between other rings with no metal to the vss or vdd strap. The supply connection then ran through the substrate or the n-well, which LVS does not accept as a wire.

## Fix

Each dummy gate of the input pair is now tied to the tail column beside it, so gate, source and drain are tail and LVS drops the dummy. The sink dummies already had all three terminals on vss. The rings of the tail row, M17 and M23 now reach the vss strap in met1 (directly, or through a met2 strap and a channel track), and the rings of M19 and M21 reach the vdd strap in met1. sha_ota then passes Magic and KLayout DRC and LVS on its own (`signoff run` of a scratch configuration with only drc and lvs).
