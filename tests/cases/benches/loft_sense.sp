* loft_sense: ideal tones in the conv bench's nodes, LO line amplitude {alo}
* A test deck for benches/conv_post.py: rf 2.4 GHz 20 mV, b1 2.4 GHz 19 mV, IF 100 MHz 40 mV a
* side at the loads and at the outputs, and an LO line of {alo} a side at the outputs.
.param alo=1m
vrf rf 0 sin(0 20m 2.4e9)
vb1 xdut.xcore.xgm.b1 0 sin(0 19m 2.4e9)
vop xdut.xcore.outp 0 sin(2.7 40m 1e8)
von xdut.xcore.outn 0 sin(2.7 -40m 1e8)
vifp ifp_if 0 sin(1.5 40m 1e8)
vlop ifp ifp_if sin(0 {alo} 2.3e9)
vifn ifn_if 0 sin(1.5 -40m 1e8)
vlon ifn ifn_if sin(0 {-alo} 2.3e9)
rp ifp 0 1k
rn ifn 0 1k
* vce Q ifp ifn
.control
set num_threads=1
set numdgt=15
tran 5p 15n 0 5p
linearize
wrdata conv.txt v(rf) v(ifp) v(ifn) v(xdut.xcore.xgm.b1) v(xdut.xcore.outp) v(xdut.xcore.outn)
.endc
.end
