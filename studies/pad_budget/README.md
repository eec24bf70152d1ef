# The RF pad's capacitance budget, and the fault esd_4x_wider

rf_pad holds the kit's 2 kV ESD pair, diodevdd_2kv from PAD to VCC and diodevss_2kv from VSS to
PAD. At the pad's 0 V DC their junctions add up to 49.89 fF (designs/sizes.toml [rf_pad]: 32.97 fF
in diodevss, 16.92 fF in diodevdd, which VCC holds in reverse), with 5.7 and 8.3 ohm of series
resistance. The extraction that signoff signs off (build/extracted_r/rf_pad.spice at the time, now build/extracted_r/typ/ and high/; Magic's "c"
capacitance with the wires' resistance) adds 57.4 fF of wiring on PAD, 41.8 fF of it to VSS and
15.6 fF to VCC. This folder measures how much of nf_pad_rise (at most 0.5 dB) the pad takes, how
much more capacitance the row allows, and whether esd_4x_wider can fail the row.

Every run here is of 2026-12-23, ngspice-45 with one thread a run, on commit 5eab21b with the
scripts of this folder as committed beside this file. Seconds are wall time on one core unless
the line says otherwise.

## The budget

`pad_noise.py` runs benches/noise.sp at the five corners, with the reference schematics of every
other cell, in four ways:
- rf_pad's reference schematic, as signoff runs the bench today;
- a plain capacitor of the junction (junction_ff of designs/sizes.toml) in place of the diodes;
- rf_pad's extraction;
- that extraction with 50 to 600 fF more from the pad to ground, in a copy of the deck with one
  added line.

    make layouts extract
    .venv/bin/python studies/pad_budget/pad_noise.py

13.7 s for the 50 runs. nf_pad_rise_db:

| corner | schematic | 49.89 fF capacitor | extracted | + 100 fF | + 200 fF | + 400 fF | added at 0.5 dB |
|---|---|---|---|---|---|---|---|
| typ | 0.0130 | 0.0123 | 0.0371 | 0.1035 | 0.2000 | 0.4744 | 415 fF |
| slow | 0.0141 | 0.0133 | 0.0397 | 0.1095 | 0.2102 | 0.4954 | 403 fF |
| fast | 0.0121 | 0.0114 | 0.0348 | 0.0979 | 0.1901 | 0.4537 | 428 fF |
| slowhbt_lowres | 0.0142 | 0.0135 | 0.0396 | 0.1083 | 0.2069 | 0.4854 | 408 fF |
| fasthbt_highres | 0.0121 | 0.0114 | 0.0351 | 0.0997 | 0.1945 | 0.4661 | 420 fF |

The last column interpolates between the two points that straddle 0.5 dB.

At 2.4 GHz the ESD pair is nearly a plain capacitor: one of its junction's size gives 0.0123 dB
against the diodes' 0.0130 dB (typ). The extraction's wiring takes the rise to 0.035 to 0.040 dB,
and half of that wiring (27.9 fF) is the ESD cells' own metal (see "The ESD cells' own metal"
below). The row allows about 403 fF more at the pad (slow), some 510 fF in all. The cost grows
with the square of the capacitance, so the first 100 fF added cost 0.07 dB and the fourth 0.16 dB
(slow).

With the antenna diodes of commit 2236afc (dantenna 8.13 um, dpantenna 11.44 um, 125.03 fF) the
same script gave 0.268 to 0.272 dB on the schematic and 0.277 to 0.287 dB on that pad's "c"
extraction, and the row then allowed 263 fF more (slow). The pad budget in docs was written
against those figures.

## esd_4x_wider

The fault makes both pad diodes four times wider (architecture section 7). The kit draws its ESD
diodes in one size, so the patch draws four of each. Three attempts were run:

| attempt | patch or run | pad | C at PAD, schematic | C at PAD, extracted |
|---|---|---|---|---|
| 1 | tests/faults/esd_4x_wider.patch | 4 x diodevdd_2kv, 4 x diodevss_2kv | 199.6 fF | 358.3 fF |
| 2 | tests/faults/esd_4x_wider_4kv.patch | 4 x diodevdd_4kv, 4 x diodevss_4kv | 399.1 fF | 621.6 fF |
| 3 | crossings.py on attempt 2's schematic | -40 to 125 C, VCC 3.0 to 3.6 V | 374.6 to 430.8 fF | |

Both patches apply with `patch -p1 --dry-run` to a copy of the tree. In each patched copy rf_pad
passes signoff's drc, lvs and pex in a scratch configuration (build/x.toml with rf_pad's
[[cell]] and the [library] lines of signoff/mixer.toml, `signoff run build/x.toml --only
drc,lvs,pex`, 20 s on two cores): lvs "8 devices and 3 ports match", pex 296.0 fF (attempt 1)
and 367.6 fF (attempt 2) of wiring with 75 resistors.

Runs, on the schematic and on the patched layout's extraction:

    tests/faults/schematic_run.sh esd_4x_wider noise -j 2
    tests/faults/schematic_run.sh esd_4x_wider_4kv noise -j 2
    # in a copy with the patch applied, from its root
    export PYTHONPATH=$PWD/src
    make build/gds/rf_pad.gds
    mkdir -p build/magic && (cd build/magic && CELL=rf_pad GDS=../gds/rf_pad.gds magic -dnull -noconsole \
        -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../src/tafgrid/magic_c.tcl)
    .venv/bin/python -m tafgrid extract --out build --magic build/magic rf_pad
    .venv/bin/python studies/pad_budget/pad_noise.py

The copy needs PYTHONPATH because .venv's editable install points at the work tree's src.
Without it, `make` in the copy built the unpatched rf_pad (count 1 in build/spice/rf_pad.spice).
Seconds: schematic_run.sh 3.0 and 2.7 s (five runs each, two cores), rf_pad's layout and
extraction in each copy 45 and 49 s, pad_noise.py on each copy 10.4 and 11.0 s.

nf_pad_rise_db at 27 C and 3.3 V (the schematic columns are signoff sim's, and pad_noise.py gave
the same to four places):

| corner | attempt 1, schematic | attempt 1, extracted | attempt 2, schematic | attempt 2, extracted |
|---|---|---|---|---|
| typ | 0.0993 | 0.2642 | 0.3177 | 0.6846 |
| slow | 0.1050 | 0.2770 | 0.3327 | 0.7126 |
| fast | 0.0939 | 0.2518 | 0.3032 | 0.6567 |
| slowhbt_lowres | 0.1038 | 0.2722 | 0.3265 | 0.6976 |
| fasthbt_highres | 0.0956 | 0.2580 | 0.3109 | 0.6751 |

On its extraction attempt 1 would fail the row with 148 fF more at the pad (slow).

Attempt 3 leaves the specification's 27 C and 3.3 V. `crossings.py` writes a copy of the deck with
`.temp` added and `.param vdd` changed, and runs it at the slow and the fast corner:

    .venv/bin/python studies/pad_budget/crossings.py build/esd/esd_4x_wider_4kv/schematics/rf_pad.spice

8.8 s for 24 noise runs and 24 admittance runs. nf_pad_rise_db with attempt 2's schematic:

| temperature | slow, 3.0 V | slow, 3.3 V | slow, 3.6 V | fast, 3.0 V | fast, 3.3 V | fast, 3.6 V |
|---|---|---|---|---|---|---|
| -40 C | 0.2804 | 0.2728 | 0.2663 | 0.2522 | 0.2453 | 0.2394 |
| 27 C | 0.3421 | 0.3327 | 0.3247 | 0.3118 | 0.3032 | 0.2958 |
| 85 C | 0.3927 | 0.3818 | 0.3726 | 0.3606 | 0.3507 | 0.3422 |
| 125 C | 0.4249 | 0.4132 | 0.4033 | 0.3918 | 0.3811 | 0.3720 |

The worst is 0.4249 dB (slow, 125 C, 3.0 V). The junction grows with temperature and with a lower
VCC, which reverse-biases diodevdd less (374.6 fF at -40 C and 3.6 V, 430.8 fF at 125 C and
3.0 V), and the mixer's own noise moves with temperature. The same sweep on the other netlists
(about 9 s each) gave 0.0741 to 0.1349 dB for attempt 1's schematic, 0.2088 to 0.3352 dB for its
extraction and 0.5438 to 0.8612 dB for attempt 2's extraction.

## Why the rise is what it is

`pad_shunt.py` measures each rf_pad netlist's admittance Y = G + jB at 2.4 GHz (an .ac run of the
netlist alone, PAD at 0 V DC as in the bench, VCC at 3.3 V) and its rise at the five corners. It
runs 14 ideal shunts from PAD to VSS beside them (capacitors of 50 to 800 fF, resistors of 1 to
20 kOhm, three R-C branches).

    git show 2236afc:schematics/rf_pad.spice > build/pad_budget/rf_pad_antenna.spice
    .venv/bin/python studies/pad_budget/pad_shunt.py build/pad_shunt design_sch=rf_pad \
        design_ext=build/extracted_r/rf_pad.spice \
        x4_2kv_sch=build/esd/esd_4x_wider/schematics/rf_pad.spice \
        x4_2kv_ext=build/esd/esd_4x_wider/build/extracted_r/rf_pad.spice \
        x4_4kv_sch=build/esd/esd_4x_wider_4kv/schematics/rf_pad.spice \
        x4_4kv_ext=build/esd/esd_4x_wider_4kv/build/extracted_r/rf_pad.spice \
        antenna_sch=build/pad_budget/rf_pad_antenna.spice

27.9 s for 105 noise runs and 105 admittance runs. C is the pad's capacitance at 1 MHz (junction
and wiring), Rs the series resistance of the one R-C branch that has the pad's admittance at
2.4 GHz. Both fits are the slow corner's:

| netlist | C | Rs | G | B | rise, typ | rise, slow | simple fit | two-port fit |
|---|---|---|---|---|---|---|---|---|
| design, schematic | 49.89 fF | 3.447 ohm | 1.95 uS | 0.752 mS | 0.0130 | 0.0141 | 0.0480 | 0.0141 |
| design, extracted | 107.31 fF | 0.823 ohm | 2.16 uS | 1.618 mS | 0.0371 | 0.0397 | 0.1032 | 0.0397 |
| attempt 1, schematic | 199.57 fF | 0.862 ohm | 7.80 uS | 3.009 mS | 0.0993 | 0.1050 | 0.1921 | 0.1050 |
| attempt 1, extracted | 358.28 fF | 0.497 ohm | 14.5 uS | 5.403 mS | 0.2642 | 0.2770 | 0.3448 | 0.2770 |
| attempt 2, schematic | 399.13 fF | 0.431 ohm | 15.6 uS | 6.019 mS | 0.3177 | 0.3327 | 0.3841 | 0.3327 |
| attempt 2, extracted | 621.60 fF | 0.424 ohm | 37.2 uS | 9.373 mS | 0.6846 | 0.7126 | 0.5988 | 0.7126 |
| antenna diodes (2236afc), schematic | 125.03 fF | 952.3 ohm | 737.8 uS | 0.480 mS | 0.2683 | 0.2722 | 0.2727 | 0.2722 |

The first-order picture: a branch of C in series with Rs loads the 50 ohm source with a
conductance of about (omega C)^2 Rs and a susceptance of about omega C, while omega C Rs is small.
The fit rise = a C + b (omega C)^2 Rs over the seven netlists (slow: a = 9.61e-4 dB/fF and
b = 45.1 dB/S, over the corners a from 8.80e-4 to 9.61e-4 dB/fF and b from 44.8 to 45.9 dB/S)
misses the runs by -0.087 to +0.114 dB. It fails for two reasons. The capacitance's cost is not linear in C: ideal capacitors
give 0.0134 dB at 50 fF and 0.3286 dB at 400 fF (slow), 25 times as much for 8 times the
capacitance. And the antenna pair's omega C Rs is 1.5 (the one branch with its admittance holds 107 fF and
952 ohm), where a branch conducts (omega C)^2 Rs / (1 + (omega C Rs)^2), here 0.74 mS rather than
the 3.4 mS of the first-order term with 125 fF, and no more than 1/Rs however large C grows.

A better-grounded form treats the mixer seen at the pad as a linear noisy two-port (Fmin, Rn,
Yopt = Gopt + jBopt) fed from Gs = 20 mS. A passive shunt G + jB at the circuit's temperature T
changes its noise factor by

    F - F0 = [(T/T0 + Fmin - 1 + 2 Rn (Gs - Gopt)) G - 2 Rn Bopt B + Rn (G^2 + B^2)] / Gs

so that x = 10^(rise/10) - 1 = x0 + p G + q B + s (G^2 + B^2), linear in its four coefficients.
Fitted at each corner on the 14 ideal shunts alone, it gives every one of the seven rf_pad
netlists, the antenna diodes included, within 0.00001 dB. |x0| is below 1.1e-6 at every corner
(an open pad adds nothing). The noise parameters follow from the coefficients and the mixer's
noise figure from 50 ohm:

| corner | p | q | s | NF from 50 ohm | Fmin | Rn | Gopt | Bopt |
|---|---|---|---|---|---|---|---|---|
| typ | 83.00 /S | 2.543 /S | 1637 /S^2 | 4.897 dB | 1.47 dB | 101.1 ohm | 1.75 mS | -0.78 mS |
| slow | 84.08 /S | 2.817 /S | 1693 /S^2 | 5.229 dB | 1.61 dB | 112.9 ohm | 1.75 mS | -0.83 mS |
| fast | 81.85 /S | 2.307 /S | 1577 /S^2 | 4.584 dB | 1.37 dB | 90.6 ohm | 1.81 mS | -0.73 mS |
| slowhbt_lowres | 82.97 /S | 2.892 /S | 1639 /S^2 | 4.971 dB | 1.64 dB | 103.0 ohm | 1.95 mS | -0.88 mS |
| fasthbt_highres | 83.10 /S | 2.249 /S | 1639 /S^2 | 4.866 dB | 1.34 dB | 100.5 ohm | 1.60 mS | -0.69 mS |

Rn and Bopt are firm. Gopt and Fmin are not: they come out of a near-double root, and a 1 %
change in p moves Gopt (typ) from 1.75 to 3.64 mS or leaves no real root.

The mixer's input is far from its noise match. Rn Gs is 2.02 at typ, nearly all of F0 - 1 = 2.09,
so the source's distance from Yopt makes most of the 4.9 dB, the optimum source conductance is
small against 20 mS, and any admittance added at the pad moves the source further from Yopt. A conductance costs p = 83 /S, about five times what its
own thermal noise would (16.8 /S at typ), because it adds to the mismatch term 2 Rn (Gs - Gopt).
A susceptance costs little at first, since Bopt is close to zero, and then grows as s B^2. That is
why the capacitance's cost goes with its square, and why the antenna diodes' 0.27 dB came almost
all from their conductance (p G = 0.062 of x = 0.065 at slow), not from their 125 fF.

What reaches 0.5 dB (x = 0.122) at the slow corner, from the two-port fit: a conductance alone of
1.41 mS (709 ohm to ground), a capacitance alone of 510.5 fF, or a branch of C and Rs:

| Rs | 0 | 3.4 ohm | 30 ohm | 100 ohm | 300 ohm | 500 ohm | 1 kOhm or more |
|---|---|---|---|---|---|---|---|
| C at 0.5 dB, slow | 510.5 fF | 475.8 fF | 339.5 fF | 235.5 fF | 177.7 fF | 194.5 fF | none up to 5 pF |

Through more than about 709 ohm no capacitance reaches the row, since such a branch never
conducts more than 1/Rs. With the ESD class's few ohms, the row needs about 476 fF of junction
and wiring at the pad (slow), and 481 to 498 fF at the other corners. The design has 107 fF,
attempt 1 has 358 fF and attempt 2 has 622 fF on their extractions.

### The ESD cells' own metal

`esd_cells.py` (3.3 s) runs src/tafgrid/magic_c.tcl on each kit ESD cell alone, with labels on
its Metal2 pins:

    .venv/bin/python studies/pad_budget/esd_cells.py

| cell | PAD to its rail | PAD to the other side | on PAD in all |
|---|---|---|---|
| diodevdd_2kv | 9.90 fF (VDD) | 4.52 fF (substrate) | 14.41 fF |
| diodevss_2kv | 10.69 fF (VSS) | 2.78 fF (NWell ring) | 13.47 fF |
| diodevdd_4kv | 18.59 fF (VDD) | 4.53 fF (substrate) | 23.12 fF |
| diodevss_4kv | 18.55 fF (VSS) | 2.74 fF (NWell ring) | 21.29 fF |

So 27.9 fF of each 2 kV column's wiring and 44.4 fF of each 4 kV column's is metal inside the
kit's cells, over and beside the junction. The kit does not say whether its models' cj0 already
holds it. If it does, attempt 2's extraction carries about 444 fF, for which the slow fit gives
0.40 dB, and attempt 1's about 247 fF, 0.15 dB.

## Verdict

No attempt fails nf_pad_rise on the schematic, where signoff judges the row today: at most
0.105 dB for attempt 1, 0.333 dB for attempt 2 and 0.425 dB for attempt 3 (attempt 2 at slow,
125 C, 3.0 V). On the patched layout's extraction attempt 1 stays at or below 0.277 dB, and
attempt 2 reaches 0.657 to 0.713 dB, over the row at every corner. About 178 fF of attempt 2's
622 fF there is the ESD cells' own metal, which the kit's junction may already hold. Without
it the fit puts attempt 2 at 0.40 dB (slow). The fault as the architecture defines it (the 2 kV pair four
times over) is not caught by any run. The design keeps its 2 kV pair, and the antenna diodes do
not come back.

Not run: mixer_top's own extraction, which does not exist yet. Here the pad is the only extracted
cell.
