* rc_two_poles: poles at 318.31 MHz (1 kOhm, 0.5 pF) and 795.77 MHz (1 kOhm, 0.2 pF), buffered, in both orders
vin in 0 dc 0 ac 1

* 318 MHz first
ra in a 1k
ca a 0 0.5p
ea abuf 0 a 0 1
rb abuf ab 1k
cb ab 0 0.2p

* 796 MHz first
rb2 in b 1k
cb2 b 0 0.2p
eb bbuf 0 b 0 1
ra2 bbuf ba 1k
ca2 ba 0 0.5p

.control
set numdgt=15
ac dec 50 10e6 5e9
let h_ab = v(ab) / v(in)
let h_ba = v(ba) / v(in)
wrdata two.txt h_ab h_ba
.endc
.end
