* samux4: four flip-around SHAs behind one transmission-gate mux

.include bank_ratios.inc

.subckt samux4 in1p in1n in2p in2n in3p in3n in4p in4n outp outn vcm iref
+ trk sel1 sel2 sel3 sel4 on1 on2 on3 on4 first1 first2 first3 first4 vdd vss

* input pads
xpad1p in1p core1p vdd vss pad
xpad1n in1n core1n vdd vss pad
xpad2p in2p core2p vdd vss pad
xpad2n in2n core2n vdd vss pad
xpad3p in3p core3p vdd vss pad
xpad3n in3n core3n vdd vss pad
xpad4p in4p core4p vdd vss pad
xpad4n in4n core4n vdd vss pad

* Tapered bias. Each enabled channel gets k2 units, and the channel read
* first gets the shared boost group on top, k1 in all.
xbank iref ibias1 ibias2 ibias3 ibias4 on1 on2 on3 on4 first1 first2 first3 first4
+ vdd vss bias_bank k1={k1} k2={k2}

* sample-and-hold channels, all the same cell
xsha1 core1p core1n hold1p hold1n vcm ibias1 p1p p1pb p1 p1b p2 p2b vdd vss sha
xsha2 core2p core2n hold2p hold2n vcm ibias2 p1p p1pb p1 p1b p2 p2b vdd vss sha
xsha3 core3p core3n hold3p hold3n vcm ibias3 p1p p1pb p1 p1b p2 p2b vdd vss sha
xsha4 core4p core4n hold4p hold4n vcm ibias4 p1p p1pb p1 p1b p2 p2b vdd vss sha

* output mux
xmux hold1p hold1n hold2p hold2n hold3p hold3n hold4p hold4n
+ en1 en1b en2 en2b en3 en3b en4 en4b outp outn vdd vss outmux

* phases and slot enables
xphase trk sel1 sel2 sel3 sel4 p1p p1pb p1 p1b p2 p2b
+ en1 en1b en2 en2b en3 en3b en4 en4b vdd vss phase_gen

* Wire load estimates, until the slice is drawn. The four SHAs sit in a row
* about 120 um apart, so each phase line runs about 500 um of metal 2
* (about 0.12 fF/um with its neighbours) and the mux bus about 400 um a side.
cw_p1p p1p vss 60f
cw_p1pb p1pb vss 60f
cw_p1 p1 vss 60f
cw_p1b p1b vss 60f
cw_p2 p2 vss 60f
cw_p2b p2b vss 60f
cw_outp outp vss 50f
cw_outn outn vss 50f
cw_bias1 ibias1 vss 30f
cw_bias2 ibias2 vss 30f
cw_bias3 ibias3 vss 30f
cw_bias4 ibias4 vss 30f
cw_hold1p hold1p vss 15f
cw_hold1n hold1n vss 15f
cw_hold2p hold2p vss 15f
cw_hold2n hold2n vss 15f
cw_hold3p hold3p vss 15f
cw_hold3n hold3n vss 15f
cw_hold4p hold4p vss 15f
cw_hold4n hold4n vss 15f

.ends samux4
