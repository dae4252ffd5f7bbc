v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 60 -180 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -180 {}
L 4 -80 -150 -60 -150 {}
L 4 -80 -130 -60 -130 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
L 4 -80 130 -60 130 {}
L 4 -80 150 -60 150 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=in1p dir=in}
B 5 -82.5 -132.5 -77.5 -127.5 {name=in1n dir=in}
B 5 -82.5 -112.5 -77.5 -107.5 {name=in2p dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=in2n dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=in3p dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=in3n dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in4p dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in4n dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=en1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=en1b dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=en2 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=en2b dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=en3 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=en3b dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=en4 dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=en4b dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=outp dir=out}
B 5 77.5 7.5 82.5 12.5 {name=outn dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {in1p} -57 -155 0 0 0.15 0.15 {}
T {in1n} -57 -135 0 0 0.15 0.15 {}
T {in2p} -57 -115 0 0 0.15 0.15 {}
T {in2n} -57 -95 0 0 0.15 0.15 {}
T {in3p} -57 -75 0 0 0.15 0.15 {}
T {in3n} -57 -55 0 0 0.15 0.15 {}
T {in4p} -57 -35 0 0 0.15 0.15 {}
T {in4n} -57 -15 0 0 0.15 0.15 {}
T {en1} -57 5 0 0 0.15 0.15 {}
T {en1b} -57 25 0 0 0.15 0.15 {}
T {en2} -57 45 0 0 0.15 0.15 {}
T {en2b} -57 65 0 0 0.15 0.15 {}
T {en3} -57 85 0 0 0.15 0.15 {}
T {en3b} -57 105 0 0 0.15 0.15 {}
T {en4} -57 125 0 0 0.15 0.15 {}
T {en4b} -57 145 0 0 0.15 0.15 {}
T {outp} 57 -15 0 1 0.15 0.15 {}
T {outn} 57 5 0 1 0.15 0.15 {}
T {vdd} 3 -177 0 0 0.15 0.15 {}
T {vss} 3 165 0 0 0.15 0.15 {}
T {@name} 40 190 0 0 0.2 0.2 {}
