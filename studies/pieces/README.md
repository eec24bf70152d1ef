# The benches with the laid-out pieces

We run dc, conv, noise and compress on mixer_top with some or all of the five piece tiles in place
of their reference schematics. Magic's "c" extraction gives the wires no resistance, and the two
resistive faults of the fourth review (U1, the tail strap; U2, CD's return) don't show in it.
five_r puts the wires back: each piece is the netlist that `tafgrid extract` writes and signoff
simulates, every net a resistor network between its devices' terminals (docs/extraction.md).

| view | gm_stage | quad_stage | load_filter, level_shifter, bias_gen |
|---|---|---|---|
| schematic | reference | reference | reference |
| gm_stage | "c" with the six Q1/Q2 leads (studies/gm_leads/nf_leads.py) | reference | reference |
| quad_stage | reference | "c" | reference |
| both | "c" with the six leads | "c" | reference |
| five | "c" with the six leads | "c" | "c" |
| five_c | "c" | "c" | "c" |
| five_r | `tafgrid extract`, typ | `tafgrid extract`, typ | `tafgrid extract`, typ |
| five_r_high | `tafgrid extract`, high | `tafgrid extract`, high | `tafgrid extract`, high |

"c" is build/extracted/CELL.spice (`signoff extract`). five_r takes build/extracted_r/typ/CELL.spice,
the wires at the kit's typical sheet and via resistances, and five_r_high takes
build/extracted_r/high/CELL.spice, the wires at the high-end values of the kit's Magic rules with
Magic's capacitance at the hrhc style. mixer_core, mixer_top, rf_pad and probe_mux stay reference
schematics in every view. In five_r each device has nodes of its own, so the conv deck's vce
lines read every device: QT becomes QT and QT.2, Q1 Q1 and Q1.2, and so on; vce_peak_v takes
them all, QT's figures the lesser of its two.

## Probes

The conv bench's `* vce` lines probe nets such as xdut.xcore.xgm.tail, which in a view may be
one node of the net's network and not QT's collector. Each view gets its own copy of conv.sp
whose vce lines read the device's own terminals, with those nodes added to wrdata, and a copy of
compress.sp with a second record of QT's collector and emitter. The device is found by its
collector and emitter nets in the "c" netlist, whose card names the resistive netlists keep.
`probes.py` reads the netlists and writes the copies, and `view_post.py` is the post script of
both. The reader takes a kit card (npn13g2, rppd, cap_cmim), a plain R or C and a comment, and
fails on any other line with its file and line number.

## The span view, retired

The view five_spans (`span_view.py`, last at commit 3f5d0d0) stood in for the wires' resistance
before `tafgrid extract` existed: each piece's "c" extraction with one lumped resistor for each
branch of its drawn spans, solved by tafgrid.leads on the GDS, from a table of branches for each
tile. five_r does the same job without the view's simplifications. The devices of one half have
leads of their own, branches from one port share the metal near it, and the nets without a span
(the bias lines, the LO feeds, the IF caps, QS1's and QS2's collectors) carry their resistance
too. The branch tables also had to follow every change of `tafgrid spans`, and they stopped
building when the series spans came in (commit 1f49770: "quad_stage clo part 0: 0 branches in
the table"). So we removed the view and its tests. The five_spans figures further down are
history and name the commit they ran at.

## Run

    make extract PYTHON=.venv/bin/python   # layouts, Magic's "c" (build/extracted), tafgrid extract (build/extracted_r)
    .venv/bin/python studies/pieces/views.py [--build build] [--views schematic,five,five_c,five_r,five_r_high] [--jobs 2]
    .venv/bin/python studies/pieces/views.py --imbalance [--even] [--jobs 2]
    .venv/bin/python studies/pieces/views.py --series 0,1,2,4 [--corner slow] [--wires typ|high]

The default views are schematic, five and five_r. The GDS are read from BUILD/gds and the
extractions from BUILD/extracted and BUILD/extracted_r, so a patched copy or the mended layouts
run with `--build`. The views, decks and runs go to BUILD/views/VIEW (`--out` for another
folder). Each view runs `signoff sim` with a study configuration (BUILD/views/VIEW/signoff.toml)
that includes signoff/mixer.limits.toml and points [library] schematic at the view's folder:

    signoff sim VIEW/signoff.toml conv --schematic --samples 40 -j 2
    signoff sim VIEW/signoff.toml noise compress dc --schematic --samples 0 -j 2

The two calls are needed because signoff draws the samples for every bench named with
`--samples`, not only for conv's loft_mc row. The samples are signoff's own: run k of the 40 uses
`.option seed=k` with the kit's mismatch libraries (hbt_typ_mismatch and the others), where each
npn13G2 draws its area factor (sigma 10 %) in netlist order. Because a view's netlist lists the
devices in another order, sample k of one view is not the same draw device by device as sample
k of another. At most `--jobs` ngspice runs are at once, each on one thread (signoff's .spiceinit).

`--series` runs noise at one corner on five_r (five_r_high with `--wires high`) with each of
CF1's two plates (load_filter's capacitor whose top plate is on OUTP) given the extra ohm in
series, through the same insertion as the pair budget's check below.

The older conv study (`conv_pieces.py`, five views at the five corners) is
`views.py --views schematic,gm_stage,quad_stage,both,five --benches conv --samples 0`.

Tests: `tests/test_probes.py` and `tests/test_views.py`, under 1 s.

## The pair budget

Architecture section 9 holds the two halves of each differential path within 0.5 ohm. The check
adds 0.5 ohm and then 2 ohm to one half of one pair kind at a time in five_r, and reads loft_db at
the fast corner against the same view without the extra.

A half is a set of device pins, found in the piece's five_r netlist by the card's model and the
nets of its other pins. The net of a node is its name before "__", so e2__3 is on e2.

| case | piece | pins that take the extra | cards |
|---|---|---|---|
| degeneration | gm_stage | Q2's emitters (npn13g2 with its base on b2) | 2 |
| collectors | gm_stage | Q2's collectors | 2 |
| quad emitters | quad_stage | the emitters on C2 (Q5 and Q6) | 4 |
| loads | load_filter | RL2's OUTN end (rppd between VCC and OUTN) | 2 |
| followers | level_shifter | RS2's IFN end (rppd between fn and IFN) | 1 |
| degeneration, e1 side | gm_stage | Q1's emitters (base on b1) | 2 |

Each pin moves onto a node of its own and a resistor joins it to the old node, for example
`Rseries_X22_3 e2__4 e2__4_X22 1`. The pins of a half are in parallel, so each takes the card
count times the extra (1 ohm on each of Q2's two emitters for 0.5 ohm), which adds the extra to
the half where its devices share the current evenly. A case whose cards are not found, or not in
the count of the table, fails with the case's name.

Run of 2026-12-23 at commit c66fc98, on the layouts and extractions of `make extract` in the same
tree, on an 8-core machine shared with other work:

    .venv/bin/python studies/pieces/views.py --imbalance --jobs 2     # 13 conv runs in 55 s, 7.6 to 11.6 s a run

loft_db at fast in dB, its move against the row "none" in parentheses; the last column is
five_spans on the mended layouts (commit 68f41a5, below):

| half with the extra | five_r, +0.5 ohm | five_r, +2 ohm | five_spans, +0.5 / +2 ohm |
|---|---|---|---|
| none | 43.24 | | 42.86 |
| degeneration, e2 side | 41.39 (-1.85) | 36.89 (-6.34) | 40.92 (-1.94) / 36.40 (-6.46) |
| collectors | 43.24 (+0.00) | 43.24 (+0.00) | 42.86 (-0.00) / 42.86 (-0.00) |
| quad emitters | 43.03 (-0.21) | 42.41 (-0.83) | 42.86 (+0.01) / 42.89 (+0.03) |
| loads | 43.24 (+0.01) | 43.26 (+0.02) | 42.86 (+0.01) / 42.88 (+0.03) |
| followers | 43.24 (+0.00) | 43.24 (+0.00) | 42.86 (+0.00) / 42.87 (+0.01) |
| degeneration, e1 side | 45.02 (+1.79) | 43.98 (+0.75) | 44.86 (+2.01) / 44.43 (+1.58) |

five_r reads 0.5 ohm on e2's side as 1.85 dB of loft, 0.09 dB less than five_spans' 1.94 dB, and
2 ohm as 6.34 dB, 0.12 dB less than 6.46 dB. Both stay close to the budget's estimate of 1.9 and
6.0 dB (docs/cells.md, "Span budgets"). Without an extra five_r reads 43.24 dB, as the whole
five_r run of issue 24 did at fast, 0.38 dB above five_spans. On e1's side 0.5 ohm gains 1.79 dB
(five_spans 2.01) and 2 ohm 0.75 dB (1.58). Q2's emitter lead is 0.41 ohm above Q1's, so an extra
on e1 first balances it and past that unbalances the other way, and at 2 ohm, 1.59 ohm past
balance, the two views part by 0.83 dB.

The quad emitters are where the views differ in kind. five_spans put its resistor between C2 and
one node shared by the four quad emitters, in series with Q2's collector and common to Q5 and Q6,
so it could not unbalance the switching. Here each of the four emitters takes four times the
extra (8 ohm for 2 ohm), which degenerates Q5 and Q6 and not Q3 and Q4, and costs 0.21 and
0.83 dB. A diagnostic run at the same commit with the extra as one resistor at quad_stage's C2
port instead read 43.24 and 43.25 dB (+0.00 and +0.02 dB), as five_spans did. The drawn
emitters pair of quad_stage is 0.002 ohm apart, so neither placement comes near. Collectors,
loads and followers move loft by 0.02 dB or less even at 2 ohm.

`--even` first makes every pair's halves equal, from `tafgrid spans`' pair figures at typ
interconnect (spans.measure on BUILD/gds). The difference goes on the lighter half's pins, as an
extra of its own: 0.41 ohm on Q1's emitters, 0.26 on Q2's collectors, 0.11 on Re's tail ends of
e1, 0.09 on QF2's collector, 0.08 on RL2's OUTN end, and 0.03 or less on each of the others. Run
at the same commit, `views.py --imbalance --even --jobs 2`, 86 s (the spans measured, then 13 conv
runs in 62 s):

| half with the extra | evened, +0.5 ohm | evened, +2 ohm |
|---|---|---|
| none | 45.09 | |
| degeneration, e2 side | 43.35 (-1.75) | 38.28 (-6.82) |
| collectors | 45.10 (+0.00) | 45.10 (+0.00) |
| quad emitters | 44.80 (-0.30) | 43.96 (-1.14) |
| loads | 45.10 (+0.01) | 45.12 (+0.02) |
| followers | 45.10 (+0.00) | 45.10 (+0.01) |
| degeneration, e1 side | 46.06 (+0.97) | 42.01 (-3.08) |

Evening the halves raises loft at fast by 1.86 dB. 0.5 ohm on e1's side still gains 0.97 dB, so
the evened view keeps an LO line of its own that the nine pair figures do not account for.

## Figures with the wires' resistance (issue 23)

Runs of 2026-12-23 with the code of commit 040e372, layouts of issue 22, on an 8-core machine
with several runs side by side (each `signoff sim` with `-j 3` or `-j 2`, one thread a run):

    .venv/bin/python studies/pieces/views.py --views five_r --jobs 3                  # conv 120 s, the rest 184 s
    .venv/bin/python studies/pieces/views.py --views five_c --jobs 2                  # 124 s, 146 s
    .venv/bin/python studies/pieces/views.py --build COPY/build --views five_r --jobs 3   # planted: 125 s, 185 s
    .venv/bin/python studies/pieces/views.py --build COPY/build --views five_c --jobs 2   # planted: 105 s, 144 s
    .venv/bin/python studies/pieces/views.py --build I16/build --views five_r --jobs 3    # issue 16: 130 s, 168 s

COPY is a copy of the tree with `tests/faults/tail_strap_narrow.patch` and `cd_return_thin.patch`
applied, its own `make layouts`, `signoff extract` and `tafgrid extract --out COPY/build`. I16 is
a checkout of commit 346e475 (the layout the fourth review measured) with its own venv, `make
layouts` and `signoff extract`, and today's `tafgrid extract --out I16/build`. The rows' worst
figures are in docs/mixer.md, "Rows with the laid-out pieces".

Each figure at typ / slow / fast / slowhbt_lowres / fasthbt_highres:

| figure | five_c | five_r | planted, five_r | issue 16, five_r |
|---|---|---|---|---|
| gain_db | 11.71 / 11.26 / 12.01 / 11.46 / 11.78 | 11.07 / 10.65 / 11.32 / 10.77 / 11.16 | 10.25 / 9.81 / 10.53 / 9.89 / 10.42 | 10.40 / 9.99 / 10.65 / 10.06 / 10.55 |
| loft_db | 45.34 / 46.98 / 43.67 / 42.79 / 47.93 | 44.98 / 46.76 / 43.15 / 42.53 / 47.43 | 36.67 / 41.08 / 32.43 / 34.72 / 38.61 | 35.89 / 39.98 / 31.91 / 33.66 / 38.12 |
| vce_peak_v | 1.289 / 1.316 / 1.258 / 1.276 / 1.297 | 1.304 / 1.330 / 1.272 / 1.291 / 1.311 | 1.304 / 1.330 / 1.276 / 1.292 / 1.312 | 1.296 / 1.323 / 1.268 / 1.285 / 1.303 |
| QT Vce least, -30 dBm | 0.488 / 0.477 / 0.495 / 0.476 / 0.496 | 0.483 / 0.472 / 0.489 / 0.471 / 0.491 | 0.450 / 0.441 / 0.454 / 0.435 / 0.460 | 0.451 / 0.443 / 0.454 / 0.437 / 0.461 |
| nf_static_db | 5.46 / 5.81 / 5.15 / 5.57 / 5.40 | 6.16 / 6.60 / 5.77 / 6.19 / 6.20 | 9.01 / 9.30 / 8.78 / 9.07 / 9.00 | 8.02 / 8.34 / 7.74 / 8.07 / 8.02 |
| nf_core_db | 5.19 / 5.53 / 4.87 / 5.29 / 5.13 | 5.88 / 6.31 / 5.49 / 5.91 / 5.91 | 8.71 / 8.99 / 8.47 / 8.77 / 8.70 | 7.72 / 8.04 / 7.44 / 7.77 / 7.72 |
| nf_pad_rise_db | 0.278 / 0.282 / 0.274 / 0.279 / 0.277 | 0.285 / 0.290 / 0.281 / 0.285 / 0.286 | 0.305 / 0.307 / 0.303 / 0.306 / 0.305 | 0.300 / 0.302 / 0.298 / 0.300 / 0.300 |
| p1db_dbm | -10.99 / -11.55 / -10.57 / -10.71 / -11.32 | -10.39 / -10.99 / -9.86 / -10.00 / -10.75 | -9.69 / -10.26 / -9.18 / -9.27 / -10.07 | -9.74 / -10.34 / -9.22 / -9.35 / -10.10 |
| QT Vce least, -8 dBm | 0.431 / 0.422 / 0.436 / 0.419 / 0.439 | 0.423 / 0.415 / 0.427 / 0.411 / 0.432 | 0.369 / 0.361 / 0.371 / 0.354 / 0.380 | 0.375 / 0.370 / 0.376 / 0.360 / 0.386 |
| idd_ma | 5.151 / 4.563 / 5.802 / 5.512 / 4.802 | 5.123 / 4.540 / 5.767 / 5.479 / 4.777 | 5.122 / 4.540 / 5.766 / 5.479 / 4.777 | 5.106 / 4.527 / 5.746 / 5.460 / 4.763 |

loft_mc, least / greatest / mean of the 40 samples: five_c 36.47 (sample 7) / 49.24 / 44.13;
five_r 35.92 (sample 7) / 50.75 / 44.61; planted five_r 32.17 (sample 7) / 39.27 / 37.04;
issue 16 five_r 31.24 (sample 7) / 42.62 / 37.00. five_c on the planted copy reads as five_c on
the mended layouts, to 0.01 dB in every figure (NF 5.81, loft 42.79 dB, loft_mc 36.47 dB): "c"
does not see either fault.

Diagnosis runs (noise at slow, one run each): five_r 6.60 dB; five_r with gm_stage's "c"
netlist 6.27; with five_spans' gm_stage 6.57; with the four other pieces' "c" netlists 6.12;
with load_filter's alone "c" 6.13, bias_gen's 6.60, level_shifter's 6.60, quad_stage's 6.57;
with load_filter's wire resistors divided by 1,000 6.13. load_filter's IF-pole capacitors
reach the output through 4.26 ohm each (one TopVia1 cut and a Via3/Via4 stack from one unit's
top plate to the other's bottom plate), and the noise bench reads the output at 2.4 GHz, where
those capacitors hold the node.

A first five_r run spread Magic's capacitance to VSS over VSS's nodes by metal area, which put
85 % of it on CD's bottom plate; on the planted copy (149 ohm from that plate to the VSS port)
gain at fast read 9.78 dB against 10.53 dB once that capacitance, most of it to the substrate,
stays on the VSS port (docs/extraction.md, "Where the capacitance goes"). The figures above are
all with the second rule.

## five_r with rf_pad's ESD cells (issue 24)

The same view, run again once rf_pad held the kit's 2 kV ESD cells in place of the antenna
diodes; rf_pad enters as its reference schematic, as before. 2026-12-23, tree of commit 56fef5e:

    .venv/bin/python studies/pieces/views.py --views five_r --out build/views24 --jobs 3   # 308 s in all

| figure | typ / slow / fast / slowhbt_lowres / fasthbt_highres |
|---|---|
| gain_db | 11.06 / 10.65 / 11.32 / 10.77 / 11.16 |
| loft_db | 45.08 / 46.88 / 43.24 / 42.62 / 47.56 |
| vce_peak_v | 1.305 / 1.332 / 1.274 / 1.292 / 1.313 |
| QT Vce least, -30 dBm | 0.483 / 0.472 / 0.489 / 0.470 / 0.491 |
| nf_static_db | 5.90 / 6.34 / 5.52 / 5.93 / 5.94 |
| nf_core_db | 5.88 / 6.31 / 5.49 / 5.91 / 5.91 |
| nf_pad_rise_db | 0.027 / 0.029 / 0.026 / 0.028 / 0.027 |
| p1db_dbm | -10.68 / -11.28 / -10.14 / -10.32 / -11.02 |
| QT Vce least, -8 dBm | 0.422 / 0.414 / 0.426 / 0.410 / 0.431 |
| idd_ma | 5.123 / 4.540 / 5.767 / 5.479 / 4.777 |

loft_mc, least / greatest / mean of the 40 samples: 36.06 (sample 7) / 51.17 / 44.95.

Against the antenna diodes NF at slow falls from 6.60 to 6.34 dB and the pad's rise from 0.290 to
0.029 dB; nf_core_db does not move. P1dB at slow comes 0.29 dB earlier (-10.99 to -11.28 dBm),
as on the schematic, and gain, loft and Vce move by 0.1 dB or 2 mV at most.

## Figures on the mended layouts (issue 22)

Runs of 2026-12-23 at commit 68f41a5 (layouts of issue 22: gm_stage's
tail and CD's return mended, quad_stage's exits trimmed, load_filter's and level_shifter's supply
plates), `taskset -c 0,1`: `views.py --build build` in 673 s. The old drawing of gm_stage through
the two planted cases (`tests/faults/tail_strap_narrow.patch` and `cd_return_thin.patch` on a copy
of the same tree, its own `make layouts` and `signoff extract`): `views.py --build COPY/build
--views five_spans` in 289 s, on two other cores at the same time.

Each row's worst at the five corners (loft_mc: the 40 samples at typ); the five column is the
"c" extractions with gm's six leads, five_spans every drawn span; "patched" is five_spans on the
copy with both planted cases.

| row | limit | schematic | five | five_spans | patched |
|---|---|---|---|---|---|
| conv_gain, dB | >= 8 | 11.70 (slow) | 10.91 (slow) | 10.75 (slow) | 9.93 (slow) |
| nf_static, dB | <= 7 | 5.50 (slow) | 6.02 (slow) | 6.10 (slow) | 8.97 (slow) |
| nf_pad_rise, dB | <= 0.5 | 0.272 (slow) | 0.284 (slow) | 0.285 (slow) | 0.305 (slow) |
| p1db_in, dBm | >= -15 | -11.47 (slow) | -11.15 (slow) | -10.97 (slow) | -10.25 (slow) |
| loft_corners, dB | >= 30 | 40.18 (slowhbt_lowres) | 42.07 (slowhbt_lowres) | 42.43 (slowhbt_lowres) | 31.99 (fast) |
| loft_mc, dB | >= 30 | 37.70 (sample 34) | 35.86 (sample 7) | 35.81 (sample 7) | 31.89 (sample 7) |
| supply_current, mA | <= 8 | 5.80 (fast) | 5.80 (fast) | 5.79 (fast) | 5.79 (fast) |
| vce_peak, V | <= 1.5 | 1.235 (slow) | 1.314 (slow) | 1.313 (slow) | 1.312 (slow) |
| QT's least Vce at -30 dBm, V | | 0.476 | 0.472 | 0.468 | 0.434 (slowhbt_lowres) |
| QT's least Vce at -8 dBm, V | | 0.420 | 0.411 | 0.406 | 0.350 (slowhbt_lowres) |

five_spans at each corner (typ / slow / fast / slowhbt_lowres / fasthbt_highres):

| figure | five_spans, mended | patched |
|---|---|---|
| gain_db | 11.17 / 10.75 / 11.43 / 10.89 / 11.26 | 10.38 / 9.93 / 10.65 / 10.03 / 10.53 |
| loft_db | 44.94 / 46.96 / 42.86 / 42.43 / 47.53 | 36.23 / 40.63 / 31.99 / 34.27 / 38.19 |
| vce_peak_v | 1.287 / 1.313 / 1.256 / 1.274 / 1.295 | 1.288 / 1.312 / 1.261 / 1.276 / 1.296 |
| QT Vce least, -30 dBm | 0.481 / 0.471 / 0.487 / 0.468 / 0.489 | 0.448 / 0.439 / 0.452 / 0.434 / 0.458 |
| nf_static_db | 5.78 / 6.10 / 5.48 / 5.89 / 5.71 | 8.77 / 8.97 / 8.59 / 8.87 / 8.70 |
| nf_core_db | 5.50 / 5.82 / 5.20 / 5.61 / 5.43 | 8.46 / 8.67 / 8.29 / 8.57 / 8.40 |
| nf_pad_rise_db | 0.281 / 0.285 / 0.278 / 0.282 / 0.281 | 0.304 / 0.305 / 0.302 / 0.304 / 0.303 |
| p1db_dbm | -10.38 / -10.97 / -9.85 / -9.99 / -10.74 | -9.69 / -10.25 / -9.18 / -9.27 / -10.08 |
| QT Vce least, -8 dBm | 0.419 / 0.411 / 0.422 / 0.406 / 0.428 | 0.364 / 0.357 / 0.367 / 0.350 / 0.376 |
| idd_ma | 5.139 / 4.553 / 5.787 / 5.498 / 4.791 | 5.138 / 4.553 / 5.786 / 5.498 / 4.791 |

loft_mc in five_spans: least 35.81 dB (sample 7), greatest 51.27, mean 45.00 (mended); least
31.89 (sample 7), greatest 39.20, mean 36.71 (patched).

With the mends every binding row holds in five_spans: the drawn spans take 0.16 dB of gain, 0.08
dB of NF and 0.2 dB of P1dB beyond the five view, and loft_db rises by 0.4 dB at the worst corner.
The patched copy misses nf_static at every corner (149 ohm on CD's return in this floor plan,
81.3 ohm in the layout of issue 16) and keeps 1.99 dB of loft at fast and 1.89 dB of loft_mc over
30 dB, so the tail fault alone is not caught by the rows at this level of mismatch; the span
check catches both (docs/cells.md, "Span budgets"). QT's Vce at -8 dBm stands 6 mV over the
0.4 V where the model's range starts (design-review T3), at slowhbt_lowres.

## Figures on the layout of issue 16 (the fourth review's)

Runs of 2026-12-23 at commit 346e475 (layouts and extractions of 4275e55, which are those of
687f5e5), `taskset -c 0,1`:
`views.py --build build` in 684 s, `views.py --imbalance` in 57 s, `views.py --imbalance --even`
in 57 s. Each cell reads schematic / five / five_spans.

conv, RF -30 dBm (the vce columns at each HBT's own terminals):

| corner | gain_db | loft_db | vce_peak_v | QT Vce at the op. point | QT Vce least |
|---|---|---|---|---|---|
| typ | 12.15 / 11.33 / 10.52 | 42.64 / 44.09 / 35.53 | 1.205 / 1.282 / 1.281 | 0.500 / 0.497 / 0.468 | 0.488 / 0.484 / 0.449 |
| slow | 11.70 / 10.92 / 10.11 | 44.04 / 45.90 / 39.64 | 1.235 / 1.309 / 1.306 | 0.489 / 0.486 / 0.461 | 0.477 / 0.474 / 0.441 |
| fast | 12.46 / 11.60 / 10.77 | 41.08 / 42.20 / 31.53 | 1.176 / 1.252 / 1.254 | 0.507 / 0.503 / 0.470 | 0.495 / 0.490 / 0.452 |
| slowhbt_lowres | 11.92 / 11.06 / 10.19 | 40.18 / 41.61 / 33.29 | 1.202 / 1.270 / 1.270 | 0.488 / 0.485 / 0.454 | 0.476 / 0.472 / 0.434 |
| fasthbt_highres | 12.20 / 11.42 / 10.66 | 45.01 / 46.59 / 37.77 | 1.205 / 1.290 / 1.288 | 0.508 / 0.505 / 0.478 | 0.496 / 0.493 / 0.459 |
| worst | 11.70 / 10.92 / 10.11 (slow) | 40.18 / 41.61 (slowhbt_lowres) / 31.53 (fast) | 1.235 / 1.309 / 1.306 (slow) | 0.488 / 0.485 / 0.454 (slowhbt_lowres) | 0.476 / 0.472 / 0.434 (slowhbt_lowres) |

vce_peak_v is a follower's in every run (QF1 on the schematic, QF1 or QF2 in the others).

loft_mc, the 40 samples at typ:

| view | least loft_db | greatest | mean | least gain_db |
|---|---|---|---|---|
| schematic | 37.70 (sample 34) | 44.23 | 42.17 | 11.95 (sample 34) |
| five | 35.64 (sample 7) | 48.47 | 43.93 | 11.13 (sample 30) |
| five_spans | 31.04 (sample 7) | 42.25 | 36.60 | 10.33 (sample 30) |

noise, LO static:

| corner | nf_static_db | nf_core_db | nf_pad_rise_db |
|---|---|---|---|
| typ | 5.17 / 5.69 / 7.73 | 4.90 / 5.41 / 7.43 | 0.268 / 0.280 / 0.298 |
| slow | 5.50 / 6.02 / 7.96 | 5.23 / 5.74 / 7.66 | 0.272 / 0.284 / 0.299 |
| fast | 4.85 / 5.39 / 7.53 | 4.58 / 5.12 / 7.23 | 0.264 / 0.277 / 0.296 |
| slowhbt_lowres | 5.24 / 5.80 / 7.84 | 4.97 / 5.52 / 7.54 | 0.269 / 0.281 / 0.298 |
| fasthbt_highres | 5.13 / 5.63 / 7.66 | 4.87 / 5.35 / 7.36 | 0.268 / 0.280 / 0.297 |
| worst (slow) | 5.50 / 6.02 / 7.96 | 5.23 / 5.74 / 7.66 | 0.272 / 0.284 / 0.299 |

compress, with QT's least Vce over the kept period (the last 10 ns) of the -8 dBm step, read at
QT's own terminals (design-review T3):

| corner | p1db_dbm | gain_ref_db | QT Vce at -8 dBm |
|---|---|---|---|
| typ | -11.06 / -10.54 / -9.74 | 12.15 / 11.33 / 10.52 | 0.432 / 0.424 / 0.371 |
| slow | -11.47 / -11.12 / -10.33 | 11.70 / 10.91 / 10.10 | 0.423 / 0.415 / 0.365 |
| fast | -10.76 / -10.00 / -9.23 | 12.47 / 11.60 / 10.77 | 0.437 / 0.428 / 0.371 |
| slowhbt_lowres | -10.83 / -10.19 / -9.34 | 11.93 / 11.07 / 10.19 | 0.420 / 0.411 / 0.356 |
| fasthbt_highres | -11.34 / -10.87 / -10.11 | 12.20 / 11.41 / 10.66 | 0.441 / 0.432 / 0.382 |
| worst | -11.47 / -11.12 / -10.33 (slow) | 11.70 / 10.91 / 10.10 (slow) | 0.420 / 0.411 / 0.356 (slowhbt_lowres) |

dc, idd_ma: 5.151 / 5.151 / 5.122 (typ), 4.563 / 4.563 / 4.540 (slow), 5.802 / 5.802 / 5.765
(fast), 5.512 / 5.512 / 5.479 (slowhbt_lowres), 4.802 / 4.801 / 4.776 (fasthbt_highres); worst
5.802 / 5.802 / 5.765 mA (fast).

The schematic and five columns equal the figures of docs/mixer.md and of the fourth review's
five view (loft 41.61 dB at slowhbt_lowres, P1dB -11.12 dBm at slow). In five_spans, nf_static
misses its 7 dB at every corner (U2, CD's 81.3 ohm return), loft_corners keeps 1.53 dB and
loft_mc 1.04 dB over 30 dB (U1's tail, 5.5 ohm heavier on e2's side), and QT's Vce at -8 dBm falls
to 0.356 V, under the 0.4 V where the model's range starts. The gain falls 1.6 dB from the
schematic and keeps 2.1 dB over its 8 dB.

Seconds a run at typ, one thread, run standalone (tests/benchrun.py) on the views' netlists:

| bench | schematic | five | five_spans |
|---|---|---|---|
| conv | 2.06 | 4.44 | 4.87 |
| noise | 0.22 | 0.44 | 0.61 |
| compress | 21.75 | 50.40 | 51.17 |
| dc | 0.13 | 0.18 | 0.18 |

Under signoff on two cores: conv's 45 runs took 45.6, 99.9 and 149.4 s (schematic, five,
five_spans), and noise, compress and dc together 50.9, 170.2 and 145.6 s.

## The pair budget in five_spans

The same check ran first on five_spans, with the extra added to the lumped resistor of one
branch (e2_q2 the branch of Q2's emitters, C2_q5q6 that of the quad emitters on C2, and so on).

On the mended layouts (commit 68f41a5, `views.py --build build --imbalance`, 13 runs in 62 s):

| half with the extra | branch | +0.5 ohm | +2 ohm |
|---|---|---|---|
| none | | 42.86 | |
| degeneration, e2 side | e2_q2 | 40.92 (-1.94) | 36.40 (-6.46) |
| C1/C2 collectors | C2_q2 | 42.86 (-0.00) | 42.86 (-0.00) |
| quad emitters | C2_q5q6 | 42.86 (+0.01) | 42.89 (+0.03) |
| loads | OUTN_rl2 | 42.86 (+0.01) | 42.88 (+0.03) |
| followers | IFN_rs2 | 42.86 (+0.00) | 42.87 (+0.01) |
| degeneration, e1 side | e1_q1 | 44.86 (+2.01) | 44.43 (+1.58) |

0.5 ohm on e2's side costs 1.94 dB, against the 1.9 dB of the budget's derivation
(docs/cells.md, "Span budgets"), and 2 ohm costs 6.5 dB. The same 0.5 ohm on e1's side gains
2.0 dB: the mended gm_stage still leaves Q2's emitter lead 0.41 ohm above Q1's (the emitters
pair), and an extra on e1 balances it, so that imbalance costs about 2 dB of loft today, inside
the budget. The other four kinds move loft by 0.03 dB or less even at 2 ohm.

The first series ran on the layouts of issue 16 (commit 346e475), where the tail put 5.5 ohm more on e2's side;
a second series there first made every pair's halves equal (`--even`: the difference goes on the
lighter half, 5.53 ohm on tail_re1, 0.41 on e1_q1, 1.37 on C1_q3q4 and so on), standing in for
a mended layout before one existed:

| half with the extra | branch | issue 16, +0.5 / +2 ohm | evened, +0.5 / +2 ohm |
|---|---|---|---|
| none | | 31.53 | 44.24 |
| degeneration, e2 side | e2_q2 | 30.83 (-0.70) / 28.99 (-2.53) | 44.27 (+0.03) / 40.05 (-4.20) |
| C1/C2 collectors | C2_q2 | 31.53 (+0.00) / 31.53 (+0.01) | 44.26 (+0.01) / 44.30 (+0.06) |
| quad emitters | C2_q5q6 | 31.54 (+0.01) / 31.57 (+0.04) | 44.29 (+0.05) / 44.44 (+0.20) |
| loads | OUTN_rl2 | 31.54 (+0.01) / 31.56 (+0.03) | 44.25 (+0.01) / 44.27 (+0.03) |
| followers | IFN_rs2 | 31.53 (+0.00) / 31.54 (+0.01) | 44.25 (+0.00) / 44.25 (+0.01) |
| degeneration, e1 side | e1_q1 | 32.29 (+0.76) / 35.02 (+3.49) | 43.15 (-1.09) / 38.44 (-5.81) |

loft_db in dB, its move against the row "none" in parentheses; 13 runs a series, 5.5 to 6.8 s a
run. The extra in the degeneration (e2_q2 is in series with Re2 and tail_re2) is the only kind
that moves loft: 0.5 ohm costs up to 1.1 dB on the evened view, and 2 ohm costs 4.2 to 5.8 dB.
The sign depends on the side, since the imbalance's LO line adds to the view's own at some
angle, so both sides are run. That view gains loft from an extra on e1's side, which offsets the
tail. Collectors, quad emitters, loads and followers
move loft by 0.2 dB or less even at 2 ohm.
