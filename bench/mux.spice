* samux4 output mux: on-resistance and charge at the read instant

.param rise=0.2n slot_start=5n slot_end=95n
Vdd vdd 0 {vdd}

* SHA outputs: held value behind the closed-loop output resistance and C_self
V1p s1p 0 1.05
V1n s1n 0 0.55
R1p s1p in1p 1k
R1n s1n in1n 1k
C1p in1p 0 3.5p
C1n in1n 0 3.5p
V2p in2p 0 0.55
V2n in2n 0 1.05
V3p in3p 0 0.55
V3n in3n 0 1.05
V4p in4p 0 0.55
V4n in4n 0 1.05

* channel 1 slot, the others held open
Ven1 drive1 0 pulse(0 {vdd} {slot_start} {rise} {rise} {slot_end - slot_start - rise} 1u)
Ven1b drive1b 0 pulse({vdd} 0 {slot_start} {rise} {rise} {slot_end - slot_start - rise} 1u)
Ren1 drive1 en1 100
Ren1b drive1b en1b 100
Voff off 0 0
Von on 0 {vdd}
Ren2 off en2 100
Ren2b on en2b 100
Ren3 off en3 100
Ren3b on en3b 100
Ren4 off en4 100
Ren4b on en4b 100
xmux in1p in1n in2p in2n in3p in3n in4p in4n en1 en1b en2 en2b en3 en3b en4 en4b outp outn vdd 0 outmux

* converter load, left at the opposite full scale
Cloadp outp 0 1p
Cloadn outn 0 1p
.ic v(outp)=0.55 v(outn)=1.05

* second mux for the on-resistance, channel 1 closed
Vtest test 0 0.8
Itestp testp 0 1u
Itestn testn 0 1u
xron test test 0.8 0.8 0.8 0.8 0.8 0.8 on 0 0 on 0 on 0 on testp testn vdd 0 outmux

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(s1p) v(s1n) v(test) v(testp) v(testn) v(en1)

* on-resistance over the signal range
dc Vtest 0.55 1.05 0.01
let ron_p = (v(test) - v(testp)) / 1u
let ron_n = (v(test) - v(testn)) / 1u
let ron_max_ohm = vecmax(ron_p)
if vecmax(ron_n) > ron_max_ohm
  let ron_max_ohm = vecmax(ron_n)
end
echo "ron_max_ohm = $&ron_max_ohm"

* charge at the read instant, 2 ns after en1 falls
tran 20p 110n
let edge = -1
let read = -1e30
let half_supply = v(vdd)[0] / 2
meas tran edge when v(en1)=$&half_supply fall=1
if edge > 0
  let read_time = edge + 2n
  let difference = v(outp) - v(outn)
  meas tran read find difference at=$&read_time
end
let expected = v(s1p) - v(s1n)
if read > -1e29
  let charge_mv = abs(read - expected[0]) * 1000
  echo "charge_mv = $&charge_mv"
else
  echo "read measure failed, no charge figure"
end
.endc
.end
