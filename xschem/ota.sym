v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cmctl dir=in}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=cmref dir=out}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=ibias dir=inout}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
T {inp} -75 -5 0 0 0.15 0.15 {}
T {inn} -75 15 0 0 0.15 0.15 {}
T {outp} 75 -5 0 1 0.15 0.15 {}
T {outn} 75 15 0 1 0.15 0.15 {}
T {cmctl} -75 35 0 0 0.15 0.15 {}
T {cmref} 75 35 0 1 0.15 0.15 {}
T {ibias} 75 55 0 1 0.15 0.15 {}
T {vdd} 75 75 0 1 0.15 0.15 {}
T {vss} 75 95 0 1 0.15 0.15 {}
T {@symname} -25 -40 0 0 0.2 0.2 {}
T {@name} -25 125 0 0 0.2 0.2 {}
