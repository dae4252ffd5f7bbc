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
L 4 80 -20 80 280 {}
L 4 80 280 -80 280 {}
L 4 -80 280 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trk dir=in}
T {trk} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sel1 dir=in}
T {sel1} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=sel2 dir=in}
T {sel2} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sel3 dir=in}
T {sel3} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=sel4 dir=in}
T {sel4} -75 75 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=p1p dir=out}
T {p1p} 75 -5 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=p1pb dir=out}
T {p1pb} 75 15 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=p1 dir=out}
T {p1} 75 35 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=p1b dir=out}
T {p1b} 75 55 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=p2 dir=out}
T {p2} 75 75 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=p2b dir=out}
T {p2b} 75 95 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=en1 dir=out}
T {en1} 75 115 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=en1b dir=out}
T {en1b} 75 135 0 1 0.15 0.15 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=en2 dir=out}
T {en2} 75 155 0 1 0.15 0.15 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=en2b dir=out}
T {en2b} 75 175 0 1 0.15 0.15 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=en3 dir=out}
T {en3} 75 195 0 1 0.15 0.15 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=en3b dir=out}
T {en3b} 75 215 0 1 0.15 0.15 {}
L 4 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=en4 dir=out}
T {en4} 75 235 0 1 0.15 0.15 {}
L 4 100 260 80 260 {}
B 5 97.5 257.5 102.5 262.5 {name=en4b dir=out}
T {en4b} 75 255 0 1 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vdd dir=inout}
T {vdd} -75 95 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout}
T {vss} -75 115 0 0 0.15 0.15 {}
T {@symname} -40 285 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
