* probe: loss at 100 MHz from the selected IF output to the probe pad, mixer_top
* SEL = {sel} x VCC (sel 0: IFP on PROBE, sel 1: IFN on PROBE). LO static as in benches/noise.sp,
* so the quad passes a 100 MHz AC at the RF pad to IFP and IFN in opposite phase.
* IF loads 0.5 pF each side; PROBE into 1 MOhm || 0.2 pF.
* wrdata writes probe.txt: h_sel = V(PROBE)/V(selected output), then V(PROBE)/V(IFP) and
* V(PROBE)/V(IFN); benches/probe_post.py prints loss_db and phase_deg of h_sel.
* sel has no default here: signoff writes `.param sel=...` above the deck, and a default below it
* would override that. Standalone, from the repository root:
* `.venv/bin/python tests/benchrun.py benches/probe.sp build/bench/probe typ sel=0`.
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
.csparam sel_index={sel}

vcc vcc 0 {vdd}
vsel sel 0 {sel*vdd}
vrf rfs 0 dc 0 ac 1
rrf rfs rf 50
vlo lops lons dc 0.8944
rlop lops lop 50
rlon lons lon 50
xdut rf lop lon ifp ifn probe sel vcc 0 mixer_top
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rprobe probe 0 1meg
cprobe probe 0 0.2p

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
