* dc: supply current of mixer_top, LO and RF off
* All current from VCC: bias, core, level shifter and mux. RF source 0 V behind 50 ohm; LO
* source 0 V behind its floating 100 ohm; IF loads 0.5 pF; PROBE into 1 MOhm || 0.2 pF; SEL on VSS.
* Standalone: `cd benches && ngspice -b dc.sp` (benches/.spiceinit loads the kit's OSDI models);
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
op
let idd_ma = -i(vcc) * 1000
print idd_ma
.endc
.end
