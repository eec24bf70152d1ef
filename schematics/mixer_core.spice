* mixer_core: reference schematic, written apart from the compiler. Sizes equal designs/sizes.toml
* [mixer_core] (tests/test_sizes.py).
* The five pieces (schematics/gm_stage, quad_stage, load_filter, level_shifter, bias_gen.spice)
* and the supply decoupling: two cap_cmim CS_1, CS_2 from VCC to VSS.
* Inner nets: c1, c2 (gm collectors, quad emitters), outp, outn (loads), vbrf, vbt, vbs (bias).
.subckt mixer_core RFIN LOP LON IFP IFN VCC VSS
Xgm RFIN c1 c2 vbrf vbt VSS gm_stage
Xquad c1 c2 outp outn LOP LON VCC VSS quad_stage
Xload outp outn VCC VSS load_filter
Xls outp outn IFP IFN vbs VCC VSS level_shifter
Xbias vbrf vbt vbs VCC VSS bias_gen
XCS_1 VCC VSS cap_cmim w=51.8u l=51.8u
XCS_2 VCC VSS cap_cmim w=51.8u l=51.8u
.ends mixer_core
