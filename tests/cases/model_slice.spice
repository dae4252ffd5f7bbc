* sha slice with round capacitances, for the model's tests
.subckt sha inp inn outp outn vcm ibias p1p p1pb p1 p1b p2 p2b vdd vss
XMF1N bot_p p2 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XMF2N outn p2 bot_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XMT1N sum_p p1p vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 m=1
XMT2N vcm p1p sum_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 m=1
XCSP1 sum_p bot_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCSP2 sum_p bot_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCSN1 bot_n sum_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCSN2 sum_n bot_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCO1 outp outn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
x1 sum_n sum_p outp outn cmctl cmref ibias vdd vss ota
* parasitics
C1 outp 0 10f
C2 bot_p 0 20f
C3 sum_p 0 5f
C4 outp outn 2f
C5 outp sum_p 1f
C6 bot_n vss 24f
C7 outn 0 14f
C8 sum_p sum_n 3f
C9 bot_p outp 7f
C10 sum_n 0 9f
.ends
