# Tafgrid

Tafgrid compiles RF and analog tiles for IHP SG13G2: a cell generator gives both the GDS and
the SPICE netlist of a cell. Its first product is a 2.4 GHz double-balanced Gilbert mixer test
tile. The specification is `signoff/mixer.limits.toml` (an equal copy of the locked file).

## Set-up

Two commands, from the project's root:

    /usr/bin/python3 -m venv .venv
    .venv/bin/pip install -e ".[test]"

The machine also needs magic, netgen, ngspice, klayout, the IHP SG13G2 kit under `$PDK_ROOT`
(`$PDK_ROOT/ihp-sg13g2`), and the sign-off command `signoff`. `.ci/run` checks that each is
there and stops with a message naming the missing one.

## Test command

    make test

It removes `build/`, builds every cell from source (`make layouts`), runs pytest (which also
compares each compiler netlist with its reference schematic in netgen, as `make compare` does), runs
`signoff run signoff/mixer.toml` whole, and prints `signoff/pending`. `.ci/run` installs the
above and calls it.

## Sign-off

`signoff` is a tool the project needs; the project does not write or wrap its checks. Its last
line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list, `signoff/pending`; no release is cut while that list holds a
row.

## Cells built so far

| cell | contents | ports | defaults |
|---|---|---|---|
| hbt_pair | two npn13G2 A and B, m separate devices a side, ABBA in one row, split or shared emitters, closed ptap ring | CA CB BA BB EA EB VSS (E when shared) | nx=10, m=2, split |
| switch_quad | Q3 to Q6 cross-coupled, m rows alternating D Q3 Q4 Q5 Q6 D and D Q6 Q5 Q4 Q3 D, dummies tied to VSS, substrate columns with a ptap contact at most sub_pitch_um apart, closed ptap ring | OUTP OUTN LOP LON EA EB VSS | nx=4, m=2, sub_pitch_um=2.0 |

`make layouts` writes `build/gds/CELL.gds` and `build/spice/CELL.spice`. The reference
schematics `schematics/CELL.spice` are written apart from the compiler.

## Files

| path | what |
|---|---|
| src/tafgrid/kit.py | kit access: SG13_dev PCells from `$PDK_ROOT`, layers, 5 nm grid |
| src/tafgrid/netlist.py | Subckt, Instance, Net; deterministic SPICE |
| src/tafgrid/cells/ | one generator a cell; hbt_rows.py draws rows of npn13G2 with routing channels |
| src/tafgrid/lvs.py | netgen comparison of compiler and reference netlists, read per finding R3 |
| src/tafgrid/centroid.py | common-centroid measure of an npn13G2 array from its GDS |
| schematics/ | reference netlists, one a cell |
| signoff/ | mixer.toml, the locked limits copy, the pending list |
| docs/review.md | the project's review table and run table |
| docs/cells.md | construction and measured figures of each cell |
| docs/parts.md | rules of the parts not built yet |
