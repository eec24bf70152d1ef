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
| routing channel | Metal2 tracks track_um wide (0.7 um by default) at track_um + 0.5 um pitch, 0.6 um margins; one net a track |
| stubs | Metal1, as wide as the slot on the bar up to stub_um (0.7 um by default), from a bar to its track; a Via1 array over the whole overlap (0.19 um cuts, 0.22 um space, 0.05 um enclosure) |
| emitter escape | Metal2 over the device's own base bar, Via1 to Metal1 before the channel: no Metal2 crossing. With `emitter_metal2` (hbt_single's emitter_escape "metal2") the strip runs on Metal2, as wide as the strip, straight onto its track, which must be the channel's track next to the row |
| substrate columns | Metal1 over every shared p+ bar, one Cont every sub_pitch_um or less within each row, run to the ring |
| outer ring | ptap, drawn by `guard_ring.draw`: Activ 0.6 um, pSD 0.1 um past it, Cont at 0.52 um pitch, Metal1 over it; closed |
| ports | Metal2 track runs 0.5 um past the ring to the left or right edge, a track_um square pin there: Metal2.pin and Metal2.text; VSS on the ring's bottom side (Metal1.pin, Metal1.text) |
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
| emitter_pin | "edge" (default): the emitter ports' pins are their tracks' squares at the edge. "device": a Metal3 pad on a Via2 array over each emitter strip (28 cuts at nx=2), labelled EA, EB or E, is the port's first pin, so a Metal3 strap lands on the emitters without the escape's Via1 cuts and the track; Metal3 is no longer free over the row (level_shifter's sinks; `tests/test_cells.py`) |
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

### switch_quad in one row

The quad stage uses the switches at Nx=1 (designs/sizes.toml [quad_stage] q_nx = 1, q_m = 2). In
the two-row form the collector channel between the rows is shared, so every bar carries six stub
slots. An Nx=1 bar is 1.85 um long, and six stubs of 0.29 um with five gaps of 0.25 um need 2.99
um. With `single_row=True` all 4 m devices stand in one row between two dummies, and a bar needs
three slots. The row is D Q3 Q4 Q5 Q6 Q6 Q5 Q4 Q3 D for m = 2, and m = 4 repeats the eight
devices. Every transistor, each pair and OUTP against OUTN keep one centroid along the row.
Device names are those of the two-row form (Q3a, Q3b, ...), so the netlists read alike.

| item | value |
|---|---|
| parameter | single_row: true or false, default false (the default cell's GDS is unchanged, its sha256 is pinned in `tests/test_switch_quad.py`) |
| channels, bottom to top | EA LOP LON EB; OUTP OUTN |
| port edges | OUTP LOP EA left; OUTN LON EB right; VSS on the ring |
| common centroid | every transistor, Q3+Q6 against Q4+Q5, OUTP against OUTN, EA against EB: within 5 nm of the row's centre at nx=1 m=2, nx=1 m=4 and nx=4 m=2 (`tests/test_switch_quad.py`, on the GDS) |

Parameter sets (scratch configuration, `signoff run VAR.toml --only drc,lvs,pex`, drc 5.0 s,
lvs 0.6 s, pex 0.5 s for all three), each against a reference written by hand:

| set | size (um) | area (um2) | drc | lvs | wiring (fF) |
|---|---|---|---|---|---|
| nx=1 m=2 | 62.7 x 19.03 | 1193.2 | no violation | 10 devices and 7 ports match | 69.92 |
| nx=1 m=4 | 109.1 x 19.03 | 2076.2 | no violation | 18 devices and 7 ports match | 129.5 |
| nx=4 m=2 | 118.2 x 19.03 | 2249.3 | no violation | 10 devices and 7 ports match | 117.0 |

At nx=1 m=2 the kit's KLayout LVS deck gives "Congratulations! Netlists match." with 4 device
pairs, and the rule script finds one closed ring and a grid pitch of 1.550 um.

We chose the base channel's order by extraction (`signoff extract`, scratch configuration,
parasitics "c", nx=1 m=2). The track next to the row couples to OUTP across the devices. With the
two-row form's order LOP EA EB LON that track is LON, and it gave LON-OUTP 0.219 fF against
LOP-OUTP 0.034 fF. With an emitter next to the row the imbalance goes away:

| order, bottom to top | LO-out imbalance at OUTP / OUTN (fF) | LOP-VSS / LON-VSS (fF) | EA-VSS / EB-VSS (fF) |
|---|---|---|---|
| LOP EA EB LON | 0.185 / 0 | 7.85 / 4.94 | 4.10 / 3.68 |
| EA LOP LON EB (kept) | 0 / 0 | 5.22 / 4.47 | 6.44 / 4.45 |
| LOP LON EA EB | 0 / 0 | 7.98 / 5.23 | 3.56 / 4.47 |
| EA EB LOP LON | 0.185 / 0 | 4.49 / 4.96 | 6.79 / 4.27 |
| EA LON LOP EB | 0 / 0 | 4.49 / 5.25 | 6.46 / 4.47 |

One row can't balance the loads to the ring as two rows do: EA and OUTN lie next to it, which
gives EA-VSS 2.0 fF above EB-VSS and OUTN-VSS 1.5 fF above OUTP-VSS in the cell alone. Magic's
"rc" extraction runs on the cell without a crash but puts its resistors on VSS only, and signoff
reports 0 resistors of wiring.

## hbt_single

hbt_single is one npn13G2 transistor built from m separate devices in parallel, in one row Q1 to
Qm with no dummies, drawn by hbt_rows like hbt_pair. At its defaults it is the gm stage's tail
sink QT (two Nx=10 devices, designs/sizes.toml [gm_stage] tail_nx and tail_m). The bias generator
and the level shifter will use it for their single transistors. Generator
`src/tafgrid/cells/hbt_single.py`, reference `schematics/hbt_single.spice`, tests
`tests/test_hbt_single.py`.

| item | value |
|---|---|
| defaults | nx=10, m=2, sub_pitch_um=2.0, collector_pin "left", emitter_escape "via1" (and track_um, stub_um 0.7, below) |
| parameters | nx 1 to 10, m 1 to 4, sub_pitch_um 1.0 to 10.0 um on the 5 nm grid, collector_pin "left" or "middle", emitter_escape "via1" or "metal2" |
| channels | below the row B E, bottom to top; above the row C |
| port edges | C and B left, E right; VSS on the ring's bottom side. With collector_pin "middle", C's pin is a track-wide square at the middle of its track, which then stops at the array's ends, so that a strap from above feeds both ends of the row alike (gm_stage's QT) |
| netlist card | `XQ1 C B E VSS npn13G2 Nx=10`, one a device |
| area | 765.33 um2, 49.6 x 15.43 um (signoff figure hbt_single.area_um2) |

E's track lies next to the row, so the emitter can reach it on Metal2 alone. With emitter_escape
"metal2" the strip runs straight down onto the track, as wide as the strip, and the escape's Via1
down and the track's Via1 up are gone. At Nx=1 the escape's pad holds one Via1 cut (20 ohm at the
high interconnect corner), which is why bias_gen's QR uses it. The netlist, the ports and the
cell's size are the same with either value (`tests/test_hbt_single.py`).

Couplings at the defaults (fF), `signoff extract` on a scratch configuration, parasitics "c",
wiring only: B-E 7.66, C-VSS 7.30, B-VSS 6.41, E-VSS 5.14, C-E 3.48, C-B 0.337. B-E is the
largest because the base stubs cross the emitter track. In the gm stage B is the held bias VBT.

| check | run | result |
|---|---|---|
| netgen | `tafgrid compare hbt_single`, `tests/test_hbt_single.py` | "Circuits match uniquely."; nx=4 or m=3 is a mismatch |
| kit KLayout LVS deck | `tafgrid klvs hbt_single` | "Congratulations! Netlists match.", 1 device pair (the deck merges the two into m=2), 4.4 s |
| rule script | `tafgrid rules hbt_single` | 1 closed ring; substrate contacts 1.550 um apart at most |
| signoff | scratch configuration, `--only drc,lvs,pex`, 5.3 s for three sets | drc no violation; lvs "2 devices and 4 ports match"; pex 30.33 fF |

The same run passed m=1 nx=4 (247.65 um2, 9.00 fF) and m=4 nx=2 (544.68 um2, 23.34 fF) against
references written by hand. With "rc" Magic logged errors on both emitter nodes and signoff
extracted no resistor.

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

## Wide tracks and stubs

The gm stage needs the leads of Q1 and Q2 under 2 ohm each (below), and at the defaults the
cells' own wiring takes more than that: a 0.7 um Metal2 track is 0.126 ohm/um, and a strap lands
2 x 2 cuts of 9 ohm on a 0.7 um pin. hbt_pair, switch_quad and hbt_single therefore take a track
width and a stub width, and rppd_array a track width. At the defaults each cell is drawn exactly
as before (`tests/test_hbt_wide.py` holds the sha256 of each GDS), and neither parameter shows in
the netlist comment or the parameters. A tile that sets one gets a variant such as
`hbt_pair_stub_um6p0_track_um4p0`.

| parameter | cells | default | range |
|---|---|---|---|
| track_um | hbt_pair, switch_quad, hbt_single, rppd_array | 0.7 | 0.7 to 4.0 um, 10 nm steps |
| stub_um | hbt_pair, switch_quad, hbt_single | 0.7 | 0.7 to 8.0 um, 10 nm steps |
| pin_um | hbt_pair, hbt_single, rppd_array | 0 (a track_um square) | track_um up to the track's length, 10 nm steps |

Tracks are drawn at track_um + 0.5 um pitch. Below 10 um of width M2.f does not apply, so the
0.5 um space keeps M2.e. A stub is as wide as its slot, up to stub_um; the slots are 6.03 um at
nx=10 in one row. The emitter's escape pad is as wide as its stub and at most 1.37 um tall, so
that it stays 0.6 um from the channel's nearest track. Port pins are track_um squares, so the
compiler's straps land more cuts on them. With pin_um a pin runs that far along its track from
the cell's edge (or about the middle, for hbt_single's middle collector pin); the metal and the
netlist stay as they were, and a strap or exit with `land = "pin"` then lands a via stack along
the whole pin (gm_stage). `tests/test_hbt_wide.py` checks the pin boxes and the limits.

| set | stub over track | Via1 | emitter pad | Via1 | cell total |
|---|---|---|---|---|---|
| hbt_pair defaults | 0.7 x 0.7 um | 2 x 2 | 0.7 x 0.7 um | 2 x 2 | 96 |
| hbt_pair track_um=2.0 stub_um=2.0 | 2.0 x 2.0 um | 4 x 5 | 2.0 x 1.37 um | 5 x 3 | 460 |
| hbt_pair track_um=3.0 stub_um=4.0 | 4.0 x 3.0 um | 8 x 7 | 4.0 x 1.37 um | 10 x 3 | 1240 |
| rppd_array w_um=2.0 l_um=0.5 units=4 track_um=3.0 | 1.96 x 3.0 um | 4 x 7 | | | 448 |

Sign-off of each set against a reference written by hand (scratch configuration,
`--only drc,lvs,pex`, 5.8 s for all): every drc had no violation and every lvs matched.

| set | area (um2) | at track_um=0.7 | lvs | wiring (fF) |
|---|---|---|---|---|
| hbt_pair 3.0 / 4.0 | 3102.4 | 1798.3 | 4 devices, 7 ports match | 169.7 |
| hbt_pair 2.0 / 2.0 | 2535.4 | 1798.3 | 4 devices, 7 ports match | 129.8 |
| rppd_array w 2.0 l 0.5 units 4, track 3.0 | 700.22 | 391.1 | 10 devices, 5 ports match | 36.9 (22.8 at 0.7) |
| switch_quad 3.0 / 1.0 | 4209.0 | 2424.2 | 12 devices, 7 ports match | 219.6 |
| hbt_single 4.0 / 8.0 | 1256.4 | 765.3 | 2 devices, 4 ports match | 64.9 |

Resistance of hbt_pair from each A-side pin to both A devices (`tafgrid.leads`, 100 nm grid):

| lead | 0.7 / 0.7 | 2.0 / 2.0 | 3.0 / 4.0 |
|---|---|---|---|
| EA to the emitters | 5.45 ohm | 1.62 ohm | 0.88 ohm |
| BA to the base bars | 2.61 ohm | 0.81 ohm | 0.44 ohm |
| CA to the collector bars | 2.39 ohm | 0.63 ohm | 0.30 ohm |

The price is capacitance. BA's stubs cross EA, EB and BB on Metal1, and those crossings grow
with both widths (fF, signoff pex): BA's total 22.86, 34.35 and 50.92; BA-VSS 9.88, 16.43 and
23.99; BA-EB against BB-EA 0.42 / 0.78, 1.84 / 1.69 and 4.45 / 3.24. Magic "rc" and the kit's
deck were not run on the wide sets alone; the gm stage below uses hbt_pair at 4.0 / 6.0 and
passed signoff as a tile.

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
| parameters | nx, ny: whole numbers 1 to 10; w_um, l_um: 3.2 to 70.0 um on the 5 nm grid; nx x ny x w x l at most 174800 um2 (MIM.gR); top_pin_um: 2.0 (default) to 10.0 um on the 10 nm grid |
| why 3.2 um least | below 2.4 um the PCell draws one Vmim row and a 1.26 um TopMetal1 plate (TM1.a 1.64 um); below 3.2 um a one-row pin is under 2 um tall |
| why 70 um most | a unit of 70 x 70 um is 7361 fF, under the PCell's Cmax 8 pF; 4900 um2, under MIM.g 5625 um2 |
| unit | kit PCell cmim (SG13_dev), one variant, MIM w x l (w along x); Metal5 0.6 um past the MIM (MIM.c); TopMetal1 plate on Vmim cuts |
| placement | nx columns x ny rows, MIM boxes 0.6 um apart (MIM.b); unit C1 lower left, k = 1 + column + nx x row |
| bottom plate (BOT) | one Metal5 rectangle under all units, 0.6 um past the outer MIM edges |
| top plate (TOP) | one TopMetal1 rectangle over the bounding box of the units' TopMetal1 plates, across the 0.6 um gaps; its outer edges are the outer units' own plate edges (MIM.e passes as for the PCell) |
| why TopMetal1 | the join's resistance is a few mohm on either top metal (Magic rc below: 8 and 10 mohm); TopMetal2 (0.011 against 0.018 ohm/sq, sg13g2_typ.itf; skin depth about 1.9 um at 2.4 GHz) would add a TopVia2 level at 1.1 ohm a cut and take the tiler's strap layer |
| TOP pin | TopMetal1, 2.0 um wide (top_pin_um), at the left edge; spans 0.6 um above the lowest MIM edge to 0.6 um below the highest (13.38 um at the defaults); no metal of the cell below it; Metal5 plate 0.6 um to its right (M5.f) |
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

Wider TOP pin. A landing over the whole TOP pin holds one column of TopVia1 cuts on a 2.0 um pin
(0.42 um cuts, 0.42 um apart, 0.42 um of TopMetal1 around each), so a small cap hangs on few
cuts: a 5 um unit's 3.8 um tall pin holds 4, 0.55 ohm at typ and 1.0 ohm at the high corner.
top_pin_um widens the TOP pin, and the cell, to the right; at 3.8 um the pin holds 4 x 4 = 16
cuts (0.25 ohm at the high corner). The BOT pin stays 2.0 um wide and the default draws the same
GDS as before. level_shifter uses 3.8 um on CP1 and CP2 (`tests/test_cmim_array.py`).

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
| tap marking | a Substrate box (40/0) over the plate and a `sub!` text on TEXT (63/0), as the kit's ptap1 PCell draws them: the kit's KLayout LVS deck extracts the plate as one ptap1 (section "The kit's KLayout LVS deck") |
| own checks | `tafgrid.rules`: grid pitch (SUB_GRID) and one net (`ONE_NET = True`), standing in for signoff's LVS |
| schematic | `schematics/sub_grid.spice`: `XR1 VSS sub ptap1 A=92.5444p P=38.48u` (the plate, 9.62 um square at the defaults) |

Figures (signoff 1.6c, `--only drc,lvs,pex` in a scratch configuration outside the project, one
run a set; kit DRC with `run_drc.py --no_density`). These sets were run before the tap marking;
with it, signoff's drc, lvs (the same refusal) and pex were run on the defaults only (2026-12-23):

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
| tap marking | standalone cell only: ptap, a Substrate box over each side's Activ and a `sub!` text; ntap, a `well` text in the NWell. The kit's deck extracts the ring as one ptap1 (or ntap1); draw() adds no marking |
| own checks | `tafgrid.rules`: ring closed, one net (`ONE_NET`) |
| schematic | `schematics/guard_ring.spice` (defaults, ptap): `XR1 VSS sub ptap1 A=25.44p P=84.8u` |

Why no nBuLay: the kit's ntap1 PCell draws nBuLay over its NWell, and its NBL.a (1 um least
nBuLay width) is why an ntap1 must be 1 um wide. The ring passes the kit's main and maximal
decks without it; the pmos PCells draw none; and the kit's KLayout LVS deck ties NWell to n+
Activ without it. The deck does check the NWell: built with the NWell 0.20 um past the Activ,
the ring failed `guard_ring/NW.e` at four places. Built with 0.30 um it passed: NW.c (0.31 um)
covers P+ Activ in an NWell, not an n+ tie. The 0.31 um drawn is kept.

Figures (signoff 1.6c, `--only drc,lvs,pex` as above; the ntap run against a VCC copy of the
schematic; run before the tap marking, which was then run through signoff at the ptap defaults
only):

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

## LVS of the cells without a circuit device

Both cells hold no circuit element beyond the tie itself, which the kit describes as ptap1 (or
ntap1). signoff's lvs reads ptap1 as a wire and refuses both cells, at every set run:

    fail sub_grid: the schematic holds no device
    fail guard_ring: the schematic holds no device

These are the two `tool:` rows of `signoff/pending`, and `tafgrid.rules` checks instead that the
taps and metals are one net. netgen (`tafgrid.lvs.compare`) takes the ptap1 card as a black box
of two pins, compares its A and P, and matches the compiler's netlist of each cell against its
reference ("Circuits match uniquely."; a reference with A 2.8 % off fails with a property error,
scratch run). Before the tap marking both bodies were empty and netgen ended its report "has no
elements and/or nodes. Not checked.". The kit's KLayout deck compares the tie itself (section
below).

## The compiler (src/tafgrid/placement.py, tiler.py, compiler.py)

`tafgrid build designs/NAME.toml` writes build/gds/NAME.gds (the tile with its subcells) and
build/spice/NAME.spice (the tile's subcircuit), and build/spice/SUB.spice for each subcell.

| item | rule |
|---|---|
| description | TOML as architecture section 3, plus `[tile] ports`, the tile's ports in order; the form is in the docstring of placement.py |
| errors | each names the file, the line and the entry: unknown cell, slot off the grid, overlap, orientation, a port with no net, a port the cell lacks, a net not joined ("net c1: xgm.CA is not joined to xquad.EA"), two joined ports with different nets, a strap on a port of another net, a strap too near another net; tests in `tests/test_placement.py`, inputs in `tests/cases/placement/` |
| slots | a cell takes ceil(width / grid) x ceil(height / grid) slots; its prBoundary, turned by R0, MX, MY or R180, sits at the lower-left of its first slot |
| abutment | two pins on one metal, each at its own cell's prBoundary on the edge two slots share, whose spans overlap, are joined; the tiler carries each pin's metal across its slot's padding to the shared edge |
| straps | Metal3 to TopMetal2; a via stack on a square of each pin as wide as the pin's narrower side (or the strap, where wider), then two legs, "h" or "v" first, from the landings' centres; default width 0.5 um (Metal3 to Metal5), 1.64 um (TopMetal1), 2.0 um (TopMetal2). `land = "pin"` puts the stack on the whole pin box, and `land = ["pin", "square"]` names each end, from and to (`tests/test_tiler.py::test_land_pair_puts_each_end_on_its_own_kind_of_landing`) |
| spacing | every strap and pin extension keeps the wide-line space of its metals (M*.e 0.24 um, TM1 1.64, TM2 2.0 um) from other nets' straps and from cell shapes that do not touch its own pins; else the compiler stops |
| netlist | from the declared nets, never read back from the geometry; a subcell at its generator's defaults keeps the generator's name, another set is named after its parameters (hbt_pair_m1_nx4) |
| subcells | copied into the tile's layout; two variants of one kit PCell get KLayout's names npn13G2 and npn13G2$1 (seen in `tests/cases/placement/ok_two.toml`; that tile passed signoff drc and lvs in a scratch run) |
| exits | `[[exit]]` brings a tile port from a cell's pin to side L, R, B or T of the tile's slots: a via stack on the pin as for a strap, one straight leg, and the port's pin and label on a square of the leg's width at the edge; one exit a port; a port without one is labelled on its first pin as before (`tests/test_tiler.py`, each side) |
| landings | two strap or exit landings that overlap without being the same square stop the compiler, since their via cuts would overlap off pitch (V*.a, V*.b); two straps toward one place land on the same square and pass (`tests/test_tiler.py::test_overlapping_landings_on_one_pin_stop`). A landing takes an earlier square of the same size on its pin when the two would overlap or lie nearer than the metals' space, so a pin too short for two squares (a 5 um cap's 3.8 um pin) carries two straps and no notch is left between two stacks |
| bends | where a strap's bend lies nearer a landing square than the metal's space, the hull of the two is drawn, since the leg alone leaves a notch beside it (M3.b on load_filter's first layout) |
| tile edge | a strap or exit with a shape past the tile's edge (the union of its slots) stops the compiler; a strap wider than a pin on the edge reaches past it |
| wide straps | a strap wider than its pin overhangs the pin by half the difference; the tiler checks other nets only, so an overhang into a cell's own shapes of the same net (a cmim plate) is found by the tile's DRC (gm_stage: MIM.e and TM1.b on the first try) |
| flat references | `tafgrid compare` of a tile joins the reference subcells that the reference calls; a reference written flat with kit devices calls none, and netgen flattens the compiler's subcells (the five pieces) |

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

## Lead resistance (src/tafgrid/leads.py)

The noise figure of the gm stage rises with the series resistance of each Q1 and Q2 lead, and
signoff's Magic extraction gives an npn13G2's wires none. `leads.Conductors(gds, top).resistance(A,
B)` computes the resistance between two sets of terminals from the drawn shapes. Every terminal
of a set is shorted to the others, so a set can hold parallel devices. The conductors are Metal1
to TopMetal2 with Via1 to TopVia2, flattened; Cont, Activ and poly belong to the device models.
Sheet and via resistances are read at run time from the kit's `sg13g2_typ.itf` (Metal2 to Metal5
0.088 ohm/sq, TopMetal1 0.018, TopMetal2 0.011; Via1 to Via4 9 ohm a cut, TopVia1 2.2, TopVia2
1.1), the figures at which every corner of the specification stands (27 C).

Each conductor polygon gets a rectilinear grid whose lines follow its edges, its cuts and its
terminals, with no cell wider than 100 nm. Each cut is a node with RPV/2 to the cells under it
and RPV/2 to those over it. The two sets are held 1 V apart and scipy solves the system. The
result gives R, each layer's share of R, the cuts that carry current, and the current split among
the terminals. `method="tess"` builds the same lead through klayout.pex on a tesselation, and we
use it as a check. A terminal that touches no conductor, sets that no conductor joins, sets that
share conductor area, a slanted edge, or an ITF that is missing, garbled or lacks a layer the
lead uses stops the measure; it never returns zero or infinity.

| helper | terminals |
|---|---|
| `npn("base")`, `npn("collector")`, `npn("emitter")` | each npn13G2's lower Metal1 pin, upper Metal1 pin or Metal2 pin, in the PCell's own coordinates (a mirrored instance keeps its base bar) |
| `rppd()` | each rppd's two Metal1 pads, foot first |
| `cmim("bottom")`, `cmim("top")` | each cmim's Metal5 or TopMetal1 plate |
| `pins(text)` | the pin shapes under a label |
| `on_net(terminals, seed)` | those of the terminals on the seed's conductors |

Checks (`tests/test_leads.py`, 30 cases): a Metal3 strap 1 um wide between two 4-cut Via2
landings 20 um apart, 0.088 x 20 + 9/4 + 9/4 = 6.26 ohm by hand, reads 6.24 ohm (tess 6.28); one
cut removed adds 0.747 ohm (9/3 - 9/4 = 0.75 by hand); a Metal1 L reads 0.9406 against 0.9404 by
hand; an open strap and an island device fail with their names. On pair_tile the measure agreed
with Magic's "rc" resistors within 0.6 % on the spans Magic resolves (e1 from QA1's first emitter
to the A2 track: 22.56 against 22.69 ohm).

Magic's "rc" netlist hangs each npn13G2 terminal on one node of its net, so its figure for a lead
spans something else. `studies/gm_leads/gm_leads.py` reads it beside ours (`magic_lead`, tested on
a hand network in `tests/cases/gm_leads/`): from the cap plate to the node of the bases it runs to
the RB resistor's contact, and on the emitters it starts at one emitter finger and ends inside
the rppd contacts, which the kit's rppd model already holds (its end resistance).

## Span budgets (src/tafgrid/spans.py)

Magic's "c" extraction gives the wires no resistance and its "rc" extraction gives an npn13G2's
wires none, so a resistive fault in a tile can pass every extracted run (design-review U1 and
U2). `tafgrid spans TILE` solves each span of a piece tile on its drawn metal and vias with
tafgrid.leads, holds it to its budget and prints a table: the figure, the budget and the
margin. It does so at both interconnect corners: typ, the kit's ITF, and high, the high-end
values of the kit's Magic extraction rules (Metal1 0.135, Metal2 to Metal5 0.103, TopMetal1
0.021, TopMetal2 0.015 ohm a square; Via1 to Via4 20, TopVia1 4.0, TopVia2 2.2 ohm a cut;
docs/extraction.md). Every budget holds at both (design-review V1: at the high-end values 8 of
the 20 spans of commit ccdb4fe failed). `make rules` runs it on every tile, after the rule
script, and fails on any span past its budget at either corner or not measured. A span's terminals are found from the tile's own port labels and
the kit devices' pins on their nets (npn13G2 bars and emitter strips, rppd pads, cmim plates);
every terminal of one set is shorted, as the devices of one side are in parallel.

| kind | budget | spans |
|---|---|---|
| lead | 2 ohm | each Q1 and Q2 base, emitter and collector lead (gm_stage) |
| return | 2 ohm | an AC-ground return of the RF loop: CD's bottom plate to gm_stage's VSS port |
| pair | halves within 0.5 ohm | gm_stage: emitter leads, collector leads, the tail to each side's Re; quad_stage: C1/C2 to the emitters, OUTP/OUTN to the collectors, LOP/LON to the bases; load_filter: VCC through each load to its output port; level_shifter: each follower's emitter through RS to its IF port, VCC through RC to each follower's collector, each IF port through RK to its sink's collector |
| mirror | 1 % of the resistor | the two leads of each mirror emitter resistor: RT (gm_stage), RE1 and RE2 (level_shifter), RER (bias_gen) |
| series | 2 ohm | every capacitor on a signal or AC-ground node, plate to plate through the ports or device terminals it serves: CC (RFIN to Q1's bases), CD (Q2's bases to VSS), CLO (the rppd pads on vlo to VSS), CF1 and CF2 (OUTP to OUTN), CM1 and CM2 (OUTP and OUTN to VCC), CP1 and CP2 (IFP to IFN), CVBRF, CVBT and CVBS (each bias port to VSS) |

Why these figures:
- Lead, 2 ohm. A resistance r in series with Q1's base or emitter adds its own thermal noise as a
  source resistance does, so F rises by about r / 50. The review deck of design-review case 2
  put 5 ohm in each of the four base and emitter leads (20 ohm) and F rose by 0.468, against 0.40
  from 20 / 50 (NF 5.70 to 6.22 dB at typ). At 2 ohm a lead F rises by about 0.16, 0.2 dB
  against the schematic's 1.5 dB of margin (nf_static 5.50 dB at slow). A collector lead adds no
  noise at the input; it is in series with the quad's emitters, about 13 ohm at 2 mA a side, and
  takes the same 2 ohm.
- Return, 2 ohm. CD holds Q2's base at AC ground, so whatever lies between CD's plate and the
  point where the RF source returns is in series with Q2's base like a base lead: F rises by
  r / 50. Design-review U2 by hand: F = 3.286 + 81.3 / 50 = 4.91 (6.91 dB). At 2 ohm F rises by
  0.04. In gm_stage the source returns at the VSS port; in mixer_top the span from the RF pad's
  ground to that port joins it (not built yet, `tafgrid:cell:mixer_top`).
- Pair, 0.5 ohm apart. An imbalance between the halves of a differential path lets the LO through
  as a common-mode to differential conversion, and its LO line adds to the circuit's own (T2).
  U1's 5.9 ohm in Q2's degeneration took loft_db at fast from 42.20 to 30.27 dB, an LO line 3.9
  times the clean one, so the imbalance's own line was about 2.9 times the clean one. The line
  grows with the imbalance, so 0.5 ohm gives about 0.25 times the clean line, and loft_db falls
  by about 20 log10(1.25) = 1.9 dB where the two lines add in phase (2 ohm: 20 log10(2.0) =
  6.0 dB). The run that checks this (studies/pieces/README.md, "The pair budget") reads 1.85 dB
  for 0.5 ohm on e2's side and 6.34 dB for 2 ohm, at fast in five_r on the mended layouts
  (commit c66fc98); the retired span view read 1.94 and 6.46 dB at commit 68f41a5. A factor of 2
  in the estimate would show as 1.0 or 3.5 dB.
- Mirror, 1 %. With equal drops on the emitter resistors a mirror's output current goes as
  (R_ref + r_ref) / (R_out + r_out), so leads of 1 % of either resistor move the current by
  1 % at most. A 1 % tail current moves the gain by about 0.05 dB and QT's Vce by 5 mV, small
  against the corners' spread (the reference current -10 % to +14.5 %, "Bias branch and
  headroom").
- Series, 2 ohm. nf_static is read at 2.4 GHz with the quad held, where the IF-pole capacitors
  hold the load node (CF1 and CF2 are about 0.5 pF each, 131 ohm at 2.4 GHz), so a resistance in
  a capacitor's path sits across the load node and its noise reaches the output. The fifth
  review found CF1 13.3 ohm from OUTP to OUTN as drawn (design-review V2), and no budget held
  it. The run: `studies/pieces/views.py --series 0,1,2,4 --corner slow` (and with `--wires
  high`) puts the extra ohm in series with each of CF1's two plates in five_r's load_filter and
  runs noise at slow. On the tree of commit 430ed37 (load_filter and level_shifter mended, the
  other three pieces as drawn before) nf_static read 5.889, 5.926, 5.961 and 6.029 dB at typical
  wires and 6.092, 6.129, 6.165 and 6.235 dB at high-end wires: 0.037 dB for the first ohm a
  link, 0.034 dB an ohm from 2 to 4 (the fifth review read 0.028 dB an ohm from 4.26 ohm a link
  up). At 2 ohm plate to plate CF1 costs about 0.07 dB, and CF1 and CF2 together about 0.15 dB,
  against the 1.11 dB under the limit that five_r read in the same run. CC's and CD's paths lie
  in the RF loop like a base lead, so F rises by r / 50 (0.04 at 2 ohm, as for a lead and the
  return); their series spans hold the sum of the lead and the return to the same 2 ohm. CP1 and
  CP2, CLO and the bias decoupling were not run with added ohms; they take the same 2 ohm, as
  architecture section 9 sets for every capacitor of the class. A factor of 2 in the sensitivity
  would read 0.07 or 0.02 dB for the first ohm.

Tests (`tests/test_spans.py`): each budget just inside and just past (a lead at 2.000 and 2.001 ohm, a
return and a series span at 1.999 and 2.001, a pair 0.499 and 0.501 apart in both orders, a
mirror's leads at 1.2495 and 1.2505 ohm on 125 ohm); the worst of several spans alike in
both orders; garbled parts; every span of the five built pieces measured and within budget at
both corners; every lead, return, mirror and series span higher at high than at typ (a swapped
corner would read lower); both corners' tables printed, and no corner asked for fails; a
missing GDS fails every span by name; a tile port's label removed fails only the spans that use
it (RFIN: q1_base and cc); a cut in CD's bus fails only cd_return and cd ("no conductor joins
it"). `tests/faults/cf1_series_thin.patch` draws load_filter as at ccdb4fe and 96017bb (one
TopVia1 cut on each plate's path) and must fail cf1 and cf2 at both corners
(`test_planted_cf1_path_fails_the_series_span`). Two planted cases are
patches of designs/gm_stage.toml whose first lines say they are deliberate test bugs, applied to
a copy by the same test file: `tests/faults/tail_strap_narrow.patch` (the tail as drawn at
687f5e5) must fail tail alone at both corners, and `tests/faults/cd_return_thin.patch` (CD's
plate reaching VSS through a 0.5 um Metal4 strap and the rings' single-cut stacks) must fail
cd_return and CD's series span cd, which holds the same path, at both corners.

## gm_stage (designs/gm_stage.toml)

The RF transconductance piece: the pair Q1/Q2 (hbt_pair, two npn13G2 Nx=10 a side, ABBA), the
degeneration Re (four rppd units a side, interleaved), the tail sink QT (hbt_single, two Nx=10)
with RT, the base bias resistors RB1/RB2, the RF coupling cap CC and Q2's base decoupling CD. Every
size comes from designs/sizes.toml [gm_stage] through `sizes.KEY`. The reference is
schematics/gm_stage.spice, written flat with kit devices; it holds the six rppd dummies that the
tile draws (XDRE, XDRT, XDRB, every node on VSS) and writes XRE1's units from the tail to e1 as the
array draws them, and `tests/test_sizes.py` holds both to sizes.toml.

| inst | cell | parameters | slots (um, x and y) |
|---|---|---|---|
| xq | hbt_pair | Q1 (A), Q2 (B): nx 10, m 2, split, track_um 4.0, stub_um 6.0, pin_um 50.0 | 45-140, 60-100 |
| xcc | cmim_array | CC: one 37.1 um unit, 2070.6 fF | 0-45, 55-95 |
| xcd | cmim_array, MY | CD: one 51.45 um unit, 3978.9 fF; top plate pin on the right | 5-65, 0-55 |
| xre | rppd_array | Re: w 2.0, l 0.5, 4 units a group, groups A (tail to e1) and B (e2 to tail), track_um 4.0, pin_um 20.0 | 75-110, 35-60 |
| xrb | rppd_array | RB1 (A, VBRF to b1), RB2 (B, VBRF to b2): w 0.5, l 9.43, one unit a group | 65-75, 35-60 |
| xrt | rppd_array, R180 | RT: w 2.0, l 3.61, 4 units, one group, track_um 4.0, pin_um 16.0; both ends on the right, far end (A2) at the bottom | 65-90, 0-20 |
| xqt | hbt_single, MY | QT: nx 10, m 2, track_um 4.0, stub_um 6.0, collector_pin middle, pin_um 40.0; emitter on the left | 90-140, 5-35 |

| port | side | metal | from |
|---|---|---|---|
| RFIN | left | TopMetal1 | CC's top plate |
| C1, C2 | top | Metal3, 4 um, at x = 70 and 114.5 um | Q1's and Q2's collector tracks, each on its whole 50 um pin |
| VBRF | left | Metal3 | RB1's and RB2's joined far ends |
| VBT | bottom | Metal3, at x = 119.6 um | QT's base |
| VSS | bottom | Metal3, 8 um, at x = 74.4 to 82.4 um | RT's far end (A2), on its whole pin; CD's plate bus and every ring are strapped to it |

The tile is 140 x 100 um, 14000 um2 (signoff figure gm_stage.area_um2).

### How the leads are drawn

At the high interconnect corner a Via1 to Via4 cut is 20 ohm, so a strap that lands 80 cuts
on a 4 um square pin costs 0.25 ohm at each via level. In the layout of commit 97c0b4a such
squares and the cells' Metal2 tracks out to their edge pins made 44 to 64 % of each Q1/Q2 base
and emitter lead at high. The mend keeps every device and net. It changes the wiring in
the four ways below and moves two cells.

Long pins. The cells now take `pin_um` (see "Wide tracks and stubs"), and the port pins of the
pair, QT, Re and RT run 50, 40, 20 and 16 um along their tracks from the cell's edge. A strap or
exit with `land = "pin"` puts its via stack on the whole pin, right over the devices' own stubs,
so the Metal2 track carries almost nothing and a via level costs a few tens of mohm. The
emitter straps (Metal3, Metal4 and Metal5, 4 um) run from EA's pin (45 to 95 um) to Re's A2
(75 to 95 um) and from EB's pin (89.5 to 139.5 um) to Re's B1 (88.6 to 108.6 um), whole pins at
both ends. The pins stop short of the other side's crossing: e2 drops past the end of EA's
stack, and e1 lands on A2 left of where e2 comes down to B1.

One end whole, one end square. A strap's `land` can now name each end, `[from, to]`. Q2's base
takes the whole BB pin up to TopMetal1 and TopMetal2 (10 um each) but lands on a 2 x 10 um
square at the top of CD's top plate pin, because RB2's Metal5 strap lands on the same pin
lower down and a whole-pin stack would overlap it. CC's bottom plate feeds Q1's base from its
whole pin (Via4 348 cuts instead of 40) to a square of BA. BA keeps a square because e1's
straps cross its track on Metal3 to Metal5 on their way to Re. The tail straps land on a
square of QT's collector and on the whole A1 or B2 pin of Re.

A compact VSS corner. RT now sits left of QT, turned R180, with QT mirrored (MY) so that QT's
emitter still abuts RT's near end (A1). RT's far end (A2) is the VSS port's own pin and starts
10.2 um past the edge of CD's bottom plate, so the 8 um Metal5 bus from the plate is short
(it was 55 um before). QT's emitter and RT's A1
are also joined on Metal3 and Metal4 (6 um) over both whole pins. The ring straps that cross
those joins (QT's and RT's rings to RT's A2) moved to Metal5. The VSS and VBT ports moved along
the bottom edge with their cells, VSS from x = 117 to 78.4 um and VBT from 67 to 119.6 um
(centres), so the mixer's assembly must take them from there.

Collectors. The C1 and C2 exits are 4 um wide on the whole CA and CB pins. Before, they were
0.5 um Metal3, which was 1.67 ohm of Q1's collector lead at high.

### Spans

`tafgrid spans --out build gm_stage` on commit d3f9e90, 2026-12-23 (tafgrid.spans on the drawn
shapes, 100 nm grid, both interconnect corners). Budgets and their reasons are in "Span
budgets". The before column is the same command on the layout of commit 96017bb.

| span | kind | from | to | typ (ohm) | high (ohm) | before, typ / high | budget (ohm) |
|---|---|---|---|---|---|---|---|
| q1_base | lead | RFIN to CC's top plate, and CC's bottom plate | the two Q1 base bars | 0.007 + 0.683 = 0.690 | 0.008 + 1.129 = 1.136 | 0.869 / 1.539 | 2 |
| q2_base | lead | CD's top plate | the two Q2 base bars | 0.220 | 0.342 | 1.788 / 2.676 | 2 |
| q1_emitter | lead | the two Q1 emitter strips | Re group A's four pads on e1 | 0.748 | 1.164 | 1.584 / 2.448 | 2 |
| q2_emitter | lead | the two Q2 emitter strips | Re group B's four pads on e2 | 0.602 | 0.993 | 1.997 / 2.905 | 2 |
| q1_collector | lead | the C1 port | the two Q1 collector bars | 0.253 | 0.346 | 1.733 / 2.200 | 2 |
| q2_collector | lead | the C2 port | the two Q2 collector bars | 0.195 | 0.278 | 1.476 / 1.892 | 2 |
| cd_return | return | CD's bottom plate | the VSS port | 0.219 | 0.318 | 0.851 / 1.233 | 2 |
| emitters | pair | q1_emitter | q2_emitter | 0.146 apart | 0.171 apart | 0.414 / 0.456 | 0.5 |
| collectors | pair | q1_collector | q2_collector | 0.058 apart | 0.068 apart | 0.257 / 0.308 | 0.5 |
| tail | pair | QT's collector bars to the e1 units' tail pads | the same to the e2 units' | 0.592 / 0.582, 0.010 apart | 0.974 / 0.956, 0.018 apart | 0.109 / 0.120 | 0.5 |
| rt | mirror | QT's emitters to RT's near pads, RT's far pads to the VSS port | | 0.467 + 0.121 = 0.589 | 0.793 + 0.235 = 1.028 | 1.103 / 1.733 | 1.250 (1 % of 125.04) |
| cc | series | RFIN to CC's top plate, CC's bottom plate to Q1's bases | | 0.690 | 1.136 | 0.869 / 1.539 | 2 |
| cd | series | Q2's bases to CD's top plate, CD's bottom plate to the VSS port | | 0.220 + 0.219 = 0.439 | 0.342 + 0.318 = 0.661 | 2.639 / 3.909 | 2 |

The least margin is RT's mirror at high, 0.223 ohm. Of its 1.028 ohm, 0.58 ohm is Via1 and
0.10 ohm Metal1 inside QT and RT (the emitter escapes, the stub arrays and RT's pad arrays),
which the tile's wiring cannot reach. The next is q1_base at high, 1.136 ohm, of which Via2 and
Via3 on BA's 4 um square are 0.25 ohm each; BA cannot take its whole pin while e1 crosses it.
The Q1 leads stay above the Q2 leads because the ABBA row puts one Q1 device 28 um past the end
of EA's pin.

Checks of this layout (2026-12-23, build of commit d3f9e90): signoff drc and lvs on a scratch
configuration (`signoff run ... --only drc,lvs`) PASS; netgen (`tafgrid compare gm_stage`)
"Circuits match uniquely."; the kit's KLayout deck (`tafgrid klvs gm_stage`) "Congratulations!
Netlists match." (13 device pairs, 4.2 s); `tafgrid rules gm_stage` 5 closed rings; `signoff
extract signoff/magic_c.toml gm_stage` and `tafgrid extract gm_stage` (12 nets networked, 130
resistors). Signoff's pex, the benches and `make test` were not run on this layout.

The planted cases were drawn again on this description. `tests/faults/tail_strap_narrow.patch`
also gives Re back its square pins, as at 687f5e5, and fails tail alone (5.522 ohm apart at typ,
6.459 at high). `tests/faults/cd_return_thin.patch` fails cd_return (82.4 ohm at typ, 163.4 at
high) and, with it, CD's series span cd.

Three layouts were measured on the way to the leads of issue 15 (`studies/gm_leads/gm_leads.py`,
each on its own build, typical sheet and via resistances):

| layout | Q1 base | Q2 base | Q1 emitter | Q2 emitter | nf_static rise, leads alone |
|---|---|---|---|---|---|
| 1: cells at 0.7 um tracks, straps 0.5 to 0.7 um | 7.88 | 12.41 | 16.94 | 19.69 | 1.66 to 1.86 dB |
| 2: hbt_pair 3.0 / 4.0, Re track 3.0, 3 um straps, emitters on Metal3 and Metal4, Q2's base on TopMetal1 | 1.34 | 1.89 | 2.47 | 3.08 | 0.29 to 0.33 dB |
| 3: hbt_pair 4.0 / 6.0, Re track 4.0, 4 um straps, emitters on Metal3, Metal4 and Metal5 (200 x 95 um) | 0.87 | 1.18 | 1.58 | 2.00 | |
| 97c0b4a: layout 3 folded to 140 x 100 um, CD under CC, Q2's base on TopMetal1 and TopMetal2 | 0.87 | 1.81 | 1.58 | 2.00 | 0.21 to 0.24 dB |

Magic's "rc" netlist hangs each npn13G2 terminal on one node of its net (`studies/gm_leads/`,
layout of issue 15): its base figures run from the cap plate to the RB resistor's contact (30.25
and 31.58 ohm), its emitter figures from one finger into the rppd contacts (3.86 and 4.79 ohm),
so none of them is the lead that the noise sees.

### Capacitance

`signoff extract signoff/magic_c.toml gm_stage` (parasitics "c") on the build of commit
d3f9e90, summed by net pair from `build/extracted/gm_stage.spice` (fF), with the figures of
commit 97c0b4a (`signoff extract signoff/mixer.toml gm_stage`, also "c") beside them:

| pair | value | 97c0b4a | mirror pair | value | 97c0b4a |
|---|---|---|---|---|---|
| b1-VSS | 51.84 | 50.12 | b2-VSS | 47.46 | 41.86 |
| e1-VSS | 31.49 | 28.84 | e2-VSS | 24.08 | 24.24 |
| b1-e1 | 35.85 | 33.93 | b2-e2 | 47.05 | 27.37 |
| b1-e2 | 10.64 | 10.66 | b2-e1 | 8.63 | 6.32 |
| C1-VSS | 19.04 | 17.36 | C2-VSS | 28.85 | 26.78 |
| C1-e1 | 3.89 | 3.84 | C2-e2 | 3.39 | 3.39 |
| b1-b2 | 10.34 | 8.80 | e1-e2 | 31.58 | 23.93 |
| C1-C2 | 21.68 | 17.44 | tail-VSS | 33.36 | 33.66 |
| RFIN-b1 | 4.82 | 4.78 | RFIN-VSS | 4.90 | 4.93 |
| et-VSS | 20.71 | 14.71 | et-VBT | 24.90 | 20.47 |

All wiring: 524.9 fF, 65 fF more than at 97c0b4a. The long stacks cost it. BB's stack up to
TopMetal1 runs 50 um beside EB's stack on Metal3 to Metal5, 0.5 um away, and b2-e2 grew by
19.7 fF. Because b2 is held at AC ground by CD, e2 now sees 71.1 fF to AC ground (e2-VSS and
b2-e2) against e1's 31.5 fF. At 2.4 GHz that 40 fF is 1.66 kOhm beside Re's 24.87 ohm, 1.5 % of
its admittance, and about 0.9 degrees of phase between the two degenerations. We judged that
small against the 1.7 ohm taken off Q2's base and emitter leads at high. It is the first thing
to undo if the LO feedthrough runs show a common-mode to differential conversion on the emitters
(shortening the pair's `pin_um` takes BB's stack back from EB).

## quad_stage (designs/quad_stage.toml)

The switching quad Q3 to Q6 (switch_quad at Nx=1, two devices a transistor, one row), the LO feeds
RLO1/RLO2, the LO bias divider RTOP/RBOT and its cap CLO, sizes from designs/sizes.toml
[quad_stage]. The reference, schematics/quad_stage.spice, holds the tile's two quad dummies and
six rppd dummies (XDQ, XDRLO, XDRTOP, XDRBOT) and writes RLO2's units from LON to vlo as the array
draws them.

| inst | cell | parameters | slots (um, x and y) |
|---|---|---|---|
| xquad | switch_quad | nx 1, m 2, single_row | 10-75, 55-75 |
| xrlo | rppd_array | RLO1 (A, vlo to LOP), RLO2 (B, LON to vlo): w 0.5, l 0.52, 4 units a group, track_um 4.0 | 30-50, 30-55 |
| xrtop | rppd_array | RTOP: w 0.5, l 8.85, one unit | 0-10, 5-25 |
| xrbot | rppd_array | RBOT: w 0.5, l 33.29, one unit | 75-85, 0-45 |
| xclo | cmim_array | CLO: one 26 um unit, 1018.2 fF | 25-60, 0-30 |

| port | side | exit | from |
|---|---|---|---|
| LOP, LON | left, right | Metal3, 0.7 and 1.2 um | the quad's LOP and LON tracks |
| OUTP, OUTN | top | Metal3, 0.5 and 2.0 um | the quad's collector tracks |
| C1, C2 | bottom | Metal4, 2.0 and 3.0 um | the quad's EA and EB tracks |
| VCC | top | Metal5, 0.5 um | RTOP's far end |
| VSS | bottom | Metal4, 2.0 um | CLO's bottom plate, landed on the whole pin; RBOT's far end strapped to it, every ring to RBOT's far end |

The LO feeds run from RLO's A2 and B1 straight up and then out to the quad's LOP and LON pins, the
same shape on both sides. LON's pin lies one track (1.2 um) above LOP's, and RLO's B1 one track
below its A2. The exits differ in width on purpose (below). The vlo strap from RTOP to CLO runs on
Metal3 under the C1 exit, and the VSS strap from CLO to RBOT on Metal5 over the C2 exit. The tile
is 85 x 75 um, 6375 um2.

### Spans

`tafgrid spans quad_stage` solves each half of the quad's three differential paths on the drawn
metal and vias, from the tile's port to the four device terminals of its net, the four shorted
together. The two halves of a pair must lie within 0.5 ohm (architecture section 9).

switch_quad brings OUTP, LOP and EA out on the left and OUTN, LON and EB on the right, and the row
D Q3 Q4 Q5 Q6 Q6 Q5 Q4 Q3 D puts each net's devices at other distances from its pin. EA's devices
are the two at each end of the row, so one of them stands next to EA's pin, while EB's four stand
two to five device pitches (5.8 um each) from EB's pin. OUTP against OUTN and LOP against LON go
the same way, less strongly. On the 0.7 um tracks this gives EB 1.11 ohm more Metal2 than EA, OUTN
0.76 ohm more than OUTP and LON 0.58 ohm more than LOP. A single row that is common centroid for
every transistor always does this: each transistor's two devices stand at mirrored places, so no
two nets hold the same set of places. On top of that, LON's exit is 2.3 um longer than LOP's (the
quad's 62.7 um does not fall on the 5 um grid) and C2's 3.6 um longer than C1's (EB's pin lies
three tracks above EA's). At commit 4275e55 every exit was 0.5 um wide and the pairs read 1.373,
0.496 and 0.803 ohm apart.

We trim at the exits: the half with the higher span inside the cell gets the wider exit. The C1
and C2 exits also moved from Metal5 to Metal4, which takes a via level (2.25 ohm) out of each
emitter lead, and the two straps that crossed their path moved off Metal4.

| exit | at 4275e55 | now | limit |
|---|---|---|---|
| LOP / LON | Metal3, 0.5 / 0.5 um | Metal3, 0.7 / 1.2 um | LON at most 1.22 um, for Metal3 space to the C2 via stack on EB's pin above it (likewise LOP and C1) |
| OUTP / OUTN | Metal3, 0.5 / 0.5 um | Metal3, 0.5 / 2.0 um | |
| C1 / C2 | Metal5, 0.5 / 0.5 um | Metal4, 2.0 / 3.0 um | C2 at most 4.8 um, for Metal4 space to the VSS stack on RBOT's A2 |

Spans, `.venv/bin/python -m tafgrid spans quad_stage` (2026-12-23, commit 780edc0, 100 nm grid,
0.8 s):

| pair | halves | half A (ohm) | half B (ohm) | apart (ohm) | budget (ohm) | margin (ohm) | at 4275e55 (ohm) |
|---|---|---|---|---|---|---|---|
| emitters | C1, C2 port to the four emitter strips of its net | 13.149 | 13.151 | 0.002 | 0.5 | 0.498 | 23.009 and 24.382 (1.373 apart) |
| outputs | OUTP, OUTN port to the four collector bars | 5.743 | 5.761 | 0.019 | 0.5 | 0.481 | 5.743 and 6.239 (0.496 apart) |
| lo | LOP, LON port to the four base bars | 6.341 | 6.371 | 0.030 | 0.5 | 0.470 | 6.852 and 7.655 (0.803 apart) |

On a 50 nm and a 200 nm grid, and by the tesselation check, each pair lies between 0.001 and 0.033
ohm apart (`Conductors.resistance` with step_nm 50 and 200 and method "tess", same GDS).

Each half by layer, from `leads.Conductors(gds, "quad_stage").resistance(a, b).text()` with the
terminal sets of `spans.quad_stage` (same run), ohm:

| layer | C1 | C2 | OUTP | OUTN | LOP | LON |
|---|---|---|---|---|---|---|
| Metal1 | 0.338 | 0.115 | 0.150 | 0.184 | 0.227 | 0.153 |
| Via1 | 3.560 | 3.415 | 0.859 | 0.768 | 0.864 | 0.758 |
| Metal2 | 2.292 | 3.399 | 1.712 | 2.477 | 1.795 | 2.373 |
| Via2 | 2.250 | 2.250 | 2.250 | 2.250 | 2.250 | 2.250 |
| Via3 | 2.250 | 2.250 | | | | |
| exit (Metal4 or Metal3) | 2.459 | 1.722 | 0.771 | 0.082 | 1.206 | 0.838 |
| total | 13.149 | 13.151 | 5.743 | 5.761 | 6.341 | 6.371 |

Via1 carries on 12 of the 44 cuts of an emitter net, all 16 of an output net and 16 of the 24 of
a base net. Every stack on a port pin has 2 x 2 cuts, since the pin is a 0.7 um square, and so
takes 2.25 ohm a via level. The emitter leads were 23.0 and 24.4 ohm, of which 10.1 and 10.7 ohm lay
in the 0.5 um Metal5 exits 58 and 62 um long and 2.25 ohm in Via4. Of the 13.15 ohm left, 6.2 to
6.9 ohm lie inside switch_quad (the emitter escapes' Via1 arrays and the 0.7 um EA and EB tracks)
and 4.5 ohm in the stacks on the pins. Cutting these would take a larger port pin or wider tracks
(switch_quad's track_um). At track_um 1.2 the quad is already 22.03 um tall, past its four rows
of 5 um slots.

The check shorts a half's four terminals. Each device alone sees a longer lead, and the two
devices of one transistor see unequal ones: 7.58 ohm from LOP to Q3's first base bar against 12.68
ohm to its second, and 23.3 to 28.4 ohm from C1 to the four emitters one by one. This follows from
the one-sided pins, lies inside switch_quad and is not judged by the check.

### Spans at both interconnect corners

CLO decouples vlo, so its series span runs from every rppd pad on vlo (RLO's eight, RTOP's and
RBOT's, shorted) to CLO's top plate, and from its bottom plate to the VSS port. At commit 96017bb
it read 6.897 ohm at typ and 12.199 at high. RLO's vlo pads met their 0.7 um tracks in two Via1
cuts each, RLO's 0.7 um pins took 2 x 2 Via2 cuts, and a 0.5 um Metal4 strap ran 18 um from RLO's
A1 to CLO's TOP pin. The two straps on the TOP pin and the VSS exit on the BOT pin each landed on
a square, one TopVia1 cut a strap and 20 Via4 cuts for the exit.

The mend:

- RLO's tracks are 4 um (track_um 4.0), so each vlo pad meets its track in about ten Via1 cuts and
  each pin is a 4 um square. RLO grows from 11.7 to 24.9 um tall and moves down one row, onto CLO
  (rows 6 to 10). The LO feeds' tracks widen with it.
- Each of RLO's vlo pins (A1 on the left, B2 on the right) reaches CLO's TOP pin on its own 4 um
  strap, A1 on Metal3 and B2 on Metal4, both landed on the whole pin. The A1-to-B2 strap is gone.
- The VSS exit lands on the whole BOT pin and is 2 um wide.
- A whole-pin landing fills Metal3 to Metal5 over CLO's TOP column, and every strap on a pin
  landed whole must itself land whole. So the rings no longer reach CLO's pins. RTOP's ring and
  the quad's ring are tied on Metal5 to RLO's ring, and RLO's ring on Metal5 to RBOT's far end,
  which reaches CLO's BOT pin on Metal5 as before.

Nothing on the pairs' paths moved, and the three pairs read as at 96017bb to the last digit.
Spans, `.venv/bin/python -m tafgrid spans --out build quad_stage` (2026-12-23, commit b8ff978,
100 nm grid), ohm:

| span | kind | budget | typ at 96017bb | typ now | high at 96017bb | high now | high margin now |
|---|---|---|---|---|---|---|---|
| emitters | pair | 0.5 apart | 13.149 / 13.151 (0.002) | same | 23.811 / 23.706 (0.105) | same | 0.395 |
| outputs | pair | 0.5 apart | 5.743 / 5.761 (0.019) | same | 9.913 / 9.859 (0.054) | same | 0.446 |
| lo | pair | 0.5 apart | 6.341 / 6.371 (0.030) | same | 10.619 / 10.570 (0.049) | same | 0.451 |
| clo | series | 2 | 6.897 | 0.944 | 12.199 | 1.505 | 0.495 |

CLO's span reads 1.507 and 1.503 ohm at high on a 200 nm and a 50 nm grid. Its two links at high,
by layer (ohm): from the pads to the top plate 1.195 (Metal1 0.118, Via1 0.252 on 84 cuts, Metal2
0.054, Via2 0.125, Metal3 0.202, Via3 0.072, Metal4 0.138, Via4 0.089, TopVia1 0.140 on 29 cuts),
and from the bottom plate to VSS 0.310 (Metal4 0.141, Via4 0.158, Metal5 0.010). At typ the two
links are 0.752 and 0.192.

Checks of the mend on commit b8ff978, 2026-12-23: `signoff run -j 2 signoff/scratch.toml --only
drc,lvs,pex` (bias_gen and quad_stage) no violation, "27 devices and 8 ports match", 164.7 fF of
wiring (143.5 fF at 780edc0); `tafgrid compare quad_stage` "Circuits match uniquely."; `tafgrid
klvs --out build quad_stage` "Congratulations! Netlists match.", 13 device pairs, 3.6 s;
`signoff extract signoff/magic_c.toml quad_stage` and `tafgrid extract --out build quad_stage` 9
nets networked, 171 resistors, 0 lumped; `tafgrid rules --out build quad_stage` 4 closed rings.
The LO-to-output couplings did not move (LOP-OUTP 0.0356, LON-OUTP 0.0386, LOP-OUTN 0.0347,
LON-OUTN 0.0359 fF). The 4 um LO feed tracks add to the LO ports' load: LOP-VSS 13.02 and LON-VSS
11.26 fF (10.22 and 9.31 before), LOP-LON 9.13 fF (7.75). vlo-VSS is 37.9 fF against CLO's
1018 fF. The LO coupling study and the pieces' bench runs were not rerun for this layout, and the
section below is the run of 780edc0.

### Checks and capacitance

Runs of 2026-12-23 on commit 780edc0:

| check | command | result | seconds |
|---|---|---|---|
| drc, lvs, pex | `signoff run build/quad.toml --only drc,lvs,pex` (scratch configuration: signoff/mixer.limits.toml and quad_stage alone) | drc no violation; lvs "27 devices and 8 ports match"; pex 143.5 fF of wiring (137.7 fF at 4275e55) | 8.0, 0.5, 0.5 |
| netgen | `.venv/bin/python -m tafgrid compare quad_stage` | "Circuits match uniquely." (a reference with one RLO2 unit's ends swapped fails, `tests/test_tiler.py`) | 0.3 |
| rule script | `.venv/bin/python -m tafgrid rules quad_stage` | 4 closed rings; the quad's substrate columns at 1.550 um against 2.0 um | 0.3 |
| tests | `.venv/bin/python -m pytest -q tests/test_tiler.py tests/test_switch_quad.py tests/test_hbt_wide.py tests/test_lo_coupling.py` | 160 passed | 8.3 |

Capacitance, `signoff extract signoff/mixer.toml quad_stage` (same commit, 1.1 s), "c", summed by
net pair (fF), with the figure at 4275e55 where it moved:

| pair | value | pair | value |
|---|---|---|---|
| LOP-OUTP | 0.0353 | LON-OUTP | 0.0386 |
| LOP-OUTN | 0.0347 | LON-OUTN | 0.0359 |
| LOP-VSS | 10.22 (10.19) | LON-VSS | 9.31 (9.16) |
| LOP-C1 | 9.55 (9.43) | LON-C2 | 8.88 (8.35) |
| LOP-C2 | 2.72 (2.70) | LON-C1 | 3.16 |
| C1-VSS | 11.35 (10.04) | C2-VSS | 10.75 (8.24) |
| OUTP-VSS | 6.25 | OUTN-VSS | 7.93 (7.69) |
| LOP-LON | 7.75 | OUTP-OUTN | 5.77 |
| C1-vlo | 0.27 (0.10) | C2-vlo | 0.84 (0.17) |

The wider exits add 5.9 fF of wiring, most of it C1 and C2 to VSS and the C2 exit's run beside
vlo's Metal3 strap to RBOT. The LO-to-output couplings did not move. The imbalance is
|C(LOP,OUTP) - C(LON,OUTP)| = 0.0033 fF, and 0.0012 fF at OUTN.

`studies/lo_coupling/lo_coupling.py` adds the four couplings as capacitors to the reference
quad_stage and runs benches/conv.sp at typ (same commit, 13 runs in 19.9 s): loft_db 42.639 dB
without them and 42.638 dB with them. Its sweep shows where the budget lies. 10 fF more from LON
to OUTP lowers loft_db to 41.27 dB and 30 fF to 39.17 dB, so about 25 fF of imbalance would move
it by 3 dB, and the same from LOP raises it. With the whole "c" extraction in place of the
reference (every coupling, LO to C1 and C2 too) loft_db is 42.330 dB, against 41.873 dB when the
study runs on the extraction of 4275e55's layout (same day, 20.1 s). That figure sums several
small imbalances. With C2-VSS set back to its old 8.24 fF in the extracted netlist, the new layout
reads 41.82 dB (benches/conv.sp at typ through tests/benchrun.py, same day), so the rise is no
margin to count on. With the sizes of issue 15 (layout of commit 086c7e1) the study read 43.860,
43.860 and 43.08 dB, and 42.11 dB with the "rc" extraction, which has not been rerun since.

`studies/pieces/conv_pieces.py` (same commit, 25 runs in 60.4 s) against the same runs with
4275e55's quad_stage extraction (68.2 s): in every view that holds quad_stage, at every corner, loft_db is
0.40 to 0.63 dB higher, vce_peak_v 5.4 to 8.7 mV higher (1.364 V at most, in the "both" view at
slow) and gain_db 0 to 0.003 dB lower. The table in "conv with the pieces" below holds the layout
of 4275e55.

## load_filter (designs/load_filter.toml)

The loads RL1 (VCC to OUTP) and RL2 (OUTN to VCC), the first IF pole and the common-mode caps.
RL1 and RL2 are the two groups of one rppd_array, two 2 x 4.62 um units each, interleaved ABBA
between dummies, so they share one centroid. The pole is split by mode. CF1 and CF2 (12.35 um
cap_cmim each, 230.8 fF) sit between OUTP and OUTN with their plates turned against each other,
as the schematic has them, so each output carries one top and one bottom plate. CM1 (OUTP to
VCC) and CM2 (OUTN to VCC), 26.95 um each (1093.8 fF), hold the common mode at twice the LO.
Their top plates are on the outputs and their bottom plates on VCC, so the bottom plates'
substrate share lands on the supply. The tile is 70 x 60 um, 4200 um2 (it was 25 x 65 um,
1625 um2, before the common-mode caps); the two CMs alone take 70 x 30 um of it.

| inst | cell | parameters | slots (um, x and y) |
|---|---|---|---|
| xcm1 | cmim_array | CM1: top OUTP (left pin, 3.1 um), bottom VCC (right pin) | 0-35, 30-60 |
| xcm2 | cmim_array, MY | CM2: top OUTN (right pin, 3.1 um), bottom VCC (left pin) | 35-70, 30-60 |
| xrl | rppd_array, MX | RL1 (A), RL2 (B): w 2.0, l 4.62, 2 units a group, track_um 3.0 | 25-50, 5-30 |
| xcf2 | cmim_array, R180 | CF2: top OUTN (right pin, 5.9 um), bottom OUTP (left pin) | 0-25, 15-30 |
| xcf1 | cmim_array | CF1: top OUTP (left pin, 5.9 um), bottom OUTN (right pin) | 0-25, 0-15 |

| port | side | metal | place (um) | from |
|---|---|---|---|---|
| OUTP | left | TopMetal2, 3.1 um | 42.6 to 45.7 above the bottom | CM1's top plate pin |
| OUTN | right | TopMetal2, 3.1 um | 42.6 to 45.7 above the bottom | CM2's top plate pin |
| VCC | top | Metal5, 2 um | 32.6 to 34.6 from the left | CM1's bottom plate pin |
| VSS | top | Metal4, 0.5 um | 35.55 to 36.05 from the left | the rppd array's ring |

The two CMs fill the top row. CM2 is mirrored, so the bottom-plate pins meet in the middle of the
tile and the tiler joins them by abutment. VCC leaves upward from that pair, and RL sits right
below it, turned over so that its supply tracks face the caps. Two 2 um Metal5 straps run from
RL's supply pins to the caps' bottom-plate pins, and the Metal3 plate over the supply channel
joins RL1's and RL2's supply as before. VCC is kept off Metal4 there, so VSS can leave upward
from RL's ring on Metal4 under CM2's bottom-plate pin.

The top plates of the CMs are on the tile's edges, and the output ports leave from them. Each load
reaches its port through a 3 um Metal3 strap from its output track to the whole of the CM's top
pin. The pole caps stand in a column at the lower left, as in the old tile: a Metal5 and a Metal4
strap side by side join CF2's bottom plate to CF1's top plate (OUTP) and CF2's top plate to CF1's
bottom plate (OUTN). A 3.1 um TopMetal2 strap then runs from CF1's top pin up to CM1's top pin
(OUTP), and one from CF2's top pin across the CMs to CM2's top pin (OUTN). TopMetal2 is 0.015
ohm a square at the high corner, so these 40 to 70 um runs cost little and the cuts at their ends
matter more.
The pole caps' top pins are therefore 5.9 um wide (`top_pin_um`), which gives three columns of
TopVia2 and six of TopVia1 (15 and 72 cuts) where a 2 um pin holds one of each, and every landing
covers its whole pin. The CMs' top pins are widened to 3.1 um only. At 3.3 um the cell would come
within the tiler's 0.24 um spacing of its neighbour's abutted VCC pin, which the tiler does not
know to be the same net.

Each span runs between the tile's own ports. A loads half is the VCC port to its load's supply
pads plus its output pads to its output port, held within 0.5 ohm of the other half. A series
span is the first port to the cap's top plate plus its bottom plate to the second port: OUTP to
OUTN for CF1, OUTN to OUTP for CF2, OUTP to VCC for CM1 and OUTN to VCC for CM2, at most 2 ohm
each. Figures from `tafgrid spans --out build load_filter` at commit eec2335, with each part
solved on the same GDS:

| span | corner | first half or top link (ohm) | second half or bottom link (ohm) | figure (ohm) | margin (ohm) |
|---|---|---|---|---|---|
| loads | typ | 1.393 + 2.335 = 3.728 | 1.541 + 2.131 = 3.672 | 0.055 apart | 0.445 |
| loads | high | 2.262 + 3.305 = 5.567 | 2.438 + 3.058 = 5.496 | 0.071 apart | 0.429 |
| cf1 | typ | 0.183 | 0.470 | 0.653 | 1.347 |
| cf1 | high | 0.296 | 0.686 | 0.981 | 1.019 |
| cf2 | typ | 0.310 | 0.413 | 0.723 | 1.277 |
| cf2 | high | 0.469 | 0.601 | 1.070 | 0.930 |
| cm1 | typ | 0.091 | 0.100 | 0.191 | 1.809 |
| cm1 | high | 0.178 | 0.117 | 0.295 | 1.705 |
| cm2 | typ | 0.092 | 0.124 | 0.216 | 1.784 |
| cm2 | high | 0.179 | 0.145 | 0.324 | 1.676 |

The least margin is cf2's at both corners, 64 % of its budget at typ and 47 % at high. Each pole
cap's far link is the larger one, since it runs through the other pole cap's pins and the
TopMetal2 strap to the far port. For comparison, the old column drawn with the new 12.35 um caps
read cf2 1.188 and 1.578 ohm, because a 2 um pin of that cap holds one column of 12 TopVia1
cuts. The loads
halves are larger than in the old column (3.7 against 2.7 and 3.0 ohm at typ), because the ports
now sit at the CMs, but that is about 1 % of RL's 315 ohm and the halves stay within 0.07 ohm.

Planted case. `tests/faults/cf1_series_thin.patch` is a deliberate test bug: applied to a copy
of designs/, it puts the pole caps back on 2 um top pins, lands the TopMetal2 straps on 2 um
squares (one TopVia2 cut each) and joins the caps' plates by one 2 um Metal4 strap on squares
(one TopVia1 cut on each top plate). Built and spanned, it fails cf1 (6.143 ohm at typ, 11.486 ohm
at high) and cf2 (6.106 and 11.443 ohm) at both corners, and passes loads, cm1 and cm2.
`test_planted_cf1_path_fails_the_series_span` applies it.

Checks at commit eec2335, each on the tile as built:

| check | command | result |
|---|---|---|
| drc, lvs | `signoff run` of a scratch configuration holding load_filter alone, `--only drc,lvs` | drc "no violation"; lvs "10 devices and 4 ports match" |
| netgen | `tafgrid compare load_filter` | "Circuits match uniquely." |
| kit's deck | `tafgrid klvs --out build load_filter` | "Congratulations! Netlists match." (7 device pairs) |
| extraction | `signoff extract signoff/magic_c.toml`, then `tafgrid extract --out build load_filter` at typ and high | 3 nets networked, 51 resistors, VSS lumped; the four cap_cmim (CF1, CF2 at 12.35 um, CM1, CM2 at 26.95 um) in build/extracted_r/typ/load_filter.spice |
| rules | `tafgrid rules --out build load_filter` | one closed ring |

`tests/test_extract.py::test_load_half_agrees_with_the_tesselation` fails on this tile and is
kept as a strict xfail, listed as `tafgrid:miss:load_supply_plate`. It
compares RL1's supply half in the extracted network (1.309 ohm) with klayout.pex's tesselation
(1.381 ohm at 0.1 um2 triangles) and allows 3 %. The leads grid reads 1.393 ohm at 100 nm and 1.390 ohm at 50 nm, so
the two solvers agree and the extracted network is the one apart. The supply current now runs
along CM1's bottom-plate pin, beside the plate. We think the extraction holds the plate at one
node, which would short that stretch, but this was not checked. At the default 0.01 um2
triangles the tesselation of the VCC net, which holds both CM plates, took 26 minutes, so the test
runs at 0.1 um2 (`tess_um2`): 0.5, 0.1 and 0.04 um2 read 1.358, 1.381 and 1.385 ohm, in 0.4, 6
and 62 s.

Wiring by net pair, Magic "c" (build/extracted/load_filter.spice, same commit, fF):

| pair | value | pair | value |
|---|---|---|---|
| OUTP-VSS | 26.04 | OUTN-VSS | 25.71 |
| OUTP-VCC | 7.04 | OUTN-VCC | 7.74 |
| OUTP-OUTN | 15.79 | VCC-VSS | 28.88 |

The outputs' shares to VSS differ by 0.33 fF and their shares to VCC by 0.70 fF, next to the
CMs' 1094 fF. The figures under "IF poles" and the area summary under "The five pieces in the
benches" are of the old tile.

## level_shifter (designs/level_shifter.toml)

The emitter followers QF1/QF2 with their collector drops RC1/RC2, the level-shift resistors
RS1/RS2, the sinks QS1/QS2 with RE1/RE2 and their collector drops RK1/RK2, and the second-pole
caps CP1/CP2. QF1/QF2 are one hbt_pair (Nx=2, one device a side) and so are QS1/QS2. Each
resistor pair is one rppd_array of two groups, so each pair shares a ring and its dummies. The
tile is one column, 20 x 175 um (3500 um2), with the signal going down: OUTP and OUTN in at the
followers' bases, RS, the IF node with its caps, RK, the sinks, and RE at the bottom. It was
20 x 150 um before RK was added and RC grew from 4.02 to 4.99 um. RK's row takes 20 um, and RC's
longer units need six rows instead of five (25.3 um against 24.4 um of cell height).

| inst | cell | parameters | slots (um, x and y) |
|---|---|---|---|
| xre | rppd_array | RE1 (A, VSS to sp), RE2 (B, sn to VSS): w 1.0, l 4.58, track_um 2.0 | 5-20, 0-25 |
| xqs | hbt_pair | QS1 (A), QS2 (B): nx 2, m 1, track_um 2.0, stub_um 2.0, emitter_pin device; bases on VBS, collectors on ck1, ck2 | 0-20, 25-55 |
| xrk | rppd_array, MX | RK1 (A, IFP to ck1), RK2 (B, ck2 to IFN): w 1.0, l 1.25, track_um 2.0 | 5-20, 55-75 |
| xcp1 | cmim_array | CP1: top IFP, bottom IFN, 5 um, top_pin_um 3.8 | 5-20, 75-85 |
| xcp2 | cmim_array, R180 | CP2: top IFN, bottom IFP, 5 um, top_pin_um 3.8 | 5-20, 85-95 |
| xrs | rppd_array, MX | RS1 (A, fp to IFP), RS2 (B, IFN to fn): w 1.0, l 2.65, track_um 2.0 | 5-20, 95-115 |
| xqf | hbt_pair, MY | QF1 (B, on the left), QF2 (A, on the right): nx 2, m 1, track_um 2.0, stub_um 2.0 | 0-20, 115-145 |
| xrc | rppd_array, MX | RC1 (A, VCC to cf1), RC2 (B, cf2 to VCC): w 1.0, l 4.99, track_um 3.0 | 5-20, 145-175 |

| port | side | position (um) | metal | from |
|---|---|---|---|---|
| OUTP | left | y 125.96 | Metal3 | the followers' BB track |
| OUTN | right | y 118.46 | Metal3 | the followers' BA track |
| IFP | left | y 78.34 | Metal5, 3.8 um | CP1's TOP pin |
| IFN | right | y 78.34 | Metal5, 3.8 um | CP1's BOT pin |
| VBS | bottom | x 1.0 | Metal5 | the sinks' base track (BA; BB strapped to it on Metal5) |
| VCC | top | x 15.1 | Metal3, 3 um | RC2's supply track, and RC1's through the VCC plate |
| VSS | bottom | x 6.0 | Metal3, 2 um | RE's far-end track; every ring is strapped to it |

Every port kept its side. OUTP, OUTN, IFP and IFN moved 20 um up the edges with the rows above
RK, and VCC stayed at x 15.1 on the new top edge.

Each side's wires are the other's mirror image: the collector, emitter and IF straps are 2 um
wide, the followers' emitters on Metal4 with a Metal5 strap over each, and the sinks' emitters
on Metal3. The IF nodes run from RS on Metal3 onto CP2's pins, then on Metal5 and Metal4 side by
side down to CP1's pins, where IFP and IFN leave the tile on Metal5. From CP1's pins a Metal3
strap runs down to RK's upper channel (IFP to A1, IFN to B2), and from RK's lower channel
(A2 on ck1, B1 on ck2) a Metal3 strap runs down each edge of the tile onto the sinks' collector
tracks (CA, CB). Every IF and ck landing covers its whole pin. The reference writes XRC2, XRS2,
XRK2 and XRE1 in the order the arrays draw them, and holds the eight rppd dummies (XDRC, XDRK,
XDRS, XDRE).

RK is turned over (MX) like RS and RC, so its IF ends face the caps above and its ck ends face
the sinks below, and no two straps cross. In each channel of an rppd_array the X2 track lies
next to the ring and has the longer stubs. With IFP on A1 and IFN on B2, each RK half has one
end on an X2 track (IFN at the top, ck1 at the bottom), so the halves carry one long stub each.

The collector drops first stood 0.518 ohm apart, for the reason load_filter's loads did: VCC
left from RC1's pin and a 2 um strap ran across to RC2's. RC now has 3 um tracks and the same
VCC plate, fed at RC2's pin. The followers stood 0.391 ohm apart, within budget but with 0.109
ohm to spare. hbt_pair's lower channel holds BA EA EB BB from its ring up, so EA's emitter stubs
are one track (2.5 um) longer than EB's, about 0.14 ohm (the turn below moves each emitter lead
by that much). Every array is 11.6 um wide in a 15 um slot, so its left pins stand 5 um from the
tile's edge and its right pins 3.4 um, and the left side's straps and exits are the longer. Both
put their surplus on QF1. The follower pair is now turned over (MY), with QF1 on its B device,
so the longer emitter stub sits on the right under the shorter straps. That alone brought the
pair to 0.111 ohm, but QF2's emitter lead grew from 7.886 to 8.026 ohm. A Metal5 strap over each
Metal4 emitter strap takes both emitter leads below their first values.

The second pole and the sinks' emitter leads. CP1 and CP2 are 5 um caps, whose 3.8 um tall TOP
pins held one TopVia1 cut a landing at 96017bb, 2.2 ohm at typ and 4.0 ohm at the high corner,
and their links ran from the IF ports at RS through chains of 2 um landings as in load_filter
(cp1 6.052 / 10.404 ohm, cp2 5.180 / 9.382). The caps now carry 3.8 um TOP pins (cmim_array
top_pin_um), which hold 16 TopVia1 cuts over the whole pin, 0.25 ohm at the high corner, and
the IF ports sit at CP1's pins. The exits are 3.8 um wide, the pins' height; the left one ends
at the TOP pin's right edge, so it keeps CP1's bottom plate 0.6 um away.

RE's leads passed at typ but reached 20.43 and 20.84 ohm at the high corner, against 12.503
(1 % of RE). Of RE1's, 15.86 ohm lay between QS1's emitter and RE's near pad, and 7.0 ohm of
that was Via1 inside the pair: the emitter's escape (2 x 2 cuts, as wide as one stub slot at
nx=2) and the stub over the EA track. The sinks now carry a Metal3 pad over each emitter strip
(hbt_pair emitter_pin "device", 28 Via2 cuts), and sp and sn run on 2 um Metal3 straight from the
pads to RE's tracks, so the escape and the EA/EB tracks carry no current. VSS now leaves on
Metal3, one Via3 stack fewer on the far lead. What is left at the high corner is mostly RE's own
pads (10 Via1 cuts a pad, 2.0 ohm on each of the near and far leads) and the Via2 cuts (1.7 ohm
on the near lead, 1.0 on the far).

### Spans

`tafgrid spans` finds each sink through RK. Of the two rppd pads on an IF port, RS's far pad
reaches a follower's emitter and RK's far pad a sink's collector, and the sink's emitters then
lead to RE. Either far end tells the two pads apart, so a cut on one side's ck strap fails only
sink_drops and that side's RE span (`tests/test_spans.py`).

A follower half is its emitter to RS's near pad plus RS's far pad to the IF port. A drop half is
the VCC port to RC's far pad plus RC's near pad to the follower's collector. A sink drop half is
the IF port to RK's pad on it plus RK's far pad to the sink's collector. Pairs are held within
0.5 ohm, a mirror's two leads within 1 % of RE (12.503 ohm), and a series span (port to top
plate plus bottom plate to the other port) to 2 ohm. The figures below are from
`tafgrid spans --out build level_shifter` at commit 7e415f8 (2026-12-24), with those of 96017bb
for comparison.

| span | corner | half 1, RE1 or top link (ohm) | half 2, RE2 or bottom link (ohm) | figure (ohm) | margin (ohm) |
|---|---|---|---|---|---|
| followers | typ | 7.510 + 2.930 = 10.440 | 7.878 + 2.565 = 10.443 | 0.003 apart | 0.497 |
| followers | high | 15.056 + 5.234 = 20.289 | 15.491 + 4.655 = 20.146 | 0.143 apart | 0.357 |
| drops | typ | 1.446 + 3.561 = 5.007 | 1.696 + 3.223 = 4.920 | 0.087 apart | 0.413 |
| drops | high | 2.609 + 6.071 = 8.680 | 2.924 + 5.646 = 8.570 | 0.110 apart | 0.390 |
| sink_drops | typ | 2.423 + 3.923 = 6.346 | 2.815 + 3.696 = 6.511 | 0.164 apart | 0.336 |
| sink_drops | high | 4.501 + 6.996 = 11.497 | 5.149 + 6.721 = 11.871 | 0.373 apart | 0.127 |
| re1, re2 | typ | 3.270 + 1.826 = 5.096 (0.41 %) | 3.135 + 2.571 = 5.706 (0.46 %) | | 7.406, 6.796 |
| re1, re2 | high | 5.613 + 3.569 = 9.182 (0.73 %) | 5.439 + 4.458 = 9.897 (0.79 %) | | 3.321, 2.606 |
| cp1 | typ | 0.207 | 0.016 | 0.222 | 1.778 |
| cp1 | high | 0.332 | 0.018 | 0.350 | 1.650 |
| cp2 | typ | 0.377 | 0.321 | 0.697 | 1.303 |
| cp2 | high | 0.558 | 0.405 | 0.963 | 1.037 |
| followers at 96017bb | typ / high | 9.628 / 18.981 | 9.639 / 18.983 | 0.011 / 0.002 apart | 0.489 / 0.498 |
| re1, re2 at 96017bb | typ / high | 10.513 / 20.430 | 10.878 / 20.844 | | 1.989 / -7.927, 1.624 / -8.341 |
| cp1 at 96017bb | typ / high | 4.100 / 7.171 | 1.952 / 3.232 | 6.052 / 10.404 | -4.052 / -8.404 |
| cp2 at 96017bb | typ / high | 3.699 / 6.702 | 1.481 / 2.680 | 5.180 / 9.382 | -3.180 / -7.382 |

Every span holds at both corners. The least margin as a share of its budget is re2's at the
high corner (2.606 ohm, 21 %), and the least pair margin is sink_drops at the high corner
(0.127 ohm). IFN's half of sink_drops is the heavier at the IF end, because B2 is RK's X2 track
on top, and IFP's half is the heavier at the collector end, where A2 is the X2 track below. The
two do not cancel, since the IF end of each half also holds the strap from CP1's pin and its
via stacks. The followers, RE and the caps did not move with the redraw, since the rows from RS
to CP1 and from the sinks down kept their spacing. The drops' VCC halves grew by about 0.12 ohm
at typ in the redrawn RC row.

The history of the other spans, with the figures of 96017bb above, is as follows. The follower
halves grew by about 0.8 ohm at typ when the IF ports moved from RS down to CP1, 20 um lower.
With 2 um exits the left side's 5 um leg (every array stands 5 um from the tile's left edge and
3.4 um from its right) put 0.26 ohm more on IFP's half at the high corner; the 3.8 um exits take
that to 0.143. The first IF layout with the ports at CP1 and 2 um TOP pins gave cp2 2.033 ohm at
the high corner, and with a 3.8 um IFN exit 1.916, hence the wider pins. RE2's far pad reaches
the VSS port 0.89 ohm farther than RE1's at the high corner, because the VSS exit leaves from
RE1's end of the far-end track.

### Checks and wiring

The runs at commit 7e415f8 (2026-12-24) were these. Signoff's drc and lvs passed in a scratch
configuration with level_shifter alone (`signoff run signoff/scratch.toml --only drc,lvs`: "no
violation", "22 devices and 7 ports match"). netgen gave "Circuits match uniquely."
(`tafgrid compare level_shifter`), and the kit's deck "Congratulations! Netlists match." with 18
device pairs (`tafgrid klvs`). The rule script found six closed rings. `make extract` networked
15 nets in 36 resistors, and build/extracted_r/typ/level_shifter.spice holds RK1 from IFP to ck1
and RK2 from ck2 to IFN (Magic names them X2 and X11), with QS1 and QS2 on ck1 and ck2. The
extraction ran without load_filter (`PIECES` set to the other four), because load_filter's
layout does not yet hold the common-mode caps of its reference and signoff's extraction stops on
it.

Wiring by net pair, Magic "c" from the same extraction, in fF, with c29d5ac's figures in
parentheses where they differ:

| pair | value | mirror pair | value |
|---|---|---|---|
| IFP-VSS | 9.93 (11.96) | IFN-VSS | 9.62 (11.79) |
| IFP-IFN | 3.94 (5.95) | | |
| ck1-VSS | 6.57 | ck2-VSS | 6.88 |
| OUTP-fp | 3.83 | OUTN-fn | 5.95 (5.94) |
| OUTP-VSS | 2.65 | OUTN-VSS | 4.49 |
| VBS-sp | 7.23 | VBS-sn | 5.72 |
| cf1-VSS | 7.96 | cf2-VSS | 6.82 |
| fp-VSS | 7.01 | fn-VSS | 6.48 (6.47) |
| VCC-VSS | 6.98 (6.55) | | |

The tile's wiring is 149.77 fF against 137.36 fF at c29d5ac. The IF nodes lost about 2 fF each
to VSS and 2 fF between them, because the sinks' collector tracks now sit on ck1 and ck2 behind
RK. ck1 and ck2 carry 13.45 fF to VSS between them. The IF-chain study
(`studies/if_chain/if_chain.py`) was not run again, since it needs load_filter's extraction, so
pole 2's shift with the extracted tiles is still the -2.99 % (typ) and -3.11 % (worst) of
c29d5ac.

## bias_gen (designs/bias_gen.toml)

The reference branch VCC - RREF - VBRF - RSH - VBT - QR - RER - VSS, RISO from VBT to VBS, and
the three decoupling caps (20.95 um cap_cmim, 662 fF each). QR is one hbt_single device (Nx=1)
with its collector strapped to its base; each resistor is its own rppd_array with dummies, since
the four lengths differ. The tile is one row, 145 x 25 um, 3625 um2, ordered as the branch runs.

| inst | cell | parameters | slots (um, x and y) |
|---|---|---|---|
| xcbrf | cmim_array, MY | CVBRF: top VBRF (right pin), bottom VSS (left pin) | 0-30, 0-25 |
| xrref | rppd_array | RREF: w 0.5, l 13.02 | 30-40, 0-25 |
| xrsh | rppd_array | RSH: w 0.5, l 4.81 | 40-50, 0-15 |
| xcbt | cmim_array | CVBT | 50-80, 0-25 |
| xqr | hbt_single | QR: nx 1, m 1, track_um 2.0, stub_um 2.0, emitter_escape "metal2" | 80-95, 5-25 |
| xrer | rppd_array | RER: w 0.5, l 4.58, track_um 2.0 | 95-105, 5-25 |
| xriso | rppd_array | RISO: w 0.5, l 9.43 | 105-115, 0-20 |
| xcbs | cmim_array | CVBS | 115-145, 0-25 |

| port | side | metal | centre x (um) | from |
|---|---|---|---|---|
| VBRF | top | Metal3, 4 um | 26.40 | CVBRF's top plate |
| VBT | top | Metal3, 4 um | 51.00 | CVBT's top plate |
| VBS | top | Metal3, 4 um | 116.00 | CVBS's top plate |
| VCC | top | Metal5, 0.5 um | 30.35 | RREF's VCC end |
| VSS | bottom | TopMetal2, 2 um | 76.40 | CVBT's bottom plate; the other two plates, RER's far end and every ring strapped to it |

Each bias port leaves from its cap's TOP pin, so the span from the port to the plate is 3.9 um of
4 um Metal3 and one via stack. The three bottom plates meet on TopMetal2 at CVBT's BOT pin,
and VSS leaves there straight down. Every strap or exit on a plate's pin lands on the whole pin
(`land = "pin"`), so the 2 x 19.75 um column holds 23 TopVia1 cuts (a square landing holds one),
15 TopVia2 cuts and 192 cuts of each of Via3 and Via4. The reference current
leaves RER's far-end track for CVBT's BOT pin on a 2 um Metal4 strap. The rings are tied on
Metal4, each strap landed on the whole 0.6 um ring side.

Where QR sits. The tail current of QT mirrors QR's, and a kelvin between the two moves it by
about 0.4 % (Vbe's 2 mV/K against the 0.5 V on the emitter resistors). QT burns about 2 mW
(4 mA at 0.5 V) and the gm pair above it about 2.7 mW, so QR belongs next to QT's middle, in
the same orientation. In mixer_core, bias_gen goes under gm_stage with its
left edge 5 um right of gm_stage's: QR's emitter then lies 0.45 um to the right of the midpoint
of QT's two devices (gm_stage x 78.6 and 101.0 um) and 24.0 um below them, as near as the two
tiles allow as drawn (QT sits in gm_stage's bottom row, QR one grid row up in bias_gen, its
emitter 9.3 um under the top edge). Both are drawn by hbt_rows and placed R0. Keeping the quad
and the level shifter away from this corner is left to mixer_core's floor plan.

### Spans at both interconnect corners

At commit 96017bb, with the series spans and the high corner new in `tafgrid spans`, every cap
failed by a factor of 30 to 200 and RER's leads failed at high. Three things dominated:

- The bottom plates reached the VSS port (then on RER's far-end track, x 96.0) through the rings.
  Each Metal4 strap landed on a ring's 0.6 um Metal1 side with one cut a level, so each ring hop
  cost two single-cut stacks of Via1, Via2 and Via3 (54 ohm at typ, 120 at high), and CVBRF's
  return ran through six such cuts on each of the three levels.
- A top plate was reached by one TopVia1 cut (a 2 um square landing on the 2 um TOP column), and
  VBT and VBS left from the resistors' 0.7 um pins on 0.5 um Metal3, 10 um from the plate and 10
  to 14 um from the top edge.
- QR's emitter left its Metal2 strip through hbt_rows' escape, which at Nx=1 holds a single Via1
  cut, and came back up to E's track through five more: 24 of the 32 ohm emitter lead at high.

The mend, all wiring:

| item | at 96017bb | now |
|---|---|---|
| bottom plates to VSS | Metal4 straps through the rings' single-cut stacks | TopMetal2 from CVBRF's (2 um) and CVBS's (4 um) BOT pins to CVBT's, whole-pin landings |
| VSS port | bottom, x 96.0, Metal4 2 um, on RER's far-end track | bottom, x 76.4, TopMetal2 2 um, on CVBT's BOT pin |
| RER's far end | the VSS exit | 2 um Metal4 strap to CVBT's BOT pin |
| VBRF port | top, x 26.4, Metal3 0.5 um, square landing | top, x 26.4, Metal3 4 um, whole-pin landing |
| VBT port | top, x 40.35, Metal3 0.5 um, from RSH's pin | top, x 51.0, Metal3 4 um, from CVBT's TOP pin |
| VBS port | top, x 105.35, Metal3 0.5 um, from RISO's pin | top, x 116.0, Metal3 4 um, from CVBS's TOP pin |
| QR's emitter | Via1 escape (one cut), Metal1, Via1 array up to E's track | Metal2 straight onto E's track (emitter_escape "metal2") |

Every port stays on its edge, and VBRF and VCC stay where they were. VBT and VBS moved 10.65 um
right along the top edge, and VSS 19.6 um left along the bottom edge and up to TopMetal2. mixer_core
is not drawn yet, so nothing else had to follow.

Spans, `.venv/bin/python -m tafgrid spans --out build bias_gen` (2026-12-23, commit b8ff978,
100 nm grid, both corners), ohm:

| span | kind | budget | typ at 96017bb | typ now | high at 96017bb | high now | high margin now |
|---|---|---|---|---|---|---|---|
| rer | mirror | 25.005 (1 % of 2500.53) | 19.105 | 8.065 | 39.477 | 15.352 | 9.654 |
| cvbrf | series | 2 | 183.899 | 0.950 | 389.616 | 1.505 | 0.495 |
| cvbt | series | 2 | 64.845 | 0.543 | 135.613 | 0.957 | 1.043 |
| cvbs | series | 2 | 123.882 | 0.731 | 261.550 | 1.211 | 0.789 |

On a 200 nm and a 50 nm grid each span reads within 0.03 ohm of these figures (rer 15.380 and
15.331, cvbrf 1.507 and 1.504 at high). Each span's two links at high, by layer, from
`leads.Conductors(gds, "bias_gen", leads.read_sheet("high")).resistance(a, b).text()`, ohm:

| layer | rer: emitter to pads | rer: far pads to VSS | cvbrf: VBRF to top plate | cvbrf: bottom plate to VSS | cvbt: bottom plate to VSS | cvbs: bottom plate to VSS |
|---|---|---|---|---|---|---|
| Metal1 | 0.437 | 0.437 | | | | |
| Via1 | 4.002 | 4.002 | | | | |
| Metal2 | 0.567 | 0.141 | | | | |
| Via2 | 2.000 | 1.000 | | | | |
| Metal3 | 0.386 | | 0.122 | | | |
| Via3 | | 1.001 | 0.120 | | | |
| Metal4 | | 0.903 | 0.006 | 0.049 | 0.017 | 0.029 |
| Via4 | | 0.107 | 0.106 | | | |
| TopVia1 | | 0.141 | 0.174 | 0.155 | 0.157 | 0.158 |
| TopVia2 | | 0.179 | | 0.198 | 0.200 | 0.201 |
| TopMetal2 | | 0.042 | | 0.558 | 0.040 | 0.280 |
| total | 7.393 | 7.959 | 0.534 | 0.971 | 0.423 | 0.677 |

Each cap's link from its port to its top plate is alike (0.534 ohm at high, 0.308 at typ). What
is left of RER's leads lies in RER's own cell: each pad's Metal1 stub meets its 2 um track in one
column of five Via1 cuts (4.0 ohm at high), and each 2 um pin takes 20 Via2 cuts (1.0 ohm). CVBRF
has the least margin, because its BOT pin lies on the tile's left edge. A TopMetal2 strap wider
than 2 um there would reach past the edge, and the 2 um strap's 75 um to CVBT's pin take 0.558 ohm
at high.

RER's leads are now 0.32 % of RER at typ. `studies/piece_leads/piece_leads.py build` (same
commit, with gm_stage, load_filter and level_shifter as at 96017bb, 10.4 s) puts the tail
mirror's error at -0.56 % (RT's leads 0.88 %) and the follower sinks' at -0.51 and -0.54 %
(RE1, RE2 0.84 and 0.87 %). The mirror error goes with the difference of the shares, so it will
move again as gm_stage's and level_shifter's leads are mended.

Checks on the same commit, 2026-12-23:

| check | command | result |
|---|---|---|
| drc, lvs, pex | `signoff run -j 2 signoff/scratch.toml --only drc,lvs,pex` (scratch configuration: signoff/mixer.limits.toml, bias_gen and quad_stage) | drc no violation; lvs "16 devices and 5 ports match"; pex 90.8 fF of wiring (64.0 fF before) |
| netgen | `.venv/bin/python -m tafgrid compare bias_gen` | "Circuits match uniquely." |
| kit KLayout LVS deck | `.venv/bin/python -m tafgrid klvs --out build bias_gen` | "Congratulations! Netlists match.", 12 device pairs, 3.9 s |
| extraction with wire resistance | `signoff extract signoff/magic_c.toml bias_gen && .venv/bin/python -m tafgrid extract --out build bias_gen` | 6 nets networked, 36 resistors, 0 lumped |
| rule script | `.venv/bin/python -m tafgrid rules --out build bias_gen` | 5 closed rings; QR's substrate contacts 1.550 um apart at most |

Wiring to VSS (fF, pex "c"): VBT-VSS 31.45, VBRF-VSS 19.01, VBS-VSS 18.11 (21.60, 10.39 and 8.85
before), each under 4.8 % of its 662 fF cap. Most of the rise is the TopMetal2 bus over the top
plates, which adds to the decoupling. The bench runs with the pieces were not rerun.

## The five pieces in the benches

The three tiles of issue 16 need no new generator: QR is hbt_single with its collector strapped
to its base, the followers and sinks are hbt_pair at m=1, and every resistor and cap is an
rppd_array or cmim_array. The five pieces take 31,700 um2 (gm_stage 14,000, quad_stage 6,375,
load_filter 4,200, level_shifter 3,500, bias_gen 3,625); with the two 51.8 um supply caps of
mixer_core (60 x 55 um of slots each at one unit, 3,300 um2) 1,700 um2 of core_area's
40,000 um2 is left for mixer_core's own wiring and rings. core_area is a stretch row; the
common-mode caps CM1 and CM2 took 2,575 um2 of the margin.

### IF poles

`studies/if_chain/if_chain.py` measures the two IF poles on mixer_top with the LO static, as in
benches/noise.sp: H1 from the gm pair's bases (b1 - b2) to OUTP - OUTN, H2 from OUTP - OUTN to
IFP - IFN, each relative to its value at 10 MHz, the pole at half power. Views: the schematic,
load_filter extracted, level_shifter extracted, both ("c"); gm_stage stays its schematic so that
b1 and b2 exist. 2026-12-23, layouts of issue 22 (commit 35a50e2 and after), 20 AC runs in 3.0 s:

| corner | pole 1 (MHz), sch. / both | pole 2 (MHz), sch. / both | move, pole 1, pole 2 (%) | chain loss at 100 MHz (dB) | chain loss at 2.3 GHz (dB) |
|---|---|---|---|---|---|
| plan | 250.4 | 250.4 | | 1.28 | 38.64 |
| typ | 253.6 / 248.6 | 240.1 / 233.3 | -1.96, -2.86 | 1.32 / 1.38 | 37.69 / 38.15 |
| slow | 210.4 / 206.7 | 215.2 / 209.1 | -1.78, -2.84 | 1.74 / 1.82 | 40.24 / 40.68 |
| fast | 311.6 / 304.8 | 270.3 / 262.3 | -2.18, -2.95 | 0.96 / 1.01 | 34.92 / 35.40 |
| slowhbt_lowres | 310.1 / 303.3 | 267.0 / 259.1 | -2.19, -2.98 | 1.00 / 1.05 | 35.02 / 35.51 |
| fasthbt_highres | 211.3 / 207.5 | 218.0 / 211.9 | -1.79, -2.79 | 1.70 / 1.77 | 40.15 / 40.59 |

The wiring moves pole 1 by 2.2 % at most and pole 2 by 3.0 % at most, under the 10 % at which a
cap is resized. The corners move both poles far more (-17 to +24 % from the plan), as the corner
models move the rppd and cap_cmim values. The supply plates of issue 22 on load_filter's loads
added about 1 fF to each output, which moved pole 1 by 0.1 % more than the layouts of issue 16
did (-2.11 % then at slowhbt_lowres).

The first run of this study, with the sizes of issue 15, put pole 2 at 203 MHz at typ on the
schematic, 19 % under the plan, before any wiring: the sizing script set RS for 250 MHz from the
0.5 pF load, CP and a 0.05 pF guess for the mux, and left out the follower's own emitter
resistance in series with RS (about 65 ohm at 0.4 mA) and the probe's 0.2 pF, which IFP sees
through the mux's 1.3 kOhm. The script now subtracts the follower's emitter resistance, counts
the mux as the mean of its two sides at 250 MHz (0.2 pF through ron on IFP, the off gate's
capacitance on IFN) and adds the tile's 23 fF of IF wiring. `make sizes` moved RS from 905 to
753 ohm and pole 2 to 240 MHz on the schematic, 233 MHz with the extraction. The remaining 4 %
on the schematic is not split into parts; the closed form leaves out the devices' own capacitance
at the IF node. The schematic rows were rerun (docs/mixer.md).

### Leads

`studies/piece_leads/piece_leads.py` solves the leads of RL, RS, RE, RC, RER, RREF and RT on the
drawn shapes (its README has the table). With the layouts of issue 22, RL's leads are 0.51 % and
0.48 % of RL, RS's 1.28 % each, and the mirrors' errors from their leads are -0.12 % (tail) and
-0.08 %, -0.11 % (follower sinks). `tests/test_piece_leads.py` holds every mirror error within
3 %, and `tafgrid spans` holds each mirror resistor's leads to 1 % of it ("Span budgets").

### Bias branch and headroom

`studies/bias_dc/bias_dc.py` reads bias_gen's branch currents from its port currents (0 V
sources in a copy of mixer_core), the tail and follower currents, and the level shifter's
headroom, at the operating point of mixer_top. signoff's "c" extractions add no resistance, and
with them every figure equals the schematic's (the run prints both). Magic's "rc" extractions of
gm_stage, level_shifter and bias_gen (`studies/bias_dc/rc.toml`) put the wire resistance in.
2026-12-23, sizes and layouts of issue 16 (currents in mA, volts in V; schematic / "rc"):

| corner | I(RREF) | I(RSH) | I(RISO), uA | I(QR) | tail | follower | VBRF | VBT | VBS |
|---|---|---|---|---|---|---|---|---|---|
| plan | | | | 0.2 | 4.0 | 0.4 | 1.8525 | 1.3116 | |
| typ | 0.2142 | 0.2092 | 1.01 | 0.2032 / 0.2015 | 3.987 / 3.889 | 0.3987 / 0.3966 | 1.8535 | 1.3131 | 1.3081 |
| slow | 0.1972 | 0.1894 | 1.57 | 0.1799 / 0.1786 | 3.527 / 3.449 | 0.3499 / 0.3484 | 1.8382 | 1.3029 | 1.2945 |
| fast | 0.2358 | 0.2328 | 0.62 | 0.2291 / 0.2269 | 4.494 / 4.370 | 0.4518 / 0.4491 | 1.8639 | 1.3197 | 1.3169 |
| slowhbt_lowres | 0.2387 | 0.2292 | 1.91 | 0.2177 / 0.2158 | 4.258 / 4.145 | 0.4235 / 0.4212 | 1.8463 | 1.3102 | 1.3017 |
| fasthbt_highres | 0.1948 | 0.1923 | 0.51 | 0.1892 / 0.1878 | 3.722 / 3.637 | 0.3733 / 0.3714 | 1.8562 | 1.3128 | 1.3100 |

I(QR) is 1.6 % over the plan at typ. It follows RREF over the corners, -10.0 % at slow to
+14.5 % at fast, and the tail and follower currents follow it. With the wires in, the tail
current falls 2.2 % to 2.8 % more; Magic's figure for QT's emitter leads alone, 3.7 ohm on RT's
125 ohm, is about that much. The reference and follower currents move by 1 % or less.

| corner | QF1, QF2 Vce | QS1, QS2 Vce | RE1 drop, sch. / "rc" |
|---|---|---|---|
| typ | 1.000, 1.001 | 1.062, 1.063 | 0.4974 / 0.5002 |
| slow | 1.002, 1.004 | 1.109, 1.110 | 0.4785 / 0.4812 |
| fast | 0.997, 0.999 | 1.031, 1.032 | 0.5100 / 0.5130 |
| slowhbt_lowres | 1.007, 1.008 | 1.100, 1.101 | 0.4794 / 0.4826 |
| fasthbt_highres | 0.993, 0.995 | 1.040, 1.041 | 0.5090 / 0.5115 |

The plan's [vce] follower and sink figures are 1.000 and 1.057 V at typ; the followers stay
within 7 mV of theirs at every corner. RE2's drop equals RE1's within 0.1 mV. Every drop is
0.4785 V or more, above the 0.45 V of design-review R8. With the sizes of issue 15 the drops were
0.4469 V at typ and 0.4291 V at slow: the bias is referred to RREF, so the drop follows the
resistor corner, and a drop planned at exactly 0.45 V could not hold. The sizing script now
plans 0.5 V on every mirror's emitter resistor (docs/mixer.md).

### conv with the pieces

`studies/pieces/conv_pieces.py` (since folded into `studies/pieces/views.py`, which runs the
same views with `--views schematic,gm_stage,quad_stage,both,five --benches conv --samples 0`) ran
benches/conv.sp at the five corners with the pieces' "c" extractions in place of their
references: gm_stage (with its drawn lead resistors), quad_stage, both, and all five. 2026-12-23,
sizes and layouts of issue 16, 25 runs in 74.4 s:

| corner | gain_db sch. / both / five | loft_db sch. / gm / quad / both / five | vce_peak_v sch. / both / five | QT Vce least, sch. / five |
|---|---|---|---|---|
| typ | 12.148 / 11.392 / 11.332 | 42.64 / 44.49 / 41.87 / 43.66 / 44.09 | 1.205 / 1.321 / 1.282 (QF2) | 0.488 / 0.484 |
| slow | 11.701 / 10.987 / 10.915 | 44.04 / 46.29 / 43.31 / 45.45 / 45.90 | 1.235 / 1.356 / 1.309 (QF2) | 0.477 / 0.473 |
| fast | 12.459 / 11.645 / 11.596 | 41.08 / 42.57 / 40.29 / 41.75 / 42.20 | 1.176 / 1.282 / 1.252 (QF1) | 0.494 / 0.490 |
| slowhbt_lowres | 11.919 / 11.109 / 11.059 | 40.18 / 41.86 / 39.52 / 41.15 / 41.61 | 1.202 / 1.301 / 1.270 (QF2) | 0.476 / 0.472 |
| fasthbt_highres | 12.198 / 11.488 / 11.417 | 45.01 / 47.17 / 44.11 / 46.17 / 46.59 | 1.205 / 1.335 / 1.290 (QF1) | 0.496 / 0.493 |

The gain falls by 0.7 to 0.8 dB with gm_stage's extraction, most of it the emitter leads in
series with Re and b1's wiring; the other three pieces take 0.05 to 0.07 dB more. The rows'
limits (8 dB, 30 dB, 1.5 V) keep their margins. The HBT at vce_peak is a follower in every
view. QT, the HBT nearest saturation (design-review T3), keeps 0.47 V or more. None of these
views has a wire resistance but gm_stage's leads.

### The pieces with their drawn spans

`studies/pieces/views.py` had a view, five_spans: each piece's "c" extraction with one resistor
for each branch of its drawn spans ("Span budgets"), the tail as its exact star. At commit
68f41a5 it ran conv at the five corners and the 40 samples, noise, compress (with QT's Vce at
-8 dBm) and dc through `signoff sim`, on the mended layouts and on the old drawing (docs/mixer.md,
"Rows with the laid-out pieces"), and it checked the pair budget: 0.5 ohm more on e2's side of
the degeneration cost 1.94 dB of loft at fast, and no other pair kind moved loft by more than
0.03 dB at 2 ohm. The view has since been retired, because five_r (every net of each piece a
resistor network, the extraction that signoff simulates) does its job with fewer simplifications
(studies/pieces/README.md, "The span view, retired").

The pair budget is now checked on five_r (commit c66fc98): 0.5 ohm on e2's side costs 1.85 dB
of loft at fast and 2 ohm costs 6.34 dB. There the extra goes in series with each device pin of
the half, so the quad emitters' extra degenerates Q5 and Q6 alone and costs 0.83 dB at 2 ohm,
where five_spans' lead common to the four emitters cost nothing. Collectors, loads and followers
move loft by 0.02 dB or less at 2 ohm.

## rf_pad

The RF input's bond pad and its two ESD diodes. Generator `src/tafgrid/cells/rf_pad.py`;
reference `schematics/rf_pad.spice`; tests `tests/test_rf_pad.py`. The diodes are the kit's ESD
cells of the 2 kV class (the `esd` PCell, models in sg13g2_esd.lib). A diodevdd_2kv takes a
positive strike from PAD to VCC and a diodevss_2kv takes a negative one from VSS to PAD. Each
subcircuit takes VDD PAD VSS and holds its guard rings' NWell-to-substrate diode (dsub_2kv).

| item | value |
|---|---|
| defaults | pad_um=80.0, esd="2kv", count=1 (designs/sizes.toml [rf_pad]) |
| pad | the kit's bondpad PCell (SG13_dev), octagon, 80 um across, `stack = nil`: TopMetal2, Passiv opening 2.1 um inside it (Pas.c), dfpad over it |
| under the pad | nothing: no lower metal, via, Activ or well (`test_nothing_but_top_metal_under_the_pad`) |
| diodes | one column: diodevdd_2kv turned R90 above diodevss_2kv turned R270, 2 um apart, each 9.72 x 37.05 um with its own two guard rings; `count` columns side by side |
| PAD | both cells' PAD pins (Metal2) face each other on the pad's axis and one Metal2 strap joins them; a stack from Metal2 to TopMetal2 stands on the strap, under a 5 um TopMetal2 exit that runs from 5 um inside the pad's right flat edge to the cell's right edge |
| VCC | diodevdd's VDD pin runs in a bar of Metal2 to Metal5 to the right edge; a Metal2 column at the left end of the column takes it down to diodevss's NWell ring through Via1 |
| VSS | diodevss's VSS pin runs in a bar of Metal2 to Metal5 to the right edge, with Via1 to the ring's bottom side; diodevdd's outer ptap ring reaches the ring's right side by a Metal1 bridge, and that side has Metal2 and Via1 down to the bar |
| ring | one closed ptap ring (VSS), 0.6 um wide, 1.5 um off the cells' outlines (their Metal2 pins stand 1.26 um past them); neighbouring columns share a side |
| pad to Activ | 12.0 um from the pad's flat edge to the ring (Pad.d1R asks 11.2 um) |
| ports | all three on the right edge: PAD on TopMetal2 (the exit's last 2 um, 5 um tall), VCC and VSS on Metal2 (the bars' last 2 um, where they are Metal2 alone) |
| area | 11195 um2, 136.51 x 82.01 um (signoff figure rf_pad.area_um2) |

Why these diodes. The plan asks for ESD diodes of the kit's 2 kV HBM class (architecture
section 4). The antenna diodes drawn before (dantenna 8.13 um, dpantenna 11.44 um, up to commit
2236afc) are modelled for reverse bias only and carry kilo-ohms of series resistance, so they
were no ESD diodes (design-review U3). The kit's cells have one size each, so the generator takes
a class and a count, not a width. The 4 kV pair doubles the junction and halves the series
resistance, and no row of the specification asks for it.

Junctions at PAD = 0 V DC, from an .ac run of the kit's models (designs/sizes.toml [rf_pad],
`tafgrid size`), checked within 1 % against the level 1 depletion formula cj0 area /
(1 + V/vj)^m of the model cards (`tafgrid.sizing.pad_mux`). cornerDIO loads one ESD library in
every section, so the five corners read the same.

| diode | junction area | bias | capacitance | series resistance (rs / area) |
|---|---|---|---|---|
| diodevss_2kv | 35 um2 | 0 V | 32.97 fF | 5.71 ohm |
| diodevdd_2kv | 35 um2 | 3.3 V reverse | 16.92 fF | 8.27 ohm |

The pad's capacitance comes on top of the junctions (design-review F2), and the two are budgeted
together. Wiring from Magic's "c" extraction (`make extract`, build/magic/rf_pad.spice,
2026-12-23):

| item | fF |
|---|---|
| junctions, both diodes | 49.89 |
| PAD to VSS, wiring (pad, exit, stack and strap to the substrate) | 41.80 |
| PAD to VCC, wiring (mostly the PAD combs beside diodevdd's VDD combs) | 15.62 |
| total at PAD | 107.31 |
| VCC to VSS, wiring (not on PAD) | 33.78 |

The same extraction with the drawn wires' resistance (build/extracted_r/rf_pad.spice then, build/extracted_r/typ/rf_pad.spice now) puts
0.155 ohm between the PAD port and the diodes' strap, 0.117 ohm from the VCC port to diodevdd's
VDD comb and 0.094 ohm from the VSS port to diodevss's VSS comb. Beside the diodes' own 8.27 and
5.71 ohm that is small.

The pad's budget in nf_pad_rise (studies/pad_budget, noise bench at five corners, 2026-12-23;
each term the step between two runs at slow, the worst corner):

| term | size | rise at slow |
|---|---|---|
| junctions (a plain 49.89 fF capacitor in place of the diodes) | 49.89 fF | 0.0133 dB |
| the diodes' series resistance (the schematic less the capacitor) | 5.71 and 8.27 ohm | 0.0008 dB |
| wiring with its resistance (the extraction less the schematic) | 57.4 fF, 0.155 ohm to the strap | 0.0256 dB |
| rf_pad as extracted | 107.3 fF | 0.0397 dB |
| more capacitance at the pad that the row allows | 403 fF | to 0.5 dB |

With the reference schematic the rise is 0.012 to 0.014 dB, with the extraction in the schematic
tile 0.035 to 0.040 dB. At 2.4 GHz the ESD pair is nearly a plain capacitor. About half of the
wiring (27.9 fF) is the ESD cells' own metal, which Magic extracts beside the model's junction;
whether the kit's model already holds it is not stated, so the figure may count it twice. The
cost grows with the square of the capacitance. With the antenna diodes the rise was 0.264 to
0.272 dB on the schematic and 0.277 to 0.287 dB on the "c" extraction, most of it their
series resistance, and the row allowed 263 fF more.

The fault esd_4x_wider (four of each ESD cell) stays under the row: at most 0.105 dB on the
schematic and 0.277 dB on the patched layout's extraction. The attempts, the analysis and a
two-port fit of the pad's shunt are in studies/pad_budget/README.md; the pending row
`tafgrid:fault:esd_4x_wider` holds the figures.

The ESD path at the 2 kV HBM peak (1.33 A forced as DC, typ; `studies/esd/`, 2026-12-23):

| case | path | pad voltage, schematic | extraction | hand |
|---|---|---|---|---|
| +1.33 A to VCC | diodevdd forward | 12.10 V | 12.46 V | 12.10 V |
| -1.33 A to VSS | diodevss forward | -8.76 V | -9.09 V | -8.76 V |
| +1.33 A to VSS | needs mixer_top's clamp: PAD, diodevdd, VCC, clamp, VSS | 16.41 V without it | 16.83 V | |
| -1.33 A to VCC | needs the clamp: VCC, clamp, VSS, diodevss, PAD | -16.77 V without it | -17.41 V | |

The antenna diodes read 1674.59 V and -4045.09 V in the two forward cases. The hand figure is
the diode law with the model's high-injection knee plus I times the series resistance, within
1e-3 of ngspice. The clamp must hold VCC to VSS under about 3 V at 1.33 A, so that diodevdd does
not break down in a negative strike to VCC (its bv is 11.81 V); the study gives the arithmetic.

Checks at the defaults (scratch configuration with rf_pad's lines of signoff/mixer.toml,
2026-12-23): drc "no violation", lvs "2 devices and 3 ports match" (signoff runs the kit's
KLayout deck for the ESD cells, which Magic does not see), pex "91.21 fF and 6 resistors of
wiring" on the project's netlist. netgen, compiler netlist against the reference: "Circuits
match uniquely." (`tests/test_rf_pad.py::test_compiler_netlist_matches_reference`). The kit's
KLayout LVS deck (`tafgrid klvs rf_pad`): "Congratulations! Netlists match.", 2 device pairs.
Rule script: one closed ptap ring, both cells inside it. The same drc and lvs passed on
count = 4 and on the 4 kV class, once and four times over (scratch run, 2026-12-23).

Extraction. `signoff extract` refuses a cell with ESD devices (Magic sees no device there),
so `make extract` runs Magic's "c" extraction itself (`src/tafgrid/magic_c.tcl`, the same
commands as signoff's) and `tafgrid extract` finds the ESD cells on the GDS and writes them as
the kit's subcircuits with the wires' resistance (docs/extraction.md). signoff/mixer.toml names
that netlist as rf_pad's `extracted`.

## probe_mux

The probe mux lets the probe pad see one IF output. SEL = 0 puts IFP on PROBE and SEL = 1 puts
IFN. It holds two transmission gates of sg13_hv devices and an inverter that makes SELB.
Generator `src/tafgrid/cells/probe_mux.py`, reference schematic `schematics/probe_mux.spice`,
tests `tests/test_probe_mux.py`.

| item | value |
|---|---|
| devices | kit PCells nmosHV and pmosHV (SG13_dev), one finger each; cards sg13_hv_nmos and sg13_hv_pmos |
| parameters | tg_n_w_um, tg_p_w_um, inv_n_w_um, inv_p_w_um from 0.3 to 10.0 um (the PCells' Wmin and maxW); l_um from 0.45 to 10.0 um (Gat.a3, maxL); all on the 5 nm grid |
| defaults | tg_n_w_um=2.0, tg_p_w_um=4.0, l_um=0.45, inv_n_w_um=1.0, inv_p_w_um=2.0, equal to designs/sizes.toml [probe_mux] |
| select sense | named once in the generator (`SEL_LOW = "IFP"`); the gate nets of the layout and of the netlist both follow it |
| columns | gate P (MNP, MPP) left, inverter (MNI, MPI) centre, gate N right as the mirror image of gate P; Activ 1.0 um apart |
| rows | NMOS in a closed ptap ring below, PMOS in a closed ntap ring above; the ntap ring's NWell covers the ring and everything inside it; rings drawn by `guard_ring.draw`, 1.0 um from every device |
| ThickGateOx | one rectangle for each row over the PCells' own markers, so they merge (TGO.e 0.86 um) |
| gate contacts | on the channel side of each device; Cont 0.14 um off the Activ (Cnt.e), then a Metal1 pad and Via1 |
| Metal2 lines | 0.21 um wide over each source and drain strip, with Via1 along the strip; each line sits flush with the strip's outer side, 0.23 um from the gate line (centred it would be 0.205 um, under M2.b); IF, PROBE and SELB lines run from the NMOS strip to the PMOS strip across both rings |
| channel | Metal1 tracks 0.5 um wide at 0.8 um pitch between the rings, bottom to top: SELB, IF exits (Metal2), SEL, PROBE, SELB |
| rails | the inverter's sources run on Metal1 to the outer side of their ring |
| free layers | nothing on Metal3 or above |
| prBoundary | `draw.halo_boundary`; the NWell sets the sides and top (1.21 um past the ntap Activ), the ptap pSD sets the bottom (0.26 um) |
| netlist card | `XMNP PROBE SELB IFP VSS sg13_hv_nmos w=2u l=0.45u`, with the six devices in the reference's order |
| area | 204.46 um2 (11.01 x 18.57 um); wiring 20.90 fF (signoff figures probe_mux.area_um2 and probe_mux.wiring_fF) |

An NMOS gate line ends on its net's lowest channel track and a PMOS gate line on its highest,
so SELB needs a track on each side of SEL. SEL sits in the middle so that the gate lines beside
IFP and beside IFN leave gaps of the same length.

| port | metal | place | pin |
|---|---|---|---|
| IFP | Metal2 | left edge, in the channel | 0.5 x 0.5 um |
| IFN | Metal2 | right edge, in the channel | 0.5 x 0.5 um |
| PROBE | Metal1 | one track to both edges | 0.5 x 0.5 um at each end |
| SEL | Metal1 | one track to both edges | 0.5 x 0.5 um at each end |
| VCC | Metal1 | the ntap ring's top side, run to the top edge | 8.59 x 1.81 um |
| VSS | Metal1 | the ptap ring's bottom side, run to the bottom edge | 8.59 x 0.86 um |

Checks at the defaults:

| check | run | result |
|---|---|---|
| rule script | `tafgrid rules`, in `make rules` | 2 closed rings, every kit device inside one |
| netgen | `tests/test_cells.py`, `tests/test_probe_mux.py` | "Circuits match uniquely."; a different w or l on any device is a mismatch |
| signoff | `signoff run signoff/mixer.toml`, 2026-12-22 | drc no violation; lvs "6 devices and 6 ports match"; pex PASS |
| select sense | `tests/test_probe_mux.py`, klayout.db extraction of the GDS | SEL = 0 turns on the NMOS and PMOS to IFP |
| kit KLayout LVS deck | `make klvs` (section below) | "Congratulations! Netlists match.", 6 device pairs |

LVS alone can't catch a select inversion that both views share. A build with `SEL_LOW = "IFN"`,
in memory only, passed signoff drc and lvs against its own netlist, and the sense test fails on
it.

Parameter sets (scratch configuration, `signoff run var.toml --only drc,lvs`, 7.6 s for all
six), each layout against the generator's own netlist. All six passed both.

| set | tg_n_w / tg_p_w | inv_n_w / inv_p_w | l (um) | area (um2) |
|---|---|---|---|---|
| v1 | 0.3 / 0.3 | 0.3 / 0.3 | 0.45 | 145.0 |
| v2 | 10 / 10 | 10 / 10 | 10.0 | 1291.7 |
| v3 | 3.005 / 6.005 | 1.005 / 2.005 | 0.455 | 237.92 |
| v4 | 2 / 4 | 1 / 2 | 1.0 | 235.1 |
| v5 | 4 / 1 | 2 / 0.5 | 0.45 | 193.45 |
| inv | defaults, sense inverted | | | 204.46 |

Couplings at the defaults (fF), `signoff extract signoff/mixer.toml probe_mux`, wiring only:

| pair | value | mirror pair | value |
|---|---|---|---|
| IFP-PROBE | 0.866 | IFN-PROBE | 0.873 |
| IFP-SEL | 0.998 | IFN-SEL | 0.953 |
| IFP-SELB | 0.525 | IFN-SELB | 0.571 |
| IFP-VSS | 0.769 | IFN-VSS | 0.767 |
| IFP-VCC | 0.382 | IFN-VCC | 0.382 |
| IFP total | 3.540 | IFN total | 3.546 |

IFP and IFN carry the same load within 0.006 fF (0.2 %). The SEL and SELB shares differ by
0.045 fF in opposite directions, and both nets are held static. An earlier track order with SEL
next to the lower SELB track was extracted and dropped: it gave 3.695 fF against 3.479 fF.
There is no IFP-IFN coupling in the extracted netlist. PROBE carries 8.89 fF in total: 3.365 to
SEL, 2.030 to SELB, 0.956 to VSS and 0.798 to VCC, plus the two IF pairs above.

### On-resistance and loss, by hand

At typ, IF DC 1.5 V, SEL = 0. Card values are from sg13g2_moshv_parm.lib with the mos_tt
factors of cornerMOShv.lib; each device is taken in triode at Vds = 0. Vt is read from an
ngspice `.op` (@vth), because the PSP model has no threshold parameter; the closed form from
vfbo, nsubo and dphibo reads 0.21 V low for the NMOS and 0.36 V low for the PMOS. The PMOS
Coulomb term is a charge-sheet approximation of PSP's.

| quantity | NMOS, 2/0.45 um | PMOS, 4/0.45 um | read from |
|---|---|---|---|
| Cox | 4.65 fF/um2 | 4.97 fF/um2 | toxo, epsroxo |
| LE, WE | 0.350, 1.94 um | 0.379, 4.0 um | lap, lvaro, lvarl, wot |
| beta = uo Cox WE GWE / (GPE LE) | 1.19 mA/V2 | 1.66 mA/V2 | uo, fbet1, lp1, fbet2, lp2, betw1, betw2 |
| Vgs, Vsb | 1.8, 1.5 V | 1.5, 1.8 V | bias |
| Vt | 0.893 V | 1.235 V | ngspice `.op` @vth |
| Gmob | 1.09 | 3.32 (Coulomb term 1.26) | mueo, themuo, fetao, cso, csl, thecso |
| 2 RS | 291 ohm | 914 ohm | rsw1, rsw2, rsgo |
| R = Gmob / (beta (Vgs - Vt)) + 2 RS | 1299 ohm | 8471 ohm | |
| ngspice 1/gds at Vds = 0 (scratch deck, not committed) | 1469 ohm | 10668 ohm | |

The two in parallel give the gate's Ron by hand, 1126 ohm, against 1291.4 ohm from ngspice on
the reference (designs/sizes.toml [probe_mux] ron_ohm, from `tafgrid size`), 13 % lower.

The pole is set by Ron and the capacitance at PROBE: 200 fF of probe load, 8.89 fF of extracted
wiring and about 11.1 fF of devices (junctions 3.3 fF, gate overlaps 2.4 fF, half the on
channels 5.4 fF), 220 fF in all. That puts the pole at 642 MHz and the loss at 100 MHz at
0.104 dB, plus 0.010 dB for the divider of Ron into 1 MOhm, 0.114 dB in all. The 0.5 pF on each
IF node does not enter V(PROBE)/V(IF), because the bench drives the ratio from the IF node
itself. A Ron twice as large would read about 0.5 dB.

| view | loss at typ, sel 0 / 1 | worst of five corners | run |
|---|---|---|---|
| hand calculation | 0.114 dB | | above |
| reference schematic, probe bench | 0.1460 / 0.1462 dB | 0.1996 dB (slow, sel 1) | `studies/probe_mux/probe_extracted.py`, 2026-12-23 |
| extraction, probe bench | 0.1535 / 0.1538 dB | 0.2102 dB (slow, sel 1) | the same |

The worst loss leaves 0.79 dB to the row's 1 dB (probe_loss). The phase is -10.2 degrees at
typ and -12.0 degrees at slow on the extraction. These runs hold the sizes of issue 16, whose
IF level sits 61 mV higher (sizes.toml [plan] if_dc_v 1.557 V); with the sizes of issue 15
(2026-12-22) the same script read 0.1401 / 0.1402 dB and 0.1895 dB on the schematic, 0.1472 /
0.1476 dB and 0.1996 dB on the extraction.

## The kit's KLayout LVS deck

`make klvs` (`tafgrid klvs --out build CELL ...`) runs the kit's own deck,
`$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py`, on each cell's and
tile's GDS against its reference schematic. We pass it one option, `--run_mode=deep`, for the
reason given below, and the deck compares in its strict port mode. Every run gets a fresh
folder, build/klvs/CELL/, with the deck's reference, the command line (klvs.cmd), the deck's
output (klvs.out), its log, the .lvsdb and the extracted netlist. A run takes 3 to 5 s.
`tests/test_klvs.py` runs the deck on every cell of the registry and on every tile, so
`make test` covers it.

The deck reads device cards only (M, C, R, Q, L, D). An X card of a kit device is read as a call
of an undefined subcircuit and drops out of the comparison. The schematics keep their X cards,
which netgen and signoff read, and `tafgrid.klvs` writes the deck its own copy,
CELL.reference.spice. In that copy each X card takes the deck's prefix letter for its model,
from the PREFIX_MAP of the deck's globals.lvs. For example, `XA1 CA BA EA VSS npn13G2 Nx=10`
becomes `QA1 CA BA EA VSS npn13G2 Nx=10 we=0.07u le=0.9u`. An npn13G2 card without an emitter
size gets the default of the kit's PCell (0.07 x 0.9 um), which is what our generators draw. A
call of one of our own subcircuits stays an X card, and the called schematic
(schematics/MODEL.spice) is converted and written ahead of it; pair_tile calls hbt_pair,
rppd_array and cmim_array this way, and the deck then compares the four circuits one by one. A
call with parameters is refused, since the called schematic is drawn at its defaults. A test
holds the copy equal to the schematic in circuits, ports, devices, nets and parameters, apart
from the emitter. Only the models tried with the deck are converted (npn13G2, rppd, cap_cmim,
dantenna, dpantenna, sg13_hv_nmos, sg13_hv_pmos, ptap1, ntap1, and the ESD cells diodevdd and
diodevss of both classes). Any other model, card or line stops the run. An ESD card keeps the
models' order VDD PAD VSS, which is the order the deck's reader takes for a D card of these
models (custom_reader.lvs).

The deck exits 0 on "Netlists don't match", and its wrapper prints PASS whenever the log holds
the positive line, so neither counts as a verdict (finding R3). A run passes only when all of
the following hold:

- the deck exits 0 within 120 s;
- its log, .lvsdb and extracted netlist are newer than klvs.cmd;
- the log holds "Congratulations! Netlists match." and not "Netlists don't match";
- the comparison ran in deep mode and in strict port mode;
- no other ERROR, WARNING or Traceback line appears in the log or the output;
- the log names this run's own layout and reference;
- the .lvsdb has every circuit, device, net and pin matched, at least one device, and no error
  message.

A port mismatch appears only as a message in the .lvsdb. Every other outcome fails with a
one-line reason.

### Why the deck failed, and what was changed

The deck at its defaults failed on sub_grid, guard_ring and every tile. Each cause was read in
the deck's code and in the .lvsdb of a run (`tafgrid klvs` on the fifteen cells at ccdb4fe):

| cell | what the deck said | cause |
|---|---|---|
| gm_stage, bias_gen | "Port mismatch 'A1,B1,VBRF' vs. 'VBRF'", "'A1,A2,B,C,TOP,VBT' vs. 'VBT'" | flat mode (the default of `--run_mode`) flattens the layout before it extracts nets, so every label of every subcell names the net it sits on; a tile's port net then carries the subcells' pin names beside its own, and strict port mode (`flag_missing_ports`) refuses it |
| quad_stage, load_filter, level_shifter | "Matching nets A2,LOP vs. LON from an ambiguous group of nets", then a mismatch | these tiles are mirror-symmetric, so LOP and LON (OUTP and OUTN, IFP and IFN) are alike in topology. The comparer settles such a group by name, and the flat names ("A2,LOP") match no reference name, so it pairs them by chance and pairs them crossed |
| level_shifter | port mismatches beside the above | the same subcell labels as gm_stage |
| pair_tile | no run: the converter took no subcircuit call | its schematic calls hbt_pair, rppd_array and cmim_array |
| sub_grid, guard_ring | "Netlists don't match", no circuit on either side of the .lvsdb | a cell with no device has nothing to compare. The deck's RF MOS mapping (rfmos_model_mapping.lvs) ends with `purge_devices` and `purge` on the layout's netlist, and `simplify` purges both netlists again; `purge` removes a circuit with no device and only floating nets, so neither side keeps a circuit. With `--no_simplify` the extracted netlist was still empty (scratch run) |

What was changed, on our side only:

- **Deep mode for every cell and tile.** In deep mode the deck extracts each cell of the
  hierarchy on its own, and a net takes the names of the labels of its own cell. Our tiles
  label their ports in the top cell (the compiler does), so the tile's nets carry exactly those
  names, the port check passes on its merits, and the comparer can settle LOP against LON by
  name. The alignment step then flattens every layout cell that has no circuit of the same name
  in the reference (the kit's PCells, and our subcells under a parameter-suffixed name), so the
  comparison is still device for device on the flat tile. A reference with LOP and LON swapped
  in quad_stage's body now fails (test), as do a tile's port label moved onto another net and
  a subcell's label put in the tile's top cell on another net (tests).
- **Dummies are compared.** In flat mode the deck purged every device with all terminals on one
  net (`purge_devices`, before the alignment), so the reference left our dummies out and a
  missing dummy went unseen. In deep mode the purge sees each PCell's device with its terminals
  apart (the dummy's ties are drawn in our cell, above the PCell), so the dummies reach the
  comparison. The deck's copy now holds every device of the schematic, and a reference with one
  of switch_quad's dummies removed fails (test).
- **sub_grid and guard_ring are described as the kit's tap device.** The kit describes a
  substrate tie as ptap1 (TIE to the substrate) and a well tie as ntap1 (TIE to the NWell). Its
  ptap1 PCell draws a Substrate box (layer 40/0) over the tap's Activ with a `sub!` text on TEXT
  (63/0), and the deck extracts a ptap1 wherever the Substrate marker over p+ Activ meets such a
  text (general_derivations.lvs, tap_extraction.lvs); for ntap1 it looks for an NWell holding a
  `well` text. The standalone sub_grid and guard_ring now draw that marking
  (`guard_ring.mark_tie`), and their schematics hold one card, for example
  `XR1 VSS sub ptap1 A=92.5444p P=38.48u` for sub_grid at its defaults (the plate 9.62 um
  square). The deck compares the tie's area and perimeter (`CustomTap`, with no tolerance
  stated); a reference 1 % short in area fails (test). The marking is a marker layer and a
  text: no mask changes, and signoff's drc passes both cells. A ring drawn inside another cell
  through `guard_ring.draw()` gets no marking and stays a plain tap on that cell's VSS or VCC.
  signoff's lvs still reads ptap1 as a wire and refuses both cells (the two `tool:` rows of
  `signoff/pending`); netgen now takes ptap1 as a black box, compares its A and P, and matches
  the compiler's netlist of both cells against their references.

No other deck option is used: no `--ignore_top_ports_mismatch`, `--purge`, `--purge_nets`,
`--no_simplify` or `--implicit_nets`.

One weakness stays. In deep mode a label inside a subcell names only the subcell's own net, and
the alignment flattens that net away, so a pin label moved inside one of a tile's subcells is
not seen by the tile's run (`tests/test_klvs.py::test_subcell_label_moved_onto_another_net_fails`,
hbt_pair's CA label moved onto its CB label's point, or onto the point of gm_stage's VBRF label, still matches). The
connectivity such a label sits on is unchanged, so the tile's circuit is compared in full; what
goes unchecked is the label text itself. Each primitive's own run checks its labels, but at its
defaults only, not at the tile's parameters. It is the listed miss
`tafgrid:miss:klvs_subcell_label`.

Results (`make klvs` on the nine cells and six tiles, deep mode, 2026-12-23, one run at a time
under `taskset -c 0,1`: 55.2 s in all, the seconds below as `tafgrid klvs` prints them):

| cell | verdict | device pairs | s |
|---|---|---|---|
| hbt_pair | match | 2 (m=2 each) | 3.8 |
| switch_quad | match | 5 (the dummies as one m=4) | 3.9 |
| rppd_array | match | 3 (the dummies as one) | 4.2 |
| cmim_array | match | 1 (m=4) | 3.3 |
| sub_grid | match | 1 (ptap1) | 3.2 |
| guard_ring | match | 1 (ptap1); the ntap kind matches one ntap1 (test) | 3.4 |
| rf_pad | match | 2 | 3.6 |
| probe_mux | match | 6 | 3.4 |
| hbt_single | match | 1 (m=2) | 3.2 |
| pair_tile | match | 6, in four circuits | 3.4 |
| gm_stage | match | 13 | 3.9 |
| quad_stage | match | 13 | 3.6 |
| load_filter | match | 5 | 3.5 |
| level_shifter | match | 15 | 4.0 |
| bias_gen | match | 12 | 4.3 |

Why hbt_pair first failed: with the schematic as written, the deck's reference
netlist came out empty. Its reader turned the four X cards into calls of an empty subcircuit
`NPN13G2(NX=10)`, which the alignment step flattened away. With Q cards the devices still did
not match, because the reference gave we = le = 0 against the layout's 0.07 and 0.9 um. With Q
cards and the PCell's emitter, the cell matched. rf_pad and probe_mux failed the same way with
their X cards before the copy was written.

Limits of the deck: it compares diode area and perimeter within 1 %. A dpantenna with
l = 11.5 um in the reference matched a drawn 11.44 um (scratch run, flat mode).

