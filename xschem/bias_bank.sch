v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide-swing cascoded NMOS bank: an own group of k2 units for each output and one boost group of k1 - k2 units for the channel read first, each group switched at its cascode drain} -560 -760 0 0 0.3 0.3 {}
T {The gate line (iref) and the unit gates are never switched. A switched gate would put its charge back on the line at every wake-up.} -560 -720 0 0 0.2 0.2 {}
C {ipin.sym} -560 -680 0 0 {name=p1 lab=iref}
C {opin.sym} -560 -660 0 0 {name=p2 lab=ibias1}
C {opin.sym} -560 -640 0 0 {name=p3 lab=ibias2}
C {opin.sym} -560 -620 0 0 {name=p4 lab=ibias3}
C {opin.sym} -560 -600 0 0 {name=p5 lab=ibias4}
C {ipin.sym} -560 -580 0 0 {name=p6 lab=on1}
C {ipin.sym} -560 -560 0 0 {name=p7 lab=on2}
C {ipin.sym} -560 -540 0 0 {name=p8 lab=on3}
C {ipin.sym} -560 -520 0 0 {name=p9 lab=on4}
C {ipin.sym} -560 -500 0 0 {name=p10 lab=first1}
C {ipin.sym} -560 -480 0 0 {name=p11 lab=first2}
C {ipin.sym} -560 -460 0 0 {name=p12 lab=first3}
C {ipin.sym} -560 -440 0 0 {name=p13 lab=first4}
C {iopin.sym} -560 -420 0 0 {name=p14 lab=vdd}
C {iopin.sym} -560 -400 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M0
L=2
W=24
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
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=ref}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vss}
T {reference unit, 24/2 um for a Vdsat near 80 mV, gate taken from the cascode drain} -240 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -120 0 0 {name=MC0
L=0.5
W=24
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
C {lab_pin.sym} -280 -150 0 1 {name=l5 lab=iref}
C {lab_pin.sym} -320 -120 0 0 {name=l6 lab=vcasc}
C {lab_pin.sym} -280 -90 0 1 {name=l7 lab=ref}
C {lab_pin.sym} -280 -120 0 1 {name=l8 lab=vss}
T {unit cascode, 24/0.5 um for a Vdsat near 55 mV} -240 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
L=2
W=24
nf=1
mult=k2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 1 {name=l9 lab=tail1}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 120 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=vss}
T {k2 units, output 1's own group} 160 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=MC1
L=0.5
W=24
nf=1
mult=k2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -150 0 1 {name=l13 lab=drain1}
C {lab_pin.sym} 80 -120 0 0 {name=l14 lab=vcasc}
C {lab_pin.sym} 120 -90 0 1 {name=l15 lab=tail1}
C {lab_pin.sym} 120 -120 0 1 {name=l16 lab=vss}
T {group cascode, k2 units like its mirror} 160 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=MS1
L=0.15
W=32
nf=4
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
C {lab_pin.sym} 120 -270 0 1 {name=l17 lab=drain1}
C {lab_pin.sym} 80 -240 0 0 {name=l18 lab=on1}
C {lab_pin.sym} 120 -210 0 1 {name=l19 lab=ibias1}
C {lab_pin.sym} 120 -240 0 1 {name=l20 lab=vss}
T {32/0.15 um, about 50 Ohm at ss_cold, 6 mV at k1 iref} 160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2
L=2
W=24
nf=1
mult=k2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 -30 0 1 {name=l21 lab=tail2}
C {lab_pin.sym} 440 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 480 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l24 lab=vss}
T {as M1, output 2} 520 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -120 0 0 {name=MC2
L=0.5
W=24
nf=1
mult=k2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 -150 0 1 {name=l25 lab=drain2}
C {lab_pin.sym} 440 -120 0 0 {name=l26 lab=vcasc}
C {lab_pin.sym} 480 -90 0 1 {name=l27 lab=tail2}
C {lab_pin.sym} 480 -120 0 1 {name=l28 lab=vss}
T {as MC1} 520 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -240 0 0 {name=MS2
L=0.15
W=32
nf=4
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
C {lab_pin.sym} 480 -270 0 1 {name=l29 lab=drain2}
C {lab_pin.sym} 440 -240 0 0 {name=l30 lab=on2}
C {lab_pin.sym} 480 -210 0 1 {name=l31 lab=ibias2}
C {lab_pin.sym} 480 -240 0 1 {name=l32 lab=vss}
T {as MS1} 520 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=M3
L=2
W=24
nf=1
mult=k2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 -30 0 1 {name=l33 lab=tail3}
C {lab_pin.sym} 800 0 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 840 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l36 lab=vss}
T {as M1, output 3} 880 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -120 0 0 {name=MC3
L=0.5
W=24
nf=1
mult=k2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 -150 0 1 {name=l37 lab=drain3}
C {lab_pin.sym} 800 -120 0 0 {name=l38 lab=vcasc}
C {lab_pin.sym} 840 -90 0 1 {name=l39 lab=tail3}
C {lab_pin.sym} 840 -120 0 1 {name=l40 lab=vss}
T {as MC1} 880 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -240 0 0 {name=MS3
L=0.15
W=32
nf=4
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
C {lab_pin.sym} 840 -270 0 1 {name=l41 lab=drain3}
C {lab_pin.sym} 800 -240 0 0 {name=l42 lab=on3}
C {lab_pin.sym} 840 -210 0 1 {name=l43 lab=ibias3}
C {lab_pin.sym} 840 -240 0 1 {name=l44 lab=vss}
T {as MS1} 880 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=M4
L=2
W=24
nf=1
mult=k2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 0 1 {name=l45 lab=tail4}
C {lab_pin.sym} 1160 0 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 1200 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l48 lab=vss}
T {as M1, output 4} 1240 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -120 0 0 {name=MC4
L=0.5
W=24
nf=1
mult=k2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 -150 0 1 {name=l49 lab=drain4}
C {lab_pin.sym} 1160 -120 0 0 {name=l50 lab=vcasc}
C {lab_pin.sym} 1200 -90 0 1 {name=l51 lab=tail4}
C {lab_pin.sym} 1200 -120 0 1 {name=l52 lab=vss}
T {as MC1} 1240 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -240 0 0 {name=MS4
L=0.15
W=32
nf=4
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
C {lab_pin.sym} 1200 -270 0 1 {name=l53 lab=drain4}
C {lab_pin.sym} 1160 -240 0 0 {name=l54 lab=on4}
C {lab_pin.sym} 1200 -210 0 1 {name=l55 lab=ibias4}
C {lab_pin.sym} 1200 -240 0 1 {name=l56 lab=vss}
T {as MS1} 1240 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MBOOST
L=2
W=24
nf=1
mult='k1-k2'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l57 lab=tail_boost}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=iref}
C {lab_pin.sym} 1620 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l60 lab=vss}
T {k1 - k2 units, shared by the channel read first} 1660 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -120 0 0 {name=MCBOOST
L=0.5
W=24
nf=1
mult='k1-k2'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -150 0 1 {name=l61 lab=drain_boost}
C {lab_pin.sym} 1580 -120 0 0 {name=l62 lab=vcasc}
C {lab_pin.sym} 1620 -90 0 1 {name=l63 lab=tail_boost}
C {lab_pin.sym} 1620 -120 0 1 {name=l64 lab=vss}
T {boost cascode, k1 - k2 units like its mirror} 1660 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -360 0 0 {name=MBF1
L=0.15
W=64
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
C {lab_pin.sym} 1620 -390 0 1 {name=l65 lab=drain_boost}
C {lab_pin.sym} 1580 -360 0 0 {name=l66 lab=first1}
C {lab_pin.sym} 1620 -330 0 1 {name=l67 lab=boost1}
C {lab_pin.sym} 1620 -360 0 1 {name=l68 lab=vss}
T {64/0.15 um, twice MS1, so the pair in series drops what MS1 does} 1660 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -480 0 0 {name=MBO1
L=0.15
W=64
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
C {lab_pin.sym} 1620 -510 0 1 {name=l69 lab=boost1}
C {lab_pin.sym} 1580 -480 0 0 {name=l70 lab=on1}
C {lab_pin.sym} 1620 -450 0 1 {name=l71 lab=ibias1}
C {lab_pin.sym} 1620 -480 0 1 {name=l72 lab=vss}
T {as MBF1, its partner in series} 1660 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -360 0 0 {name=MBF2
L=0.15
W=64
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
C {lab_pin.sym} 1980 -390 0 1 {name=l73 lab=drain_boost}
C {lab_pin.sym} 1940 -360 0 0 {name=l74 lab=first2}
C {lab_pin.sym} 1980 -330 0 1 {name=l75 lab=boost2}
C {lab_pin.sym} 1980 -360 0 1 {name=l76 lab=vss}
T {as MBF1} 2020 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -480 0 0 {name=MBO2
L=0.15
W=64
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
C {lab_pin.sym} 1980 -510 0 1 {name=l77 lab=boost2}
C {lab_pin.sym} 1940 -480 0 0 {name=l78 lab=on2}
C {lab_pin.sym} 1980 -450 0 1 {name=l79 lab=ibias2}
C {lab_pin.sym} 1980 -480 0 1 {name=l80 lab=vss}
T {as MBO1} 2020 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -360 0 0 {name=MBF3
L=0.15
W=64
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
C {lab_pin.sym} 2340 -390 0 1 {name=l81 lab=drain_boost}
C {lab_pin.sym} 2300 -360 0 0 {name=l82 lab=first3}
C {lab_pin.sym} 2340 -330 0 1 {name=l83 lab=boost3}
C {lab_pin.sym} 2340 -360 0 1 {name=l84 lab=vss}
T {as MBF1} 2380 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -480 0 0 {name=MBO3
L=0.15
W=64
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
C {lab_pin.sym} 2340 -510 0 1 {name=l85 lab=boost3}
C {lab_pin.sym} 2300 -480 0 0 {name=l86 lab=on3}
C {lab_pin.sym} 2340 -450 0 1 {name=l87 lab=ibias3}
C {lab_pin.sym} 2340 -480 0 1 {name=l88 lab=vss}
T {as MBO1} 2380 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -360 0 0 {name=MBF4
L=0.15
W=64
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
C {lab_pin.sym} 2700 -390 0 1 {name=l89 lab=drain_boost}
C {lab_pin.sym} 2660 -360 0 0 {name=l90 lab=first4}
C {lab_pin.sym} 2700 -330 0 1 {name=l91 lab=boost4}
C {lab_pin.sym} 2700 -360 0 1 {name=l92 lab=vss}
T {as MBF1} 2740 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -480 0 0 {name=MBO4
L=0.15
W=64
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
C {lab_pin.sym} 2700 -510 0 1 {name=l93 lab=boost4}
C {lab_pin.sym} 2660 -480 0 0 {name=l94 lab=on4}
C {lab_pin.sym} 2700 -450 0 1 {name=l95 lab=ibias4}
C {lab_pin.sym} 2700 -480 0 1 {name=l96 lab=vss}
T {as MBO1} 2740 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M5
L=2
W=6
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
C {lab_pin.sym} 3220 -30 0 1 {name=l97 lab=pbias}
C {lab_pin.sym} 3180 0 0 0 {name=l98 lab=iref}
C {lab_pin.sym} 3220 30 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l100 lab=vss}
T {quarter unit, 6/2 um, so that the cascode bias draws iref/4 a branch in standby} 3260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=MP1
L=1
W=2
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
C {lab_pin.sym} 3220 -330 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 3180 -300 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} 3220 -270 0 1 {name=l103 lab=pbias}
C {lab_pin.sym} 3220 -300 0 1 {name=l104 lab=vdd}
T {2/1 um, MP2's mirror at iref/4} 3260 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MP2
L=1
W=2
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
C {lab_pin.sym} 3620 -330 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3580 -300 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 3620 -270 0 1 {name=l107 lab=vcasc}
C {lab_pin.sym} 3620 -300 0 1 {name=l108 lab=vdd}
T {2/1 um at iref/4, wide so vcasc keeps headroom at 1.62 V} 3660 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MB
L=14
W=2.5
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
C {lab_pin.sym} 3620 -30 0 1 {name=l109 lab=vcasc}
C {lab_pin.sym} 3580 0 0 0 {name=l110 lab=vcasc}
C {lab_pin.sym} 3620 30 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l112 lab=vss}
T {2.5/14 um diode at iref/4 puts the mirrors' drains near 0.2 V, so both devices keep 0.1 V at an OTA input of 0.38 V} 3660 -10 0 0 0.15 0.15 {}
