* Output mux: on-resistance over the swing, and capacitance on either side of a closed branch
* The model bench puts the corner's header and the cells in front of this deck.

.param closed=1
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Ven en 0 {vdd*closed}
Venb enb 0 {vdd*(1 - closed)}

* on-resistance, branch 4 closed
Vtest test 0 0.8
Itestp testp 0 1u
Itestn testn 0 1u
xron 0.8 0.8 0.8 0.8 0.8 0.8 test test off on off on off on on off testp testn vdd 0 outmux

* capacitance: branch 4 on the SHA side, all four branches on the load side
Vsha sha 0 0.8 ac 0
Vload load 0 0.8 ac 0
xcap 0.8 0.8 0.8 0.8 0.8 0.8 sha 0.8 off on off on off on en enb load 0.8 vdd 0 outmux

.control
set num_threads=1

dc Vtest 0.55 1.05 0.05
let ron_p = (v(test) - v(testp)) / 1u
let ron_n = (v(test) - v(testn)) / 1u
let last = length(ron_p) - 1
let r_top = (ron_p[last] + ron_n[last]) / 2
let r_bottom = (ron_p[0] + ron_n[0]) / 2
echo mux r_top $&r_top r_bottom $&r_bottom

* Closed, both sides move together. Open, the SHA side alone.
alter Vsha ac = 1
alter Vload ac = 1
ac lin 1 10Meg 10Meg
let c_closed = -imag(i(Vsha) + i(Vload)) / (2*pi*10e6)
echo mux c_closed $&c_closed
alterparam closed = 0
reset
alter Vsha ac = 1
alter Vload ac = 0
ac lin 1 10Meg 10Meg
let c_sha_open = -imag(i(Vsha)) / (2*pi*10e6)
echo mux c_sha_open $&c_sha_open
.endc
.end
