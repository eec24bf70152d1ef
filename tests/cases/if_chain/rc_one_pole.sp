* rc_one_pole: one R and one C, pole at 1/(2 pi 100 ohm 1 pF) = 1591.55 MHz
vin in 0 dc 0 ac 1
r1 in out 100
c1 out 0 1p

.control
set numdgt=15
ac dec 50 10e6 5e9
let h = v(out) / v(in)
wrdata rc.txt h
.endc
.end
