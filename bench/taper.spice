* taper: bank and four SHA channels, tapered against every channel at k1

.include ../spice/bank_ratios.inc

Vdd vdd_src 0 PWL(0 0 200n {vdd})
Vtap vdd_src vdd_taper 0
Vflat vdd_src vdd_flat 0
Vcm vcm 0 0.8

* phases held in track, the OTAs biased with their outputs reset to vcm
Vp1 p1 0 PWL(0 0 200n {vdd})
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 PWL(0 0 200n {vdd})

* tapered bank, four channels on and channel 1 boosted
Iref_t vdd_taper iref_t PWL(0 0 200n {iref})
Rref_t vdd_taper iref_t 10Meg
xbank_t iref_t bt1 bt2 bt3 bt4 vdd_taper vdd_taper vdd_taper vdd_taper vdd_taper 0 0 0 vdd_taper 0 bias_bank k1={k1} k2={k2}
xsha_t1 vcm vcm ot1p ot1n vcm bt1 p1 p1b p1 p1b p2 p2b vdd_taper 0 sha
xsha_t2 vcm vcm ot2p ot2n vcm bt2 p1 p1b p1 p1b p2 p2b vdd_taper 0 sha
xsha_t3 vcm vcm ot3p ot3n vcm bt3 p1 p1b p1 p1b p2 p2b vdd_taper 0 sha
xsha_t4 vcm vcm ot4p ot4n vcm bt4 p1 p1b p1 p1b p2 p2b vdd_taper 0 sha

* Untapered bank, every output at k1 from its own group. Every first is low,
* so the boost group is left off, and it keeps the design's size because a
* group of no units is not a device. The ratios go through their own names,
* because on the instance line k1 and k2 already mean the bank's own.
.param flat_ratio={k1} flat_boost={k1 - k2}
Iref_f vdd_flat iref_f PWL(0 0 200n {iref})
Rref_f vdd_flat iref_f 10Meg
xbank_f iref_f bf1 bf2 bf3 bf4 vdd_flat vdd_flat vdd_flat vdd_flat 0 0 0 0 vdd_flat 0 bias_bank k1={flat_ratio + flat_boost} k2={flat_ratio}
xsha_f1 vcm vcm of1p of1n vcm bf1 p1 p1b p1 p1b p2 p2b vdd_flat 0 sha
xsha_f2 vcm vcm of2p of2n vcm bf2 p1 p1b p1 p1b p2 p2b vdd_flat 0 sha
xsha_f3 vcm vcm of3p of3n vcm bf3 p1 p1b p1 p1b p2 p2b vdd_flat 0 sha
xsha_f4 vcm vcm of4p of4n vcm bf4 p1 p1b p1 p1b p2 p2b vdd_flat 0 sha

.control
set num_threads=1
save i(Vtap) i(Vflat)
* The bank's gate line takes a few microseconds to charge from the reference
* current alone after power-up, so the currents are taken late.
tran 2n 4u
meas tran i_taper avg i(Vtap) from=3.5u to=4u
meas tran i_flat avg i(Vflat) from=3.5u to=4u
let ratio_pct = 100 * i_taper / i_flat
let taper_ua = 1e6 * abs(i_taper)
let flat_ua = 1e6 * abs(i_flat)
echo taper_ua = $&taper_ua
echo flat_ua = $&flat_ua
echo ratio_pct = $&ratio_pct
.endc
.end
