* sel_sense: probe_mux select sense, V(PROBE)/V(selected) at 100 MHz, SEL = 0 and SEL = 1, typ
* Check deck: ideal sources, ideal probe load. Run from the repo root:
*   ngspice -b studies/probe_mux/sel_sense.sp
* IFP and IFN: 1.5 V DC, AC 1 V at 0 and 180 degrees. PROBE: 1 Mohm || 0.2 pF to ground.
* Selected output: IFP at SEL = 0 V, IFN at SEL = 3.3 V. A phase near 180 degrees is an inverted select.
* Exit status 1 if either phase lies 30 degrees or more from 0. rf_pad.spice is included, not instanced.
* OSDI: pre_osdi lines in the control block (no .spiceinit is read from the repo root).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include schematics/rf_pad.spice
.include schematics/probe_mux.spice

vcc vcc 0 dc 3.3
vsel sel 0 dc 0
vifp ifp 0 dc 1.5 ac 1 0
vifn ifn 0 dc 1.5 ac 1 180
xdut ifp ifn probe sel vcc 0 probe_mux
rpr probe 0 1meg
cpr probe 0 0.2p

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set units=degrees
ac lin 1 100meg 100meg
let loss_sel0_db = -db(v(probe)/v(ifp))
let phase_sel0_deg = ph(v(probe)/v(ifp))
print loss_sel0_db phase_sel0_deg
alter vsel dc = 3.3
ac lin 1 100meg 100meg
let loss_sel1_db = -db(v(probe)/v(ifn))
let phase_sel1_deg = ph(v(probe)/v(ifn))
print loss_sel1_db phase_sel1_deg
if abs(ac1.phase_sel0_deg) ge 30 or abs(phase_sel1_deg) ge 30
  echo sel_sense FAIL: a phase lies 30 degrees or more from 0
  quit 1
end
echo sel_sense PASS: both phases within 30 degrees of 0
.endc
.end
