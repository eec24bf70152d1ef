# compress: does 2.5 ns of settling a level suffice?

`benches/compress.sp` holds each RF power level 12.5 ns: 2.5 ns (6 RF periods) of settling, then
one IF period (10 ns) kept. The gm stage's bias network holds time constants near 10 ns
(RB 5 kOhm with CC 2.07 pF) and 20 ns (RB with CD 3.98 pF), so a level step may not have settled.
`compress_20ns.sp` is the same deck with each level held 20 ns (10 ns of settling). Its PWL was
written once from the same power list by a few lines of Python that are not committed;
`diff benches/compress.sp studies/compress_settle/compress_20ns.sp` shows that only the title,
the settling comment, the PWL times and the stop time differ.

## Run

    .venv/bin/python tests/benchrun.py studies/compress_settle/compress_20ns.sp /tmp/cs_typ typ
    .venv/bin/python tests/benchrun.py studies/compress_settle/compress_20ns.sp /tmp/cs_slow slow

then `compress_post.figures(path, deck=...)` on each compress.txt. Reference schematics at commit
c205300, ngspice-45, one thread a run, 2026-12-22.

## Result

| corner | p1db_dbm, 12.5 ns levels (the bench) | p1db_dbm, 20 ns levels | difference |
|---|---|---|---|
| typ | -11.065 | -11.048 | 0.017 dB |
| slow | -11.468 | -11.480 | 0.012 dB |

The bench's figures are from `signoff sim signoff/mixer.toml compress --schematic` at the same
circuit. The gain at -40 dBm is the same to 0.001 dB (typ 11.908, slow 11.406 dB). The largest
gain difference at one level is at -30 dBm, the first 10 dB step: 11.976 dB with 12.5 ns levels
against 11.898 dB with 20 ns (typ), 0.08 dB; it does not enter p1db_dbm, which interpolates
between -12 and -11 dBm. Not run: the other three corners.
