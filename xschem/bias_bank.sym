v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname k1=@k1 k2=@k2"
template="name=x1 k1=14 k2=9"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=ibias1 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=ibias2 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=ibias3 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=ibias4 dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {iref} -57 -5 0 0 0.15 0.15 {}
T {ibias1} 57 -35 0 1 0.15 0.15 {}
T {ibias2} 57 -15 0 1 0.15 0.15 {}
T {ibias3} 57 5 0 1 0.15 0.15 {}
T {ibias4} 57 25 0 1 0.15 0.15 {}
T {vdd} 3 -57 0 0 0.15 0.15 {}
T {vss} 3 45 0 0 0.15 0.15 {}
T {@name} 40 70 0 0 0.2 0.2 {}
