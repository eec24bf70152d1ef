* vce_window: three ideal Vce pairs for benches/vce_large_post.py
* A test deck: pair A 1.2 V + {aa} at 100 MHz, pair B 1.0 V + {ab} at 100 MHz with a 1 V pulse
* from 2 ns to 3 ns (inside the settling time), pair C {cop} at t = 0 falling to 0.5 V by 1 ns.
.param aa=0.1
.param ab=0.25
.param cop=1.45
vac ca 0 sin(1.2 {aa} 1e8)
vbc cb cb_s pulse(0 1 2n 10p 10p 1n 100n)
vbs cb_s 0 sin(1.0 {ab} 1e8)
vcc cc 0 pwl(0 {cop} 1n 0.5 20n 0.5)
ra ca 0 1k
rb cb 0 1k
rc cc 0 1k
vez ez 0 0
* vce A ca ez
* vce B cb ez
* vce C cc ez
.control
set num_threads=1
set numdgt=15
tran 5p 20n 0 5p
linearize
wrdata vce_large.txt v(ca) v(cb) v(cc) v(ez)
.endc
.end
