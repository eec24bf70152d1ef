# Mixer datasheet (start)

The 2.4 GHz double-balanced Gilbert mixer of `signoff/mixer.limits.toml`, on IHP SG13G2 at 3.3 V.
This page holds the schematic's sizes and figures, and the rows with the five laid-out pieces in
the schematic tile. No layout of mixer_core or mixer_top exists yet, so no row is signed off.

## Topology

After the thesis "mm-wave SiGe front-end design methodology", Chapter 4, section 4.4.1 ("94 GHz
Double Balanced IF Down-conversion Mixer"): a Gilbert cell, emitter followers as level shifters.

| piece | what it holds | ports |
|---|---|---|
| gm_stage | Q1/Q2 (2 x npn13G2 Nx=10 a side), Re to the tail node, tail sink QT with emitter resistor, RF coupling cmim into Q1's base, Q2's base decoupled by cmim, both bases biased from VBRF through 5 kOhm | RFIN C1 C2 VBRF VBT VSS |
| quad_stage | Q3 to Q6 (2 x npn13G2 Nx=1 a transistor), LO bias divider to node vlo, 102 ohm feeds to LOP and LON | C1 C2 OUTP OUTN LOP LON VCC VSS |
| load_filter | rppd loads R_L, first IF pole: cmim between OUTP and OUTN and from each load to VCC | OUTP OUTN VCC VSS |
| level_shifter | followers QF1/QF2 with collector drop RC, series RS (level shift and second IF pole), sinks QS1/QS2 with collector drop RK and 0.5 V emitter resistors, cmim between IFP and IFN | OUTP OUTN IFP IFN VBS VCC VSS |
| bias_gen | VCC - RREF - VBRF - RSH - VBT - QR (diode) - RER - VSS; VBS from VBT through 5 kOhm; decoupling cmim on each | VBRF VBT VBS VCC VSS |
| mixer_core | the five pieces, supply decoupling cmim | RFIN LOP LON IFP IFN VCC VSS |
| rf_pad | the kit's ESD cells of the 2 kV class: diodevdd_2kv PAD to VCC, diodevss_2kv VSS to PAD, 49.9 fF of junction in all (review U3) | PAD VCC VSS |
| probe_mux | two sg13_hv transmission gates and an inverter; SEL 0 puts IFP on PROBE, SEL 1 puts IFN | IFP IFN PROBE SEL VCC VSS |
| mixer_top | mixer_core, rf_pad on RF, probe_mux | RF LOP LON IFP IFN PROBE SEL VCC VSS |

Only kit devices: npn13G2, rppd, cap_cmim, diodevdd_2kv, diodevss_2kv, sg13_hv_nmos, sg13_hv_pmos. No
source and no ideal element inside any cell (`tests/test_sizes.py::test_only_kit_devices_in_the_mixer_schematics`).
All bias comes from bias_gen on VCC.

Use: LOP and LON are the quad bases, DC-coupled at the on-chip LO bias (2.57 V planned). An LO
source must float or be DC-blocked (docs/parts.md, review 2 case 3). RF is AC-coupled on chip.
Every HBT holds the 1.5 V collector-emitter limit for RF inputs up to -15 dBm available (rows
vce_peak_large and vce_peak_large_x); at -12 dBm, short of the compression point (p1db_in -11.58 dBm
on five_r), the emitter follower QF1 reaches up to 1.39 V at the five corners and 1.50 to 1.52 V at slow,
-40 C and 3.6 V, past the limit on five_r and the schematic (five_r 1.507 V, five_r_high 1.497 V,
schematic 1.515 V; scratch runs of vce_large at -12 dBm, review.md's run table).

## How it is sized

`make sizes` (`tafgrid size`, src/tafgrid/sizing/) writes `designs/sizes.toml`:

1. ngspice through spicelib, one thread a run: npn13G2 Nx=1 at Vce 0.8 V at the five corners
   (Ic and Ib against Vbe, 0.70 to 1.05 V in 5 mV; |h21| at 20 GHz for fT, Re{h11} at 100 GHz
   for rb at 15 Vbe points); rppd (two lengths at two widths) and cap_cmim (two squares) at typ;
   the pad diodes and the mux switches (tafgrid.sizing.pad_mux). 29 runs, 4.3 s on this machine.
2. Closed forms (tafgrid.sizing.core), each constant with its reason in the file:

| size | rule |
|---|---|
| tail current | the largest of 3.0 to 6.0 mA (0.5 mA steps) whose planned supply current stays within 90 % of the 6 mA aim: 4.0 mA |
| gm pair Nx | the largest Nx a device (2 devices a side) whose fT stays at 25 x 2.4 GHz or more at every corner: Nx=10 (83.5 GHz at the least corner) |
| quad Nx | the smallest Nx whose density when fully on stays at half the peak-fT density (2.36 mA a unit at typ), at every corner: Nx=1 |
| Re | the per-side signal current reaches I_T/2 at the design P1dB (limit + 3 dB = -12 dBm): Re + re = v(-12 dBm) / I_T |
| R_L | the least value whose closed-form conversion gain at the worst corner reaches the 11 dB aim + 1.5 dB (X1's 1 dB + 0.5 dB: the closed form read 0.66 dB above conv.gain_db at typ) |
| IF poles | each at 2.5 x f_IF = 250 MHz: 0.65 dB at 100 MHz, 19.3 dB at 2.3 GHz. Pole 1 is R_L with CM (each load to VCC) and CF (between the loads); pole 2 is RS plus the follower's own emitter resistance with the IF node's capacitance: the 0.5 pF load, CP, the probe mux (0.2 pF through the on-gate's resistance on IFP, the off gate on IFN, their mean at 250 MHz) and 18 fF of the tile's wiring |
| mirrors | one density (reference Nx=1 at 0.2 mA); every emitter resistor drops 0.5 V, so that the follower sinks keep 0.45 V at the slow corner (review R8) |
| load common mode | CM from each load to VCC leaves the common mode at 2 f_LO 20 dB under the resistive load's: 1.09 pF; CF takes the rest of pole 1 between the loads. The quad's emitter nodes charge at 2 f_LO through the loads, and a capacitor between OUTP and OUTN holds only the differential mode |
| followers | current: twice the IF node's charging current at the design P1dB, a whole multiple of the reference: 0.4 mA; collector drop RC for Vce 0.9 V, since at RF -15 dBm the collector swings against the emitter (RC carries the IF node's charging current) |
| sinks | collector drop RK for Vce 0.9 V at the operating point; the sink's Vce follows VCC, 0.27 V from 3.0 to 3.6 V |
| LO bias | quad and gm Vce peaks made equal; 102 ohm feeds give 0.6 V differential LO at the bases from 0 dBm in 100 ohm |
| refusal | a Vce budget past 1.5 V at any corner stops the script, naming the transistor, corner and RF level. The budget adds to the operating point the LO lift and the IF a side at RF -30 dBm and at -15 dBm (p1db_in's limit); at -15 dBm also 0.14 V of 2 f_LO common mode at a resistive load, less CM's 20 dB. The follower takes its collector's swing, 1 + RC / (RS + Z_IF) times the IF and 1 + RC / RS times the 2 f_LO. It is at 27 C and the corner's VCC |

## Sizes

Generated from `designs/sizes.toml` by `tafgrid size-table` (run by `make sizes`);
`tests/test_sizes.py` holds this block equal to the file.

<!-- size table: generated by `tafgrid size-table` from designs/sizes.toml; do not edit -->

| cell | instances | role | device | size |
|---|---|---|---|---|
| gm_stage | XQ1, XQ2 | RF pair Q1/Q2, a side | npn13G2 | Nx=10, 2 devices |
| gm_stage | XQT | tail sink | npn13G2 | Nx=10, 2 devices |
| gm_stage | XRE1, XRE2 | degeneration Re, a side | rppd | 4 x w 2.0 um, l 0.5 um: 24.87 ohm |
| gm_stage | XRT | tail emitter resistor | rppd | 4 x w 2.0 um, l 3.61 um: 125.04 ohm |
| gm_stage | XRB1, XRB2 | gm base bias from VBRF | rppd | w 0.5 um, l 9.43 um: 4999.96 ohm |
| gm_stage | XCC | RF coupling | cap_cmim | 37.1 x 37.1 um: 2070.6 fF |
| gm_stage | XCD | Q2 base decoupling | cap_cmim | 51.45 x 51.45 um: 3978.9 fF |
| quad_stage | XQ3 .. XQ6 | switching quad, a transistor | npn13G2 | Nx=1, 2 devices |
| quad_stage | XRTOP | LO bias divider, top | rppd | w 0.5 um, l 8.85 um: 4701.05 ohm |
| quad_stage | XRBOT | LO bias divider, bottom | rppd | w 0.5 um, l 33.29 um: 17296.11 ohm |
| quad_stage | XRLO1, XRLO2 | LO bias feed to each base | rppd | 4 x w 0.5 um, l 0.52 um: 102.06 ohm |
| quad_stage | XCLO | LO bias node decoupling | cap_cmim | 26.0 x 26.0 um: 1018.2 fF |
| load_filter | XRL1, XRL2 | load R_L, a side | rppd | 2 x w 2.0 um, l 4.62 um: 315.14 ohm |
| load_filter | XCF1, XCF2 | first IF pole, OUTP to OUTN | cap_cmim | 12.35 x 12.35 um: 230.8 fF |
| load_filter | XCM1, XCM2 | first IF pole and 2 f_LO common mode, each load to VCC | cap_cmim | 26.95 x 26.95 um: 1093.8 fF |
| level_shifter | XQF1, XQF2 | emitter followers | npn13G2 | Nx=2 |
| level_shifter | XQS1, XQS2 | follower sinks | npn13G2 | Nx=2 |
| level_shifter | XRC1, XRC2 | follower collector drop | rppd | w 1.0 um, l 4.99 um: 1355.91 ohm |
| level_shifter | XRS1, XRS2 | level shift and second IF pole | rppd | w 1.0 um, l 2.65 um: 752.95 ohm |
| level_shifter | XRE1, XRE2 | sink emitter resistor | rppd | w 1.0 um, l 4.58 um: 1250.26 ohm |
| level_shifter | XRK1, XRK2 | sink collector drop | rppd | w 1.0 um, l 1.25 um: 392.21 ohm |
| level_shifter | XCP1, XCP2 | second IF pole, IFP to IFN | cap_cmim | 5.0 x 5.0 um: 38.3 fF |
| bias_gen | XQR | reference diode | npn13G2 | Nx=1 |
| bias_gen | XRREF | reference resistor | rppd | w 0.5 um, l 13.02 um: 6850.05 ohm |
| bias_gen | XRSH | VBRF above VBT | rppd | w 0.5 um, l 4.81 um: 2619.06 ohm |
| bias_gen | XRER | reference emitter resistor | rppd | w 0.5 um, l 4.58 um: 2500.53 ohm |
| bias_gen | XRISO | VBT to VBS | rppd | w 0.5 um, l 9.43 um: 4999.96 ohm |
| bias_gen | XCVBRF, XCVBT, XCVBS | bias decoupling, each | cap_cmim | 20.95 x 20.95 um: 661.7 fF |
| mixer_core | XCS | supply decoupling | cap_cmim | 2 x 51.8 x 51.8 um: 8066.3 fF |
| rf_pad | XDN | ESD diode VSS to PAD | diodevss_2kv | 1 of the kit's size: 32.97 fF, rs 5.71 ohm |
| rf_pad | XDP | ESD diode PAD to VCC | diodevdd_2kv | 1 of the kit's size: 16.92 fF, rs 8.27 ohm |
| probe_mux | XMNP, XMNN | gate NMOS | sg13_hv_nmos | w 2.0 um, l 0.45 um |
| probe_mux | XMPP, XMPN | gate PMOS | sg13_hv_pmos | w 4.0 um, l 0.45 um |
| probe_mux | XMNI, XMPI | inverter | sg13_hv_nmos, sg13_hv_pmos | w 1.0 and 2.0 um, l 0.45 um |

| planned | value |
|---|---|
| tail current, mA | 4.0 |
| reference current, mA | 0.2 |
| each follower, mA | 0.4 |
| LO bias divider, mA | 0.15 |
| supply current, mA | 5.1613 |
| re of a gm side, ohm | 14.8452 |
| rb of a gm side, ohm | 3.2884 |
| gm pair fT, least corner, GHz | 83.5407 |
| peak-fT current a unit Nx, mA (typ) | 2.3614 |
| closed form (2/pi) R_L/(re+Re), dB | 14.0685 |
| closed-form conversion gain, dB | 12.6793 |
| closed-form NF with pad, dB | 4.5052 |
| design P1dB, dBm | -12.0 |
| LO bias, V | 2.5946 |
| VBRF, V | 1.8525 |
| VBT, V | 1.3116 |
| IF output DC, V | 1.5569 |

<!-- end of size table -->

## Figures on the schematic

Run: `signoff sim signoff/mixer.toml dc conv noise compress vce_large probe --schematic -j 2` on
2026-12-24 with the sizes of issue 38 (commit b9322ee's tree); it judged each row's schematic
item at the five corners and at the rows' crossings, in 180 s. vce_peak_large_x's crossings
are -40 and 85 C at 3.0 and 3.6 V with typ, slow and fast. The clean-clone gate of the commit that holds these sizes
runs the same rows (docs/review.md, run table). Margins are to the specification's limit; the
aim is issue 7's.

| row | limit | aim | typ | slow | fast | slowhbt_lowres | fasthbt_highres | worst | margin |
|---|---|---|---|---|---|---|---|---|---|
| conv_gain, dB | >= 8 | >= 11 | 12.15 | 11.70 | 12.46 | 11.92 | 12.20 | 11.70 (slow) | 3.70 dB |
| nf_static, dB | <= 7 | | 4.91 | 5.24 | 4.60 | 4.99 | 4.88 | 5.24 (slow) | 1.76 dB |
| nf_pad_rise, dB | <= 0.5 | | 0.013 | 0.014 | 0.012 | 0.014 | 0.012 | 0.014 (slowhbt_lowres) | 0.486 dB |
| p1db_in, dBm | >= -15 | | -11.38 | -11.74 | -11.03 | -11.12 | -11.63 | -11.74 (slow) | 3.26 dB |
| loft_corners, dB | >= 30 | | 42.79 | 44.23 | 41.20 | 40.33 | 45.18 | 40.33 (slowhbt_lowres) | 10.33 dB |
| supply_current, mA | <= 8 | <= 6 | 5.15 | 4.56 | 5.80 | 5.51 | 4.80 | 5.80 (fast) | 2.20 mA |
| vce_peak, V | <= 1.5 | <= 1.35 | 0.998 | 1.039 | 0.977 | 1.052 | 0.977 | 1.052 (slowhbt_lowres) | 0.448 V |
| vce_peak_large, V | <= 1.5 | | 1.260 | 1.263 | 1.253 | 1.249 | 1.267 | 1.267 (fasthbt_highres) | 0.233 V |
| vce_peak_large_x, V | <= 1.5 | | 1.372 | 1.379 | 1.361 | | | 1.379 (slow, -40 C, 3.6 V) | 0.121 V |
| probe_loss, dB, sel 0 | <= 1 | | 0.146 | 0.199 | 0.110 | 0.198 | 0.111 | 0.199 (slow) | 0.801 dB |
| probe_loss, dB, sel 1 | <= 1 | | 0.146 | 0.200 | 0.110 | 0.198 | 0.111 | 0.200 (slow) | 0.800 dB |

loft_mc (40 samples, fixed seeds, typical corner): least 37.89 dB (sample 34), greatest 44.79 dB;
margin 7.89 dB (same run). nf_static_hot reads 6.07 dB at worst (slow, 85 C, 3.0 V). The vce_peak and
vce_peak_large rows are the worst of each corner's values; the column of a crossing row is the
worst over its four crossings at that corner.

With the antenna diodes (the run before, at the same sizes) the rows read: nf_static 5.50 dB and
nf_pad_rise 0.272 dB at slow, p1db_in -11.47 dBm, loft_corners 40.18 dB, loft_mc 37.70 dB,
vce_peak 1.235 V; conv_gain, supply_current and probe_loss moved by 0.005 in their units or less.
The ESD pair loads the pad with 49.9 fF behind 6 to 8 ohm, against 125 fF behind kilo-ohms, whose
noise was most of the old rise; the rise falls by 0.26 dB. With less loss at the pad more of the
available power reaches Q1's base, which brings compression 0.27 dB earlier.

Against the sizes of issue 15 (the gate at 9700413) the gain rose 0.28 dB at each corner and the
LO feedthrough fell 1.2 dB: the second IF pole moved up from 203 to 238 MHz at typ
(studies/if_chain), so it passes a little more of both the IF and the LO. vce_peak rose 13 mV.
The other rows moved by less than 0.01 in their units.

Other figures, of the run before (the antenna diodes; the pad does not enter these):
- conv.gain_base_db, Q1's base to the loads: 13.15 (typ), 12.87 (slow), 13.31 (fast), 12.88
  (slowhbt_lowres), 13.27 (fasthbt_highres) dB. The largest Vce is QF1's at every corner.
- noise.nf_core_db, mixer_core from its RF input: 4.90 (typ), 5.23 (slow), 4.58 (fast), 4.97
  (slowhbt_lowres), 4.87 (fasthbt_highres) dB.
- compress.gain_ref_db, the gain at -40 dBm: 12.15 (typ), 11.70 (slow), 12.47 (fast), 11.93
  (slowhbt_lowres), 12.20 (fasthbt_highres) dB; equal to conv.gain_db within 0.01 dB.
- probe.phase_deg: -8.6 (fast) to -11.6 (slow) degrees at both SEL values; the limit on the
  phase is 30 degrees (design-review F5).

Bench conditions (each deck's header says the rest):
- noise: LO static, a floating 0.8944 V DC source (the 0 dBm LO's peak EMF) behind 50 ohm a side;
  `.noise` at 2.4 GHz to V(outp) - V(outn) at the load resistors. mixer_top and mixer_core in one
  deck, each with its own 50 ohm source, static LO and loads. Noise figure by the IEEE
  definition: F = 1 + (inoise^2 - 4kTR) / (4kT0R), T0 = 290 K, the circuit at 27 C.
- compress: one transient, 12 levels (-40, -30, -20, then -16 to -8 dBm in 1 dB steps),
  5 ns + 12 x 12.5 ns; each level's last IF period kept (design-review F3). Holding each level
  20 ns moved p1db_dbm by 0.017 dB (typ) and 0.012 dB (slow): `studies/compress_settle/`.
- probe: AC at 100 MHz into the RF pad with the LO static, so IFP and IFN carry opposite phases;
  loss_db = -20 log10 |V(PROBE)/V(selected)|, 99 when the phase lies past 30 degrees.

Against the sizing's closed forms (designs/sizes.toml [plan]): NF 4.51 dB with the pad's planned
0.3 dB, against 5.17 dB at typ; the closed form leaves out base shot noise, the quad and the
coupling capacitor's 32 ohm reactance at 2.4 GHz, and reads 0.66 dB low. The pad's rise, 0.30 dB
planned, is 0.27 dB. The design P1dB, -12 dBm, is 0.94 dB under the bench's -11.06 dBm at typ.

## Rows with the laid-out pieces

No layout of mixer_core or mixer_top exists yet, so signoff still judges the rows on the
schematic. The five pieces are laid out, and `studies/pieces/views.py` runs the row benches on
mixer_top's schematic with the pieces' own netlists in place of their references. rf_pad,
probe_mux and the wiring of mixer_core between the pieces stay schematic in every view, so these
figures are not the rows' verdict; they show what the pieces' layouts cost.

| view | each piece's netlist |
|---|---|
| five_c | Magic's "c" extraction (`signoff extract`): no wire resistance |
| five_spans | the "c" extraction with one lumped resistor for each branch of the drawn spans (`tafgrid spans`; issue 22), run at commit 68f41a5 and retired since (studies/pieces/README.md) |
| five_r | the extraction signoff now simulates for the pieces (`tafgrid extract`, docs/extraction.md): every net a resistor network between its terminals, at typical interconnect |
| five_r_high | the same at the kit's high-end interconnect (issue 30): the Magic rules' high-end sheet and via resistances, Magic's capacitance at the hrhc style |

### The pieces at both interconnect corners

Run: `studies/pieces/views.py --views five_r,five_r_high --jobs 2 --out /work/vl_new` on
2026-12-24, with the layouts of commit cdc4783 (load_filter with CM1 and CM2, level_shifter with
RK), beside other jobs on an 8-core machine. Each row's worst over the five corners (loft_mc over
the 40 samples at typ; the crossing rows over their crossings); the schematic column is the
signoff sim run above.

| row | limit | schematic | five_r | five_r_high |
|---|---|---|---|---|
| conv_gain, dB | >= 8 | 11.70 (slow) | 10.94 (slow) | 10.66 (slow) |
| nf_static, dB | <= 7 | 5.24 (slow) | 5.74 (slow) | 5.87 (slow) |
| nf_static_hot, dB | <= 7 | 6.07 (slow, 3.0 V) | 6.61 (slow, 3.0 V) | 6.76 (slow, 3.0 V) |
| nf_pad_rise, dB | <= 0.5 | 0.014 (slowhbt_lowres) | 0.028 (slow) | 0.030 (slow) |
| p1db_in, dBm | >= -15 | -11.74 (slow) | -11.58 (slow) | -11.46 (slow) |
| loft_corners, dB | >= 30 | 40.33 (slowhbt_lowres) | 44.60 (slowhbt_lowres) | 46.01 (slowhbt_lowres) |
| loft_mc, dB | >= 30 | 37.89 (sample 34) | 38.47 (sample 21) | 38.77 (sample 21) |
| supply_current, mA | <= 8 | 5.80 (fast) | 5.77 (fast) | 5.74 (fast) |
| vce_peak, V | <= 1.5 | 1.052 (slowhbt_lowres) | 1.047 (slowhbt_lowres) | 1.042 (slowhbt_lowres) |
| vce_peak_large, V | <= 1.5 | 1.267 (fasthbt_highres) | 1.263 (fasthbt_highres) | 1.258 (fasthbt_highres) |
| vce_peak_large_x, V | <= 1.5 | 1.379 (slow, -40 C, 3.6 V) | 1.372 (slow, -40 C, 3.6 V) | 1.365 (slow, -40 C, 3.6 V) |
| QT's least Vce at -8 dBm, V (T3) | | | 0.415 (slowhbt_lowres) | 0.415 (slowhbt_lowres) |

Times: five_r's conv 45 runs in 386 s, its noise, compress, dc and vce_large 47 runs in 565 s;
five_r_high's 335 s and 594 s.

The loads' common-mode caps hold the 2 f_LO common mode that the quad's emitter nodes draw
through the loads, which the followers' Vce carried at RF -15 dBm; they leave the differential
pole where it was. The follower at 0.9 V and the sinks' RK move each device's operating point
down by 0.1 to 0.16 V. rf_pad, probe_mux and mixer_core's wiring are still schematic here.

### Earlier runs

Each row's worst over the five corners (loft_mc: over the 40 samples at typ). Runs of
2026-12-23: five_c and five_r with the code of commit 040e372 (the layouts of issue 22; views.py with
`--jobs 3` or `--jobs 2` on an 8-core machine, next to each other), five_spans at commit 68f41a5
(the same layouts). "planted" is a copy of the tree with `tests/faults/tail_strap_narrow.patch`
and `cd_return_thin.patch` applied (the old drawing of gm_stage's tail and CD's return in the
mended floor plan), its own `make layouts` and `signoff extract`, run with `--build`. "issue 16"
is the layout of commit 346e475 (687f5e5's floor plan, which the fourth review measured), built
in a checkout of that commit and extracted with today's `tafgrid extract`. The per-corner tables
are in studies/pieces/README.md.

| row | limit | schematic | five_c | five_spans | five_r | planted, five_c | planted, five_r | issue 16, five_r |
|---|---|---|---|---|---|---|---|---|
| conv_gain, dB | >= 8 | 11.70 (slow) | 11.26 (slow) | 10.75 (slow) | 10.65 (slow) | 11.26 (slow) | 9.81 (slow) | 9.99 (slow) |
| nf_static, dB | <= 7 | 5.50 (slow) | 5.81 (slow) | 6.10 (slow) | 6.60 (slow) | 5.81 (slow) | 9.30 (slow), missed | 8.34 (slow), missed |
| nf_pad_rise, dB | <= 0.5 | 0.272 (slow) | 0.282 (slow) | 0.285 (slow) | 0.290 (slow) | 0.282 (slow) | 0.307 (slow) | 0.302 (slow) |
| p1db_in, dBm | >= -15 | -11.47 (slow) | -11.55 (slow) | -10.97 (slow) | -10.99 (slow) | -11.55 (slow) | -10.26 (slow) | -10.34 (slow) |
| loft_corners, dB | >= 30 | 40.18 (slowhbt_lowres) | 42.79 (slowhbt_lowres) | 42.43 (slowhbt_lowres) | 42.53 (slowhbt_lowres) | 42.79 (slowhbt_lowres) | 32.43 (fast) | 31.91 (fast) |
| loft_mc, dB | >= 30 | 37.70 (sample 34) | 36.47 (sample 7) | 35.81 (sample 7) | 35.92 (sample 7) | 36.47 (sample 7) | 32.17 (sample 7) | 31.24 (sample 7) |
| supply_current, mA | <= 8 | 5.80 (fast) | 5.80 (fast) | 5.79 (fast) | 5.77 (fast) | 5.80 (fast) | 5.77 (fast) | 5.75 (fast) |
| vce_peak, V | <= 1.5 | 1.235 (slow) | 1.316 (slow) | 1.313 (slow) | 1.330 (slow) | 1.315 (slow) | 1.330 (slow) | 1.323 (slow) |
| QT's least Vce at -8 dBm, V (T3) | | 0.420 | 0.419 | 0.406 | 0.411 | 0.419 | 0.354 | 0.360 |

On the mended layouts every binding row holds with the wires' resistance: the margins in five_r
are 2.65 dB of gain, 0.40 dB of NF, 4.01 dB of P1dB, 12.53 dB of loft at the corners and 5.92 dB
over the 40 samples. Against five_c the wires take 0.61 dB of gain and add 0.79 dB of NF. Of that
NF, 0.46 dB is load_filter's (five_r with load_filter's "c" netlist alone in its place: 6.13 dB at
slow): the noise bench reads the output at 2.4 GHz, where the IF pole's two cmim units hold the
loads' node, and each unit's top plate reaches the other's bottom plate through one TopVia1 cut
and a Via3/Via4 stack, 4.26 ohm in series with the capacitor. Putting load_filter's network back
with its resistors divided by 1,000 gave 6.13 dB. Of the other 0.33 dB, 0.31 dB is gm_stage's
(five_r's gm_stage with the four other pieces' "c" netlists: 6.12 dB). five_spans carried only
the spans and read 6.10 dB.

The figures above are with rf_pad's antenna diodes. With its ESD cells (issue 24) five_r reads
10.65 dB of gain, 6.34 dB of NF, 0.029 dB of pad rise, -11.28 dBm P1dB (all at slow), 42.62 dB of
loft at slowhbt_lowres, 36.06 dB worst of 40 and 1.332 V (studies/pieces/README.md).

"c" hides both old faults: the planted copy reads in five_c as the mended layout does, to
0.01 dB. With the wires' resistance the planted copy misses nf_static at every corner (8.78 to
9.30 dB), as the layout of issue 16 does (7.74 to 8.34 dB; the fourth review read 7.70 to
7.93 dB). The tail's 5.5 ohm takes loft at fast from 43.15 to 32.43 dB and loft_mc from 35.92 to
32.17 dB, 2.43 and 2.17 dB over the limit; on the layout of issue 16, 31.91 and 31.24 dB. The
fourth review read 30.27 dB at fast and 29.94 dB worst of 40 in its five view (gm's leads with
U1's tail as one star and U2's 81.3 ohm); five_r reads the same layout 1.6 dB higher, and why was
not run down. So the planted tail is no loft miss in five_r; the NF miss shows, and the span
check fails both faults (`make rules`). QT's Vce at -8 dBm is 10.5 mV over the 0.4 V where the
npn13G2 model's range starts; it is no row.

### What nf_static counts

nf_static is read with the quad held switched by a DC LO, at 2.4 GHz, at the load resistors. At
that frequency the IF-pole capacitors hold the load node: CF1 and CF2 are about 0.5 pF each, 130
ohm at 2.4 GHz, against 3.15 kOhm at 100 MHz where the IF lies. So every ohm in a capacitor's
series path, from its plates to the ports it serves, sits across the load node as noise the
static figure counts, about 0.029 dB an ohm for each of CF1's two links (the run in docs/cells.md,
"Span budgets"), and the span check holds each such path to 2 ohm. In use the quad switches, and
the figure a user meets is the double-sideband noise figure with the LO running, nf_dsb, a
stretch row of the specification whose bench (dsbnoise) is not built yet (`tafgrid:stretch:nf_dsb`).
nf_static is the row the specification signs off, so the pieces are held to it.

## Hand checks

| check | closed form or second run | bench | test |
|---|---|---|---|
| gain, Q1's base to the loads (X1, F4) | (2/pi) R_L / (re + Re) x the load pole at 100 MHz: 13.42 dB | 13.15 dB (typ) | `tests/test_benches.py::test_gain_base_against_closed_form`, 1 dB window |
| conversion gain (F4) | the above x follower and second pole (-0.64 dB) x coupling (-0.10 dB): 12.68 dB | 12.15 dB (typ) | `test_gain_against_closed_form_with_factors`, 1 dB window |
| supply current | planned branches 4.0 + 0.2 + 2 x 0.4 + 0.15 = 5.15 mA | 5.15 mA (typ) | `test_idd_against_planned_branches`, 10 % window |
| Vce at the operating point | sizes.toml [vce.typ]: tail 0.500, gm 0.700, quad 0.920, follower 1.000, sink 1.057 V | dc bench: 0.500, 0.679, 0.940, 1.000, 1.062 V (2026-12-23, the sizes of issue 16) | `test_vce_budget_operating_point_against_simulation`, 40 mV window |
| FFT amplitude | a pure sine of known amplitude | within 0.01 dB | `tests/test_measure.py` |
| post script | ideal tones: gain 12.04 dB, base gain 12.49 dB, loft 32.04 dB; a 4 x larger LO line gives 12.04 dB less loft | within 0.01 dB | `test_post_figures_and_loft_sense` |
| noise figure (noise_post, nf_db) | matched 6 dB pi attenuator (150 / 37.5 / 150 ohm), noiseless load, 290 K: 6.0206 dB; at 27 C, 1 + 3 x 300.15/290: 6.1331 dB; noisy 50 ohm loads: 9.03 / 3.01 / 6.02 dB (top / core / rise) | 6.0206, 6.1331, 9.031 / 3.010 / 6.021 dB | `tests/test_bench_posts.py`, deck `tests/cases/benches/noise_attenuator.sp`, 0.02 dB window; the circuit at 290 K read as 27 C gives 5.98 dB and is told apart |
| noise constant | ngspice's k (1.38064852e-23): a bare 50 ohm source reads inoise^2 = 4kT0R | within 1e-9 | `test_bare_source_reads_4ktr_of_measure` |
| P1dB (compress_post, p1db_dbm) | a tanh stage, V0 = 0.22 V: the fundamental of tanh(a sin), integrated: -12.105 dBm | -12.109 dBm | `tests/test_bench_posts.py`, deck `tests/cases/benches/compress_tanh.sp`, 0.2 dB window; V0 halved reads 6.35 dB lower (6.02 dB closed form; 0.36 dB from the 4 dB step between -20 and -16 dBm), 0.5 dB window |
| probe loss (probe_post, probe_loss) | ideal probe on the selected output: 0 dB, 0 degrees; on the other output: 99 dB; a 1 kOhm into 0.6126 pF pole: 0.600 dB (the in-phase part would read 1.200 dB) | 0.000 dB; 99 dB, 180 degrees; 0.600 dB, -21.05 degrees | `tests/test_bench_posts.py`, deck `tests/cases/benches/probe_ideal.sp`, 0.01 dB window |

The Vce budget's nominal peaks are not a bound on the bench: the budget gives the followers 1.06 V
at slow, the bench 1.22 V. The budget adds only the IF swing; the bench's followers also carry the
LO and RF residue at the loads. The row judges the bench's figure.

## Bench times

| run | seconds |
|---|---|
| conv, one run at typ, standalone (tests/benchrun.py), one thread | 1.4 |
| `signoff sim signoff/mixer.toml conv --schematic --samples 40` (45 runs), `taskset -c 0,1` | 44.0 |
| the same, 8 cores | 17.5 |
| `signoff sim signoff/mixer.toml dc --schematic` (5 runs), 8 cores | 1.1 |
| noise, one run at typ, standalone (tests/benchrun.py), one thread | 0.36 |
| compress, one run at typ, standalone, one thread (155 ns at 5 ps) | 12.3 |
| probe, one run at typ, sel 0, standalone, one thread | 0.28 |
| `signoff sim signoff/mixer.toml noise --schematic` (5 runs), `taskset -c 0,1` | 1.6 |
| `signoff sim signoff/mixer.toml compress --schematic` (5 runs), `taskset -c 0,1` | 42.1 |
| `signoff sim signoff/mixer.toml probe --schematic` (10 runs), `taskset -c 0,1` | 2.2 |
