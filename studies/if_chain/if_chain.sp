* if_chain: AC transfer of mixer_top's two IF poles, LO static
* Run through tests/benchrun.py (studies/if_chain/if_chain.py), which puts the corner's model
* lines and the netlists above this deck. The setup is that of benches/noise.sp.
* h1 is the gm pair and quad into the load filter, from the bases b1 - b2 to OUTP - OUTN. b2 is
* not a clean ground below some tens of MHz (CD is 4 kOhm at 10 MHz), so the drive is taken across both.
* h2 is the level shifter, from OUTP - OUTN to IFP - IFN. chain is the two together.
.param vdd=3.3

vcc vcc 0 {vdd}

* RF from 50 ohm, LO held by the floating 0 dBm EMF
vrf rfs 0 dc 0 ac 1
rrf rfs rf 50
vlo lops lons dc 0.8944
rlop lops lop 50
rlon lons lon 50
xdut rf lop lon ifp ifn probe 0 vcc 0 mixer_top

* loads
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rprobe probe 0 1meg
cprobe probe 0 0.2p

.control
set num_threads=1
set numdgt=15
ac dec 50 10e6 5e9
let out = v(xdut.xcore.outp) - v(xdut.xcore.outn)
let drive = v(xdut.xcore.xgm.b1) - v(xdut.xcore.xgm.b2)
let h1 = out / drive
let h2 = (v(ifp) - v(ifn)) / out
let chain = (v(ifp) - v(ifn)) / drive
wrdata if_chain.txt h1 h2 chain
.endc
.end
