v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA with its local bias} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -160 -300 0 0 {name=p2 lab=inn}
C {opin.sym} -20 -300 0 0 {name=p3 lab=outp}
C {opin.sym} 120 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} 260 -300 0 0 {name=p5 lab=cmctl}
C {opin.sym} 400 -300 0 0 {name=p6 lab=cmref}
C {iopin.sym} 540 -300 0 0 {name=p7 lab=ibias}
C {iopin.sym} 680 -300 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -340 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=40
L=0.5
nf=4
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=fold_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {LVT pair near gm/Id 20, 20 um2 for offset} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
W=40
L=0.5
nf=4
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
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=fold_p}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
W=80
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {tail = ibias, low Vdsat for the LVT pair} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=fold_p}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {fold source carries the tail, 100 um2 for offset and noise} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=fold_n}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M6
W=120
L=1.5
nf=15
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
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=fold_p}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {LVT, wide for a high fold pole, 1.5 um long for gain hot at 1.62 V} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M7
W=120
L=1.5
nf=15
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
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=outn}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=fold_n}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {as M6} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M8
W=40
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=sink_p}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=vss}
T {NMOS cascode, 40 um wide to keep its Vdsat near 120 mV at 80 uA hot} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M9
W=40
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=sink_n}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M10
W=20
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=sink_p}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=cmctl}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=vss}
T {CMFB sink, long: gm/Id near 6 to 8 halves its noise against the pair, 20 um wide for headroom at k1 = 14} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M11
W=20
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=sink_n}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=cmctl}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M12
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 290 0 1 {name=l45 lab=ref_casc}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1520 230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 260 0 1 {name=l48 lab=vdd}
T {reference, a copy of the fold source} 1440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M13
W=160
L=1
nf=20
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
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=ibias}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=vbpc}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=ref_casc}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {twice M6 in W/L, so M12 sees the fold Vds} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=M14
W=10.0
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 550 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 320 490 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 320 520 0 1 {name=l56 lab=vdd}
T {one fold finger} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M15
W=8.0
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=vbn}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 620 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=l60 lab=vss}
T {one tail finger} 540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=M16
W=10.0
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 550 0 1 {name=l61 lab=vbnc}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 920 490 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 920 520 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M17
W=1
L=1.85
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 490 0 1 {name=l65 lab=vbnc}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=vbnc}
C {lab_pin.sym} 1220 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l68 lab=vss}
T {diode 1.85 um long, so vbnc splits the bottom of the swing between the sinks and the NMOS cascodes at both bank ratios} 1140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M18
W=8.0
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 490 0 1 {name=l69 lab=vbpc}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 1520 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 520 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=M19
W=1.6
L=1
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
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=vbpc}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=vbpc}
C {lab_pin.sym} 20 750 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vdd}
T {narrow diode, 1.6 um wide to share the top headroom between the fold sources and the long cascodes} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=M20
W=10.0
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 810 0 1 {name=l77 lab=replica_fold}
C {lab_pin.sym} 280 780 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 320 750 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 320 780 0 1 {name=l80 lab=vdd}
T {one fold finger, the current of one sink finger} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 780 0 0 {name=M21
W=16.0
L=1
nf=2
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
C {lab_pin.sym} 620 810 0 1 {name=l81 lab=cmref}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=vbpc}
C {lab_pin.sym} 620 750 0 1 {name=l83 lab=replica_fold}
C {lab_pin.sym} 620 780 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M22
W=8.0
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 1 {name=l85 lab=cmref}
C {lab_pin.sym} 880 780 0 0 {name=l86 lab=vbnc}
C {lab_pin.sym} 920 810 0 1 {name=l87 lab=replica_sink}
C {lab_pin.sym} 920 780 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=M23
W=4.0
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 750 0 1 {name=l89 lab=replica_sink}
C {lab_pin.sym} 1180 780 0 0 {name=l90 lab=cmref}
C {lab_pin.sym} 1220 810 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l92 lab=vss}
T {gate = nominal sink gate} 1140 840 0 0 0.2 0.2 {}
