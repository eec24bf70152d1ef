# Tafgrid review table

The project's own review table. One row per finding of `../shared/design-review.md` (R1 to R9,
X1, T1 to T4, U1 to U4) and per case of the second review of the plan (issue 5, cases 1 to 3): what covers it, and
its status. A finding stays open until the part it concerns exists and the named test or run
shows it. Status words: open (part not built), covered (the named test or run exists and
passes), listed (a row in `signoff/pending` holds it).

## Findings of the design review

| id | finding | covered by | status |
|---|---|---|---|
| R1 | quad fault does not reach the LO line | `tests/faults/quad_emitter_halved.patch` (Q3's second device drawn as a tied dummy in switch_quad.py and written so in the reference: half its emitter length, layout and schematic) run by `make fault-figures` on conv at 5 corners and 40 samples; figures below and beside `tafgrid:fault:quad_emitter_halved` | holds on the schematic: no row catches the fault (loft_corners 42.11 dB worst with it, 40.31 clean; loft_mc 38.19 with it, 37.83 clean; sizes of issue 16 with rf_pad's ESD cells, 2026-12-23). The patched quad_stage passed signoff drc and lvs in a scratch run. Not planted; listed. The design is not weakened |
| R2 | a fault planted before its row passes can't flip anything | each `[[fault]]` lands with its row's first pass on mixer_top's extraction; `faults` PASS in that run | open: the three circuit faults are patches tried on the schematic only (`make fault-figures`); none is a `[[fault]]` yet; listed under the three `tafgrid:fault:*` rows |
| R3 | the kit's LVS script and netgen say success on failure | netgen part: `src/tafgrid/lvs.py`, `tests/test_lvs.py` (a match, a mismatch, a missing netlist, a report with neither line, a stale report, a non-SPICE netlist, Nx=10 against Nx=4, Nx missing on one side, netgen missing, a time-out); `tests/test_cells.py::test_compiler_netlist_matches_reference` in `make test` (`make compare` runs the same from the command line); tiles: `lvs.compare_tile`, the tile and its subcells on both sides, `tests/test_tiler.py::test_pair_tile_netlist_matches_its_reference` and `test_compiled_tile_matches_its_netlist_by_netgen` (a swapped strap net is a mismatch). sub_grid and guard_ring hold the kit's ptap1, which netgen takes as a black box with its A and P (`tests/test_sub_grid.py`, `tests/test_guard_ring.py`). Kit `run_lvs.py` part: `src/tafgrid/klvs.py`, `tests/test_klvs.py` (a match, a mismatch, a missing netlist, GDS, deck or Python, a log with neither line, a log with both, a stale log or .lvsdb, a crash, a time-out, a log that says match while the .lvsdb does not, a loose port mode, a flat-mode log; in deep mode a missing dummy, a tap area 1 % short, LOP and LON swapped in quad_stage, a tile's port label moved and a subcell's label put on another net in the tile's top cell, each a mismatch; sub_grid without its tap marking refused); `make klvs` and the deck on every cell and tile in `make test` | covered on every cell and tile: the deck, in deep mode, matches the nine cells and six tiles (docs/cells.md, "The kit's KLayout LVS deck", with each earlier failure's cause). A pin label moved inside a tile's subcell is not seen: listed as `tafgrid:miss:klvs_subcell_label`. netgen compares the five pieces against their flat references (`tests/test_tiler.py`) |
| R4 | CI overruns 60 minutes at 60 s a transient | run table below, re-timed when a bench or the tile changes | schematic part covered: conv from the operating point, 5 ns + 10 ns at 5 ps, 1.4 s a run; compress one stepped transient a corner, 12.3 s a run (one thread, schematic); the gate at c205300 took 141.3 s under `taskset -c 0,1` (run table, with the projection for the extracted tile). Open for the extracted tile: listed under the rows' layout items |
| R5 | the flow's pieces were not cells | five piece tiles with placement descriptions and references; `make flow` S1 | five of five: gm_stage, quad_stage, load_filter, level_shifter and bias_gen are listed cells of signoff/mixer.toml (drc, lvs, pex in `make test`; netgen against their flat references in pytest); `studies/pieces/conv_pieces.py` runs conv with gm_stage, quad_stage, both or all five extracted (docs/cells.md, 2026-12-23). Open: mixer_core and `make flow` (`tafgrid:cell:mixer_core`, `tafgrid:study:parasitic_flow`) |
| R6 | a strap across one degeneration resistor barely fails | `tests/faults/degen_shorted.patch` joins e1, e2 and the tail node; `make fault-figures` runs compress on the patched schematic at 5 corners; the extraction run comes with the layout | schematic: caught at every corner (p1db_in -22.74 to -24.45 dBm with the fault, -11.03 to -11.74 clean; sizes of issue 16 with rf_pad's ESD cells); the layout run is listed as `tafgrid:fault:degen_shorted` |
| R7 | trnoise does not repeat; a short record is noisy | dsbnoise at typ, 1 us at 5 ps, spread printed | open: listed as `tafgrid:stretch:nf_dsb` |
| R8 | headroom stack did not add up | `vce_peak` row at every corner; the sizing script's Vce budget, refused past 1.5 V (`tests/test_sizes.py::test_vce_budget_refused_just_past_the_limit`, 1.499 V passes, 1.501 V is refused naming quad and the corner); the budget's operating point against the dc bench within 40 mV (`tests/test_benches.py::test_vce_budget_operating_point_against_simulation`) | schematic covered: vce_peak/schematic 1.235 V worst (slow, QF1), `signoff run --only spec` with the sizes of issue 16 (docs/mixer.md). The follower sinks' 0.45 V on RE: `studies/bias_dc/bias_dc.py` exits 1 below it (tests/test_bias_dc.py); with the sizes of issue 15 it read 0.4291 V at slow, so the sizing script now plans 0.5 V on every mirror's emitter resistor; now 0.4785 V least (slow), schematic and extractions. The layout item stays listed as `mixer:spec:vce_peak` |
| R9 | pad diodes too small to matter | rf_pad drawn with the kit's ESD cells of the 2 kV class since issue 24 (design-review U3; 49.89 fF of junction, `src/tafgrid/cells/rf_pad.py`, docs/cells.md); before, with 125 fF of antenna diodes; `tests/faults/esd_4x_wider.patch` (four of each ESD cell, layout default and schematic); `make fault-figures` runs noise on the patched schematic at 5 corners; `studies/pad_budget/pad_noise.py` runs noise with the patched rf_pad's extraction; two further attempts (`esd_4x_wider_4kv.patch`; temperature and supply crossings) and a two-port fit in studies/pad_budget | not caught since issue 24: nf_pad_rise 0.094 to 0.105 dB on the schematic with the fault, 0.012 to 0.014 clean; 0.252 to 0.277 dB with the patched layout's extraction; of the attempts only the 4 kV pair four times over, on its extraction (0.657 to 0.713 dB), passes 0.5 dB (studies/pad_budget, 2026-12-23). With the antenna diodes it was caught (1.016 to 1.047 dB), by their kilo-ohms of series resistance. Listed as `tafgrid:fault:esd_4x_wider` with the figures; the design is not weakened |
| X1 | rejected: "gain is 6 dB short" | `tests/test_benches.py::test_gain_base_against_closed_form`: conv.gain_base_db 13.15 dB against the closed form with the load pole, 13.42 dB, at typ (1 dB window; a halved current, 6 dB, fails: `test_closed_form_catches_a_factor_of_two`) | covered on the schematic |

## Cases of the second review of the plan (issue 5)

Each case was found by reading the plan; the runs named here are this project's.

| case | what it says | shortest run that shows it | result | status |
|---|---|---|---|---|
| 1 | a magnitude-only probe loss passes a mux whose SEL is inverted or stuck: IFP and IFN have equal amplitude at 100 MHz | none: no probe_mux yet; holds by reading, since \|V(IFN)\| = \|V(IFP)\| in the row's ratio | holds for the plan | schematic covered: `benches/probe.sp` reads the phase of V(PROBE)/V(selected) at sel 0 and 1 (-9.7 to -11.3 degrees at the five corners, c205300); an ideal probe on the other output reads 99 dB (`tests/test_bench_posts.py`). The layout of probe_mux is listed as `tafgrid:cell:probe_mux` |
| 2 | binding rows judged on a "c"-only extraction miss lead resistance | `studies/review2/case2_lead_resistance.sp`, typ, schematic gm pair, 5 ohm in each of the 4 Q1/Q2 leads: F 3.718 to 4.186 (NF 5.70 to 6.22 dB), dF = 0.468 against 0.40 from 20/50; 0.402 of it from the lead resistors' own noise | holds for the plan | gm_stage: the budget of 2 ohm a lead is held on the drawn shapes (`studies/gm_leads/gm_leads.py`, tafgrid.leads: Q1 base 0.87, Q2 base 1.81, Q1 emitter 1.58, Q2 emitter 2.00 ohm; three layouts measured on the way, the first at 7.9 to 19.7 ohm); `studies/gm_leads/nf_leads.py` runs noise with them, nf_static 6.00 dB worst with the leads and the "c" extraction (docs/cells.md, 2026-12-23). Open for mixer_core and mixer_top: rule in `docs/parts.md`, listed in `tafgrid:cell:mixer_core` and `tafgrid:cell:mixer_top` |
| 3 | the DC condition at LOP/LON is undefined | `studies/review2/case3_lo_dc.sp`, typ, quad with a 2.5 k / 9.4 k divider a base: floating LO 2.603 V at LOP and 3.00 mA in the quad; 50 ohm to ground at each LO pin 0.064 V and 78 pA; 10 pF series then 50 ohm 2.603 V and 3.00 mA | holds for the plan | open: rule (LOP/LON DC-coupled at the on-chip bias, external DC blocks or a floating source, static LO a floating differential voltage) in `docs/parts.md`; listed in the reason of `tafgrid:cell:quad_stage` |

## Cases of the review of the work orders (issue 10, design-review second round F1 to F5)

Each case is taken with the order it concerns.

| case | concerns | what covers it | status |
|---|---|---|---|
| F1 | noise bench: both NF terms from one extraction mode | `benches/noise.sp`: mixer_top and mixer_core in one deck, the same source, static LO and loads (`tests/test_bench_decks.py::test_noise_bench_feeds_both_devices_alike`); on the schematic both terms are reference schematics | schematic: fixed. Extraction: not built yet; the rule (mixer_core listed like mixer_top, the "rc" comparison a bench of its own) is in `docs/parts.md` and the reason of `tafgrid:cell:mixer_core` |
| F2 | rf_pad: pad metal capacitance beside the junctions | rf_pad drawn with nothing under its TopMetal2 pad (`tests/test_rf_pad.py::test_nothing_but_top_metal_under_the_pad`); the budget of junction, wiring and the diodes' resistance in docs/cells.md (issue 24: 49.89 fF of junction, 57.4 fF of wiring on PAD, 107.3 fF in all); `studies/pad_budget/pad_noise.py` reruns the noise bench with rf_pad's extraction with wire resistance at 5 corners | fixed for rf_pad: nf_pad_rise 0.035 to 0.040 dB with the extraction against 0.012 to 0.014 with the schematic; the wiring adds 0.026 dB at slow, about half of it the ESD cells' own metal; the row allows 403 fF more at the pad (slow; studies/pad_budget, 2026-12-23). With the antenna diodes: 0.277 to 0.287 dB, 263 fF more. mixer_top's own extraction is not built yet |
| F3 | compress bench: a fixed power list, at most 12 segments | `benches/compress.sp`: -40, -30, -20, then -16 to -8 dBm in 1 dB steps, 12 levels of 12.5 ns (2.5 ns settling + one IF period) after 5 ns; `tests/test_bench_decks.py::test_compress_power_list_keeps_f3` | fixed: 12.3 s a corner on the schematic (one thread); 20 ns levels moved p1db_dbm by 0.017 dB (`studies/compress_settle/`) |
| F4 | gain hand check at the right points | conv prints gain_base_db (Q1's base to the loads); held to (2/pi) R_L / (re + Re) x the load pole within 1 dB; gain_db held to that x the follower, second-pole and coupling factors of sizes.toml within 1 dB (`tests/test_benches.py`) | fixed: 13.15 against 13.42 dB and 11.91 against 12.57 dB at typ |
| F5 | probe bench: loss from \|H\|, phase within 30 degrees | `tafgrid.measure.probe_loss`, `benches/probe_post.py`; tests: 29.9 degrees passes, 30.1 fails with 99 dB; a one-pole 0.600 dB reads 0.600 dB, not 1.200 (`tests/test_measure.py`, `tests/test_bench_posts.py`) | fixed |

## Findings of the third review round (design-review T1 to T4)

The reviewer ran the landed schematic and its benches; each finding is kept for the layout steps.

| id | finding | covered by | status |
|---|---|---|---|
| T1 | the quad fault moves no LO line | the R1 runs above (`make fault-figures`) | holds on the schematic; listed as `tafgrid:fault:quad_emitter_halved` until its extraction run |
| T2 | the clean LO line (485 uV at typ, RF off) is the circuit's own, from the unequal base terminations | the LO coupling imbalance budget of the quad stage tile: `studies/lo_coupling/lo_coupling.py` adds its extracted LO-to-output couplings to mixer_top's schematic; `tests/test_lo_coupling.py` | covered for quad_stage: imbalance 0.0033 fF at OUTP and 0.0012 fF at OUTN, loft_db 42.639 dB without and 42.638 dB with them at typ; about 25 fF would move it 3 dB; the whole extraction gives 42.330 dB (quad_stage of issue 22, commit 780edc0, 2026-12-23) |
| T3 | the tail sink QT is the HBT nearest saturation (Vce 0.488 V at the operating point, 0.432 V at -8 dBm) | QT's Vce read in every extraction run | pieces: `studies/pieces/conv_pieces.py` prints QT's Vce with gm_stage and quad_stage extracted: 0.472 V least at -30 dBm (slowhbt_lowres), 0.476 on the schematic (2026-12-23). Open for mixer_top's extraction and for compress's -8 dBm, listed under `mixer:spec:vce_peak` and `tafgrid:cell:mixer_top` |
| T4 | Magic's extraction gives an npn13G2's wires no resistance | `src/tafgrid/leads.py` computes a lead from the drawn shapes (`tests/test_leads.py`: a strap by hand within 1 %, one cut removed, an open lead fails; the grid against klayout.pex's tesselation); `studies/gm_leads/gm_leads.py` reads Magic's "rc" figures beside it (`magic_lead`, tested on a hand network) | covered for gm_stage: Magic hangs the bases on the RB contact's node (30.2 and 31.6 ohm there against 0.87 and 1.81 ohm on the drawn path). rf_pad's "rc" crash stays named in `tafgrid:cell:mixer_top` |

## Findings of the fourth review round (design-review U1 to U4)

The reviewer built 687f5e5, extracted the five pieces and ran the benches in the five view.

| id | finding | covered by | status |
|---|---|---|---|
| U1 | gm_stage's tail strap drawn asymmetric: Q2's degeneration 5.9 ohm above Q1's, loft 30.27 dB at fast, 29.94 dB worst of 40 | the span check (`tafgrid spans`, in `make rules`): the pair tail, QT's collectors to each side's Re, within 0.5 ohm; the budget checked by a run (docs/cells.md, "Span budgets": 0.5 ohm on e2's side costs 1.94 dB of loft at fast, 2 ohm 6.46 dB); planted case `tests/faults/tail_strap_narrow.patch`, failed by `tests/test_spans.py::test_planted_case_fails_the_span_check` (tail alone, 5.53 ohm apart); mend in designs/gm_stage.toml (QT's collector pin at its track's middle, a 4 um Metal3 and Metal4 strap to each side) | covered: tail 0.906 / 1.016 ohm, 0.109 apart (commit 97c0b4a); five_spans on the mended pieces: loft_corners 42.43 dB, loft_mc 35.81 dB (studies/pieces, commit 68f41a5); as planted: 31.99 and 31.89 dB. Since issue 23 signoff simulates each piece on its extraction with wire resistance (`tafgrid extract`, docs/extraction.md; `test_reduced_network_equals_the_direct_solve` reads the tail halves 0.906 / 1.016 ohm from it): five_r mended 42.53 / 35.92 dB, planted 32.43 / 32.17 dB, no loft miss; "c" alone reads the planted copy as the mended one (42.79 / 36.47 dB) |
| U2 | CD's plate (Q2's base AC ground) reaches VSS through 81.3 ohm: static NF 7.70 to 7.93 dB | the span check: the return cd_return, CD's bottom plate to the VSS port, at most 2 ohm; planted case `tests/faults/cd_return_thin.patch` (cd_return alone, 149 ohm); a cut in the bus fails cd_return by name (`test_an_open_span_fails_by_name`); mend: an 8 um Metal5 bus from CD's plate to the VSS exit | covered: 0.851 ohm (commit 97c0b4a); five_spans: nf_static 5.48 to 6.10 dB at the five corners (68f41a5); as planted: 8.59 to 8.97 dB. With the extraction signoff now simulates (issue 23; CD's return 0.851 ohm in it, 0.883 in Magic's "rc"): five_r 5.77 to 6.60 dB mended, 8.78 to 9.30 dB planted (missed at every corner), 7.74 to 8.34 dB on the layout of issue 16; "c" alone reads 5.81 dB on the planted copy |
| U3 | rf_pad's diodes are antenna diodes, not ESD diodes | rf_pad with the kit's diodevdd_2kv and diodevss_2kv (issue 24; `tests/test_rf_pad.py`, signoff drc, lvs by the kit's deck and pex on the project's netlist in `make test`, `tafgrid klvs rf_pad`); its extraction with the ESD cells and wire resistance (`make extract`, `tests/test_extract.py`); the ESD path at 1.33 A against a hand figure (studies/esd, `tests/test_esd_study.py`); the noise rows on the new pad (studies/pad_budget, docs/mixer.md); esd_4x_wider rewritten and run with three attempts | covered for rf_pad: forced 1.33 A gives 12.10 V (to VCC) and -8.76 V (to VSS) with the ESD pair, 1674.59 V and -4045.09 V with the antenna diodes (schematic; hand figures within 1e-3); nf_pad_rise 0.014 dB at the worst corner on the schematic (signoff run, 2026-12-23), 0.040 dB with the extraction. Open: the VCC to VSS clamp of mixer_top (its path and its 3 V budget in studies/esd; `tafgrid:cell:mixer_top`) and the fault esd_4x_wider, not caught (`tafgrid:fault:esd_4x_wider`) |
| U4 | the floor plan of bias_gen under gm_stage can't be drawn | mixer_core with a routing channel | open (mixer_core not laid out); listed as `tafgrid:cell:mixer_core`. gm_stage's VBRF now leaves on its left edge (docs/cells.md), which the channel must reach |

Every other span of the five pieces was brought within its budget in the same change: quad_stage's
three pairs (1.37, 0.50 and 0.80 ohm apart before, 0.002 to 0.030 after), load_filter's loads
(1.17 to 0.08), level_shifter's drops (0.52 to 0.09) and RT's leads (1.34 % to 0.88 %).

## Findings of the fifth review round (design-review V1 to V3)

The reviewer built ccdb4fe, solved the spans and extracted the five pieces at the kit's
high-end interconnect values, and ran five_r and edited copies of its netlists.

| id | finding | covered by | status |
|---|---|---|---|
| V1 | the span budgets and the noise margin hold only at typical interconnect: 8 of 20 spans fail at the kit's high-end values, five_r's nf_static 6.86 dB at slow | the high-end values read from the kit's Magic extraction rules, never typed in (`tafgrid.leads.read_magic_corner`; `tests/test_leads.py`: two lines of the file read by eye, the nominal block equal to the ITF, a missing block, garbled lines and a missing LEF name that fail, a strap at the high-end values by hand, 12.06 ohm); `tafgrid spans` at both corners in `make rules` (`test_every_piece_span_is_measured_and_within_budget[typ]` and `[high]`, `test_high_end_interconnect_raises_every_span`); `tafgrid extract --wires high` with Magic's hrhc capacitance on a labelled flat copy (`tests/test_extract.py`: the nominal-style run against signoff's capacitance net pair by net pair, the high netlist against the direct solve at the high-end values, the failures); signoff whole at both corners in `make test` (`signoff run signoff/mixer.toml` and `-D wires=high`, `extracted =` paths from [vars]); the pieces redrawn | covered: every span of the five pieces within budget at both corners (`make rules`, 10 of 10 tables; least margins at high: gm_stage's rt 0.223 ohm, quad_stage's clo and bias_gen's cvbrf 0.495 ohm); five_r_high reads nf_static 5.87 dB at slow against 5.74 dB in five_r (layouts of 87888cd; docs/mixer.md). signoff drc, lvs and pex in both runs |
| V2 | no budget covers a capacitor's series path, and nf_static reads it: CF1 13.3 ohm from OUTP to OUTN | the series span of every capacitor on a signal or AC-ground node, 2 ohm plate to plate at both corners (`tafgrid.spans`; budget tests at 1.999 and 2.001 ohm); its derivation by a run, CF1's links raised in five_r at slow (`studies/pieces/views.py --series`, docs/cells.md "Span budgets": 0.037 dB the first ohm a link); planted case `tests/faults/cf1_series_thin.patch` (load_filter as at ccdb4fe), failed by name by `test_planted_cf1_path_fails_the_series_span`; CF1 and CF2 redrawn with the plates' straps landing on their whole pins (19 TopVia1 cuts on CF1's top plate) and OUTP/OUTN leaving on Metal5 from CF1's pins | covered: cf1 0.168 / 0.275 ohm, cf2 0.718 / 0.974 ohm (typ / high); every other capacitor of the pieces within 2 ohm at both. docs/mixer.md says that nf_static counts this path and that nf_dsb is the switched figure |
| V3 | a positive strike from PAD to VSS breaks diodevss down even with an ideal clamp | mixer_top's RC-triggered clamp and the transient HBM bench on the four pin pairs (architecture section 4) | open for mixer_top: listed under `tafgrid:cell:mixer_top` |

## Faults filed as issues

| id | finding | covered by | status |
|---|---|---|---|
| I38 | followers passed 1.5 V at RF -15 dBm on five_r (1.570 V; 1.702 V at slow, -40 C, 3.6 V) | vce_large bench, rows vce_peak_large and _x; loads' common-mode caps, RK, follower at 0.9 V; budget tested against the bench | covered on the pieces: 1.263 and 1.372 V (five_r) |
| I39 | the datasheet named no largest RF input for the 1.5 V Vce limit | docs/mixer.md's use paragraph: held to -15 dBm (vce_peak_large, _x); at -12 dBm QF1 passes 1.5 V at slow, -40 C, 3.6 V on five_r and the schematic | stated; scratch runs, run table |

## The three circuit faults on the schematic (issue 8; R1, R2, R6, R9)

Each fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug.
`tests/faults/schematic_run.sh FAULT BENCH` copies the work tree, applies the patch and runs
`signoff sim signoff/mixer.toml BENCH --schematic`; `make fault-figures` runs the three below.
Faulted figures: `make fault-figures` in the work tree with the sizes of issue 16 and rf_pad's
ESD cells (issue 24), 2026-12-23 (33.8 s); it prints each row's worst and range. Clean figures:
`signoff run signoff/mixer.toml` the same day, same tree (docs/mixer.md).
Not in `make test`; no `[[fault]]` entry yet (R2: each lands with mixer_top's extraction).

| fault | patch | row | corner | clean | with the fault | caught |
|---|---|---|---|---|---|---|
| quad_emitter_halved | Q3's second device a tied dummy in switch_quad.py, XQ3_2 so in schematics/quad_stage.spice | loft_corners, dB (>= 30) | five corners | 42.78 / 44.21 / 41.19 / 40.31 / 45.17 (typ / slow / fast / slowhbt_lowres / fasthbt_highres) | 42.11 (slowhbt_lowres) to 46.23 | no |
| quad_emitter_halved | the same | loft_mc, dB (>= 30), 40 samples at typ | least of 40 | 37.83 (sample 34) | 38.19 (sample 19) | no |
| degen_shorted | e1, e2 and the tail node one net in schematics/gm_stage.spice | p1db_in, dBm (>= -15) | five corners | -11.38 / -11.74 / -11.03 / -11.12 / -11.63 | -24.45 (fasthbt_highres) to -22.74 | yes, at every corner |
| esd_4x_wider | four of each ESD cell (count 4) in rf_pad.py and schematics/rf_pad.spice (issue 24; before, both antenna diodes w x 4: 1.016 to 1.047 dB, caught) | nf_pad_rise, dB (<= 0.5) | five corners | 0.013 / 0.014 / 0.012 / 0.014 / 0.012 | 0.094 to 0.105 (slow) | no |

- quad_emitter_halved raises the worst loft_db by 1.8 dB (1.1 to 1.8 dB at the corners in the run
  above): a quad offset moves energy to
  DC and 2 x LO, not to the LO line (R1). No row catches it on the schematic. It stays a listed
  fault row with these figures; when it is planted and still missed, its row moves to
  `mixer:faults:quad_emitter_halved` (a listed miss). The design is not weakened.
- degen_shorted: the gain at -40 dBm rises from 12.1 to 20.2 dB (typ); the 1 dB point falls between
  the -30 and -20 dBm levels and is interpolated across that 10 dB step, which reads low. Either
  way it lies 7 dB or more past -15 dBm.
- esd_4x_wider: with the kit's ESD cells (issue 24) the rise stays under the row in every run:
  0.277 dB at most on the patched layout's extraction, and of the three recorded attempts only
  the 4 kV pair four times over, on its extraction, passes 0.5 dB (studies/pad_budget/README.md).
  It stays listed as `tafgrid:fault:esd_4x_wider` with the figures. The design is not weakened.

## Checks added with the compiler (issue 3)

Not findings of a review; each is a gate of the part it guards, listed here with what holds it.

| check | held by | status |
|---|---|---|
| placement errors name file, line and entry | `tests/test_placement.py`: the seven errors of the issue and 19 field checks, inputs `tests/cases/placement/` | covered |
| abutment joins facing pins; different nets stop | `tests/test_tiler.py::test_abutment_joins_the_facing_ports`, `abut_different_nets.toml`; `abut_ok.toml` through signoff drc and lvs in a scratch run (docs/cells.md) | covered |
| straps keep their space from other nets | `strap_short.toml`; `ok_two_my.toml` (Metal4 across Metal3) compiles and passed signoff drc and lvs in a scratch run | covered |
| rf_pad: nothing under the pad; Pad.d1R, Pad.fR, Pad.kR kept | `tests/test_rf_pad.py` (the layers under dfpad, Activ 11.2 um from the pad, a 7 um TopMetal2 exit, no TopVia2 under Passiv; parameters just past each limit) | covered |
| probe_mux: SEL 0 puts IFP on PROBE in the drawn gates | `tests/test_probe_mux.py` (a klayout.db MOS extraction of the GDS; swapped IF labels, a gate on neither SEL nor SELB and a half inverter each caught) | covered |
| rings closed; devices in a closed ring | `tests/test_rules.py` (a side removed, each side and kind; two sides removed; a device beside a ring); `make rules` in `make test`; fault `ring_segment_removed`: signoff `faults` PASS, "the command exited with 2 and printed 'ring open'" | covered |
| substrate-grid pitch | `tests/test_rules.py`: 2.000 um passes and 2.005 um fails against 2.0 um, an end contact 1.005 um from its p+ end fails, the same answer in both orders of the contacts; `make rules` on hbt_pair, switch_quad, sub_grid and pair_tile | covered |
| LVS of sub_grid and guard_ring | signoff refuses a schematic whose one device is the kit's ptap1, which it reads as a wire; `tafgrid.rules.one_net` stands in (`tests/test_rules.py`: two pieces fail, another label fails); the kit's KLayout deck and netgen match both cells with the ptap1 (`tests/test_klvs.py`, `tests/test_sub_grid.py`, `tests/test_guard_ring.py`) | listed: `mixer:lvs:sub_grid`, `mixer:lvs:guard_ring` ('tool:' rows) |
| every cell keeps its halo | `tests/test_tiler.py::test_every_cell_keeps_its_halo`, and a shape placed inside the halo is found | covered |
| a pin at an edge facing a neighbour's shape nearer than the metal's space | not checked by the tiler where it joins no pins; the tile's drc in signoff finds it | open (docs/cells.md, known limit) |
| exits reach their edge and carry the port's label | `tests/test_tiler.py::test_exit_runs_to_its_edge_and_is_labelled_there` (each side), `test_an_exit_too_near_another_net_stops`; field checks in `tests/test_placement.py` | covered |
| strap landings on one pin do not overlap off pitch | `tests/test_tiler.py::test_overlapping_landings_on_one_pin_stop` (two widths toward one place stop; one width passes) | covered |
| a strap wider than its pin overhanging into the cell's own shapes | not checked by the tiler (same net); found by the tile's drc (gm_stage's first fold: MIM.e and TM1.b) | open (docs/cells.md, compiler table) |
| a strap or exit reaching past the tile's edge | `tiler.outside`, `tests/test_tiler.py::test_a_wire_past_the_tile_edge_is_found` (a 2 um strap from a 0.7 um pin on the edge, 0.65 um past it; the default width passes); found when level_shifter's first IF strap overhung its left edge and drc passed | covered |
| a strap's bend nearer a landing square than the metal's space leaves a notch (M3.b) | `tiler._fill_notches`, `tests/test_tiler.py::test_bend_near_a_landing_square_leaves_no_notch` (gaps of 50 and 235 nm filled, 240 and 400 nm left; no notch under 240 nm either way); found by signoff drc on load_filter's first layout | covered |
| two straps on a pin too short for two landing squares | an earlier square of the same size on the pin that overlaps or lies within the metal's space is taken again (`tests/test_tiler.py::test_second_landing_takes_the_earlier_square`, and `test_earlier_square_of_another_size_is_not_taken`, which the landing check then stops) | covered |
| leads of the mirror resistors (the tail's return through rings put 60.5 ohm on RT) | `tests/test_piece_leads.py::test_mirrors_keep_their_ratio_through_the_leads` (tail and follower sinks within 3 %), the arithmetic by hand in `test_mirror_error_by_hand`; a tile port is its own label (`leads.pins(own=True)`), a tile without it fails | covered: -0.57 %, -0.08 %, -0.11 % (studies/piece_leads, 2026-12-23) |
| a flat reference against the compiler's hierarchy | `tests/test_tiler.py::test_piece_netlist_matches_its_flat_reference` (the five pieces match; one rppd's ends swapped in a copy of each reference fails) | covered |
| dummies in a reference are tied and sized | `tests/test_sizes.py::test_dummies_are_tied_to_vss` and `test_an_untied_dummy_and_a_tied_device_are_found`; their sizes held to sizes.toml like the devices | covered |
| wide tracks leave the default cells unchanged | `tests/test_hbt_wide.py` (sha256 of hbt_pair, switch_quad, hbt_single and rppd_array at their defaults; cut counts by hand at 2.0 and 3.0 um) | covered |

## Run table (finding R4)

Wall time in seconds, measured with `date` around the command, on this session's 8-core machine;
the 2-core rows pin the run to two cores with `taskset`.
CI's budget is 60 minutes on 2 cores; a later session's machine may have only 2 cores.

| run | what it ran | cores | seconds | date |
|---|---|---|---|---|
| `signoff run signoff/mixer.toml` | drc, lvs, pex, lock, spec (no bench yet) on hbt_pair and switch_quad | 8 | 5.5 | 2026-12-22 |
| `signoff run signoff/mixer.toml` | the same, under `taskset -c 0,1` | 2 | 8.0 | 2026-12-22 |
| `bash .ci/run` on a clean clone, empty HOME, commit 5eb8fe8 | venv and pip install, make test (layouts, netgen compare, pytest 66 tests, signoff whole, pending; commit 5eb8fe8 ran the netgen compare twice, once in `make compare`) | 8 | 27.4 | 2026-12-22 |
| `bash .ci/run` on a clean clone, empty HOME, commit 5eb8fe8 | the same, under `taskset -c 0,1` | 2 | 28.1 | 2026-12-22 |
| `bash .ci/run` on a clean clone, empty HOME, commit 5d19182 | venv and pip install, make test (layouts, pytest 66 tests with the netgen compare, signoff whole, pending) | 8 | 24.4 | 2026-12-22 |

| `make test` in the work tree, commit 544b583 | layouts of six cells and pair_tile, pytest 315 tests, `make rules`, signoff whole with the fault run | 8 | 19.9 | 2026-12-22 |
| `signoff run signoff/mixer.toml --only faults` | the fault ring_segment_removed: copy, patch, `make layouts`, `make rules` | 8 | 5 (signoff's own figure) | 2026-12-22 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit 6e8c8ac | venv and pip install, make test (layouts, pytest 323 tests, rules 7 of 7, signoff whole: drc 13 s, lvs 6 s, pex 6 s, faults 6 s) | 2 (`taskset -c 0,1`) | 50.6 | 2026-12-22 |
| the same clone after `git clean -fdx`, commit 6e8c8ac | the same | 8 | 42.1 | 2026-12-22 |

| `signoff run signoff/mixer.toml`, commit ce5f9d1 | drc, lvs, pex, lock, spec with dc (5 runs) and conv (5 corners + 40 samples), faults | 8 | 21.1 | 2026-12-22 |
| `signoff sim signoff/mixer.toml conv --schematic --samples 40` | 45 conv runs with post | 2 (`taskset -c 0,1`) | 44.0 | 2026-12-22 |
| one conv run at typ, standalone (tests/benchrun.py, `ngspice -b`) | 3000-point transient on mixer_top's schematic | 1 | 1.4 | 2026-12-22 |
| `signoff sim signoff/mixer.toml dc --schematic` | 5 operating points | 8 | 1.1 | 2026-12-22 |
| `make sizes` (`tafgrid size`) | 29 ngspice runs and the closed forms | 1 | 4.3 | 2026-12-22 |

| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit e4d66b3 | venv and pip install, make test (layouts, pytest 399 tests, rules 7 of 7, signoff whole: drc 11 s, lvs 6 s, pex 6 s, spec 47 s with dc and conv, faults 5 s) | 2 (`taskset -c 0,1`) | 85.3 | 2026-12-22 |

| `signoff sim signoff/mixer.toml noise --schematic`, commit c205300 work tree | 5 noise runs with post | 2 (`taskset -c 0,1`) | 1.6 | 2026-12-22 |
| `signoff sim signoff/mixer.toml compress --schematic`, the same | 5 compress runs (155 ns at 5 ps each) with post | 2 (`taskset -c 0,1`) | 42.1 | 2026-12-22 |
| `signoff sim signoff/mixer.toml probe --schematic`, the same | 10 probe runs (5 corners x sel 0, 1) with post | 2 (`taskset -c 0,1`) | 2.2 | 2026-12-22 |
| one run each at typ, standalone (tests/benchrun.py), one thread | noise 0.36 s, compress 12.3 s, probe 0.28 s | 1 | | 2026-12-22 |
| `make fault-figures`, work tree at c205300 | three patched copies: conv (45 runs), compress (5), noise (5) | 6 (`taskset -c 2-7`) | 34.3 | 2026-12-22 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit c205300 | venv and pip install, make test (layouts, pytest 487 tests, rules 7 of 7, signoff whole: drc 13 s, lvs 7 s, pex 7 s, spec 89 s with dc, conv, noise, compress and probe, faults 6 s) | 2 (`taskset -c 0,1`) | 141.3 | 2026-12-22 |

| `tafgrid klvs --out build` on the eight primitives (the kit's KLayout LVS deck) | 8 deck runs, one at a time | 8 | 30.9 | 2026-12-22 |
| `signoff run build/lead/pad.toml --only drc,lvs,pex` (scratch, rf_pad alone) | drc 5 s, lvs and pex under 1 s | 8 | 5.8 | 2026-12-22 |
| `studies/pad_budget/pad_noise.py` | 45 noise runs: 5 corners x (schematic, capacitor, extraction + 0 to 400 fF) | 1 | 4.4 | 2026-12-22 |
| `studies/probe_mux/probe_extracted.py` | 20 probe runs: 5 corners x sel 0, 1 x (schematic, extraction) | 1 | 2.4 | 2026-12-22 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit 5f2a1ac | venv and pip install, make test (layouts of eight cells and pair_tile, pytest 624 tests with the kit deck on every cell, rules 9 of 9, signoff whole: drc 11 s, lvs 6 s, pex 6 s, spec 84 s, faults; pending) | 2 (`taskset -c 0,1`) | 165.7 | 2026-12-22 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit e003aea (review mends) | the same, pytest 626 tests, signoff spec 88 s | 2 (`taskset -c 0,1`) | 189.3 | 2026-12-22 |

| `signoff run build/lead/gm.toml --only drc,lvs,pex` (scratch, gm_stage and quad_stage) | drc 5 s, lvs and pex 1 s | 8 | 6 (signoff's own figures) | 2026-12-23 |
| `tafgrid klvs --out build gm_stage quad_stage pair_tile` | the kit's deck on the three tiles (it fails on them; pending) | 8 | 7.8 | 2026-12-23 |
| `studies/gm_leads/gm_leads.py` | 19 lead solves on gm_stage's GDS, 100 nm grid, and Magic's four figures | 1 | 16.1 | 2026-12-23 |
| `studies/gm_leads/nf_leads.py` | 20 noise runs: 5 corners x (schematic, leads, extraction, extraction and leads) | 1 | 9.9 | 2026-12-23 |
| `studies/lo_coupling/lo_coupling.py` | 13 conv runs at typ | 1 | 19.2 | 2026-12-23 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit 20420a1 | venv and pip install, make test (layouts of nine cells, pair_tile, gm_stage and quad_stage, pytest 856 tests, rules 12 of 12, signoff whole: drc 14 s, spec about 90 s; pending); other jobs of the session ran on the other cores | 2 (`taskset -c 0,1`) | 207.8 | 2026-12-23 |
| the same at commit f71fe95 (review mends, the kit loader's own temp folder) | pytest 857 tests, rules 12 of 12, signoff: drc 12 s, lvs 12 s, pex 12 s, spec 90 s, faults 8 s; SIGNOFF OPEN | 2 (`taskset -c 0,1`) | 211.2 | 2026-12-23 |
| `studies/pieces/conv_pieces.py` | 20 conv runs: 5 corners x 4 views, 1.9 s a run on average against 1.4 s on the schematic alone | 1 | 38.9 | 2026-12-23 |
| `signoff run build/lf/lf.toml --only drc,lvs,pex` (scratch, one piece; likewise for level_shifter, bias_gen and the new gm_stage) | drc 5 s, lvs and pex under 1 s | 8 | 6.3 | 2026-12-23 |
| `signoff run signoff/mixer.toml --only drc,lvs,pex`, 15 cells with the five pieces | drc 9 s, lvs 2 s, pex 2 s (signoff's own figures) | 8 | 13 | 2026-12-23 |
| `make sizes`, sizes of issue 16 (probe_mux sized first, then the core) | the sizing runs and the closed forms | 1 | 4.5 | 2026-12-23 |
| `signoff run signoff/mixer.toml --only spec`, sizes of issue 16 | dc, conv (5 + 40 samples), noise, compress, probe on the schematic | 8 | 26.6 | 2026-12-23 |
| `make fault-figures`, sizes of issue 16 | three patched copies: conv (45 runs), compress (5), noise (5) | 8 | 35.4 | 2026-12-23 |
| `studies/if_chain/if_chain.py` | 20 AC runs: 5 corners x 4 views | 1 | 4.5 | 2026-12-23 |
| `studies/bias_dc/bias_dc.py`, "c" and then "rc" netlists | 20 operating points each: 5 corners x 4 views | 1 | 4.6, 5.0 | 2026-12-23 |
| `studies/piece_leads/piece_leads.py` | 28 lead solves on four tiles, 100 nm grid | 1 | 10.4 | 2026-12-23 |
| `studies/pieces/conv_pieces.py`, five views | 25 conv runs: 5 corners x 5 views | 1 | 74.4 | 2026-12-23 |
| `studies/pieces/views.py --build build`, commit 346e475 | views schematic, five and five_spans through `signoff sim -j 2`: conv (5 + 40 samples), noise, compress, dc (5 each) a view | 2 (`taskset -c 0,1`) | 684 | 2026-12-23 |
| `studies/pieces/views.py --imbalance`, then with `--even` | 13 conv runs at fast each (five_spans with 0.5 and 2 ohm on one half of six pair kinds) | 2 (`taskset -c 0,1`) | 57, 57 | 2026-12-23 |
| `studies/gm_leads/nf_leads.py`, sizes of issue 16 | 20 noise runs | 1 | 11.4 | 2026-12-23 |
| `studies/lo_coupling/lo_coupling.py`, sizes of issue 16 | 13 conv runs at typ | 1 | 23.4 | 2026-12-23 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit dfa14e1 (issue 16) | venv and pip install, make test (`make sizes` ran, since the clone's sizes.toml is older than its sources; layouts of nine cells and six tiles, pytest 896 tests in 93 s, rules 15 of 15, signoff whole: drc 21 s, lvs 16 s, pex 16 s, spec 123 s, faults 10 s; SIGNOFF OPEN) | 2 (`taskset -c 0,1`) | 260 | 2026-12-23 |

| `tafgrid spans` on the five pieces and pair_tile, work tree of 35a50e2 | every span of the five pieces, 100 nm grid | 1 | 21.5 | 2026-12-23 |
| `signoff run signoff/mixer.toml --only drc,lvs,pex`, 15 cells with the mended pieces | drc 6 s, lvs and pex 1 s (signoff's own figures) | 8 | 6.8 | 2026-12-23 |
| `studies/pieces/views.py --build build`, commit 68f41a5 (mended pieces) | views schematic, five and five_spans through `signoff sim -j 2` | 2 (`taskset -c 0,1`) | 673 | 2026-12-23 |
| `studies/pieces/views.py --build COPY/build --views five_spans`, the two planted cases on a copy of 68f41a5 | five_spans alone | 2 (`taskset -c 2,3`, beside the run above) | 289 | 2026-12-23 |
| `studies/pieces/views.py --build build --imbalance`, commit 68f41a5 | 13 conv runs at fast | 2 (`taskset -c 0,1`) | 62 | 2026-12-23 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit cd8c692 (issue 22) | venv and pip install, make test (`make sizes` ran, layouts, pytest 934 tests in 205 s, rules 15 of 15 and spans 6 of 6 tiles, signoff whole: drc 16 s, pex 13 s, faults 32 s; SIGNOFF OPEN) | 2 (`taskset -c 0,1`) | 412 | 2026-12-23 |

| `tafgrid extract --out build CELL`, one piece a call, code of 040e372 | one thread (`OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1`, `taskset -c 7`), wall with Python's start: gm_stage 8.8 s (12 nets, 130 resistors; VSS's grid holds 444,000 nodes), quad_stage 1.2, load_filter 1.0, level_shifter 1.5, bias_gen 1.2 | 1 | 13.7 | 2026-12-23 |
| one conv run at typ, `ngspice -b` of signoff's run folder (its run.sp, cells.spice and .spiceinit), `taskset -c 6` | mixer_top's schematic with five_c's pieces ("c"): 4.17 and 3.98 s; with five_r's (`tafgrid extract`): 6.76 and 7.88 s; other runs on other cores | 1 | | 2026-12-23 |
| one compress run at typ, the same way | five_c 44.6 s, five_r 74.6 s | 1 | | 2026-12-23 |
| `studies/pieces/views.py --views five_r --jobs 3`, code of 040e372 | conv (5 + 40 samples), then noise, compress, dc (5 each); beside the planted copy's five_r run (also `--jobs 3`) on an 8-core machine | 3 | 120 + 184 | 2026-12-23 |
| the same with `--views five_c --jobs 2`; planted five_r and five_c; issue 16's layout, five_r | as above | 3 or 2 | 124 + 146; 125 + 185; 105 + 144; 130 + 168 | 2026-12-23 |
| `pytest tests/test_extract.py` | 35 tests, one gm_stage extraction a test that needs it and one Magic "rc" run | 8 | 53 | 2026-12-23 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit 0eac424 (issue 23) | venv and pip install, make test (`make sizes` ran, layouts, `make extract`, pytest 972 tests in 255 s, rules 15 of 15 and spans 6 of 6 tiles, signoff whole with the five pieces on their `tafgrid extract` netlists: drc 19 s, lvs 20 s, pex 20 s, spec 122 s, faults 34 s; SIGNOFF OPEN); other runs of the session on the other cores | 2 (`taskset -c 0,1`) | 511 | 2026-12-23 |
| `make extract`, tree of 29a6167 (issue 24) | signoff extract of the five pieces, tafgrid extract on them, Magic "c" on rf_pad (`src/tafgrid/magic_c.tcl`, under 1 s) and tafgrid extract on it (8.6 to 10.6 s in later runs) | 8 | 29.6 | 2026-12-23 |
| `signoff run build/scratch/esd.toml --only drc,lvs` (scratch: rf_pad, count 4, the 4 kV class once and four times) | drc 18 s, lvs 7 s (signoff's own figures) | 8 | 25 | 2026-12-23 |
| `tafgrid klvs --out build rf_pad` | the kit's deck on rf_pad with the ESD cells | 8 | 5.7 | 2026-12-23 |
| `make sizes`, rf_pad's ESD sizing | the sizing runs and the closed forms | 1 | 4.5 | 2026-12-23 |
| `signoff run signoff/mixer.toml`, tree of 56fef5e (rf_pad's ESD cells) | drc 10 s, lvs 4 s, pex 4 s, spec 27 s, faults 30 s (signoff's own figures) | 8 | 57.9 | 2026-12-23 |
| `studies/esd/esd_path.py` | three operating points: schematic, extraction, antenna diodes | 1 | 1.2 | 2026-12-23 |
| `studies/pad_budget/pad_noise.py`; `pad_shunt.py`; `crossings.py`; `esd_cells.py` | 50 noise runs; 105 noise and 105 admittance runs; 24 and 24 a netlist; Magic on four ESD cells | 1 | 13.7; 27.9; 8.8; 3.3 | 2026-12-23 |
| `studies/pieces/views.py --views five_r --jobs 3`, tree of 56fef5e | conv (5 + 40 samples), then noise, compress, dc (5 each) | 3 | 134 + 173 | 2026-12-23 |
| `make fault-figures`, tree of 157c542 | three patched copies: conv (45 runs), compress (5), noise (5) | 8 | 33.8 | 2026-12-23 |
| `pytest tests/test_extract.py -k "esd or staircase or no_card"` | rf_pad's extraction, the tesselation of its VCC net (about 50 s), the failures | 8 | 67.0 | 2026-12-23 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit b4166b6 (issue 24) | venv and pip install, make test (`make sizes` ran; layouts; `make extract` twice, once for pytest's dependency; pytest 1054 tests in 272 s; rules 15 of 15, spans 6 of 6; signoff whole: drc 14 s, lvs 18 s, pex 18 s, spec 109 s, faults 37 s; SIGNOFF OPEN; pending printed) | 2 (`taskset -c 0,1`) | 512.2 | 2026-12-23 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit 7e87572 (issue 25) | venv and pip install, make test (`make sizes` ran; layouts; `make extract` twice; pytest 1088 passed and 1 xfailed, the listed miss, in 316 s, with the kit's deck in deep mode on the nine cells and six tiles; rules 15 of 15, spans 6 of 6; signoff whole: drc 17 s, lvs 16 s, pex 16 s, spec 102 s, faults 28 s; SIGNOFF OPEN; pending printed) | 2 (`taskset -c 0,1`) | 555.5 | 2026-12-23 |
| `make klvs` (the kit's KLayout LVS deck in deep mode, issue 25) | 15 deck runs one at a time: nine cells, then pair_tile 3.4, gm_stage 3.9, quad_stage 3.6, load_filter 3.5, level_shifter 4.0, bias_gen 4.3 s (the tiles 22.7 s); every run a match | 2 (`taskset -c 0,1`) | 55.2 | 2026-12-23 |
| `make klvs`, the same, run just before the 2-core row above on the same tree | 15 deck runs, 3.6 to 4.8 s each (why it took longer than on 2 cores was not looked into) | 8 | 73.6 | 2026-12-23 |

| `make test` in the work tree, tree of 87888cd (issue 30, the mended pieces) | layouts, `make extract` at both corners (gm_stage 52.8 s at typ and 40.4 s at high, rf_pad 15.6 and 14.8 s, the others 1.2 to 3.5 s), pytest 1140 passed, 5 failed (tests tied to gm_stage's old card numbers, mended in 9af485f) and 2 xfailed in 1023 s | 8 | | 2026-12-23 |
| `make rules`, tree of 9af485f | the rule script and `tafgrid spans` on the five pieces and pair_tile at both corners, 12 of 12 tables | 8 | 152 | 2026-12-23 |
| `signoff run signoff/mixer.toml`, tree of 9af485f | drc 20 s, lvs 21 s, pex 21 s, spec 111 s, faults 129 s (signoff's own figures); SIGNOFF OPEN | 2 (`taskset -c 0,1`) | 240.9 | 2026-12-23 |
| `signoff run signoff/mixer.toml -D wires=high`, the same tree, after the run above | drc 15 s, lvs 19 s, pex 19 s, spec 114 s, faults 125 s; SIGNOFF OPEN | 2 (`taskset -c 0,1`) | 239.6 | 2026-12-23 |
| `studies/pieces/views.py --views five_r --jobs 3` and `--views five_r_high --jobs 3`, side by side, layouts of 87888cd | each: conv (5 + 40 samples), then noise (with the 85 C cases), compress, dc | 3 each | 130.7 + 179.1; 135.8 + 179.9 | 2026-12-23 |
| `studies/pieces/views.py --series 0,1,2,4 --corner slow`, and with `--wires high`, tree of 430ed37 | 4 noise runs at slow (and their 85 C cases) each | 2 | 6.1 to 7.0 and 6.7 to 8.4 s a run | 2026-12-23 |
| `studies/pieces/views.py --imbalance`, on five_r (commit c66fc98) | 13 conv runs at fast | 2 | 55 | 2026-12-23 |
| `tafgrid extract gm_stage` with the grid's LU ordered COLAMD, then MMD_AT_PLUS_A (commit 300c60a), layouts of 87888cd | one extraction each, equal to 5e-11 | 8 (not pinned; SuperLU runs on one thread) | 30.6, 17.9 | 2026-12-23 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit d1c9715 (issue 30) | venv and pip install, make test (`make sizes` ran; layouts; `make extract` at both corners, twice, gm_stage 17 to 21 s each; pytest 1144 passed and 3 xfailed, the listed misses, in 744 s; rules 15 of 15 and spans 12 of 12 tables at both corners; signoff whole at typ: drc 16 s, lvs 19 s, pex 19 s, spec 103 s, faults 108 s; then with `-D wires=high`: drc 18 s, lvs 19 s, pex 19 s, spec 105 s, faults 127 s; both SIGNOFF OPEN; pending printed); other runs of the session on the other cores | 2 (`taskset -c 0,1`) | 1492 | 2026-12-23 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit ecb2937 (issue 30) | venv and pip install, make test (layouts; `make extract` once; pytest 1144 passed, 3 xfailed in 871 s; spans 12 of 12 tables; both signoff runs SIGNOFF OPEN; pending printed) | 2 (`taskset -c 0,1`) | 1610 | 2026-12-23 |
| `studies/pieces/views.py --views five_r,five_r_high --benches vce_large --jobs 2`, tree of ecb2937 with the vce_large bench (the layouts before the mend) | 17 vce_large runs a view | 2 | 172 + 169 | 2026-12-24 |
| `signoff sim signoff/mixer.toml dc conv noise compress vce_large probe --schematic -j 2`, tree of b9322ee | every row's schematic item with its crossings | 2 | 180 | 2026-12-24 |
| `make fault-figures`, tree of b9322ee | three patched copies: conv (45 runs), compress (5), noise (20) | 8 | 59.6 | 2026-12-24 |
| `make layouts extract`, tree of cdc4783 | layouts, the extraction at both corners (load_filter 8.5 and 8.3 s) | 8 | 230 | 2026-12-24 |
| `make rules`, tree of 58dd011, beside the views run below | the rule script and `tafgrid spans`, 12 of 12 tables | 8 | 225 | 2026-12-24 |
| `studies/pieces/views.py --views five_r,five_r_high --jobs 2`, layouts of cdc4783, beside helpers' tests | each: conv (5 + 40 samples), then noise (with the 85 C cases), compress, dc, vce_large (with its crossings) | 2 | 386 + 565; 335 + 594 | 2026-12-24 |
| `pytest tests/test_extract.py -k load_half`, tesselation at 0.01 um2 triangles, layouts of eec2335 | one load_filter extraction and the tesselation of its VCC net with both CM plates | 1 | about 1560 (the helper's figure) | 2026-12-24 |
| the same at 0.1 um2 triangles | as above | 1 | 12.6 | 2026-12-24 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit 33d8fd4 (issue 38) | venv and pip install, make test (layouts; `make extract`; pytest 1157 passed and 4 xfailed, the listed misses, in 1580 s, against 871 s at ecb2937 (in a `pytest --durations=30` run on a copy of the same tree, 1628 s, tests/test_spans.py took about 750 s: its typ fixture 255 s, the two planted cases 148 and 118 s, five more 54 to 60 s each; not shortened); rules 15 of 15, spans 12 of 12 tables; both signoff runs SIGNOFF OPEN; pending printed) | 2 (`taskset -c 0,1`) | 2947 | 2026-12-24 |
| CI on main at 33d8fd4 (stop 40; the `issues` report's figure) | `.ci/run` | CI's runner | 2582 | 2026-12-24 |
| `signoff sim signoff/mixer.toml vce_large --schematic -j 2`, scratch copy of 33d8fd4 with vce_large's RF EMF at 158.9 mV (-12 dBm) | 17 vce_large runs: five corners 1.363 to 1.390 V, crossings to 1.515 V (QF1, slow, -40 C, 3.6 V) | 2 (`taskset -c 0,1`) | 47.6 | 2026-12-24 |
| `make layouts extract`, then `studies/pieces/views.py --views five_r,five_r_high --benches vce_large --jobs 2`, the same copy | 17 vce_large runs a view: five_r 1.386 V at the five corners, 1.507 V at slow, -40 C, 3.6 V; five_r_high 1.378 and 1.497 V | 2 (`taskset -c 0,1`) | 566 (views 200 + 219) | 2026-12-24 |
| `bash .ci/run` on a clean clone beside the work tree, empty HOME, commit 0c32fc5 (issue 39) | venv and pip install, make test (pytest 1157 passed and 4 xfailed in 1592 s; rules 15 of 15; both signoff runs SIGNOFF OPEN; pending printed); the durations run below on cores 2 and 3 | 2 (`taskset -c 0,1`) | 2950 | 2026-12-24 |
| `pytest -q --durations=30` on a copy of 33d8fd4 with its extractions built | 1157 passed, 4 xfailed | 2 (`taskset -c 2,3`) | 1629 | 2026-12-24 |

Seconds a corner on the schematic, one thread: conv 1.4, compress 12.3, noise 0.36, probe 0.28
(two runs, sel 0 and 1), dc under 0.3.

Projection for CI on 2 cores with the extracted tile, redone for two signoff runs (issue 30).
Measured: each whole signoff run takes 240 s on 2 cores today, 111 to 114 s of it the spec runs
on the schematic, and `make test` now runs two. A conv run on mixer_top's schematic with the
five pieces' netlists of `tafgrid extract` takes 6.8 to 7.9 s on one thread, compress 74.6 s
(issue 23's figures; five_r_high's runs took as long within 5 %, the views rows above); rf_pad,
probe_mux and mixer_core's own wiring are still schematic there, so the tile's extraction will
take longer, by an amount not measured. With 8 s a conv run and 80 s a compress run, one
signoff run's spec on the extracted tile is conv 45 x 8 s = 360 s, compress 5 x 80 s = 400 s,
noise, probe and dc 20 runs x 3 s = 60 s, and the three faults' runs 360 + 400 + 15 s: about
1,600 CPU-seconds, and 3,200 for the two corners, 27 minutes on 2 cores, plus today's gate (the
run table's last `.ci/run` row): within the 60 minutes only if the gate stays under 33 minutes. The gate
at 33d8fd4 took 2947 s, 49 minutes.
conv holds the plan's 15 s cap a run; compress does not hold its 60 s cap (74.6 s with the five
pieces alone), and the compress bench's segments are to be shortened, or its cap met
otherwise, when mixer_top's extraction lands. The vce_large bench adds 17 runs a signoff run (the five corners and 12 crossings), about 17 x 11 s = 190 CPU-seconds a corner at conv's 8 s a run for its 20 ns, not measured on the tile.
