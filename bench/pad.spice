* pad leakage against the input voltage
Vdd vdd 0 {vdd}
Vs s 0 0
Ein pin 0 s 0 {vdd}
Vcore core 0 0.8
x1 pin core vdd 0 pad
.control
set num_threads=1
echo root is $ROOT
shell pwd; env | grep -i signoff
dc Vs 0 1 0.01
let ileak = abs(i(Vcore))
meas dc leak max ileak
print leak
.endc
.end
