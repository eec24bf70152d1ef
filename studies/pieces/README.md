# conv with the laid-out pieces

`conv_pieces.py` runs benches/conv.sp at the five corners in four views: the reference
schematics; gm_stage's "c" extraction with its drawn lead resistors (studies/gm_leads); quad_stage's
"c" extraction; both. It prints gain_db, loft_db and vce_peak_v with the HBT that sets it, and the
tail sink QT's Vce at the operating point and its least over the record (design-review T3). This
is the first part of the parasitic flow's step S1 (architecture section 8), for the two pieces
laid out so far.

## Run

    make layouts
    signoff extract signoff/mixer.toml gm_stage quad_stage
    .venv/bin/python studies/pieces/conv_pieces.py [build/conv_pieces]

On 2026-12-23, layouts of commit 086c7e1: 20 conv runs in 38.9 s. Tests:
`tests/test_conv_pieces.py`. The figures are in docs/cells.md (quad_stage, "Both pieces in the
conv bench"): with both pieces the gain falls by 0.7 to 0.8 dB, loft_db ends 42.40 dB or more,
vce_peak_v 1.334 V at most (QF1), and QT keeps 0.47 V or more.
