v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide-swing cascoded NMOS bank, one unit per iref, ratios k1 for channel 1 and k2 for channels 2 to 4 (symbol parameters)} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -560 -480 0 0 {name=p1 lab=iref}
C {opin.sym} -560 -440 0 0 {name=p2 lab=ibias1}
C {opin.sym} -560 -420 0 0 {name=p3 lab=ibias2}
C {opin.sym} -560 -400 0 0 {name=p4 lab=ibias3}
C {opin.sym} -560 -380 0 0 {name=p5 lab=ibias4}
C {iopin.sym} -560 -340 0 0 {name=p6 lab=vdd}
C {iopin.sym} -560 -320 0 0 {name=p7 lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} -80 0 0 0 {name=M1
L=2
W=24
nf=1
mult=k1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -60 -30 0 1 {name=l9 lab=tail1}
C {lab_pin.sym} -100 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} -60 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -60 0 0 1 {name=l12 lab=vss}
T {k1 units, channel 1 flips Co in its slot} -20 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 -120 0 0 {name=MC1
L=0.5
W=24
nf=1
mult=k1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -60 -150 0 1 {name=l13 lab=ibias1}
C {lab_pin.sym} -100 -120 0 0 {name=l14 lab=vcasc}
C {lab_pin.sym} -60 -90 0 1 {name=l15 lab=tail1}
C {lab_pin.sym} -60 -120 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=M2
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
C {lab_pin.sym} 160 -30 0 1 {name=l17 lab=tail2}
C {lab_pin.sym} 120 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 160 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l20 lab=vss}
T {k2 units} 200 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -120 0 0 {name=MC2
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
C {lab_pin.sym} 160 -150 0 1 {name=l21 lab=ibias2}
C {lab_pin.sym} 120 -120 0 0 {name=l22 lab=vcasc}
C {lab_pin.sym} 160 -90 0 1 {name=l23 lab=tail2}
C {lab_pin.sym} 160 -120 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M3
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
C {lab_pin.sym} 380 -30 0 1 {name=l25 lab=tail3}
C {lab_pin.sym} 340 0 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 380 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l28 lab=vss}
T {k2 units} 420 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -120 0 0 {name=MC3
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
C {lab_pin.sym} 380 -150 0 1 {name=l29 lab=ibias3}
C {lab_pin.sym} 340 -120 0 0 {name=l30 lab=vcasc}
C {lab_pin.sym} 380 -90 0 1 {name=l31 lab=tail3}
C {lab_pin.sym} 380 -120 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=M4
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
C {lab_pin.sym} 600 -30 0 1 {name=l33 lab=tail4}
C {lab_pin.sym} 560 0 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 600 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 600 0 0 1 {name=l36 lab=vss}
T {k2 units} 640 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -120 0 0 {name=MC4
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
C {lab_pin.sym} 600 -150 0 1 {name=l37 lab=ibias4}
C {lab_pin.sym} 560 -120 0 0 {name=l38 lab=vcasc}
C {lab_pin.sym} 600 -90 0 1 {name=l39 lab=tail4}
C {lab_pin.sym} 600 -120 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5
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
C {lab_pin.sym} 820 -30 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 820 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l44 lab=vss}
T {unit copy for the cascode bias} 860 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP1
L=1
W=8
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
C {lab_pin.sym} 820 -270 0 1 {name=l45 lab=pbias}
C {lab_pin.sym} 780 -300 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 820 -330 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -300 0 0 {name=MP2
L=1
W=8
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
C {lab_pin.sym} 1040 -270 0 1 {name=l49 lab=vcasc}
C {lab_pin.sym} 1000 -300 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1040 -330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1040 -300 0 1 {name=l52 lab=vdd}
T {wide so vcasc keeps headroom at 1.62 V} 1080 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MB
L=3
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
C {lab_pin.sym} 1040 -30 0 1 {name=l53 lab=vcasc}
C {lab_pin.sym} 1000 0 0 0 {name=l54 lab=vcasc}
C {lab_pin.sym} 1040 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l56 lab=vss}
T {2.5/3 um diode puts the mirrors' drains near 0.2 V, so both devices keep 0.1 V at an OTA input near 0.37 V} 1080 -10 0 0 0.15 0.15 {}
