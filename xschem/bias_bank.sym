v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname k1=@k1 k2=@k2"
template="name=x1 k1=14 k2=9"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
L 4 -80 -110 -60 -110 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=iref dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=ibias1 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=ibias2 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=ibias3 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=ibias4 dir=out}
B 5 -82.5 -72.5 -77.5 -67.5 {name=on1 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=on2 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=on3 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=on4 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=first1 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=first2 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=first3 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=first4 dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -30 -130 0 0 0.2 0.2 {}
T {iref} -57 -115 0 0 0.15 0.15 {}
T {on1} -57 -75 0 0 0.15 0.15 {}
T {on2} -57 -55 0 0 0.15 0.15 {}
T {on3} -57 -35 0 0 0.15 0.15 {}
T {on4} -57 -15 0 0 0.15 0.15 {}
T {first1} -57 25 0 0 0.15 0.15 {}
T {first2} -57 45 0 0 0.15 0.15 {}
T {first3} -57 65 0 0 0.15 0.15 {}
T {first4} -57 85 0 0 0.15 0.15 {}
T {ibias1} 57 -35 0 1 0.15 0.15 {}
T {ibias2} 57 -15 0 1 0.15 0.15 {}
T {ibias3} 57 5 0 1 0.15 0.15 {}
T {ibias4} 57 25 0 1 0.15 0.15 {}
T {vdd} 3 -137 0 0 0.15 0.15 {}
T {vss} 3 125 0 0 0.15 0.15 {}
T {@name} 40 150 0 0 0.2 0.2 {}
