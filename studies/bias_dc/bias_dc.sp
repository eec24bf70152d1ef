* bias_dc: operating point of mixer_top's bias branch, its mirrors and the follower headroom
* Run through studies/bias_dc/bias_dc.py, which puts the corner's model lines and the netlists
* above this deck, mixer_core as a copy whose bias_gen ports, level_shifter VCC and gm_stage C1,
* C2 pass through 0 V sources (vbias_*, vls_vcc, vgm_*). The script renames the level shifter
* nodes below to those of the netlist it puts in. The setup is benches/dc.sp's.
* bias_dc.txt gets one `name = value` line a vector, currents in A, voltages in V.
.param vdd=3.3

vcc vcc 0 {vdd}
vrf rfs 0 dc 0
rrf rfs rf 50
vlo lop_s lon_s dc 0
rlop lop_s lop 50
rlon lon_s lon 50
xdut rf lop lon ifp ifn probe 0 vcc 0 mixer_top
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rprobe probe 0 1meg
cprobe probe 0 0.2p

.control
set num_threads=1
set numdgt=15
op

* port currents, each in the sense of its name
let bias_vcc_in = i(v.xdut.xcore.vbias_vcc)
let bias_vbrf_out = i(v.xdut.xcore.vbias_vbrf)
let bias_vbt_out = i(v.xdut.xcore.vbias_vbt)
let bias_vbs_out = i(v.xdut.xcore.vbias_vbs)
let ls_vcc_in = i(v.xdut.xcore.vls_vcc)
let gm_c1_in = i(v.xdut.xcore.vgm_c1)
let gm_c2_in = i(v.xdut.xcore.vgm_c2)

* bias nodes
let vbrf = v(xdut.xcore.vbrf)
let vbt = v(xdut.xcore.vbt)
let vbs = v(xdut.xcore.vbs)

* level shifter nodes
let v_cf1 = v(xdut.xcore.xls.cf1)
let v_cf2 = v(xdut.xcore.xls.cf2)
let v_fp = v(xdut.xcore.xls.fp)
let v_fn = v(xdut.xcore.xls.fn)
let v_sp = v(xdut.xcore.xls.sp)
let v_sn = v(xdut.xcore.xls.sn)
let v_ifp = v(ifp)
let v_ifn = v(ifn)

print bias_vcc_in > bias_dc.txt
print bias_vbrf_out >> bias_dc.txt
print bias_vbt_out >> bias_dc.txt
print bias_vbs_out >> bias_dc.txt
print ls_vcc_in >> bias_dc.txt
print gm_c1_in >> bias_dc.txt
print gm_c2_in >> bias_dc.txt
print vbrf >> bias_dc.txt
print vbt >> bias_dc.txt
print vbs >> bias_dc.txt
print v_cf1 >> bias_dc.txt
print v_cf2 >> bias_dc.txt
print v_fp >> bias_dc.txt
print v_fn >> bias_dc.txt
print v_sp >> bias_dc.txt
print v_sn >> bias_dc.txt
print v_ifp >> bias_dc.txt
print v_ifn >> bias_dc.txt
.endc
.end
