# OTA common-mode reference

## What failed

cmref comes from a replica of one sink. In the first cut the replica devices were single narrow fingers (for example 2.5 um against the sink's 6.25 um fingers) and the replica also copied one input device's share of the tail. At ss, 0 C, 1.62 V the sinks needed a gate voltage 5 mV below cmref, and with the weak reset switches the output common mode ended 42 mV below vcm in hold (droop bench at ss_cold, schematic).

## Cause

The narrow replica fingers have a different threshold from the wide fingers they copy. The copied input share also runs at 1.3 V drain voltage while the real tail sits near 0.2 V, so its current is off by channel-length modulation.

## Fix

Every replica device is now one finger of exactly the device it copies: one fold-source finger (10 uA) feeds one PMOS-cascode pair of fingers, one NMOS-cascode finger and one sink finger, which carry the same current per finger as the OTA at balance (50 uA through five sink fingers at 100 uA of tail). The input share is no longer copied, because the sink current at balance is exactly half the fold current. The tail, cascodes and sinks were refingered to make this possible (tail 10 x 8 um, PMOS cascode 10 x 8 um, NMOS cascode 5 x 4 um, sink 5 x 5 um). The remaining replica error is about 3% of the sink current, near 2 mV at cmref (ota_op at ss_cold, schematic).
