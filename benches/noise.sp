* noise: static noise figure at 2.4 GHz of mixer_top from its RF pad and of mixer_core from its RF input
* LO static: a floating 0.8944 V DC source (the 0 dBm LO's peak EMF) behind 50 ohm a side holds
* the quad switched about the on-chip LO bias; no LO node is forced to ground (docs/parts.md).
* Both devices under test see the same 50 ohm RF source, the same static LO and the same loads
* (IF 0.5 pF a side; mixer_top's PROBE into 1 MOhm || 0.2 pF, SEL on VSS).
* .noise at 2.4 GHz, output V(outp) - V(outn) at the load resistors, input the RF source.
* wrdata writes noise_top.txt and noise_core.txt (inoise_spectrum, onoise_spectrum, V/rtHz);
* benches/noise_post.py prints nf_static_db, nf_core_db, nf_pad_rise_db.
* Standalone: `cd benches && ngspice -b noise.sp` (benches/.spiceinit loads the kit's OSDI models);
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

* mixer_top, RF at its pad
vrft rfst 0 dc 0 ac 1
rrft rfst rft 50
vlot lopst lonst dc 0.8944
rlopt lopst lopt 50
rlont lonst lont 50
xdut rft lopt lont ifpt ifnt probet 0 vcc 0 mixer_top
cifpt ifpt 0 0.5p
cifnt ifnt 0 0.5p
rprobet probet 0 1meg
cprobet probet 0 0.2p

* mixer_core, RF at its input
vrfc rfsc 0 dc 0 ac 1
rrfc rfsc rfc 50
vloc lopsc lonsc dc 0.8944
rlopc lopsc lopc 50
rlonc lonsc lonc 50
xcore rfc lopc lonc ifpc ifnc vcc 0 mixer_core
cifpc ifpc 0 0.5p
cifnc ifnc 0 0.5p

.control
set num_threads=1
set numdgt=15
noise v(xdut.xcore.outp, xdut.xcore.outn) vrft lin 1 2.4e9 2.4e9
setplot noise1
wrdata noise_top.txt inoise_spectrum onoise_spectrum
noise v(xcore.outp, xcore.outn) vrfc lin 1 2.4e9 2.4e9
setplot noise2
wrdata noise_core.txt inoise_spectrum onoise_spectrum
.endc
.end
