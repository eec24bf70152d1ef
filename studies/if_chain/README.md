# IF chain poles

The IF chain has two poles, each planned at 250 MHz (0.65 dB at 100 MHz, 19.3 dB at 2.3 GHz).
The first is RL1/RL2 with CF1/CF2 in load_filter. The second is RS1/RS2 into the IF node in
level_shifter, where the node holds the 0.5 pF load, the probe mux and CP1/CP2. `if_chain.py` runs
the AC deck `if_chain.sp` on mixer_top with the LO static, set up as in benches/noise.sp, and reads
three transfers:

| transfer | from | to |
|---|---|---|
| H1 (stage 1) | the gm pair's bases, b1 - b2 | OUTP - OUTN |
| H2 (stage 2) | OUTP - OUTN | IFP - IFN |
| chain | b1 - b2 | IFP - IFN |

Each transfer is taken relative to its value at 10 MHz. Its pole is the first frequency at which
it is 3 dB (half power) down, interpolated in log f, and its losses are read at 100 MHz and
2.3 GHz. The sweep runs from 10 MHz to 5 GHz at 50 points a decade. The plan's lines come from the
same measures on one ideal pole at `pole_mhz` of designs/sizes.toml, so they read 250.4 MHz and
0.64 dB (the 10 MHz reference already sits 0.007 dB down).

The drive is taken across both bases because Q2's base is held by CD (3.98 pF), still about
4 kOhm at 10 MHz: from b1 alone, H1 rose 0.5 to 1.3 dB up to about 40 MHz and pole 1 read 20 to
30 % high; from b1 - b2 the rise is under 0.02 dB.

The views are the schematic, load_filter extracted, level_shifter extracted and both. gm_stage
stays its schematic in every view, so that b1 and b2 exist. For each extracted view the script prints
each pole's move from the schematic at the same corner and exits 1 when a move is more than 10 %.
Such a pole is put back by resizing its cap in the sizing script.

## Run

    signoff extract signoff/mixer.toml load_filter level_shifter
    .venv/bin/python studies/if_chain/if_chain.py [--load-filter PATH] [--level-shifter PATH] \
        [--views VIEW ...] [--corners CORNER ...] [--work build/if_chain]

PATH defaults to build/extracted/CELL.spice. It must hold `.subckt CELL` with the schematic's
ports in the schematic's order. When the schematic itself (or a copy) is given as PATH, the rows
of that view are labelled `[stand-in]`. They are schematic figures, not extraction figures.
A missing netlist, a missing vector, a garbled data file or a sweep that never falls 3 dB stops the
script with an error.

Tests: `tests/test_if_chain.py`. The measures are checked on RC decks run by ngspice
(tests/cases/if_chain). One pole at 1/(2 pi R C) = 1591.5 MHz is read within 1 % and gives 3.01 dB
at fp. Two unequal poles (318 and 796 MHz) in both orders match the exact half-power root within
1 %. A load_filter with 30 % more CF area moves pole1 by -22.7 % at typ and is flagged.

## Result

On 2026-12-23 with the sizes and layouts of issue 16, all four views at the five corners: 20 AC
runs in 4.5 s. The table of poles and losses is in docs/cells.md ("IF poles"). At typ the
schematic has pole 1 at 253.6 MHz and pole 2 at 240.1 MHz; with both tiles extracted, 248.8 and
233.2 MHz. The largest moves are -1.8 % for pole 1 (load_filter alone) and -3.0 % for pole 2
(level_shifter alone), both at slowhbt_lowres; the script exits 0.

The first runs, with the sizes of issue 15 and H1 from b1 alone, put pole 2 at 203 MHz at typ on
the schematic, 19 % under the plan. That led to the sizing change of issue 16 (RS with the
follower's emitter resistance, the probe mux and the wiring; docs/cells.md).
