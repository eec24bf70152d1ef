# Bias branch and follower headroom

bias_gen holds one reference branch, VCC - RREF - VBRF - RSH - VBT - QR (diode) - RER - VSS,
with RISO from VBT to VBS. VBRF biases the gm pair's bases, VBT the tail sink QT and VBS the
follower sinks QS1, QS2. `bias_dc.py` runs an operating point of mixer_top, set up as in
benches/dc.sp (`bias_dc.sp`), and reads the branch currents, the currents mirrored from them and
the headroom of the level shifter.

The branch currents are not visible through bias_gen's ports alone, so the script writes a copy of
schematics/mixer_core.spice into the run folder in which each bias_gen port, level_shifter's VCC
and gm_stage's C1 and C2 pass through a 0 V source. The branches then follow by Kirchhoff's law:

| figure | from the port currents |
|---|---|
| I(RREF) | in at VCC |
| I(RSH) | I(RREF) - out at VBRF |
| I(RISO) | out at VBS |
| I(QR), through RER | I(RSH) - out at VBT - out at VBS |
| tail | in at gm_stage's C1 + C2 (the gm pair's collectors) |
| follower | half of the current in at level_shifter's VCC (QF1 and QF2's collectors) |

Headroom is read from level_shifter's nodes: Vce of QF1 (cf1 - fp), QF2 (cf2 - fn), QS1 (IFP - sp),
QS2 (IFN - sn), and the drops on RE1 (sp) and RE2 (sn). The sinks need at least 0.45 V on their
emitter resistors (design-review R8), and the script exits 1 when the lesser drop is below that.
In an extraction a node can also be written NET__something. When a node is found neither way,
or in more than one NET__ form, the script stops.

The plan's figures come from designs/sizes.toml: [plan] ref_ma against I(QR), tail_ma, follower_ma,
vbrf_v and vbt_v, and the operating-point Vce of [vce.CORNER] follower and sink.

## Run

    signoff extract signoff/mixer.toml bias_gen level_shifter gm_stage
    .venv/bin/python studies/bias_dc/bias_dc.py [--bias-gen PATH] [--level-shifter PATH] \
        [--gm-stage PATH] [--views VIEW ...] [--corners CORNER ...] [--work build/bias_dc]

The views are `schematic`, `bias_gen` (its extraction), `both` (bias_gen and level_shifter
extracted) and `mirrors` (gm_stage too: both ends of the tail mirror). PATH defaults to
build/extracted/CELL.spice. signoff's extraction is "c", which adds no resistance, so its dc
figures are the schematic's; Magic's "rc" netlists put the wires in:

    signoff extract studies/bias_dc/rc.toml load_filter level_shifter bias_gen gm_stage --to build/pieces_rc
    .venv/bin/python studies/bias_dc/bias_dc.py --bias-gen build/pieces_rc/bias_gen.spice \
        --level-shifter build/pieces_rc/level_shifter.spice --gm-stage build/pieces_rc/gm_stage.spice A schematic given as PATH runs as a
stand-in and its rows are labelled `[stand-in]`.

Tests: `tests/test_bias_dc.py`. The port arithmetic was checked by a second run in which bias_gen
is written with plain resistors (tests/cases/bias_dc/bias_gen_plain_r.spice), so that ngspice
reports each resistor's own current. At typ the two agree within 7e-9 (with the sizes of issue 15:
I(RREF) 0.211326 mA, I(RSH) 0.206346 mA, I(RISO) 1.0084 uA, I(RER) 0.200301 mA). The same check with the VBRF source
turned round (one scratch run on an in-memory copy, not kept) read I(RSH) 0.2163 mA against
0.2063 mA.

## Result

On 2026-12-23 with the sizes and layouts of issue 16, all four views at the five corners with
the "c" extractions (20 operating points in 4.6 s) and again with the "rc" ones (5.0 s). The
tables are in docs/cells.md ("Bias branch and headroom"). With "c" every figure equals the
schematic's. With "rc" the tail current reads 2.2 % to 2.8 % under the schematic's and the
reference and follower currents move by 1 % or less. The RE drops are 0.4785 V or more at every
corner and view, so the script exits 0.

The first run, with the sizes of issue 15, read RE drops of 0.4469 V at typ, 0.4291 V at slow and
0.4304 V at slowhbt_lowres, under R8's 0.45 V: the sizing script planned exactly 0.45 V on RE,
and the bias, referred to RREF, moves with the resistor corner. The sizing script now plans
0.5 V on every mirror's emitter resistor (docs/mixer.md).
