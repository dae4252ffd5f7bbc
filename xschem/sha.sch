v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flip-around SHA with bottom-plate sampling} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -160 -300 0 0 {name=p2 lab=inn}
C {opin.sym} -20 -300 0 0 {name=p3 lab=outp}
C {opin.sym} 120 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} 260 -300 0 0 {name=p5 lab=vcm}
C {iopin.sym} 400 -300 0 0 {name=p6 lab=ibias}
C {ipin.sym} 540 -300 0 0 {name=p7 lab=p1p}
C {ipin.sym} 680 -300 0 0 {name=p8 lab=p1pb}
C {ipin.sym} -300 -340 0 0 {name=p9 lab=p1}
C {ipin.sym} -160 -340 0 0 {name=p10 lab=p1b}
C {ipin.sym} -20 -340 0 0 {name=p11 lab=p2}
C {ipin.sym} 120 -340 0 0 {name=p12 lab=p2b}
C {iopin.sym} 260 -340 0 0 {name=p13 lab=vdd}
C {iopin.sym} 400 -340 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSP1 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=sum_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=bottom_p}
T {Cs unit 0.75 pF, four a side} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CSP2 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=sum_p}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CSP3 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=sum_p}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CSP4 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=sum_p}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CSN1 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=sum_n}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CSN2 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 lab=sum_n}
C {lab_pin.sym} 1500 30 0 1 {name=l12 lab=bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CSN3 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l13 lab=sum_n}
C {lab_pin.sym} 0 290 0 1 {name=l14 lab=bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=CSN4 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 1 {name=l15 lab=sum_n}
C {lab_pin.sym} 300 290 0 1 {name=l16 lab=bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=CO1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 230 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 600 290 0 1 {name=l18 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 260 0 0 {name=CO2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l140 lab=outn}
C {lab_pin.sym} 720 290 0 1 {name=l141 lab=outp}
T {Co 2 pF in two halves, plates swapped so each output sees the same bottom-plate load. More Co lowers noise but slows channel 1's flip} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 260 0 0 {name=MT1N
W=4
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
C {lab_pin.sym} 920 230 0 1 {name=l19 lab=sum_p}
C {lab_pin.sym} 880 260 0 0 {name=l20 lab=p1p}
C {lab_pin.sym} 920 290 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 920 260 0 1 {name=l22 lab=vss}
T {top plate, opens first} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 260 0 0 {name=MT1P
W=8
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
C {lab_pin.sym} 1220 290 0 1 {name=l23 lab=sum_p}
C {lab_pin.sym} 1180 260 0 0 {name=l24 lab=p1pb}
C {lab_pin.sym} 1220 230 0 1 {name=l25 lab=vcm}
C {lab_pin.sym} 1220 260 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 260 0 0 {name=MT2N
W=4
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
C {lab_pin.sym} 1520 230 0 1 {name=l27 lab=sum_n}
C {lab_pin.sym} 1480 260 0 0 {name=l28 lab=p1p}
C {lab_pin.sym} 1520 290 0 1 {name=l29 lab=vcm}
C {lab_pin.sym} 1520 260 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MT2P
W=8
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
C {lab_pin.sym} 20 550 0 1 {name=l31 lab=sum_n}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=p1pb}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 20 520 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 520 0 0 {name=MI1N
W=5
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
C {lab_pin.sym} 320 490 0 1 {name=l35 lab=mid_p}
C {lab_pin.sym} 280 520 0 0 {name=l36 lab=p1}
C {lab_pin.sym} 320 550 0 1 {name=l37 lab=inp}
C {lab_pin.sym} 320 520 0 1 {name=l38 lab=vss}
T {input sampling} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=MI1P
W=10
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
C {lab_pin.sym} 620 550 0 1 {name=l39 lab=mid_p}
C {lab_pin.sym} 580 520 0 0 {name=l40 lab=p1b}
C {lab_pin.sym} 620 490 0 1 {name=l41 lab=inp}
C {lab_pin.sym} 620 520 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 520 0 0 {name=MI2N
W=5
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
C {lab_pin.sym} 920 490 0 1 {name=l43 lab=mid_n}
C {lab_pin.sym} 880 520 0 0 {name=l44 lab=p1}
C {lab_pin.sym} 920 550 0 1 {name=l45 lab=inn}
C {lab_pin.sym} 920 520 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 520 0 0 {name=MI2P
W=10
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
C {lab_pin.sym} 1220 550 0 1 {name=l47 lab=mid_n}
C {lab_pin.sym} 1180 520 0 0 {name=l48 lab=p1b}
C {lab_pin.sym} 1220 490 0 1 {name=l49 lab=inn}
C {lab_pin.sym} 1220 520 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 520 0 0 {name=MF1N
W=10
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
C {lab_pin.sym} 1520 490 0 1 {name=l51 lab=bottom_p}
C {lab_pin.sym} 1480 520 0 0 {name=l52 lab=p2}
C {lab_pin.sym} 1520 550 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1520 520 0 1 {name=l54 lab=vss}
T {flip, in the loop} 1440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MF1P
W=20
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
C {lab_pin.sym} 20 810 0 1 {name=l55 lab=bottom_p}
C {lab_pin.sym} -20 780 0 0 {name=l56 lab=p2b}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 20 780 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 780 0 0 {name=MF2N
W=10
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
C {lab_pin.sym} 320 750 0 1 {name=l59 lab=bottom_n}
C {lab_pin.sym} 280 780 0 0 {name=l60 lab=p2}
C {lab_pin.sym} 320 810 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 320 780 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 780 0 0 {name=MF2P
W=20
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
C {lab_pin.sym} 620 810 0 1 {name=l63 lab=bottom_n}
C {lab_pin.sym} 580 780 0 0 {name=l64 lab=p2b}
C {lab_pin.sym} 620 750 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 620 780 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 780 0 0 {name=MR1N
W=5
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
C {lab_pin.sym} 920 750 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 880 780 0 0 {name=l68 lab=p1}
C {lab_pin.sym} 920 810 0 1 {name=l69 lab=vcm}
C {lab_pin.sym} 920 780 0 1 {name=l70 lab=vss}
T {output reset in track} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 780 0 0 {name=MR1P
W=10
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
C {lab_pin.sym} 1220 810 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 1180 780 0 0 {name=l72 lab=p1b}
C {lab_pin.sym} 1220 750 0 1 {name=l73 lab=vcm}
C {lab_pin.sym} 1220 780 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 780 0 0 {name=MR2N
W=5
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
C {lab_pin.sym} 1520 750 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 1480 780 0 0 {name=l76 lab=p1}
C {lab_pin.sym} 1520 810 0 1 {name=l77 lab=vcm}
C {lab_pin.sym} 1520 780 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MR2P
W=10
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
C {lab_pin.sym} 20 1070 0 1 {name=l79 lab=outn}
C {lab_pin.sym} -20 1040 0 0 {name=l80 lab=p1b}
C {lab_pin.sym} 20 1010 0 1 {name=l81 lab=vcm}
C {lab_pin.sym} 20 1040 0 1 {name=l82 lab=vdd}
C {ota.sym} 300 1040 0 0 {name=x1}
C {lab_pin.sym} 200 1040 0 0 {name=l83 lab=sum_n}
C {lab_pin.sym} 200 1060 0 0 {name=l84 lab=sum_p}
C {lab_pin.sym} 400 1040 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 400 1060 0 1 {name=l86 lab=outn}
C {lab_pin.sym} 200 1080 0 0 {name=l87 lab=cmctl}
C {lab_pin.sym} 400 1080 0 1 {name=l88 lab=cmref}
C {lab_pin.sym} 400 1100 0 1 {name=l89 lab=ibias}
C {lab_pin.sym} 400 1120 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 400 1140 0 1 {name=l91 lab=vss}
C {cmfb.sym} 600 1040 0 0 {name=x2}
C {lab_pin.sym} 500 1040 0 0 {name=l92 lab=outp}
C {lab_pin.sym} 500 1060 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 700 1040 0 1 {name=l94 lab=cmctl}
C {lab_pin.sym} 500 1080 0 0 {name=l95 lab=cmref}
C {lab_pin.sym} 500 1100 0 0 {name=l96 lab=p1}
C {lab_pin.sym} 500 1120 0 0 {name=l97 lab=p1b}
C {lab_pin.sym} 700 1060 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 700 1080 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MI3N
W=5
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
C {lab_pin.sym} 20 1270 0 1 {name=l100 lab=bottom_p}
C {lab_pin.sym} -20 1300 0 0 {name=l101 lab=p1}
C {lab_pin.sym} 20 1330 0 1 {name=l102 lab=mid_p}
C {lab_pin.sym} 20 1300 0 1 {name=l103 lab=vss}
T {inner, as the outer NMOS so the T keeps the pair symmetric} -60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=MI3P
W=10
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
C {lab_pin.sym} 320 1270 0 1 {name=l104 lab=mid_p}
C {lab_pin.sym} 280 1300 0 0 {name=l105 lab=p1b}
C {lab_pin.sym} 320 1330 0 1 {name=l106 lab=bottom_p}
C {lab_pin.sym} 320 1300 0 1 {name=l107 lab=vdd}
T {inner, as the outer PMOS for the same on-resistance} 240 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1300 0 0 {name=MS1N
W=5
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
C {lab_pin.sym} 620 1270 0 1 {name=l108 lab=mid_p}
C {lab_pin.sym} 580 1300 0 0 {name=l109 lab=p1b}
C {lab_pin.sym} 620 1330 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 620 1300 0 1 {name=l111 lab=vss}
T {shunt to vss in hold, sinks about 1 mA from an over-ranged input} 540 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1300 0 0 {name=MI4N
W=5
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
C {lab_pin.sym} 920 1270 0 1 {name=l112 lab=bottom_n}
C {lab_pin.sym} 880 1300 0 0 {name=l113 lab=p1}
C {lab_pin.sym} 920 1330 0 1 {name=l114 lab=mid_n}
C {lab_pin.sym} 920 1300 0 1 {name=l115 lab=vss}
T {inner, as the outer NMOS so the T keeps the pair symmetric} 840 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=MI4P
W=10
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
C {lab_pin.sym} 1220 1270 0 1 {name=l116 lab=mid_n}
C {lab_pin.sym} 1180 1300 0 0 {name=l117 lab=p1b}
C {lab_pin.sym} 1220 1330 0 1 {name=l118 lab=bottom_n}
C {lab_pin.sym} 1220 1300 0 1 {name=l119 lab=vdd}
T {inner, as the outer PMOS for the same on-resistance} 1140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1300 0 0 {name=MS2N
W=5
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
C {lab_pin.sym} 1520 1270 0 1 {name=l120 lab=mid_n}
C {lab_pin.sym} 1480 1300 0 0 {name=l121 lab=p1b}
C {lab_pin.sym} 1520 1330 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1520 1300 0 1 {name=l123 lab=vss}
T {shunt to vss in hold, sinks about 1 mA from an over-ranged input} 1440 1360 0 0 0.2 0.2 {}
T {input T-switch: the shunt holds the midpoint at vss in hold, so an input beyond a rail cannot reach Cs} -60 1220 0 0 0.2 0.2 {}
