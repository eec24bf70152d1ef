# Tafgrid

Tafgrid compiles RF and analog tiles for IHP SG13G2: a cell generator gives both the GDS and
the SPICE netlist of a cell. Its first product is a 2.4 GHz double-balanced Gilbert mixer test
tile. The specification is `signoff/mixer.limits.toml` (an equal copy of the locked file).

## Set-up

Two commands, from the project's root:

    /usr/bin/python3 -m venv .venv
    .venv/bin/pip install -e ".[test]"

The machine also needs magic, netgen, ngspice, klayout, the IHP SG13G2 kit under `$PDK_ROOT`
(`$PDK_ROOT/ihp-sg13g2`), a Python with the klayout module for the kit's own scripts in
`$PYTHON_EXE` (`.ci/run` takes the project's venv where it is unset), and the sign-off command `signoff`. `.ci/run` checks that each is
there and stops with a message naming the missing one.

## Test command

    make test

It removes `build/`, builds every cell and design from source (`make layouts`), writes the five
pieces' extractions with wire resistance (`make extract`, below), runs pytest
(which also compares each compiler netlist with its reference schematic in netgen, as `make
compare` does, and runs the kit's KLayout LVS deck on every cell and tile, as `make klvs` does), runs
the layout rule script (`make rules`), runs `signoff run signoff/mixer.toml` whole at both
interconnect corners (the second time with `-D wires=high`), and prints `signoff/pending`. CI
fails when either run fails. `.ci/run` installs the above and calls it.

## The kit's KLayout LVS deck

    make klvs         # tafgrid klvs --out build CELL ... TILE ...

runs `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --run_mode=deep` on
each cell and tile against a copy of its reference schematic written for the deck, and passes a
cell only on the deck's "Congratulations! Netlists match." in a log of this run
(`src/tafgrid/klvs.py`; docs/cells.md). Deep mode keeps a subcell's labels off the tile's nets.
All nine cells and six tiles match; sub_grid and guard_ring are described as the kit's
substrate tie ptap1, which the deck compares.

## Compiling a tile

    .venv/bin/tafgrid build designs/NAME.toml

reads a placement description (the form is in `src/tafgrid/placement.py`), places the cells on
its grid, joins the ports that abut, draws its straps and the exits that bring its ports to the
tile's edge, and writes `build/gds/NAME.gds` and `build/spice/NAME.spice`. An error names the
file, the line and the entry. Sizes come from `designs/sizes.toml` as `sizes.KEY`.

## Layout rule script

    make rules        # tafgrid rules --out build CELL ... DESIGN ...

Every guard ring closed, every kit device on the substrate inside a closed ring, each stated
substrate-grid pitch met, and each cell with no device one net. It exits 1 and names the ring,
the device or the contacts on a failure, and on a missing or unreadable GDS.

`make rules` then runs the span check on every tile:

    .venv/bin/tafgrid spans --out build TILE ...

It solves the drawn spans of each piece tile on its metal and vias (tafgrid.leads) and prints a
table of figure, budget and margin at each interconnect corner, typ (the kit's ITF) and high (the
high-end values of the kit's Magic extraction rules): every Q1/Q2 lead at most 2 ohm, CD's
return to VSS at most 2 ohm, the two halves of each differential path within 0.5 ohm, each
mirror resistor's leads within 1 % of it, and every capacitor on a signal or AC-ground node at
most 2 ohm in series, plate to plate through what it serves (docs/cells.md, "Span budgets"). A
span past its budget at either corner, or one that can't be measured, fails by its name.
pair_tile, the compiler's test tile, holds no span.

## The extraction with wire resistance

    make extract      # signoff extract signoff/magic_c.toml PIECES; Magic "c" on rf_pad (src/tafgrid/magic_c.tcl);
                      # tafgrid extract --wires typ, then --wires high, on the pieces and rf_pad

Magic's "c" netlist of each piece tile gives its wires no resistance. `tafgrid extract CELL`
reads that netlist (build/extracted/CELL.spice) and the cell's GDS and writes
build/extracted_r/typ/CELL.spice: the same devices and capacitance, with each net that joins two or
more terminals (device contacts, the port's pins) a resistor network between them, solved on the
drawn metal and vias with the kit's typical sheet and via resistances. build/extracted_r/high/CELL.spice
is the same at the high-end interconnect corner: the high-end sheet and via resistances of the
kit's Magic extraction rules, and Magic's capacitance at their hrhc style, from our own Magic run
on a flat copy of the GDS labelled with the net names. signoff/mixer.toml names
it for gm_stage, quad_stage, load_filter, level_shifter, bias_gen and rf_pad (`extracted =
"build/extracted_r/$wires/{cell}.spice"`, wires from [vars], typ unless `-D wires=high`):
signoff's pex matches it to the schematic and takes it as the netlist that any run on those
cells simulates. Magic sees no device in rf_pad's ESD cells and `signoff extract` refuses it, so
`make extract` runs Magic on it directly and `tafgrid extract` writes the ESD cells from the GDS.
Method, rules and checks: docs/extraction.md.

## The mixer on the schematic

    make sizes        # tafgrid size: designs/sizes.toml (generated), then the size table of docs/mixer.md

The sizing script simulates the kit's npn13G2, rppd and cap_cmim at the specification's corners
(ngspice through spicelib, one thread a run) and sizes the mixer by closed forms; it refuses a
size set whose Vce budget passes 1.5 V. The reference schematics of gm_stage, quad_stage,
load_filter, level_shifter, bias_gen, mixer_core, rf_pad, probe_mux and mixer_top hold its
sizes (`tests/test_sizes.py`). Six benches run under signoff on mixer_top's schematic, since no
layout of it exists yet; each prints `name = number`, the post scripts through the measures in
`src/tafgrid/measure.py`. Figures, margins and the runs that made them: `docs/mixer.md`.

| bench | analysis | figures |
|---|---|---|
| `benches/dc.sp` | operating point | idd_ma |
| `benches/conv.sp`, `conv_post.py` | transient, RF -30 dBm, LO 0 dBm, 5 ns + 10 ns | gain_db, gain_base_db, loft_db, vce_peak_v |
| `benches/noise.sp`, `noise_post.py` | `.noise` at 2.4 GHz, LO static, mixer_top and mixer_core | nf_static_db, nf_core_db, nf_pad_rise_db |
| `benches/compress.sp`, `compress_post.py` | one transient, 12 RF power levels, -40 to -8 dBm | p1db_dbm, gain_ref_db |
| `benches/vce_large.sp`, `vce_large_post.py` | transient, RF -15 dBm, LO 0 dBm, 10 ns + 10 ns | vce_peak_v |
| `benches/probe.sp`, `probe_post.py` | AC at 100 MHz, at sel 0 and 1 | loss_db, phase_deg |

Standalone: `cd benches && ngspice -b conv.sp` (benches/.spiceinit loads the kit's OSDI models),
or `.venv/bin/python tests/benchrun.py benches/probe.sp build/bench/probe typ sel=0` at a corner
with parameters. The three circuit faults of the plan are patches in `tests/faults/`;
`tests/faults/schematic_run.sh FAULT BENCH` runs one bench on a patched copy's schematic.

Test set-up: LO 2.3 GHz from a floating or DC-blocked 100 ohm differential source; LOP and LON
are the quad bases at the on-chip LO bias, and a source with 50 ohm to ground at each pin turns
the quad off (docs/parts.md). RF 2.4 GHz from 50 ohm, AC-coupled on chip.

## Sign-off

`signoff` is a tool the project needs; the project does not write or wrap its checks. Its last
line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list, `signoff/pending`; no release is cut while that list holds a
row.

## Cells built so far

| cell | contents | ports | defaults |
|---|---|---|---|
| hbt_pair | two npn13G2 A and B, m separate devices a side, ABBA in one row, split or shared emitters, closed ptap ring | CA CB BA BB EA EB VSS (E when shared) | nx=10, m=2, split |
| switch_quad | Q3 to Q6 cross-coupled, m rows alternating D Q3 Q4 Q5 Q6 D and D Q6 Q5 Q4 Q3 D (or all in one row, D Q3 Q4 Q5 Q6 Q6 Q5 Q4 Q3 D, with single_row), dummies tied to VSS, substrate columns with a ptap contact at most sub_pitch_um apart, closed ptap ring | OUTP OUTN LOP LON EA EB VSS | nx=4, m=2, sub_pitch_um=2.0 |
| rppd_array | unit rppd (b=0) in one row, a dummy at each end on VSS, groups A (and B, interleaved ABBA) in series or parallel, closed ptap ring | A1 A2 (B1 B2) VSS | w_um=1.0, l_um=4.0, units=2, groups=2, parallel |
| cmim_array | nx x ny cap_cmim, one Metal5 bottom plate, one TopMetal1 top plate | TOP BOT | 2 x 2, 6.99 x 6.99 um |
| sub_grid | ptap plate, Cont at pitch_um in x and y, Metal1 mesh to all four edges; the plate marked as the kit's ptap1 | VSS | 5 x 5, pitch_um=2.0 |
| guard_ring | closed ptap ring (VSS), or ntap ring in an NWell (VCC), around an empty box; the standalone ring marked as the kit's ptap1 (ntap1) | VSS or VCC | 10 x 10 um, ptap, 0.6 um |
| rf_pad | the kit's bondpad PCell (TopMetal2, Passiv opening, nothing under it), a TopMetal2 exit over a stack to the PAD combs of the kit's ESD cells: diodevdd (PAD to VCC) and diodevss (VSS to PAD), in a closed ptap ring; 49.9 fF of junction | PAD VCC VSS | pad_um=80, esd="2kv", count=1 |
| probe_mux | two sg13_hv transmission gates and an inverter; SEL 0 puts IFP on PROBE, SEL 1 IFN; NMOS in a ptap ring, PMOS in an NWell with an ntap ring | IFP IFN PROBE SEL VCC VSS | gates 2/4 um, inverter 1/2 um, l 0.45 um |
| hbt_single | one npn13G2 transistor of m parallel devices in one row, no dummies, substrate columns, closed ptap ring; C's pin at the left edge or (collector_pin = "middle") at its track's middle | C B E VSS | nx=10, m=2, sub_pitch_um=2.0 |
| pair_tile | compiled from `designs/pair_tile.toml`: hbt_pair, rppd_array as degeneration, cmim_array on BB | CA CB BA BB T VSS | |
| gm_stage | compiled from `designs/gm_stage.toml`: the gm pair Q1/Q2 on wide tracks, Re, the tail sink QT (its collector landing midway on the tail) and RT, RB1/RB2, CC, and CD with a wide return to VSS, sizes from `designs/sizes.toml` | RFIN C1 C2 VBRF VBT VSS | |
| quad_stage | compiled from `designs/quad_stage.toml`: the switching quad in one row, RLO1/RLO2, the LO divider RTOP/RBOT and CLO | C1 C2 OUTP OUTN LOP LON VCC VSS | |
| load_filter | compiled from `designs/load_filter.toml`: the loads RL1/RL2 interleaved in one array, CF1 and CF2 turned against each other | OUTP OUTN VCC VSS | |
| level_shifter | compiled from `designs/level_shifter.toml`: followers QF1/QF2 and sinks QS1/QS2 as matched pairs, RC, RS, RE, CP1 and CP2 | OUTP OUTN IFP IFN VBS VCC VSS | |
| bias_gen | compiled from `designs/bias_gen.toml`: RREF, RSH, the diode QR with RER, RISO, and the decoupling of VBRF, VBT and VBS | VBRF VBT VBS VCC VSS | |

hbt_pair, switch_quad and hbt_single take track_um and stub_um, rppd_array track_um, for wide
Metal2 tracks and stubs (0.7 um by default; docs/cells.md). `make layouts` writes
`build/gds/CELL.gds` and `build/spice/CELL.spice`. The reference
schematics `schematics/CELL.spice` are written apart from the compiler. sub_grid and guard_ring
hold only the kit's tap device, which signoff's lvs reads as a wire: it refuses them, and a
`tool:` row in `signoff/pending` says so (`docs/cells.md`).

## Files

| path | what |
|---|---|
| src/tafgrid/kit.py | kit access: SG13_dev PCells from `$PDK_ROOT`, layers, 5 nm grid |
| src/tafgrid/netlist.py | Subckt, Instance, Net; deterministic SPICE |
| src/tafgrid/cells/ | one generator a cell; hbt_rows.py draws rows of npn13G2 with routing channels; draw.py boxes, pins, via stacks and the halo |
| src/tafgrid/placement.py | reads and checks a placement description |
| src/tafgrid/tiler.py | slots, orientations, abutment, straps, spacing of the tiler's wires |
| src/tafgrid/compiler.py | placement description -> tile GDS and netlist |
| src/tafgrid/rules.py | layout rule script: rings, devices in rings, substrate-grid pitch, one net |
| designs/ | placement descriptions of tiles |
| tests/faults/ | planted faults, applied to a copy by signoff or by a test (the span check's two cases) |
| src/tafgrid/lvs.py | netgen comparison of compiler and reference netlists, read per finding R3 |
| src/tafgrid/klvs.py | the kit's KLayout LVS deck on a cell or tile, in deep mode: the deck's copy of the reference, the run, its reading per finding R3 |
| src/tafgrid/centroid.py | common-centroid measure of an npn13G2 array from its GDS |
| src/tafgrid/leads.py | series resistance of a lead from the drawn metal and vias, with the kit's sheet and via resistances |
| src/tafgrid/spans.py | the span check: each piece tile's drawn spans against their budgets |
| schematics/ | reference netlists, one a cell |
| signoff/ | mixer.toml, the locked limits copy, the pending list |
| docs/review.md | the project's review table and run table |
| docs/cells.md | construction and measured figures of each cell |
| docs/parts.md | rules of the parts not built yet |
| docs/mixer.md | the mixer's datasheet: topology, sizes (generated), figures on the schematic |
| src/tafgrid/sizing/ | operating-point sizing: device runs, closed forms, pad diodes and mux switches |
| src/tafgrid/measure.py | waveform and spectrum measures of the bench post scripts |
| designs/sizes.toml | every size of the mixer, generated by `make sizes` |
| benches/ | ngspice decks (dc, conv) and post scripts |
| studies/ | study decks: review 2 cases, probe_mux select sense and its extraction, the RF pad's capacitance budget and its ESD path at the 2 kV peak, the gm pair's leads and their NF, the quad's LO coupling, conv with the laid-out pieces, the IF poles, the bias currents and headroom, the leads of the IF and mirror resistors |
