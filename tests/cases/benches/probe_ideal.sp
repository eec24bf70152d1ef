* probe_ideal: ideal IF outputs and probe path in the probe bench's nodes
* A test deck for benches/probe_post.py, figures loss_db and phase_deg. No kit model: R, C, V and
* E sources only. IFP = +V(rfs), IFN = -V(rfs), opposite phase as the quad gives them.
* PROBE = (1 - on_ifn) x V(IFP) + on_ifn x V(IFN), through rp into cp (one pole).
*   sel 0, on_ifn 0: IFP selected and on PROBE, loss 0 dB, phase 0 deg
*   sel 1, on_ifn 1: IFN selected and on PROBE, loss 0 dB, phase 0 deg
*   sel 0, on_ifn 1: select inverted or stuck, h_sel = -1, loss 99 dB
*   rp 1k, cp 0.6126p: pole at 259.8 MHz, |h| = -0.60 dB at 100 MHz, in-phase part -1.20 dB
* The vector is sel_index, as in benches/probe.sp: a node named sel would shadow it.
.param sel=0
.param on_ifn=0
.param rp=1m
.param cp=1f
.csparam sel_index={sel}

vrf rfs 0 dc 0 ac 1
eifp ifp 0 rfs 0 1
eifn ifn 0 rfs 0 -1
epa probe_s probe_m ifp 0 {1 - on_ifn}
epb probe_m 0 ifn 0 {on_ifn}
rpole probe_s probe {rp}
cpole probe 0 {cp}

.control
set num_threads=1
set numdgt=15
ac lin 1 100e6 100e6
let h_ifp = v(probe)/v(ifp)
let h_ifn = v(probe)/v(ifn)
let h_sel = (1 - sel_index) * h_ifp + sel_index * h_ifn
wrdata probe.txt h_sel h_ifp h_ifn
.endc
.end
