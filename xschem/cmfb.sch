v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=outp}
C {ipin.sym} -160 -300 0 0 {name=p2 lab=outn}
C {opin.sym} -20 -300 0 0 {name=p3 lab=cmctl}
C {ipin.sym} 120 -300 0 0 {name=p4 lab=cmref}
C {ipin.sym} 260 -300 0 0 {name=p5 lab=p1}
C {ipin.sym} 400 -300 0 0 {name=p6 lab=p1b}
C {iopin.sym} 540 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} 680 -300 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=cmctl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {0.3 pF sense caps} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=cmctl}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=cmctl}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=p1}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=cmref}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {precharge to cmref in track} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M2
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l9 lab=cmctl}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=p1b}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=cmref}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vdd}
