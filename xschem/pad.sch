v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input pad cell: dual-diode clamp on the pin side, poly series resistor to the core} -200 -260 0 0 0.3 0.3 {}
T {1 kOhm at tt and 27 C keeps the track time constant with Cs = 3 pF near 6 ns} 60 -40 0 0 0.2 0.2 {}
T {Clamps take 50 mA, the share of a 2 kV HBM pulse that reaches this secondary clamp behind the pad ring.
Each junction is drawn 5 um x 10 um (area 50 um2, edge 30 um), 1.7 mA per um of edge, against the 2.6 mA
per um implied by the kit's analog ESD pad (sky130_ef_io analog pads, cell sky130_ef_io__analog_esd_pad:
five diodes of 102 um edge a polarity, taken at the 1.33 A of a 2 kV pulse).} -320 130 0 0 0.2 0.2 {}
T {D2 carries its 30 um edge as 18.5 um2 of extra area and no perimeter. ngspice 45 joins the sidewall charge
of this model with the bottom junction's constant above 0.1 V forward, and the step stops a transient with the
pin below ground. The kit adds the sidewall current to the bottom law, and at 85 C 1 um of edge leaks like
0.618 um2 of area (0.13 at 27 C), so the leakage is kept in full. D1's sidewall step lies at 0.34 V or more.} -320 230 0 0 0.2 0.2 {}
T {ESD models of both junctions: the plain ones carry a 1 nOhm series resistance that stalls the transient} -320 330 0 0 0.2 0.2 {}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=pin}
C {iopin.sym} 300 -180 0 0 {name=p2 lab=core}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1.41
L=3.15
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pin}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=core}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/diode.sym} -200 -60 0 0 {name=D1
model=diode_pd2nw_05v5_esd
area=50
perim=30
spiceprefix=X
}
C {lab_pin.sym} -200 -90 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -200 -30 0 0 {name=l5 lab=pin}
C {sky130_fd_pr/diode.sym} -200 60 0 0 {name=D2
model=diode_pw2nd_05v5_esd
area=68.5
perim=0
spiceprefix=X
}
C {lab_pin.sym} -200 30 0 0 {name=l6 lab=pin}
C {lab_pin.sym} -200 90 0 0 {name=l7 lab=vss}
