# review2: study decks for cases 2 and 3

Two cases from the second review of the plan. Each is one ngspice deck for one block at the typical corner.

- Simulator: ngspice-45, `-b` (batch), `set num_threads=1` in each control block.
- Models: `.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ`, `PDK_ROOT=/opt/pdk`. npn13G2 is the kit's 4-pin subcircuit (VBIC, built in), substrate pin on ground.
- Ideal sources and ideal resistors only. No rppd, no cmim, no pad, no wiring. These are study decks, not signed-off blocks.
- No `.spiceinit` in this folder. No OSDI model is used (no MOS, no r3_cmc resistor). No `~/.spiceinit` exists, so none was read.
- T = 27 C (ngspice default). Self-heating on (kit default `selft=1`).
- Each run writes its output beside its deck as `DECK.log`; .gitignore keeps logs out of the repository, so the figures below are copied from those logs.

## Decks

| deck | shows | command (in `studies/review2`) | run time |
|---|---|---|---|
| `case2_lead_resistance.sp` | NF of the gm pair at 2.4 GHz, single-ended from 50 ohm, with 0 ohm and 5 ohm in each of the four Q1/Q2 base and emitter leads | `ngspice -b case2_lead_resistance.sp > case2_lead_resistance.log 2>&1` | 0.016 s |
| `case3_lo_dc.sp` | operating point of switch_quad with its LO bias divider for three LOP/LON connections | `ngspice -b case3_lo_dc.sp > case3_lo_dc.log 2>&1` | 0.017 s |

Run time is wall clock from `date +%s.%N` around the command.

## Case 2: lead resistance in the gm pair

Claim: 5 ohm in each base lead and each emitter lead of Q1/Q2 (20 ohm in the input loop) adds 20/50 = 0.40 to F.

Circuit:
- Q1, Q2: two npn13G2 Nx=10 in parallel a side.
- Re 40 ohm a side to node `tail`. Tail: ideal 3 mA sink (noiseless).
- Loads: 400 ohm from each collector to 3.3 V.
- Bases: 2.6 V DC through 1 mH (noiseless bias feed). Q2's base to ground through 1 uF.
- RF: 50 ohm source into Q1's base through 1 uF.
- Lead resistors `rlb1`, `rle1`, `rlb2`, `rle2`, one per lead, value `rlead`. Runs: rlead = 0 and 5 ohm (`alterparam`, `reset`).
- `.noise` at 2.4 GHz, output v(c1,c2), input source `vrf`.

F used: F = inoise^2 / (4kTR), T = 300.15 K (27 C), R = 50 ohm. Check: F = onoise^2 / onoise_rs^2 (output noise over the output noise of the 50 ohm source alone). The two agree to 1e-6.

Deviations from the brief:
- Base bias 2.6 V, not 1.6 V to 2.0 V. With the collectors straight on the loads (no quad above them), 1.6 V to 2.0 V gives Vce 1.6 V to 2.0 V, above the model's vce_max of 1.6 V. At 2.6 V, Vce = 0.882 V.
- rlead = 0 is run as 1 mohm. ngspice sets a 0 ohm resistor to 1e-12 ohm, and the operating point then breaks KCL: 83 uA flows into each base lead where 1.9 uA flows with 1 mohm. 1 mohm in four leads adds 8e-5 to F.

Printed figures:

| name | value |
|---|---|
| vce1 | 0.8823 V |
| vbe1 | 0.7815 V |
| ic1_ma | 1.498 mA |
| nf_db_r0 | 5.703 dB |
| nf_db_r5 | 6.218 dB |
| f_r0 | 3.7178 |
| f_r5 | 4.1861 |
| df | 0.4683 |
| df_hand | 0.40 |
| df_err_pct | +17.1 % |
| f_chk_r0 | 3.7178 |
| f_chk_r5 | 4.1861 |
| f_leads_r5 | 0.4020 |
| gain_change_db | -0.736 dB |

Reading:
- df = 0.468 against 0.40: +17 %, within 25 %. The case holds.
- The four lead resistors' own noise gives 0.402 of df (`f_leads_r5`), equal to 20/50.
- The other 0.066 of df comes from the gain loss: 20 ohm in the loop lowers the gain from the 50 ohm source to v(c1,c2) by 0.736 dB. The noise of the loads and the collector shot noise then weighs more at the input.
- NF rises by 0.515 dB, from 5.703 dB to 6.218 dB.

## Case 3: DC condition at LOP and LON

Claim: DC-coupled LOP/LON from a generator with 50 ohm to ground on each output pull the quad bases near 0 V, and the quad turns off.

Circuit (subcircuit `quad_lo`, instanced three times):
- Q3 to Q6: two npn13G2 Nx=4 in parallel each. Q3/Q5 collectors OUTP, Q4/Q6 OUTN. Q3/Q6 bases LOP, Q4/Q5 bases LON. Q3/Q4 emitters EA, Q5/Q6 emitters EB.
- LO bias divider per base: 2.5 kohm to VCC, 9.4 kohm to VSS. Open-circuit 2.607 V, Thevenin resistance 1.975 kohm.
- Tail: 1.21 kohm from EA to VSS and from EB to VSS, in place of the brief's ideal 1.5 mA sinks. 1.21 kohm = v(ea) / 1.5 mA with v(ea) = 1.815 V from an ideal-sink run. An ideal sink forces 1.5 mA out of EA even when the quad is off, which pulls EA negative (not simulated). The resistor gives a physical off state.
- Loads: 400 ohm from OUTP and OUTN to 3.3 V.

LO connections:
- (a) LOP/LON floating (an ideal DC-blocked drive).
- (b) LOP/LON each straight to 50 ohm to ground (a generator output at 0 V DC).
- (c) LOP/LON each through 10 pF in series to 50 ohm to ground.

`i_quad_ma` is the collector current of the quad taken from the two loads. `i_tail_ma` is the current in the two tail resistors.

Printed figures:

| name | (a) floating | (b) 50 ohm DC | (c) 10 pF + 50 ohm |
|---|---|---|---|
| v_lop | 2.6030 V | 0.06437 V | 2.6030 V |
| v_ea | 1.8150 V | 6.3e-10 V | 1.8150 V |
| i_quad_ma | 2.9962 mA | 7.8e-8 mA | 2.9962 mA |
| i_tail_ma | 3.0000 mA | 1.0e-9 mA | 3.0000 mA |

Also printed: vce_quad_a = 0.8858 V (OUTP to EA in case a).

Reading:
- (a) The bases sit at the divider voltage, 2.603 V. The quad takes 3.00 mA with Vce = 0.886 V.
- (b) The 50 ohm outputs pull LOP to 64.4 mV (2.607 V x 50 / 2025 ohm). The emitters fall to 0 V. The quad current falls from 3.00 mA to 78 pA. The quad is off. The case holds.
- (c) 10 pF blocks the DC. The operating point equals (a) to the printed digits.
- A DC-coupled 50 ohm LO source therefore needs a series capacitor on chip or off chip, or a generator that holds 2.6 V DC on each output.

## Not run

- Corners other than typical. Mismatch. Temperatures other than 27 C.
- rppd and cmim kit models; pad, ESD diodes and wiring parasitics.
- The gm pair with the quad above it (case 2 puts the collectors straight on the loads).
- The LO path loss of case (c) at 2.3 GHz. 10 pF is 6.9 ohm of reactance at 2.3 GHz (computed from 1/(2 pi f C), not simulated).
- Transient or conversion gain for either case.
