# rf_pad's ESD path at the 2 kV HBM peak

A 2 kV human-body-model strike drives 2000 V / 1500 ohm = 1.333 A into the pad at its peak,
taken here as 1.33 A, as design-review U3 did. We force that current into rf_pad's PAD as DC,
in both signs, with one rail as the return (0 V) and the other rail left open on 1 GOhm, and read
the pad voltage against the return rail. That gives four cases for each rf_pad netlist:

| case | into PAD | return | open rail | diode in forward |
|---|---|---|---|---|
| vcc_plus | +1.33 A | VCC | VSS | diodevdd_2kv (dpantenna) |
| vcc_minus | -1.33 A | VCC | VSS | none |
| vss_plus | +1.33 A | VSS | VCC | none |
| vss_minus | -1.33 A | VSS | VCC | diodevss_2kv (dantenna) |

The three netlists are rf_pad's reference schematic (schematics/rf_pad.spice, the kit's
diodevdd_2kv and diodevss_2kv), its extraction with wire resistance
(build/extracted_r/rf_pad.spice) and the antenna diodes that commit 2236afc drew
(`rf_pad_antenna.spice`: dpantenna 11.44 x 11.44 um from PAD to VCC, dantenna 8.13 x 8.13 um from
VSS to PAD). Models are typ, as `tafgrid.sizing.spice.header("typ")` writes them, at 27 C.

## Result

Pad voltage in V, ngspice and the hand figure of the forward cases:

| case | schematic | hand | extraction | hand | antenna diodes | hand |
|---|---|---|---|---|---|---|
| vcc_plus | 12.0972 | 12.0973 | 12.4595 | 12.4596 | 1674.59 | 1674.59 |
| vcc_minus | -16.7738 | | -17.4131 | | -1708.80 | |
| vss_plus | 16.4132 | | 16.8321 | | 4078.80 | |
| vss_minus | -8.76333 | -8.76333 | -9.09255 | -9.09255 | -4045.09 | -4045.10 |

Design-review U3 gave -4045 V across the dantenna at 1.33 A and -8.8 V across diodevss_2kv. This
run gives -4045.09 V and -8.763 V.

The extraction adds 0.272 ohm on the vcc_plus path (PAD 0.155 ohm, VCC 0.117 ohm) and 0.248 ohm on
the vss_minus path (PAD 0.155 ohm, VSS 0.094 ohm in parallel with 6.59 ohm through diodevdd's
ring), so the forward cases read 0.362 V and 0.329 V above the schematic. In the reverse cases
the wires add 0.42 V (vss_plus) and 0.64 V (vcc_minus).

The extraction's PAD port is the TopMetal2 pin at the cell's right edge (x = 93.5 to 95.5 um),
not the bond pad. A strike enters at the bond pad and runs from the pad's edge (x = 40 um) along
the 5 um wide TopMetal2 exit to the first TopVia2 cut (x = 61.9 um). By TopMetal2's 0.011 ohm per
square in sg13g2_typ.itf that is about 0.05 ohm, against about 0.02 ohm from the pin, so the pad
voltage seen from the bond pad would read about 0.03 V higher (an estimate, not run).

## Hand figure

For one diode of the kit's level 1 model, carrying I forward:

    V = n Vt ln(I_ideal / Is + 1) + I Rs
    Is = is * area * m,  Rs = rs / (area * m),  IKF = ikf * area * m
    I = I_ideal / (1 + sqrt(I_ideal / IKF)),  so  I_ideal = x^2,  x = (I / sqrt(IKF) + sqrt(I^2 / IKF + 4 I)) / 2

Vt is kT/q at 27 C (25.865 mV), which is every card's tnom, so no temperature term enters. m is 1
in every instance. The ngspice manual names ikf (alias ik) the forward knee current and says that
high injection was added to the SPICE3 diode, but it gives neither the equation nor a scale factor
for ikf. The division by 1 + sqrt(I_ideal / IKF) and the scaling of ikf by area were read from
ngspice's source (dioload.c, diotemp.c). The agreement below is what confirms them for ngspice-45:
without the knee the hand figure moves by 3.8e-3 (diodevdd) and 1.6e-2 (diodevss) of itself, and
with ikf left unscaled by 7.1e-3 and 1.1e-2.

| diode | area | Is | n | Rs | IKF | junction | I Rs | V |
|---|---|---|---|---|---|---|---|---|
| diodevdd_2kv | 35 | 1.719e-17 A | 1.04 | 8.274 ohm | 0.35 A | 1.0925 V | 11.005 V | 12.0973 V |
| diodevss_2kv | 35 | 3.156e-17 A | 1.03 | 5.714 ohm | 6.14 mA | 1.1633 V | 7.600 V | 8.7633 V |

Each antenna diode is three diodes in parallel (area, perimeter and corner cards of diodes.lib),
each with its own rs and knee. The hand figure is the common voltage at which the three currents,
each from the closed form above, add to 1.33 A. The parallel rs is 1258.1 ohm for dpantenna and
3040.4 ohm for dantenna, so 1673.3 V and 4043.8 V of the figures are series resistance and about
1.3 V is junction. Both antenna models are fitted from -15 V to 1 V (diodes.lib), so their forward
figures at 1.33 A show the cards' rs, not a measured diode.

The extraction's hand figure adds I times the wire resistance on the path, the resistance between
two nodes of the extraction's resistor network.

Left out of the hand figure: gmin (1e-12 S), the recombination current isr (nr = 2, about 3e-4 A
beside 7.5 A of ideal current in diodevdd, about 1 uV), and current in other paths. The last is
the widest. In vcc_plus diodevss stands at -11.61 V, past its bv of 11.28 V, and carries 13.6 uA
to VSS and back to VCC through dsub_2kv. The widest gap is 9.41e-6 of the simulated figure
(schematic, vcc_plus).

The script allows a gap of HAND_TOL = 1e-3 of the simulated figure. A factor of 2 gives a gap of
0.5 or 1, a swapped sense 2, leaving the knee out 3.8e-3 or 1.6e-2, and leaving the extraction's
wires out 2.7e-2 (vcc_plus) or 3.5e-2 (vss_minus). For the antenna diodes the knee is 7.5e-5
(dantenna) and 1.6e-4 (dpantenna) of the figure, so there the tolerance does not see it.

## Clamp paths

Two of the four cases need a way from one rail to the other. That way is the VCC to VSS clamp of
mixer_top (architecture section 4), which does not exist yet:

| case | path with the clamp | without it (schematic) |
|---|---|---|
| vcc_plus | PAD, diodevdd forward, VCC (no clamp) | 12.10 V |
| vss_minus | VSS, diodevss forward, PAD (no clamp) | -8.76 V |
| vss_plus | PAD, diodevdd forward, VCC, clamp, VSS | 16.41 V |
| vcc_minus | VCC, clamp, VSS, diodevss forward, PAD | -16.77 V |

Without the clamp the reverse cases go through junction breakdown. In vss_plus 0.776 A flows
through diodevss in reverse (-11.98 V across it) and 0.554 A through diodevdd forward to VCC and
on through the two dsub_2kv in breakdown (0.277 A each, VCC at 10.77 V). In vcc_minus 0.482 A
flows through diodevdd in reverse (-12.79 V) and 0.848 A from VCC through the two dsub_2kv in
breakdown (0.424 A each, VSS at -10.79 V) and diodevss forward. The antenna netlist has no
NWell-to-substrate diode, so there each reverse case is one antenna diode in breakdown behind its
kilo-ohms: 4078.80 V and -1708.80 V. These splits were read with `show d : id : vd` after the `op`
of a copy of build/esd/schematic/run.sp and build/esd/antenna/run.sp (not kept; same date and
commit as below).

The forward drops set the clamp's budget, by hand from the table. In vss_plus the pad stands at
diodevdd's forward drop (12.10 V, 12.46 V with the wires) plus the clamp's voltage, which is
already past diodevss's bv of 11.28 V, so a little of the current breaks diodevss down whatever
the clamp. In vcc_minus diodevdd stands reversed by the clamp's voltage plus diodevss's forward
drop (8.76 V, 9.09 V with the wires); to keep it under diodevdd's bv of 11.81 V the clamp must
hold VCC to VSS under about 3.0 V (2.7 V with the wires) at 1.33 A.

## Run

    make layouts extract
    .venv/bin/python studies/esd/esd_path.py [EXTRACTED] [WORKDIR]

EXTRACTED defaults to build/extracted_r/typ/rf_pad.spice (build/extracted_r/rf_pad.spice before the two interconnect corners) and WORKDIR to build/esd. The script writes
one run folder a netlist (schematic, extracted, antenna), each with run.sp (the deck with the typ
model lines and the netlist above it, as tests/benchrun.py writes it) and esd_path.txt, and
prints `name = number` lines: the pad voltage of each case, and for the forward cases the wire
resistance, the hand figure and the gap. It exits 1 when a gap is wider than HAND_TOL or a figure
is missing. `esd_path.sp` also runs alone with the schematic (`cd studies/esd && ngspice -b
esd_path.sp`), which leaves esd_path.txt in this folder.

Tests: `tests/test_esd_study.py` (the hand figure against ngspice for the schematic, the antenna
diodes and an extraction-shaped netlist with known wires, the tolerance at its edge, and missing
or garbled input).

## What was run

On 2026-12-23, ngspice-45, one thread: `make layouts extract`, then
`.venv/bin/python studies/esd/esd_path.py build/extracted_r/rf_pad.spice build/esd` (three
operating points, 1.2 s). The schematic and antenna columns come from the run at commit 8ff0f36
of branch esd-study; the extraction column from the same command at 56fef5e, the layout with
the ring 1.5 um off the cells (the schematic and antenna figures read the same there). Every
figure above comes from those runs, except the current splits (named in their section), the
TopMetal2 estimate and the clamp budget, which are by hand.

Not run:
- a transient HBM waveform (100 pF charged to 2 kV behind 1500 ohm, 150 ns decay, and the
  diodes' capacitance); the study is DC at the peak current;
- the VCC to VSS clamp, which mixer_top does not hold yet;
- any corner but typ;
- a metal current-density check, since the kit's layout-rules PDF could not be read to text on
  this machine. On the PAD stack 1.33 A passes 22 TopVia2 cuts (60 mA each), 125 TopVia1 cuts
  (10.6 mA each) and 540 cuts each of Via2, Via3 and Via4 (2.5 mA each), counted in
  build/gds/rf_pad.gds with klayout.db, against no limit.
