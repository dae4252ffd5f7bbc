* SHA in hold with its mux branch and the converter load, for the loop and noise benches
* The deck sets ibias_value and load_on, and connects outp_ota and outn_ota to outp and outn.
* The hold network repeats the devices of sha.sch, because ngspice can't break a loop
* inside a subcircuit. A change to sha.sch must be copied here.

* Supplies and references
Vdd vdd 0 {vdd}
Vcm vcm_source 0 0.8
Rcm vcm_source vcm 10
Ib ibias 0 {ibias_value}
Rib ibias 0 5Meg
Cib ibias 0 50f

* Hold phases
Vp1p p1p 0 0
Vp1pb p1pb 0 {vdd}
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Ven en 0 {vdd*load_on}
Venb enb 0 {vdd*(1-load_on)}

* Front end, 500 Ohm, and the pads (the deck sets front_p and front_n)
Rfp front_p pin_p 500
Rfn front_n pin_n 500
Xpadp pin_p inp vdd 0 pad
Xpadn pin_n inn vdd 0 pad

* Hold network of the sha cell, OTA outputs on outp_ota and outn_ota
Xota sum_n sum_p outp_ota outn_ota cmctl cmref ibias vdd 0 ota
Xcmfb outp outn cmctl cmref p1 p1b vdd 0 cmfb
XCSP1 sum_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XCSP2 sum_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XCSP3 sum_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XCSP4 sum_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XCSN1 sum_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XCSN2 sum_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XCSN3 sum_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XCSN4 sum_n bottom_n sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XCO1 outp outn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCO2 outn outp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XMT1N sum_p p1p vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1P sum_p p1pb vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2N sum_n p1p vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2P sum_n p1pb vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI1N mid_p p1 inp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMI1P mid_p p1b inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMI3N bottom_p p1 mid_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMI3P bottom_p p1b mid_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS1N mid_p p1b 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMI2N mid_n p1 inn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMI2P mid_n p1b inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMI4N bottom_n p1 mid_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMI4P bottom_n p1b mid_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2N mid_n p1b 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMF1N bottom_p p2 outp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF1P bottom_p p2b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMF2N bottom_n p2 outn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF2P bottom_n p2b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR1N outp p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR1P outp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2N outn p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2P outn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DC paths for the operating point only
* The top plates and cmctl float in hold, so 1 GH inductors give them the charge they would have
* after a clean track phase: Cs shorted for the differential loop, cmctl at cmref for the common mode.
Ltop_p sum_p bottom_p 1G
Ltop_n sum_n bottom_n 1G
Ecm cm_target 0 vol='V(cmref) + 0.5*(V(outp) + V(outn)) - V(vcm)'
Lcm cm_target cmctl 1G

* Output mux, the SHA on input 1 and the other inputs parked at vcm
Xmux outp outn vcm vcm vcm vcm vcm vcm en enb 0 vdd 0 vdd 0 vdd load_p load_n vdd 0 outmux

* Wire loads as estimated in the top netlist
Cwire_outp outp 0 15f
Cwire_outn outn 0 15f
Cwire_load_p load_p 0 50f
Cwire_load_n load_n 0 50f

* Converter load
Xload_p load_p 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xload_n load_n 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
