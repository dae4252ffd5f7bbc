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
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=outn dir=in}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=cmctl dir=out}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cmref dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=p1 dir=in}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=p1b dir=in}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {outp} -75 -5 0 0 0.15 0.15 {}
T {outn} -75 15 0 0 0.15 0.15 {}
T {cmctl} 75 -5 0 1 0.15 0.15 {}
T {cmref} -75 35 0 0 0.15 0.15 {}
T {p1} -75 55 0 0 0.15 0.15 {}
T {p1b} -75 75 0 0 0.15 0.15 {}
T {vdd} 75 15 0 1 0.15 0.15 {}
T {vss} 75 35 0 1 0.15 0.15 {}
T {@symname} -25 -40 0 0 0.2 0.2 {}
T {@name} -25 105 0 0 0.2 0.2 {}
