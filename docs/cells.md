# Cells: construction and measured figures

Figures here come from the runs named beside them, on 2026-12-22, at each cell's defaults unless
a row says otherwise. Capacitances are signoff's Magic extraction (`signoff extract
signoff/mixer.toml CELL`, parasitics "c", wiring only, devices excluded); they are copied from
`build/extracted/CELL.spice`, which is not committed.

## Common construction (src/tafgrid/cells/hbt_rows.py)

| item | value |
|---|---|
| device | kit PCell npn13G2 (SG13_dev), Nx emitters of 0.07 x 0.9 um, one PCell variant a cell |
| device pitch in a row | frame width - 0.5 um: neighbours share the PCell's 0.5 um p+ Activ frame bar (Nx=4: 11.35 um; Nx=10: 22.45 um) |
| routing channel | Metal2 tracks 0.7 um wide at 1.2 um pitch, 0.6 um margins; one net a track |
| stubs | Metal1, at most 0.7 um wide, from a bar to its track; Via1 arrays (0.19 um cuts, 0.22 um space, 0.05 um enclosure) |
| emitter escape | Metal2 over the device's own base bar, Via1 to Metal1 before the channel: no Metal2 crossing |
| substrate columns | Metal1 over every shared p+ bar, one Cont every sub_pitch_um or less within each row, run to the ring |
| outer ring | ptap: Activ 0.6 um, pSD 0.1 um past it, Cont at 0.52 um pitch, Metal1 over it; closed |
| ports | Metal2 track runs 0.5 um past the ring to the left or right edge: Metal2.pin and Metal2.text; VSS on the ring's bottom side (Metal1.pin, Metal1.text) |
| free layers | nothing on Metal3 or above |

## hbt_pair

| item | value |
|---|---|
| defaults | nx=10, m=2, emitters=split, sub_pitch_um=2.0 |
| row | A B B A (ABBA blocks for even m; odd m ends with AB) |
| channel below the row | BA EA EB BB, bottom to top |
| channel above the row | CA CB |
| port edges | CA BA EA (or E) left; CB BB EB right; VSS on the ring |
| area | 1768.1 um2 (signoff figure hbt_pair.area_um2, `signoff run signoff/mixer.toml`) |

Couplings (fF):

| pair | value | mirror pair | value |
|---|---|---|---|
| BA-EA | 11.70 | BB-EB | 12.04 |
| BA-EB | 0.42 | BB-EA | 0.78 |
| EA-VSS | 5.98 | EB-VSS | 5.68 |
| CA-EA | 3.43 | CB-EB | 2.98 |
| BA-VSS | 9.88 | BB-VSS | 6.61 |
| CA-VSS | 7.55 | CB-VSS | 9.72 |

BA lies next to the ring's bottom side and CB next to its top side; that is the 3.3 fF and
2.2 fF difference in the last two rows. BB is the AC-grounded base (Q2), so its share is
added to a node held by the decoupling array.

## switch_quad

| item | value |
|---|---|
| defaults | nx=4, m=2, sub_pitch_um=2.0 |
| rows | row 0 (R0): D Q3 Q4 Q5 Q6 D; row 1 (MX): D Q6 Q5 Q4 Q3 D |
| channels, bottom to top | LOP EA EB LON; OUTP OUTN; LOP EA EB LON |
| side verticals (Metal1) | EA (outer) and LOP left; EB (outer) and LON right |
| port edges | OUTP LOP EA left; OUTN LON EB right; VSS on the ring |
| common centroid | every transistor, Q3+Q6 against Q4+Q5, OUTP against OUTN, EA against EB: centroids within 5 nm (`tests/test_cells.py::test_quad_is_common_centroid`, on the GDS) |
| area | 2399.4 um2 (signoff figure switch_quad.area_um2) |

Couplings (fF), under the swap LOP<->LON with EA<->EB:

| pair | value | swapped pair | value |
|---|---|---|---|
| LOP-EA | 16.52 | LON-EB | 16.73 |
| LOP-EB | 2.52 | LON-EA | 2.58 |
| LOP-VSS | 15.03 | LON-VSS | 14.87 |
| LOP-OUTP | 0.249 | LON-OUTN | 0.249 |
| LOP-OUTN | 0.247 | LON-OUTP | 0.247 |
| EA-OUTP | 1.524 | EB-OUTN | 1.524 |
| EA-VSS | 9.92 | EB-VSS | 9.91 |
| OUTP-VSS | 8.08 | OUTN-VSS | 8.15 |

The LO-to-output couplings differ by 0.002 fF. Two earlier track orders were extracted and
dropped: EA EB LOP LON in both base channels gave EB-LOP 14.2 fF against EA-LON 2.5 fF; the
same order reversed in the upper channel gave LOP-VSS 17.8 fF against LON-VSS 11.6 fF.

## Parameter sweep (one run, not in CI)

Five parameter sets were built and run through signoff's drc and lvs in a scratch configuration
outside the project (`signoff run var.toml --only drc,lvs`, 6.1 s): each layout against the
compiler's own netlist of that set, not against a reference schematic. All five passed both.

| set | cell | nx | m | emitters | area (um2) |
|---|---|---|---|---|---|
| p1 | hbt_pair | 1 | 1 | shared | 285.4 |
| p2 | hbt_pair | 10 | 4 | split | 3448.3 |
| p3 | hbt_pair | 3 | 3 | split | 1154.4 |
| q1 | switch_quad | 2 | 4 | | 3059.9 |
| q2 | switch_quad | 10 | 2 | | 4458.7 |

The coupling tables hold for the defaults only; no other set was extracted. In an m = 4 quad the
middle base channel serves rows 1 and 2 both. Only the defaults are listed cells of
`signoff/mixer.toml`.
