v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output mux with one transmission gate a side for each channel and dummies on the load side} -400 -760 0 0 0.3 0.3 {}
T {LVT devices because regular ones leave a dead zone near 0.85 V at ss, 0 C, 1.62 V} -400 -720 0 0 0.2 0.2 {}
C {ipin.sym} -700 -640 0 0 {name=p1 lab=in1p}
C {ipin.sym} -700 -620 0 0 {name=p2 lab=in1n}
C {ipin.sym} -700 -600 0 0 {name=p3 lab=in2p}
C {ipin.sym} -700 -580 0 0 {name=p4 lab=in2n}
C {ipin.sym} -700 -560 0 0 {name=p5 lab=in3p}
C {ipin.sym} -700 -540 0 0 {name=p6 lab=in3n}
C {ipin.sym} -700 -520 0 0 {name=p7 lab=in4p}
C {ipin.sym} -700 -500 0 0 {name=p8 lab=in4n}
C {ipin.sym} -700 -480 0 0 {name=p9 lab=en1}
C {ipin.sym} -700 -460 0 0 {name=p10 lab=en1b}
C {ipin.sym} -700 -440 0 0 {name=p11 lab=en2}
C {ipin.sym} -700 -420 0 0 {name=p12 lab=en2b}
C {ipin.sym} -700 -400 0 0 {name=p13 lab=en3}
C {ipin.sym} -700 -380 0 0 {name=p14 lab=en3b}
C {ipin.sym} -700 -360 0 0 {name=p15 lab=en4}
C {ipin.sym} -700 -340 0 0 {name=p16 lab=en4b}
C {opin.sym} -700 -320 0 0 {name=p17 lab=outp}
C {opin.sym} -700 -300 0 0 {name=p18 lab=outn}
C {iopin.sym} -700 -280 0 0 {name=p19 lab=vdd}
C {iopin.sym} -700 -260 0 0 {name=p20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -400 0 0 {name=MN1p
L=0.15
W=6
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
C {lab_pin.sym} -280 -430 0 1 {name=l1 lab=in1p}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=en1}
C {lab_pin.sym} -280 -370 0 1 {name=l3 lab=outp}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=vss}
T {about 1 kOhm with the PMOS at ss} -240 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -400 0 0 {name=MP1p
L=0.35
W=18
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
C {lab_pin.sym} -60 -370 0 1 {name=l5 lab=in1p}
C {lab_pin.sym} -100 -400 0 0 {name=l6 lab=en1b}
C {lab_pin.sym} -60 -430 0 1 {name=l7 lab=outp}
C {lab_pin.sym} -60 -400 0 1 {name=l8 lab=vdd}
T {shortest LVT PMOS} -20 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -400 0 0 {name=MDN1p
L=0.15
W=3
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
C {lab_pin.sym} 160 -430 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 120 -400 0 0 {name=l10 lab=en1b}
C {lab_pin.sym} 160 -370 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 160 -400 0 1 {name=l12 lab=vss}
T {NMOS dummy half size, PMOS dummy 0.46 of the main device: behind Co more than half the PMOS charge goes back to the SHA} 200 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -400 0 0 {name=MDP1p
L=0.35
W=8.3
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
C {lab_pin.sym} 380 -370 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 340 -400 0 0 {name=l14 lab=en1}
C {lab_pin.sym} 380 -430 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 380 -400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=MN1n
L=0.15
W=6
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
C {lab_pin.sym} 620 -430 0 1 {name=l17 lab=in1n}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=en1}
C {lab_pin.sym} 620 -370 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 620 -400 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -400 0 0 {name=MP1n
L=0.35
W=18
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
C {lab_pin.sym} 840 -370 0 1 {name=l21 lab=in1n}
C {lab_pin.sym} 800 -400 0 0 {name=l22 lab=en1b}
C {lab_pin.sym} 840 -430 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 840 -400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -400 0 0 {name=MDN1n
L=0.15
W=3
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
C {lab_pin.sym} 1060 -430 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 1020 -400 0 0 {name=l26 lab=en1b}
C {lab_pin.sym} 1060 -370 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 1060 -400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -400 0 0 {name=MDP1n
L=0.35
W=8.3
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
C {lab_pin.sym} 1280 -370 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1240 -400 0 0 {name=l30 lab=en1}
C {lab_pin.sym} 1280 -430 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 1280 -400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -100 0 0 {name=MN2p
L=0.15
W=6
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
C {lab_pin.sym} -280 -130 0 1 {name=l33 lab=in2p}
C {lab_pin.sym} -320 -100 0 0 {name=l34 lab=en2}
C {lab_pin.sym} -280 -70 0 1 {name=l35 lab=outp}
C {lab_pin.sym} -280 -100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -100 0 0 {name=MP2p
L=0.35
W=18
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
C {lab_pin.sym} -60 -70 0 1 {name=l37 lab=in2p}
C {lab_pin.sym} -100 -100 0 0 {name=l38 lab=en2b}
C {lab_pin.sym} -60 -130 0 1 {name=l39 lab=outp}
C {lab_pin.sym} -60 -100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -100 0 0 {name=MDN2p
L=0.15
W=3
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
C {lab_pin.sym} 160 -130 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 120 -100 0 0 {name=l42 lab=en2b}
C {lab_pin.sym} 160 -70 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 160 -100 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -100 0 0 {name=MDP2p
L=0.35
W=8.3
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
C {lab_pin.sym} 380 -70 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 340 -100 0 0 {name=l46 lab=en2}
C {lab_pin.sym} 380 -130 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 380 -100 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MN2n
L=0.15
W=6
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
C {lab_pin.sym} 620 -130 0 1 {name=l49 lab=in2n}
C {lab_pin.sym} 580 -100 0 0 {name=l50 lab=en2}
C {lab_pin.sym} 620 -70 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 620 -100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -100 0 0 {name=MP2n
L=0.35
W=18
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
C {lab_pin.sym} 840 -70 0 1 {name=l53 lab=in2n}
C {lab_pin.sym} 800 -100 0 0 {name=l54 lab=en2b}
C {lab_pin.sym} 840 -130 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 840 -100 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -100 0 0 {name=MDN2n
L=0.15
W=3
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
C {lab_pin.sym} 1060 -130 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 1020 -100 0 0 {name=l58 lab=en2b}
C {lab_pin.sym} 1060 -70 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1060 -100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -100 0 0 {name=MDP2n
L=0.35
W=8.3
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
C {lab_pin.sym} 1280 -70 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 1240 -100 0 0 {name=l62 lab=en2}
C {lab_pin.sym} 1280 -130 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 1280 -100 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 200 0 0 {name=MN3p
L=0.15
W=6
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
C {lab_pin.sym} -280 170 0 1 {name=l65 lab=in3p}
C {lab_pin.sym} -320 200 0 0 {name=l66 lab=en3}
C {lab_pin.sym} -280 230 0 1 {name=l67 lab=outp}
C {lab_pin.sym} -280 200 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 200 0 0 {name=MP3p
L=0.35
W=18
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
C {lab_pin.sym} -60 230 0 1 {name=l69 lab=in3p}
C {lab_pin.sym} -100 200 0 0 {name=l70 lab=en3b}
C {lab_pin.sym} -60 170 0 1 {name=l71 lab=outp}
C {lab_pin.sym} -60 200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 200 0 0 {name=MDN3p
L=0.15
W=3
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
C {lab_pin.sym} 160 170 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 120 200 0 0 {name=l74 lab=en3b}
C {lab_pin.sym} 160 230 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 160 200 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 200 0 0 {name=MDP3p
L=0.35
W=8.3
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
C {lab_pin.sym} 380 230 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 340 200 0 0 {name=l78 lab=en3}
C {lab_pin.sym} 380 170 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 380 200 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MN3n
L=0.15
W=6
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
C {lab_pin.sym} 620 170 0 1 {name=l81 lab=in3n}
C {lab_pin.sym} 580 200 0 0 {name=l82 lab=en3}
C {lab_pin.sym} 620 230 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 620 200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 200 0 0 {name=MP3n
L=0.35
W=18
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
C {lab_pin.sym} 840 230 0 1 {name=l85 lab=in3n}
C {lab_pin.sym} 800 200 0 0 {name=l86 lab=en3b}
C {lab_pin.sym} 840 170 0 1 {name=l87 lab=outn}
C {lab_pin.sym} 840 200 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MDN3n
L=0.15
W=3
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
C {lab_pin.sym} 1060 170 0 1 {name=l89 lab=outn}
C {lab_pin.sym} 1020 200 0 0 {name=l90 lab=en3b}
C {lab_pin.sym} 1060 230 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 1060 200 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 200 0 0 {name=MDP3n
L=0.35
W=8.3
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
C {lab_pin.sym} 1280 230 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 1240 200 0 0 {name=l94 lab=en3}
C {lab_pin.sym} 1280 170 0 1 {name=l95 lab=outn}
C {lab_pin.sym} 1280 200 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 500 0 0 {name=MN4p
L=0.15
W=6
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
C {lab_pin.sym} -280 470 0 1 {name=l97 lab=in4p}
C {lab_pin.sym} -320 500 0 0 {name=l98 lab=en4}
C {lab_pin.sym} -280 530 0 1 {name=l99 lab=outp}
C {lab_pin.sym} -280 500 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 500 0 0 {name=MP4p
L=0.35
W=18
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
C {lab_pin.sym} -60 530 0 1 {name=l101 lab=in4p}
C {lab_pin.sym} -100 500 0 0 {name=l102 lab=en4b}
C {lab_pin.sym} -60 470 0 1 {name=l103 lab=outp}
C {lab_pin.sym} -60 500 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 500 0 0 {name=MDN4p
L=0.15
W=3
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
C {lab_pin.sym} 160 470 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 120 500 0 0 {name=l106 lab=en4b}
C {lab_pin.sym} 160 530 0 1 {name=l107 lab=outp}
C {lab_pin.sym} 160 500 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 500 0 0 {name=MDP4p
L=0.35
W=8.3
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
C {lab_pin.sym} 380 530 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 340 500 0 0 {name=l110 lab=en4}
C {lab_pin.sym} 380 470 0 1 {name=l111 lab=outp}
C {lab_pin.sym} 380 500 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MN4n
L=0.15
W=6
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
C {lab_pin.sym} 620 470 0 1 {name=l113 lab=in4n}
C {lab_pin.sym} 580 500 0 0 {name=l114 lab=en4}
C {lab_pin.sym} 620 530 0 1 {name=l115 lab=outn}
C {lab_pin.sym} 620 500 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 500 0 0 {name=MP4n
L=0.35
W=18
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
C {lab_pin.sym} 840 530 0 1 {name=l117 lab=in4n}
C {lab_pin.sym} 800 500 0 0 {name=l118 lab=en4b}
C {lab_pin.sym} 840 470 0 1 {name=l119 lab=outn}
C {lab_pin.sym} 840 500 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 500 0 0 {name=MDN4n
L=0.15
W=3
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
C {lab_pin.sym} 1060 470 0 1 {name=l121 lab=outn}
C {lab_pin.sym} 1020 500 0 0 {name=l122 lab=en4b}
C {lab_pin.sym} 1060 530 0 1 {name=l123 lab=outn}
C {lab_pin.sym} 1060 500 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 500 0 0 {name=MDP4n
L=0.35
W=8.3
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
C {lab_pin.sym} 1280 530 0 1 {name=l125 lab=outn}
C {lab_pin.sym} 1240 500 0 0 {name=l126 lab=en4}
C {lab_pin.sym} 1280 470 0 1 {name=l127 lab=outn}
C {lab_pin.sym} 1280 500 0 1 {name=l128 lab=vdd}
