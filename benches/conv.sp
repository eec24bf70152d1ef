* conv: conversion gain, LO feedthrough and peak Vce of mixer_top
* RF 2.4 GHz, -30 dBm available from 50 ohm; LO 2.3 GHz, 0 dBm available from a floating
* 100 ohm differential source; IF loads 0.5 pF each side; PROBE into 1 MOhm || 0.2 pF; SEL on VSS.
* Transient from the operating point: 5 ns settle + 10 ns kept (one IF period), 5 ps step.
* The post script benches/conv_post.py prints gain_db, gain_base_db, loft_db, vce_peak_v.
* Standalone: `cd benches && ngspice -b conv.sp` (benches/.spiceinit loads the kit's OSDI models);
* signoff drops the .lib and .include lines below and supplies its own.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../schematics/gm_stage.spice
.include ../schematics/quad_stage.spice
.include ../schematics/load_filter.spice
.include ../schematics/level_shifter.spice
.include ../schematics/bias_gen.spice
.include ../schematics/mixer_core.spice
.include ../schematics/rf_pad.spice
.include ../schematics/probe_mux.spice
.include ../schematics/mixer_top.spice
.param vdd=3.3

vcc vcc 0 {vdd}
* RF: EMF amplitude sqrt(8 x 50 ohm x 1 uW) = 20 mV
vrf rfs 0 dc 0 sin(0 0.02 2.4e9)
rrf rfs rf 50
* LO: EMF amplitude sqrt(8 x 100 ohm x 1 mW) = 0.8944 V, differential, no node to ground
vlo lop_s lon_s dc 0 sin(0 0.8944 2.3e9)
rlop lop_s lop 50
rlon lon_s lon 50
xdut rf lop lon ifp ifn probe 0 vcc 0 mixer_top
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rprobe probe 0 1meg
cprobe probe 0 0.2p

* Vce pairs (benches/conv_post.py reads these lines): name collector emitter, one a distinct pair
* vce Q1 xdut.xcore.c1 xdut.xcore.xgm.e1
* vce Q2 xdut.xcore.c2 xdut.xcore.xgm.e2
* vce QT xdut.xcore.xgm.tail xdut.xcore.xgm.et
* vce Q3 xdut.xcore.outp xdut.xcore.c1
* vce Q4 xdut.xcore.outn xdut.xcore.c1
* vce Q5 xdut.xcore.outp xdut.xcore.c2
* vce Q6 xdut.xcore.outn xdut.xcore.c2
* vce QF1 xdut.xcore.xls.cf1 xdut.xcore.xls.fp
* vce QF2 xdut.xcore.xls.cf2 xdut.xcore.xls.fn
* vce QS1 xdut.xcore.xls.ck1 xdut.xcore.xls.sp
* vce QS2 xdut.xcore.xls.ck2 xdut.xcore.xls.sn
* vce QR xdut.xcore.vbt xdut.xcore.xbias.er

.control
set num_threads=1
set numdgt=15
tran 5p 15n 0 5p
linearize
wrdata conv.txt v(rf) v(ifp) v(ifn) v(xdut.xcore.xgm.b1) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.c1) v(xdut.xcore.xgm.e1) v(xdut.xcore.c2) v(xdut.xcore.xgm.e2) v(xdut.xcore.xgm.tail) v(xdut.xcore.xgm.et) v(xdut.xcore.xls.cf1) v(xdut.xcore.xls.fp) v(xdut.xcore.xls.cf2) v(xdut.xcore.xls.fn) v(xdut.xcore.xls.ck1) v(xdut.xcore.xls.sp) v(xdut.xcore.xls.ck2) v(xdut.xcore.xls.sn) v(xdut.xcore.vbt) v(xdut.xcore.xbias.er)
.endc
.end
