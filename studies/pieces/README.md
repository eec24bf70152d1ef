# conv with the laid-out pieces

`conv_pieces.py` runs benches/conv.sp at the five corners in five views: the reference
schematics; gm_stage's "c" extraction with its drawn lead resistors (studies/gm_leads); quad_stage's
"c" extraction; both; all five pieces (load_filter, level_shifter and bias_gen's "c" extractions
too). It prints gain_db, loft_db and vce_peak_v with the HBT that sets it, and the
tail sink QT's Vce at the operating point and its least over the record (design-review T3). This
is the first part of the parasitic flow's step S1 (architecture section 8), piece by piece.

## Run

    make layouts
    signoff extract signoff/mixer.toml gm_stage quad_stage load_filter level_shifter bias_gen
    .venv/bin/python studies/pieces/conv_pieces.py [build/conv_pieces]

On 2026-12-23, layouts of commit 086c7e1 (two pieces): 20 conv runs in 38.9 s. Again with the
sizes and layouts of issue 16: 25 runs in 74.4 s. Tests: `tests/test_conv_pieces.py`. The
figures are in docs/cells.md ("conv with the pieces"): with all five pieces the gain falls by
0.76 to 0.86 dB, loft_db ends 41.61 dB or more, vce_peak_v is 1.309 V at most (QF2), and QT
keeps 0.47 V or more.
