# LO coupling of the quad stage

The LO reaches the IF outputs through the quad's wiring where LOP and LON couple unequally to an
output. `lo_coupling.py` reads C(LOP,OUTP), C(LON,OUTP), C(LOP,OUTN) and C(LON,OUTN) from
quad_stage's extraction, adds them as capacitors to the reference quad_stage, and runs
benches/conv.sp at typ with and without them. It also runs the bench with the whole extraction in
place of the reference, and sweeps one extra capacitor from LOP, then from LON, to OUTP. It exits 1
when the couplings move loft_db by 3 dB or more.

## Run

    make layouts
    signoff extract signoff/mixer.toml quad_stage
    .venv/bin/python studies/lo_coupling/lo_coupling.py [build/extracted/quad_stage.spice] [build/lo_coupling]

Run first on 2026-12-23 on quad_stage of commit 086c7e1, then again with the sizes of issue 16
(figures below). Tests:
`tests/test_lo_coupling.py` (the reader on hand netlists in tests/cases/lo_coupling/, and a
100 fF imbalance that must lower loft_db by more than 3 dB in the deck).

## Result

| figure | value |
|---|---|
| C(LOP,OUTP), C(LON,OUTP) | 0.0353, 0.0386 fF |
| C(LOP,OUTN), C(LON,OUTN) | 0.0347, 0.0359 fF |
| imbalance at OUTP, OUTN | 0.0033, 0.0012 fF |
| loft_db, reference / with the four couplings | 42.639 / 42.638 dB |
| loft_db with the whole "c" extraction | 42.330 dB |
| loft_db with LON-OUTP 10, 30, 100 fF more | 41.27, 39.17, 35.00 dB |
| loft_db with LOP-OUTP 10, 30, 100 fF more | 44.26, 48.61, 47.04 dB |

These are the sizes of issue 16 with quad_stage's exits of issue 22 (commit 780edc0, 2026-12-23,
13 runs in 22.3 s); the quad_stage of issue 16 read the same but for the whole extraction, 41.873
dB. With the sizes of issue 15 (quad_stage of commit 086c7e1, 19.2 s) the first three rows read
43.860 / 43.860, 43.084 and 42.52, 40.45, 36.34 dB.

About 25 fF of imbalance from LON to OUTP would move loft_db by 3 dB; the drawn one is four
orders below that. The whole extraction moves loft_db by 0.3 dB (0.8 dB with issue 16's exits),
through the LO-to-C1/C2 couplings, not through the outputs; docs/cells.md (quad_stage) shows that
this figure moves with C2-VSS too, so its rise with the new exits is no margin of its own.
