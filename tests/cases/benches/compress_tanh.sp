* compress_tanh: tanh stand-in for mixer_top in the compress bench, V0 = {v0}
* A test deck for benches/compress_post.py, figure p1db_dbm. No kit model: R, V and B sources only.
* RF: vpow, brf and rrf copied from benches/compress.sp; rf loaded by 1 GOhm only, so V(rf) is the EMF.
* IF: V(ifp) - V(ifn) = k_if x tanh(V(rf) / v0) x cos(2 pi 2.3 GHz t), half a side.
* The 100 MHz tone of V(ifp) - V(ifn) is k_if/2 x b1(a), a = the RF amplitude over v0,
* b1(a) = the fundamental of tanh(a sin th); the 1 dB point is a = 0.7134, P1dB = 10 log10((0.7134 v0)^2 / 400 ohm / 1 mW).
* v0 = 0.22 V: P1dB = -12.11 dBm.
.param v0=0.22
.param k_if=1
* RF: EMF amplitude sqrt(8 x 50 ohm x P), P the available power
vpow pow 0 pwl(
+ 0n -40  17.5n -40  17.501n -30  30n -30
+ 30.001n -20  42.5n -20  42.501n -16  55n -16
+ 55.001n -15  67.5n -15  67.501n -14  80n -14
+ 80.001n -13  92.5n -13  92.501n -12  105n -12
+ 105.001n -11  117.5n -11  117.501n -10  130n -10
+ 130.001n -9  142.5n -9  142.501n -8  155n -8 )
brf rfs 0 v = sqrt(8 * 50 * pow(10, (v(pow) - 30) / 10)) * sin(2 * pi * 2.4e9 * time)
rrf rfs rf 50
rload rf 0 1g
bifp ifp 0 v = {k_if / 2} * tanh(v(rf) / {v0}) * cos(2 * pi * 2.3e9 * time)
bifn ifn 0 v = {-k_if / 2} * tanh(v(rf) / {v0}) * cos(2 * pi * 2.3e9 * time)

.control
set num_threads=1
set numdgt=15
tran 5p 155n 0 5p
linearize
wrdata compress.txt v(rf) v(ifp) v(ifn) v(pow)
.endc
.end
