# probe_mux: select sense

One check deck, `sel_sense.sp`, on `schematics/probe_mux.spice` at the typical corner.
It holds the rule of docs/parts.md (review case 1): SEL = 0 puts IFP on PROBE, SEL = 1 puts IFN.

- Simulator: ngspice-45, `-b` (batch), `set num_threads=1` in the control block.
- Models: `.lib $PDK_ROOT/.../cornerMOShv.lib mos_tt` and `cornerDIO.lib dio_tt`, `PDK_ROOT=/opt/pdk`.
- OSDI: two `pre_osdi` lines at the head of the control block load `psp103.osdi` and
  `psp103_nqs.osdi` from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi`. No `.spiceinit` is
  written; none exists in the repo root or in `~`. Without `psp103_nqs.osdi`, ngspice prints
  one "Unknown model type pspnqs103va - ignored" warning per device (the kit's rfmode=1 cards,
  not used here) and the figures do not change.
- Sources: ideal. VCC 3.3 V. IFP and IFN 1.5 V DC, AC 1 V at 0 and 180 degrees.
  PROBE: 1 Mohm || 0.2 pF to ground. SEL 0 V, then `alter vsel dc = 3.3` and a second `.ac`.
- `rf_pad.spice` is included (it must parse), not instanced.
- Figures: V(PROBE)/V(selected) at 100 MHz; selected is IFP at SEL = 0, IFN at SEL = 1.
  The deck exits with status 1 if either phase lies 30 degrees or more from 0.

## Command (repo root)

    ngspice -b studies/probe_mux/sel_sense.sp

Exit status 0. Run time 0.06 to 0.11 s wall clock (`date +%s.%N` around the command, two runs).

## Printed

| name | value |
|---|---|
| loss_sel0_db | 0.1402 dB |
| phase_sel0_deg | -9.74 deg |
| loss_sel1_db | 0.1403 dB |
| phase_sel1_deg | -9.74 deg |

Last line: `sel_sense PASS: both phases within 30 degrees of 0`.

## Sense check of the check

A copy of the deck in /tmp (not kept) with the two SEL values exchanged (3.3 V first, then 0 V)
printed phase_sel0_deg = 170.26 deg and phase_sel1_deg = 170.26 deg, the same losses, and
exited with status 1 ("sel_sense FAIL"). An inverted select therefore reads about 180 degrees
and fails.

## Not run

- Corners other than typ; IF DC other than 1.5 V (the sizing decks of
  `tafgrid.sizing.pad_mux` cover five corners and 1.35, 1.5, 1.65 V for SEL = 0 only).
- Layout, extraction, the 1 kohm / 0.5 pF source of the real IF outputs.

# probe_mux: the probe bench with the drawn mux

`probe_extracted.py` runs `benches/probe.sp` at the five corners and at sel 0 and 1, once with
the reference schematic of probe_mux and once with its extraction, the rest of mixer_top on its
reference schematics.

    signoff extract signoff/mixer.toml probe_mux
    .venv/bin/python studies/probe_mux/probe_extracted.py build/extracted/probe_mux.spice build/probe_extracted

ngspice-45, one thread a run, 2026-12-22, 2.4 s for the 20 runs. loss_db (phase_deg):

| corner | schematic sel 0 | schematic sel 1 | extracted sel 0 | extracted sel 1 |
|---|---|---|---|---|
| typ | 0.1401 (-9.73) | 0.1402 (-9.74) | 0.1472 (-10.02) | 0.1476 (-10.02) |
| slow | 0.1895 (-11.33) | 0.1895 (-11.33) | 0.1993 (-11.66) | 0.1996 (-11.67) |
| fast | 0.1066 (-8.47) | 0.1067 (-8.47) | 0.1118 (-8.72) | 0.1122 (-8.72) |
| slowhbt_lowres | 0.1883 (-11.29) | 0.1884 (-11.30) | 0.1981 (-11.63) | 0.1986 (-11.63) |
| fasthbt_highres | 0.1070 (-8.49) | 0.1071 (-8.49) | 0.1122 (-8.73) | 0.1125 (-8.74) |

The extraction's wiring (8.9 fF on PROBE) adds 0.005 to 0.010 dB. The worst, 0.1996 dB at slow
and sel 1, leaves 0.80 dB to the row's 1 dB. The schematic figures equal signoff's own
probe_loss/schematic items. Not run: mixer_top's own extraction, which does not exist yet.
