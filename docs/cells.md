# Cells: construction and measured figures

Figures here come from the runs named beside them, on 2026-12-22, at each cell's defaults unless
a row says otherwise. Where a figure came from a run before the halo of issue 3 (below), it says
so; only the prBoundary moved then, so couplings and drawn shapes are the same. Capacitances are signoff's Magic extraction (`signoff extract
signoff/mixer.toml CELL`, parasitics "c", wiring only, devices excluded); they are copied from
`build/extracted/CELL.spice`, which is not committed.

## Rules every generator keeps (src/tafgrid/cells/draw.py)

| item | value |
|---|---|
| result | `draw.Cell`: layout, top cell, netlist, ports (name -> list of pins: metal, box), parameters |
| pins | on a metal's .pin layer with a label on its .text layer, in the top cell; a pin that touches the prBoundary can join a neighbour by abutment, the others are reached by straps |
| halo | every shape but a pin's metal keeps `draw.HALO` inside the prBoundary (Activ 0.11, pSD 0.16, NWell 0.9, Metal1 to Metal5 0.12, TopMetal1 0.82, TopMetal2 1.0 um; 0.16 um for other layers), so two cells side by side keep each rule's space; `draw.halo_boundary` computes the box; `tests/test_tiler.py::test_every_cell_keeps_its_halo` holds every cell to it |
| via arrays | Via1 to Via4 cuts 0.22 um apart, 0.29 um in one direction in an array of more than 3 x 3 (V*.b1) |
| metals | cells keep Metal3 and above free, but cmim_array (Metal5, TopMetal1) |

Known limit: a pin reaches the prBoundary, so a neighbour's shape on the same metal, kept only
its halo from the edge, can come nearer than the metal's space. The tiler does not check this
for pins that it does not join; the tile's DRC in signoff finds it.

## Common construction (src/tafgrid/cells/hbt_rows.py)

| item | value |
|---|---|
| device | kit PCell npn13G2 (SG13_dev), Nx emitters of 0.07 x 0.9 um, one PCell variant a cell |
| device pitch in a row | frame width - 0.5 um: neighbours share the PCell's 0.5 um p+ Activ frame bar (Nx=4: 11.35 um; Nx=10: 22.45 um) |
| routing channel | Metal2 tracks 0.7 um wide at 1.2 um pitch, 0.6 um margins; one net a track |
| stubs | Metal1, at most 0.7 um wide, from a bar to its track; Via1 arrays (0.19 um cuts, 0.22 um space, 0.05 um enclosure) |
| emitter escape | Metal2 over the device's own base bar, Via1 to Metal1 before the channel: no Metal2 crossing |
| substrate columns | Metal1 over every shared p+ bar, one Cont every sub_pitch_um or less within each row, run to the ring |
| outer ring | ptap, drawn by `guard_ring.draw`: Activ 0.6 um, pSD 0.1 um past it, Cont at 0.52 um pitch, Metal1 over it; closed |
| ports | Metal2 track runs 0.5 um past the ring to the left or right edge: Metal2.pin and Metal2.text; VSS on the ring's bottom side (Metal1.pin, Metal1.text) |
| free layers | nothing on Metal3 or above |
| prBoundary | `draw.halo_boundary`: the port runs left and right, and every other shape its halo inside (the ring's pSD 0.16 um inside it above and below); since issue 3, 0.26 um taller at each of top and bottom than before |

## hbt_pair

| item | value |
|---|---|
| defaults | nx=10, m=2, emitters=split, sub_pitch_um=2.0 |
| row | A B B A (ABBA blocks for even m; odd m ends with AB) |
| channel below the row | BA EA EB BB, bottom to top |
| channel above the row | CA CB |
| port edges | CA BA EA (or E) left; CB BB EB right; VSS on the ring |
| area | 1798.3 um2 (signoff figure hbt_pair.area_um2, `make test` on 2026-12-22 at commit 544b583; 1768.1 um2 before the halo) |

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
| area | 2424.2 um2 (signoff figure switch_quad.area_um2, same run; 2399.4 um2 before the halo) |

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

## Parameter sweep of hbt_pair and switch_quad (one run, not in CI, before the halo)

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

## rppd_array

Generator `src/tafgrid/cells/rppd_array.py`; reference schematic `schematics/rppd_array.spice`
(defaults); tests `tests/test_rppd_array.py`.

| item | value |
|---|---|
| unit | kit PCell rppd (SG13_dev), `{"w": "<w>u", "l": "<l>u", "b": 0}`: one straight stripe, no bends (the PCell draws broken devices for an even b with ps >= 0.4 um) |
| contacts | "bar 0" is Magic's generator parameter; the KLayout PCell draws one Cont bar at each end of the stripe, w - 0.14 um long and 0.16 um wide, 0.2 um from the SalBlock, under a Metal1 pad w - 0.04 um wide and 0.3 um tall. It draws a bar whenever w - 0.14 um >= CntB.a1 (0.34 um), so for every allowed w. The foot pad (PLUS) and head pad (MINUS) are the two terminals; the substrate is VSS |
| parameters | w_um 0.5 to 10.0, l_um 0.5 to 50.0 (0.5 is the PCell's Wmin and Lmin; each on the 5 nm grid), units 1 to 8 a group, groups 1 or 2, join "series" or "parallel" |
| defaults | w_um=1.0, l_um=4.0, units=2, groups=2, join=parallel |
| row | one row of vertical units, D A B B A D at the defaults: ABBA blocks for even k (A and B share one centroid in x), ABBA... AB for odd k, A...A for one group; poly 1.0 um apart (pitch w + 1.0 um; SalBlock 0.6 um apart, Sal.b 0.42) |
| dummies | one rppd at each end of the row; its foot and head pads run on Metal1 to the ring's left or right side (netlist: rppd VSS VSS VSS) |
| series | a snake through the group's units from left to right, each link its own net (LA1, LA2, ...; LB1, ...), on its own track |
| group B | drawn turned over: B1 on the heads where A1 is on the feet, so A1 and B1 take the same place in opposite channels, as do A2 and B2 |
| channels | one below the row (feet), one above (heads); Metal2 tracks 0.7 um wide at 1.2 um pitch, 0.6 um margins, one net a track. From the ring inwards: X2 ends, X1 ends, links. Defaults, bottom to top: B2 A1 below the row, B1 A2 above it |
| stubs | Metal1, as wide as the pad (w - 0.04 um), pad to track; Via1 arrays where they meet the track. Only tracks are Metal2: no Metal2 crossing; nothing on Metal3 or above |
| ring | closed ptap ring, `guard_ring.draw(d, box, "ptap", 600)`, 1.0 um from the row and the channels |
| ports | A1 A2 left edge, B1 B2 right edge (Metal2 tracks run 0.5 um past the ring: Metal2.pin, Metal2.text, 0.7 x 0.7 um); VSS on the ring's bottom side, 0.6 um tall (Metal1.pin, Metal1.text), reached by a strap |
| prBoundary | `draw.halo_boundary`: the port runs left and right; the ring's pSD 0.16 um inside it below and above |
| netlist card | `XRA1 A1 A2 VSS rppd w=1u l=4u` (the kit's resistors_mod.lib `.subckt rppd 1 2 bn`); terminals in the group's order from X1 to X2. ngspice `op` on the reference schematic with the kit's res_typ models and r3_cmc.osdi: 548.9 ohm from A1 to A2 and from B1 to B2 |
| area | 236.18 um2 (signoff figure rppd_array.area_um2, `make test` at commit 544b583); 231.19 um2 before the halo |
| wiring | 12.08 fF (signoff figure rppd_array.wiring_fF) |

Checks at the defaults, layout from `tafgrid layouts`, schematic `schematics/rppd_array.spice`:
signoff drc, lvs ("6 devices and 5 ports match") and pex PASS. netgen (`tafgrid compare
rppd_array`, tafgrid.lvs): "Circuits match uniquely."; a w_um=1.5 build against the same
reference is a mismatch on its w property (`tests/test_rppd_array.py`).

Couplings at the defaults (fF), `signoff extract`, wiring only:

| pair | value | pair | value |
|---|---|---|---|
| A1-VSS | 1.182 | B1-VSS | 1.088 |
| A2-VSS | 1.635 | B2-VSS | 1.504 |
| A1-B2 | 0.979 | A2-B1 | 0.971 |
| A1-B1 | 0.048 | A2-B2 | none in the extracted netlist |
| A1-A2 | 0.039 | B1-B2 | 0.039 |

The two groups are not exactly balanced. A's share to VSS is larger by 0.094 fF at X1 (8.6 %)
and by 0.132 fF at X2 (8.8 %). At units=4 (set v3, `signoff extract`) the differences are the
same in fF: A1-VSS 1.864 against B1-VSS 1.771, A2-VSS 2.733 against B2-VSS 2.600. A constant
difference points to the row's ends, where A's units stand next to the dummies; no layout was
extracted to isolate it. Relative to the whole it shrinks as k grows.

The X2 ends lie next to the ring and have the longer stubs; they carry about 0.45 fF more than
the X1 ends. In a load pair, put the supply on X2 and the signal on X1. The A-B coupling of
about 1 fF lies between an X1 and the other group's X2 (adjacent tracks over the array's
width); A1-B1 is 0.048 fF. Magic also reports each unit's poly body as a floating net, about
0.59 fF to VSS each, A's and B's alike; the kit's model holds the body's own capacitance.

Parameter sets through signoff's drc and lvs in a scratch configuration, before the halo
(areas are of that build; the halo adds 0.32 um to each height) (`signoff run var.toml
--only drc,lvs`, 7.4 s for all eleven), each layout against the generator's own netlist of that
set. All passed both.

| set | w_um | l_um | units | groups | join | devices | area (um2) |
|---|---|---|---|---|---|---|---|
| defaults | 1.0 | 4.0 | 2 | 2 | parallel | 6 | 231.19 |
| v1 | 1.0 | 4.0 | 3 | 1 | series | 5 | 195.62 |
| v2 | 1.0 | 4.0 | 2 | 2 | series | 6 | 268.63 |
| v3 | 1.0 | 4.0 | 4 | 2 | parallel | 10 | 349.75 |
| v4 | 2.0 | 1.0 | 2 | 2 | parallel | 6 | 255.31 |
| v5 | 0.5 | 0.5 | 3 | 2 | series | 8 | 251.47 |
| v6 | 10.0 | 50.0 | 1 | 1 | parallel | 3 | 2114.80 |
| v7 | 0.755 | 1.235 | 3 | 2 | series | 8 | 297.32 |
| v8 | 1.0 | 4.0 | 8 | 2 | parallel | 18 | 586.87 |
| v9 | 0.5 | 12.5 | 8 | 1 | series | 10 | 533.62 |
| v10 | 3.0 | 2.0 | 8 | 2 | series | 18 | 2239.27 |

Devices count the two dummies. signoff's lvs merges series and parallel units before it
compares sizes: a schematic with w=2u, with l=4.2u, with one unit fewer or with a link shorted
to A2 each failed against the v1 layout. Besides the defaults, only v3 was extracted.

## cmim_array

RF coupling capacitor at Q1's base and decoupling of Q2's base. Generator
`src/tafgrid/cells/cmim_array.py`; reference `schematics/cmim_array.spice` (defaults).

| item | value |
|---|---|
| defaults | nx=2, ny=2, w_um=6.99, l_um=6.99 |
| parameters | nx, ny: whole numbers 1 to 10; w_um, l_um: 3.2 to 70.0 um on the 5 nm grid; nx x ny x w x l at most 174800 um2 (MIM.gR) |
| why 3.2 um least | below 2.4 um the PCell draws one Vmim row and a 1.26 um TopMetal1 plate (TM1.a 1.64 um); below 3.2 um a one-row pin is under 2 um tall |
| why 70 um most | a unit of 70 x 70 um is 7361 fF, under the PCell's Cmax 8 pF; 4900 um2, under MIM.g 5625 um2 |
| unit | kit PCell cmim (SG13_dev), one variant, MIM w x l (w along x); Metal5 0.6 um past the MIM (MIM.c); TopMetal1 plate on Vmim cuts |
| placement | nx columns x ny rows, MIM boxes 0.6 um apart (MIM.b); unit C1 lower left, k = 1 + column + nx x row |
| bottom plate (BOT) | one Metal5 rectangle under all units, 0.6 um past the outer MIM edges |
| top plate (TOP) | one TopMetal1 rectangle over the bounding box of the units' TopMetal1 plates, across the 0.6 um gaps; its outer edges are the outer units' own plate edges (MIM.e passes as for the PCell) |
| why TopMetal1 | the join's resistance is a few mohm on either top metal (Magic rc below: 8 and 10 mohm); TopMetal2 (0.011 against 0.018 ohm/sq, sg13g2_typ.itf; skin depth about 1.9 um at 2.4 GHz) would add a TopVia2 level at 1.1 ohm a cut and take the tiler's strap layer |
| TOP pin | TopMetal1, 2.0 um wide, at the left edge; spans 0.6 um above the lowest MIM edge to 0.6 um below the highest (13.38 um at the defaults); no metal of the cell below it; Metal5 plate 0.6 um to its right (M5.f) |
| BOT pin | Metal5, 2.0 um wide, at the right edge, same rows; nothing of the cell above it; TopMetal1 sheet at least 1.64 um (TM1.b) and every MIM at least 0.6 um (MIM.e) to its left |
| free layers | nothing on Metal1 to Metal4 or on TopMetal2; no substrate port (cap_cmim has two terminals) |
| halo | prBoundary 0.72 um above and below the outer MIM edges at the defaults (0.12 um past Metal5, 0.82 um past TopMetal1, draw.HALO); only the pins reach the left and right edges |
| netlist card | `XC1 TOP BOT cap_cmim w=6.99u l=6.99u`: top plate first; signoff's lvs compares area = w x l (48.86 um2) and fails a swapped card (scratch run, one unit reversed: "port TOP lacks 1 cap_cmim bottom plate") and w=7.5u ("area=199.01 in the schematic and area=195.44 in the layout") |
| area | 337.62 um2 (signoff figure cmim_array.area_um2), 21.075 x 16.02 um; 195.4 um2 of it MIM |

Capacitance at the defaults (fF), typical corner. Extraction: `signoff extract` (parasitics "c")
on a scratch configuration, `build/extracted/cmim_array.spice` equivalent; the sum and the
substrate shares also by an ngspice AC run at 2.4 GHz on that netlist (scratch bench, not
committed), which gave the same figures.

| item | value |
|---|---|
| unit by hand, cap_cmim model (CJ 1.5 fF/um2, CJSW 0.04 fF/um) | 1.5 x 6.99 x 6.99 + 0.04 x 2 x 13.98 = 73.29 + 1.12 = 74.41 |
| unit in ngspice (one cap_cmim w=6.99u l=6.99u) | 74.41 |
| PCell's own C text | 74.6 (its calculation adds 0.01 um to w and l) |
| nx x ny units by hand | 297.63 |
| TOP-BOT in the extraction | 300.13 = 4 devices 297.63 + wiring 2.49 (+0.84 %) |
| BOT to substrate | 3.92 |
| TOP to substrate | 2.37 |
| pex figure cmim_array.wiring_fF | 8.79 (2.49 + 3.92 + 2.37) |

Series resistance at the defaults (scratch run with parasitics "rc", not the project's setting):
Magic's wiring resistors are 8 and 10 mohm on TOP and 34 and 43 mohm on BOT. With the model's
55 mohm a unit, ngspice gives 68 mohm and 219.2 ohm reactance at 2.4 GHz between TOP and BOT (BOT
grounded): Q = 3206.

Landing. Straps drawn on the defaults, on 3 x 3 units of 10 um and on one unit of 3.2 um,
each with the tiler's own `tiler.strap_wire` and `tiler.draw_wire` as they were then, with a
landing square of the strap's width (Metal3 and TopMetal2 onto
TOP, Metal3 and TopMetal2 onto BOT, all four in one layout), and again with a full stack
Metal3 to TopMetal2 drawn by `Drawer.stack` over each whole pin box: `tiler.shorts` found none;
signoff drc and lvs passed all six layouts (scratch). The resistance of a landing is its cuts'
(RPV of sg13g2_typ.itf: Via3, Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm a cut). After this
run the tiler's landing became a square as wide as the pin's narrower side, 2.0 um on these
pins (commit 544b583); the first four rows are of the first landing and were not run again:

| landing (the tiler's first landing, a square of the strap's width) | square | cuts | ohm |
|---|---|---|---|
| Metal3 onto TOP | 1.64 um | Via3 12, Via4 12, TopVia1 1 | 3.7 |
| TopMetal2 onto TOP | 2.0 um | TopVia2 1 | 1.1 |
| Metal3 onto BOT | 0.5 um | Via3 1, Via4 1 | 18.0 |
| TopMetal2 onto BOT | 2.0 um | TopVia1 1, TopVia2 1 | 3.3 |
| Metal3 onto TOP, over the whole pin (2.0 x 13.38 um) | | Via3 128, Via4 128, TopVia1 15 | 0.29 |
| TopMetal2 onto TOP, over the whole pin | | TopVia2 6 | 0.18 |
| Metal3 onto BOT, over the whole pin | | Via3 128, Via4 128 | 0.14 |
| TopMetal2 onto BOT, over the whole pin | | TopVia1 15, TopVia2 6 | 0.33 |

Parameter sets: each layout through signoff's drc and lvs against the generator's own netlist
of that set (scratch configurations, `signoff run VAR.toml --only drc,lvs`, one run a set, 5.2
to 5.6 s each); the defaults also against the reference with pex (5.1 s). All passed.

| set | nx | ny | w_um | l_um | units x model C (fF) | size (um) | area (um2) |
|---|---|---|---|---|---|---|---|
| defaults | 2 | 2 | 6.99 | 6.99 | 297.6 | 21.075 x 16.02 | 337.62 |
| 1x1 | 1 | 1 | 6.99 | 6.99 | 74.4 | 13.485 x 8.43 | 113.68 |
| 4x1 | 4 | 1 | 6.99 | 6.99 | 297.6 | 36.255 x 8.43 | 305.63 |
| 3x3 | 3 | 3 | 10.0 | 10.0 | 1364.4 | 38.08 x 32.92 | 1253.6 |
| least | 1 | 1 | 3.2 | 3.2 | 15.9 | 9.70 x 4.64 | 45.008 |
| most | 1 | 2 | 70.0 | 70.0 | 14722 | 76.49 x 142.04 | 10865 |
| oblong | 2 | 3 | 5.005 | 20.0 | 912.9 | 17.465 x 62.64 | 1094 |
| column | 1 | 4 | 4.5 | 3.2 | 88.9 | 10.98 x 16.04 | 176.12 |

Extractions of other sets (scratch, "c"): 3x3 of 10 um: TOP-BOT wiring 7.70 fF (with 9 x 151.6
fF of devices: 1372.1 fF), BOT to substrate 11.89 fF, TOP to substrate 4.97 fF; 1x1: 0.81,
1.64 and 1.22 fF.

Tests (`tests/test_cmim_array.py`, 51 cases, 0.4 s): each garbled parameter stops with its
name, the MIM.gR limit, the model's unit value, device count nx x ny in the netlist, the
instances and the MIM shapes, netgen match of the compiler netlist with the reference (and no
match at w_um=7.0), same bytes for the same input (GDS written without timestamps), pins at
the edges with their sizes and metals, clear pin columns, halo.

## sub_grid (src/tafgrid/cells/sub_grid.py)

| item | value |
|---|---|
| defaults | cols=5, rows=5, pitch_um=2.0 |
| parameters | cols, rows: whole numbers 1 to 100; pitch_um: 0.68 to 20.0 um on the 5 nm grid (0.68: the end contact keeps Cnt.c 0.07 um of Activ inside the halo; 20: LU.b) |
| stated pitch | `SUB_GRID = ("pitch_um", "xy")`: contacts exactly pitch_um apart in x and in y |
| cell | cols x pitch wide, rows x pitch high; prBoundary is the cell: it holds every shape, and every shape but the pins keeps its halo inside it (`draw.check_halo`) |
| contacts | Cont 0.16 um centred at (c0 + i p, c0 + j p), c0 = p/2 rounded down to 5 nm; the distance across a seam of two abutted cells is p too |
| p+ plate | one Activ rectangle 0.19 um inside the boundary, pSD 0.16 um inside it (the halo of draw.HALO): two abutted cells have pSD 0.32 um apart (pSD.b 0.31) and Activ 0.38 um apart (Act.b 0.21) |
| mesh | Metal1 0.30 um wide along every row and column of contacts, joined at the crossings, each line run to the boundary at both ends |
| port | VSS: a Metal1.pin 0.30 x 0.30 um at each end of each line, on the edge, labelled VSS (Metal1.text): 2 (cols + rows) pins, on all four edges |
| own checks | `tafgrid.rules`: grid pitch (SUB_GRID) and one net (`ONE_NET = True`), standing in for LVS |
| schematic | `schematics/sub_grid.spice`: `.subckt sub_grid VSS` / `.ends`, no device |

Figures (signoff 1.6c, `--only drc,lvs,pex` in a scratch configuration outside the project, one
run a set; kit DRC with `run_drc.py --no_density`):

| set | area (um2, signoff) | drc | wiring (fF, signoff pex) | tafgrid.rules pitch | kit run_drc.py |
|---|---|---|---|---|---|
| defaults (5 x 5, 2.0 um) | 100 | no violation | 0 | 2.000 um <= 2.0 um, one net VSS | 0 errors, main and maximal |
| cols=1 rows=1 | 4 | no violation | 0 | 1.620 um (2 x 0.81 um, contact to plate edge) <= 2.0 um | |
| cols=8 rows=3 pitch_um=3.5 | 294 | no violation | 0 | 3.500 um <= 3.5 um | |
| cols=3 rows=2 pitch_um=0.68 (least pitch) | 2.77 | no violation | 0 | 0.680 um <= 0.68 um | |
| cols=3 rows=2 pitch_um=1.005 (odd 5 nm steps) | 6.06 | no violation | 0 | 1.005 um <= 1.005 um | |

The wiring figure is 0 fF because Magic takes the labelled VSS net as the substrate itself: all
of the cell is the node it would couple to.

Abutment (signoff drc on a top cell of placed sub_grids; `tafgrid.rules` on the flattened
layout): 2 x 2 defaults; 8 x 3 at 3.5 um, two side by side and one above; 2 x 2 of 3 x 2 at
0.68 um; 1 x 1 three in a row and one above. All four had no violation, were one net, VSS, and
had the stated pitch across the seams. A default sub_grid with a ptap guard_ring touching its
right edge and an ntap guard_ring touching its left edge also had no violation. Cells with
different pitches must not abut: with an 8 x 3 at 3.5 um set on top of a 2 x 2 block of defaults,
the column lines met off-centre at the seam, and the deck found three M1.a necks (0.05 um) there
(a run made before the halo was adopted; the lines still meet at the edge). In a tile, abutted
cells keep the pitch across a seam only if the tiler adds no padding, so cols x pitch and
rows x pitch should be whole multiples of grid_um (the defaults give 10 um).

## guard_ring (src/tafgrid/cells/guard_ring.py)

| item | value |
|---|---|
| defaults | inner_w_um=10.0, inner_h_um=10.0, kind=ptap, ring_w_um=0.6 |
| parameters | inner_w_um, inner_h_um: 1 to 1000 um on the 5 nm grid; ring_w_um: 0.6 to 1000 um, a multiple of 0.01 um (the Cont row is centred on the grid); kind: "ptap" or "ntap" |
| ring | four Activ sides ring_w wide that overlap at the corners (merged: one polygon, one hole), Metal1 over them, a row of Cont at 0.52 um pitch along each side |
| ptap (VSS) | pSD 0.1 um past each side's Activ; on the substrate |
| ntap (VCC) | n+ Activ (no pSD) in one NWell over the ring and all it surrounds, 0.31 um past the ring's Activ (NW.e asks 0.24 um of an n+ tie in NWell); no nBuLay |
| prBoundary | `draw.halo_boundary`: every shape keeps its halo inside, so the ring's Activ box grows by 0.26 um (ptap: pSD 0.1 + 0.16) or 1.21 um (ntap: NWell 0.31 + 0.9) a side |
| port | the bottom side's Metal1, run down to the prBoundary edge (0.26 or 1.21 um past the Activ): Metal1.pin and label VSS or VCC |
| draw() | writes the same shapes for both kinds as before the standalone cell was finished (`tests/test_guard_ring.py` pins their sha256). hbt_pair and switch_quad, built once with guard_ring.py as it was before and once as it is now, the rest of the code the same: the XOR of every layer (17 each) was empty |
| own checks | `tafgrid.rules`: ring closed, one net (`ONE_NET`) |
| schematic | `schematics/guard_ring.spice` (defaults, ptap): `.subckt guard_ring VSS` / `.ends`, no device |

Why no nBuLay: the kit's ntap1 PCell draws nBuLay over its NWell, and its NBL.a (1 um least
nBuLay width) is why an ntap1 must be 1 um wide. The ring passes the kit's main and maximal
decks without it; the pmos PCells draw none; and the kit's KLayout LVS deck ties NWell to n+
Activ without it. The deck does check the NWell: built with the NWell 0.20 um past the Activ,
the ring failed `guard_ring/NW.e` at four places. Built with 0.30 um it passed: NW.c (0.31 um)
covers P+ Activ in an NWell, not an n+ tie. The 0.31 um drawn is kept.

Figures (signoff 1.6c, `--only drc,lvs,pex` as above; the ntap run against a VCC copy of the
schematic):

| set | area (um2, signoff) | drc | wiring (fF, signoff pex) |
|---|---|---|---|
| ptap defaults | 137.36 (11.72 x 11.72) | no violation | 0 |
| ntap defaults | 185.50 (13.62 x 13.62) | no violation | 2.216 (VCC to substrate: the NWell, and the pin's Metal1 run to the edge) |
| ptap 40 x 12 um | 572.40 (41.72 x 13.72) | no violation | 0 |
| ptap 1 x 1 um | 7.40 | no violation | 0 |
| ntap 1 x 1 um | 21.34 | no violation | 0.475 |

Kit DRC on the ntap ring at its defaults: `run_drc.py --no_density` found 0 errors (main deck and
maximal rule set). Without `--no_density` it fails only the global density rules (M1.j to M5.j,
TM1.c, TM2.c, AFil.g, GFil.g), which apply to a whole chip. signoff runs density only on cells
with `density = true`. The ptap ring and the default sub_grid also had 0 errors with
`--no_density`.

## LVS of the cells without a device

signoff's lvs refuses both cells, at every set run:

    fail sub_grid: the schematic holds no device
    fail guard_ring: the schematic holds no device

netgen (`tafgrid.lvs.compare`) does not compare them either. It read both netlists and printed
"Cell pin lists are equivalent.", then ended its report with

    Final result: Verify:  cell /work/main/schematics/sub_grid.spice has no elements and/or nodes.  Not checked.

(and the same for guard_ring.spice). tafgrid.lvs reads this line as verdict "mismatch". netgen's
pin table is no check here: the ntap netlist (port VCC) against the VSS reference also got
"Cell pin lists are equivalent.". The tests therefore check the port lists and the empty bodies
themselves, and require netgen's "Not checked." line, so a netgen that starts comparing such
cells is noticed. Inside a tile the problem goes away: a test cell holding an npn13G2 and an
instance of sub_grid matched uniquely, with netgen flattening the empty subcircuit.

## The compiler (src/tafgrid/placement.py, tiler.py, compiler.py)

`tafgrid build designs/NAME.toml` writes build/gds/NAME.gds (the tile with its subcells) and
build/spice/NAME.spice (the tile's subcircuit), and build/spice/SUB.spice for each subcell.

| item | rule |
|---|---|
| description | TOML as architecture section 3, plus `[tile] ports`, the tile's ports in order; the form is in the docstring of placement.py |
| errors | each names the file, the line and the entry: unknown cell, slot off the grid, overlap, orientation, a port with no net, a port the cell lacks, a net not joined ("net c1: xgm.CA is not joined to xquad.EA"), two joined ports with different nets, a strap on a port of another net, a strap too near another net; tests in `tests/test_placement.py`, inputs in `tests/cases/placement/` |
| slots | a cell takes ceil(width / grid) x ceil(height / grid) slots; its prBoundary, turned by R0, MX, MY or R180, sits at the lower-left of its first slot |
| abutment | two pins on one metal, each at its own cell's prBoundary on the edge two slots share, whose spans overlap, are joined; the tiler carries each pin's metal across its slot's padding to the shared edge |
| straps | Metal3 to TopMetal2; a via stack on a square of each pin as wide as the pin's narrower side (or the strap, where wider), then two legs, "h" or "v" first; default width 0.5 um (Metal3 to Metal5), 1.64 um (TopMetal1), 2.0 um (TopMetal2) |
| spacing | every strap and pin extension keeps the wide-line space of its metals (M*.e 0.24 um, TM1 1.64, TM2 2.0 um) from other nets' straps and from cell shapes that do not touch its own pins; else the compiler stops |
| netlist | from the declared nets, never read back from the geometry; a subcell at its generator's defaults keeps the generator's name, another set is named after its parameters (hbt_pair_m1_nx4) |
| subcells | copied into the tile's layout; two variants of one kit PCell get KLayout's names npn13G2 and npn13G2$1 (seen in `tests/cases/placement/ok_two.toml`; that tile passed signoff drc and lvs in a scratch run) |

Runs of the compiler's test tiles through signoff (scratch configurations, `signoff run
VAR.toml --only drc,lvs`, 2026-12-22), each against its compiled netlist joined with the cells'
references:

| tile | what it tries | drc | lvs |
|---|---|---|---|
| tests/cases/placement/ok_two.toml (R0 copy) | hbt_pair under switch_quad, straps on Metal3 and Metal4, variants npn13G2 and npn13G2$1 | no violation | "16 devices and 9 ports match" |
| ok_two with the quad's emitters swapped in the schematic | that LVS sees a strap on the wrong net | | fail: "nets wired differently" |
| tests/cases/placement/ok_two_my.toml | xquad mirrored MY, the c2 strap on Metal4 across two Metal3 straps | no violation | match |
| tests/cases/placement/abut_ok.toml | two hbt_pairs, the right one MY: CB, BB, EB joined by abutment, 0.5 um extensions | no violation | "8 devices and 10 ports match" |

## pair_tile (designs/pair_tile.toml)

A degenerated differential pair, the compiler's first tile, listed in signoff/mixer.toml.

| item | value |
|---|---|
| cells | xq hbt_pair (defaults) at [0, 4]; xre rppd_array (defaults) at [8, 0], under the pair's centre; xcd cmim_array (defaults) at [19, 4], right of the pair; grid 5 um |
| circuit | Q1 emitter e1 to T through rppd_array group A (ends A2, A1), Q2 emitter e2 to T through group B (B1, B2): 548.9 ohm a side (the rppd_array section); Q2's base BB to VSS through cmim_array (297.6 fF) |
| ports | CA CB BA BB T VSS |
| straps | e1: xq.EA to xre.A2 and e2: xq.EB to xre.B1 on Metal3, the same shape on both sides; T: xre.A1 to xre.B2 on Metal4; BB: xq.BB to xcd.TOP on Metal3; VSS: xq.VSS to xre.VSS on Metal3, xcd.BOT to xq.VSS on Metal4 |
| reference | schematics/pair_tile.spice, the three cells' references as subcircuits |
| netgen | compiler netlist against the reference, with the subcells on both sides: "Circuits match uniquely." (`tests/test_tiler.py::test_pair_tile_netlist_matches_its_reference`, `make compare`) |
| signoff | drc, lvs ("14 devices and 6 ports match"), pex PASS (`make test`, 2026-12-22) |
| area | 4800 um2 (signoff figure pair_tile.area_um2: the tile's slots, 120 x 40 um) |
| rule script | 2 closed rings (hbt_pair's and rppd_array's); hbt_pair's substrate columns at 1.550 um against 2.0 um |

Couplings (fF), `signoff extract signoff/mixer.toml pair_tile` and `... hbt_pair` at commit
544b583 with the halo (2026-12-22); wiring only, devices excluded:

| pair | pair_tile | hbt_pair alone | mirror pair | pair_tile | hbt_pair alone |
|---|---|---|---|---|---|
| BA-e1 (EA) | 12.32 | 11.70 | BB-e2 (EB) | 12.61 | 12.04 |
| e1-VSS | 10.54 | 5.98 | e2-VSS | 9.73 | 5.68 |
| BA-VSS | 9.89 | 9.88 | BB-VSS | 12.46 | 6.61 |
| CA-e1 | 3.44 | 3.43 | CB-e2 | 2.99 | 2.98 |
| e1-e2 | 10.14 | 8.12 (EA-EB) | | | |
| T-VSS | 4.09 | | | | |

Reading:
- e1-VSS is 0.81 fF above e2-VSS. The straps and the rppd_array add 4.56 fF to e1 and 4.05 fF to
  e2; rppd_array's A side alone carries 0.1 fF more than B's (its section).
- BB-VSS grows by 5.85 fF: cmim_array's top plate to substrate (2.37 fF) and the BB strap. BB
  is held at AC ground by the array, so this adds to a node that is already grounded.
- e1-e2, 10.14 fF, lies across the degeneration (2 x 548.9 ohm here). At 2.4 GHz it is 6.5 kohm.
  8.12 fF of it is hbt_pair's own (adjacent EA and EB tracks in its lower channel); the hbt_pair
  coupling table above did not list it.
