# The extraction with wire resistance

Signoff simulates a cell's extraction. Magic's "c" extraction gives the wires no resistance, and
its "rc" extraction gives an npn13G2's wires none and lumps some nets into one node, so the two
resistive faults of the fourth review (U1, gm_stage's tail strap; U2, CD's return to VSS) passed
every extracted run. `tafgrid extract` writes the netlist that signoff simulates for the five
piece tiles instead: Magic's "c" netlist, its devices and its total capacitance unchanged, with each net that
joins two or more terminals turned into a resistor network between them, solved on the drawn
metal and vias. signoff/mixer.toml lists it for each piece (`extracted =
"build/extracted_r/$wires/{cell}.spice"`). signoff's pex takes it as the netlist that other checks
simulate: it must match the schematic and hold at least half of Magic's capacitance (a scratch
copy of gm_stage's netlist with one Q1 card's collector and emitter swapped failed pex, "is not
an extraction of this cell"). signoff's lvs stays Magic's own extraction against the schematic.

The extraction is written at two interconnect corners, and signoff runs whole at both (`signoff
run signoff/mixer.toml`, and the same with `-D wires=high`):

| corner | wires | capacitance | output |
|---|---|---|---|
| typ | the kit's only ITF, `sg13g2_typ.itf` (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm a square; Via1 to Via4 9, TopVia1 2.2, TopVia2 1.1 ohm a cut) | Magic at the nominal style (`signoff extract`) | build/extracted_r/typ/CELL.spice |
| high | the high-end variant of the kit's Magic extraction rules, `ihp-sg13g2-extract.tech`, block "variants (hrhc),(hrlc)" (Metal1 0.135, Metal2 to Metal5 0.103, TopMetal1 0.021, TopMetal2 0.015 ohm a square; Via1 to Via4 20, TopVia1 4.0, TopVia2 2.2 ohm a cut) | Magic at the style `ngspice(hrhc)` on a labelled copy of the GDS | build/extracted_r/high/CELL.spice |

The high-end values are read from the kit's file, not typed into the project
(`tafgrid.leads.read_magic_corner`). The file gives them in milliohm a square (`resist
(allm2)/metal2 103`) and a cut (`contact via1 20000`). Magic's type names are turned into the
kit's layers through the LEF section of `ihp-sg13g2.tech` (`routing m6 TopMetal1`, `cut via5
TopVia1`) and its aliases (`allm6 *m6,rm6`). A cut's area, which scales a via shape larger than
one cut, is a drawn size and comes from the ITF at both corners. The file's nominal block gives
exactly the ITF's figures (a test holds them equal), so the two corners differ only where the
kit says they do.

Magic's capacitance at the high-end style needs our own Magic run, since `signoff extract` runs
the nominal style only. So the typ pass also writes a flat copy of each GDS whose only labels
are the top cell's ports and one label a net, its name in signoff's netlist, placed on the
net's largest metal away from every via cut (build/magic_high/CELL.gds). Magic
(src/tafgrid/magic_c.tcl with STYLE=ngspice(hrhc)) then names every net as signoff's netlist
does, and the high pass takes the devices from signoff's netlist and the capacitors from this
run. The run fails where Magic does not print that it took the style (it warns on an unknown
style and goes on at the nominal one), and the high pass fails where a labelled net comes back
with no capacitor, the ports differ or the device count differs. Magic's own names for floating
metal (rppd bodies, dummies' islands) stay as they are; those capacitors hang on nodes of their
own, as at typ, each with the 1e15 ohm to ground that signoff extract gives its floating nets
(its `Rfloat` lines). Without them ngspice's operating point failed gmin and source stepping on
a floating node and fell back to a transient, minutes a noise run against 7 s. At the nominal style the labelled copy gives signoff's capacitance net pair by
net pair within 0.5 % on gm_stage (`test_labelled_copy_at_the_nominal_style_gives_signoff_capacitance`),
and at hrhc 9 % more in every piece (gm_stage 501.8 against 459.8 fF, load_filter 59.6 against
55.1 fF; `make extract`, 2026-12-23).

    make extract      # signoff extract signoff/magic_c.toml PIECES; Magic "c" on rf_pad (src/tafgrid/magic_c.tcl);
                      # tafgrid extract --wires typ --label build/magic_high PIECES, and rf_pad;
                      # tafgrid extract --wires high --caps build/magic_high PIECES, and rf_pad

`make test` runs it after `make layouts` and before pytest and signoff.

rf_pad is signed off the same way. Magic sees no device in the kit's ESD cells, so `signoff
extract` refuses the cell, and `make extract` runs Magic's "c" extraction itself with
src/tafgrid/magic_c.tcl (the commands of signoff's own script: flatten, `extract all`,
`ext2spice lvs`, no resistance) into build/magic/rf_pad.spice. Until this change the script's
flatten did nothing: Magic reads the GDS read-only, and a read-only cell takes no new name, so
the cell was extracted with its hierarchy. The script now flattens into a new cell and gives it
the drawn cell's name; on gm_stage it then reads 459.78 fF against signoff's 459.78 fF, and
rf_pad's capacitance moved from 91.2 to 92.9 fF. `tafgrid extract` then finds each
ESD cell on the GDS (tafgrid.leads.esd_terminals: the class from the outline, 9.72 or 14.32 by
37.05 um, the kind from the label on the rail's Metal2 comb) and writes it as the kit's
subcircuit, `XESD1 VCC__1 PAD__1 VSS__1 diodevdd_2kv`. Its terminals are the cell's own metal
of each net: the PAD comb and the rail's comb on Metal2 and the outer ring on Metal1, whose
wiring inside the cell the model holds. Each must lie on a net that Magic's netlist names. The
cells' VSS is the substrate's net for the capacitance rule below. The bond pad's octagon enters
the grid as the staircase inside it, in 1 um bands whose edges lie on the 5 nm grid and are
shared, so that the bands stay one piece (45.7 um2 of the pad's 5302 left out; its area share
goes to capacitance only, since no terminal lies on it).

## What it writes

| input | from |
|---|---|
| build/extracted/CELL.spice | `signoff extract`: Magic's "c" netlist, flat, with the schematic's net names |
| build/magic/rf_pad.spice | Magic's "c" netlist of rf_pad from src/tafgrid/magic_c.tcl, its nets named by the port labels |
| build/magic_high/CELL.spice | Magic's "c" netlist at the hrhc style of the labelled copy build/magic_high/CELL.gds (high corner only) |
| build/gds/CELL.gds | the compiler |
| the kit's `sg13g2_typ.itf` | sheet resistance of each metal, resistance of each via cut (typ); each cut's area (both) |
| the kit's `ihp-sg13g2-extract.tech` and `ihp-sg13g2.tech` | sheet and cut resistances of the high-end variant and the names of Magic's types (high) |

| output | contents |
|---|---|
| build/extracted_r/WIRES/CELL.spice | a header naming the corner and the inputs, the networked nets with their node counts and each lumped net with its reason; Magic's cards with their pins on the new nodes; the wire resistors `Rw*`; the capacitors `Cw*`; Magic's `Rfloat*` lines as they were |
| build/magic_high/CELL.gds | the flat labelled copy (typ pass, with --label) |

A net's first node keeps the net's name: the port's node where the net is a port, else the
node of the first card pin on it. The others are `NET__1`, `NET__2`, ... (Magic's "rc" names
its pieces the same way).

## How a net becomes a network

1. Terminals. Each kit device's metal contacts: an npn13G2's Metal1 base and collector bars and
   its Metal2 emitter strip, an rppd's two Metal1 pads, a cmim's TopMetal1 and Metal5 plates; and
   each port's pin shapes, one terminal (a port whose pins lie on metal that the tile does not
   join fails). A terminal is equipotential: a plate or a pad is one node. The rppd model holds the resistor's heads, so its
   network starts at the pads.
2. Devices on the GDS. Each layout device (kind, size read from its EmWind, PolyRes or MIM
   shapes, and the metal nets of its terminals) is matched to one of Magic's cards by refining
   both graphs from the port names (devices and nets coloured by their neighbours until the
   classes stop splitting; a class of interchangeable devices, such as Re's four parallel units,
   is split by pairing its first members). A device, a size (within 5 nm) or a connection that
   differs from Magic's fails.
3. Pins with no metal. A device's substrate or bulk pin stays on its net's first node. So do the
   pins of a device whose every metal pin is on one net (a dummy): it carries no current.
4. Grid. The net's drawn metal (Metal1 to TopMetal2) and vias, flattened, on the grid of
   tafgrid.leads (100 nm largest cell, lines along every edge, cut and terminal; each cut a
   resistor of the corner's per-cut value scaled by its area). Terminals that share metal under one
   grid cell are one node.
5. Reduction. The grid's Laplacian is reduced to the terminal nodes (Kron reduction: a sparse LU
   of the free nodes, one solve a terminal). The reduced matrix is the network: the conductance
   between each pair of terminals is its off-diagonal entry, so the resistance between any two
   sets of terminals equals the direct solve's between the same sets
   (`test_reduced_network_equals_the_direct_solve`: gm_stage's tail halves 0.906 and 1.016 ohm,
   CD's return 0.851 ohm, within 1e-6 of `tafgrid spans`). Conductances under 1e-9 of the net's largest are left out,
   and the written network (values printed to nine digits) must give every pairwise resistance
   within 1e-5 of the solved one, or the net fails.

## Where the capacitance goes

Magic's capacitors keep their values. Each is split over its net's nodes in proportion to the
metal area that each node holds: a grid node's area counts for a terminal by the node's voltage
when that terminal is at 1 V and the others at 0 V (the harmonic weights of the reduction, which
add up to 1 at every node). A capacitor between two nets is split over the nodes of the net with
more nodes (the first-written net where both have as many), and its other end goes on the other
net's node with the largest share.

The substrate's net is the exception. Magic puts the wiring's capacitance to the substrate on
the net that the devices' substrate and bulk pins sit on (VSS in every piece), together with the
capacitance to VSS's own metal. Spread by VSS's metal area, most of it landed on CD's bottom
plate in gm_stage (85 % of VSS's metal), which is 149 ohm from the VSS port in the planted case:
gain at fast fell to 9.78 dB, against 10.53 dB with the rule below. So a capacitor to the
substrate's net keeps that end on the net's first node, the port, where the rings and the
substrate grid hold the substrate; its other end is split by its own net's shares. The written
total must be Magic's within 1e-6, or the cell fails (`test_capacitance_and_devices_kept` reads
each piece within 1e-8).

## What it leaves out

- The substrate has no resistance: every capacitance to it ends on the VSS port.
- A plate or pad is one node, so current spreading inside a cmim plate or along an npn13G2's
  emitter strip is not modelled (as in the span check).
- Two interconnect corners are extracted, typ and high. The kit's low-end variants (lrhc, lrlc)
  and the high-resistance, low-capacitance one (hrlc) are not: low wire resistance only lowers
  the spans, and hrlc's capacitance is not run.
- Only npn13G2, rppd, cap_cmim and the kit's ESD cells are known. probe_mux (MOS) is not
  extracted this way; a card of another kind fails as a line not read.
- An ESD cell's inner wiring (its combs and rings) is one node a terminal: the model's rs is
  taken to hold it.
- Magic's coupling capacitors have no place on the layout, so where a net has several nodes the
  split by area is a rule, not a field solution.

## Checks (tests/test_extract.py)

| check | against | result |
|---|---|---|
| a T of three Metal1 straps (arms of 99, 49 and 79 squares from the junction) | hand: 149, 179 and 129 squares at 0.110 ohm | within 1 % |
| a 20 x 5 um pad and an 80 x 1 um strap, a terminal at each end | hand: the pad end's share of the area 0.754, the other 0.246; 82.8 squares | within 0.01; within 2 % |
| gm_stage's tail halves and CD's return from the written network | the direct solve of tafgrid.leads between the same terminal sets | within 1e-6 |
| load_filter's VCC port to the two OUTP loads' pads | klayout.pex's tesselation (a second solver) | within 3 % |
| gm_stage's CD return | Magic's "rc" (signoff extract with parasitics = "rc"): 0.883 ohm against our 0.851 on the layout before issue 30; 0.276 against our 0.219 on the redrawn one | within 10 %; now 21 % apart, a listed miss (`tafgrid:miss:cd_return_magic_rc`, a strict xfail) |
| the resistors as printed | the solved network | within 1e-5 |
| capacitance | Magic's total, each piece | within 1e-8 |
| a capacitor's split, unequal shares in both orders; the substrate's net | the rules above | exact |
| a conductance pruned just past the limit (0.5e-9 of the largest, its node cut off) | the written-network check | fails; 2e-9 passes |
| a size 6 nm off Magic's | 4 nm passes | fails "devices differ" |
| a missing GDS or netlist, a garbled line, an unknown card, a missing .ends, a terminal on no metal, a port on two unjoined pieces of metal, a net cut apart (every Via2 removed), a card removed, two pins swapped | | each fails with its reason; `tafgrid extract` exits 1 and writes no file |
| rf_pad: diodevdd's VDD comb to the VCC port | klayout.pex's tesselation: 0.120 against our 0.117 ohm (on VSS and PAD it ran out of memory) | within 3 % |
| rf_pad: both ESD cells, their models and nets | the layout: both PAD combs on one strap node, VSS the substrate's net | exact |
| the staircase inside an octagon with 6 um slanted edges, 1 um bands; and with 5.995 um edges, whose bands end off the grid | hand: 24 half squares of 1 um, 12 um2 left out (11.98 um2); one piece of metal (a first version left 5 nm gaps between bands, and the pad fell into 37 pieces) | within 1 % |
| an ESD terminal on a net Magic does not name, no card and no ESD cell, an ESD cell with no outline or no labels | | each fails with its reason |
| the T of three straps at the high-end values (0.135 ohm a square) | hand: 149, 179 and 129 squares | within 1 % |
| gm_stage's tail halves at high, from the written network | the direct solve of tafgrid.leads at the high-end values; each above its typ figure | within 1e-6 |
| Magic on the labelled copy at the nominal style, gm_stage | signoff extract's netlist, each pair of named nets | within 0.5 %; total within 0.1 % |
| Magic at hrhc on the same copy | the nominal run | 3 to 20 % more in all (9 % read) |
| a labelled net with no capacitor at hrhc, other ports, a device card fewer | | each fails with its reason |
| Magic not on PATH, a style Magic does not know (`ngspice(nokit)`), a cell not in the GDS | | each fails |
| the high corner without --caps, or without the labelled copy | | `tafgrid extract` exits 1 |
| the high-end values read from the kit's file (test_leads.py) | two lines of the file read by eye, `resist (allm7)/metal7 15` and `contact via5 4000`; the nominal block against the ITF | exact |
| the kit's rules with no hrhc block, a garbled resist or contact line, a metal missing or given twice, no extract section, a LEF name missing (test_leads.py) | | each fails with its reason |
| a strap of 20 squares of Metal3 between two 4-cut Via2 stacks at the high-end values (test_leads.py) | hand: 0.103 x 20 + 20 / 4 x 2 = 12.06 ohm | within 1 % |

Magic's "rc" agreed where a span ran on wide metal (CD's return before issue 30: 0.883 against
0.851 ohm). On the short return drawn since (0.219 ohm ours, 0.153 ohm of it Metal5) it reads
0.276 ohm. Our extraction takes CD's plate as one node while Magic spreads the current from the
device's terminal; whether that accounts for the gap was not run down. On the layouts before
issue 30 it read up to three times ours where a span ran through via arrays: RT's four VSS pads to the VSS
port, 0.979 against 0.326 ohm; load_filter's VCC port to the OUTP loads, 2.19 against 0.90 ohm.
Our figure counts each drawn cut at the ITF's 9 ohm (Via1 to Via4); 160 Via1 and 80 Via2 cuts
carry RT's current. How Magic counts the cuts in a merged via area was not read; the tesselation
check, which takes the drawn cuts too, agrees with ours.

## Timing

`tafgrid extract` on one thread (numpy and SciPy held to one thread, 2026-12-23, code of commit
040e372): gm_stage 8.8 s, quad_stage 1.2 s, load_filter 1.0 s, level_shifter 1.5 s, bias_gen
1.2 s, each with Python's start. rf_pad 8.6 to 10.6 s (2026-12-23, `make extract`), most of it on
the bond pad's TopMetal2 grid; Magic's run on it under 1 s. gm_stage's VSS net, whose grid holds 444,000 nodes under CD's
plate and the rings, takes most of its time. A conv run at typ on mixer_top's schematic with the
five pieces' netlists takes 6.8 to 7.9 s on one thread against 4.0 to 4.2 s with their "c"
netlists, compress 74.6 s against 44.6 s (docs/review.md, run table).
