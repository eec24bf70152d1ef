# The gm pair's leads

Design review case 2 says 5 ohm in each Q1/Q2 lead costs about 0.5 dB of NF, and the plan allows
2 ohm a lead. signoff's Magic extraction gives an npn13G2's wires no resistance, so the leads of
gm_stage are measured on its drawn shapes with `tafgrid.leads`, and their effect on the noise
figure is simulated.

- `gm_leads.py` takes each lead's terminals from the span check's gm_stage spans
  (`tafgrid.spans`: RFIN to CC's top plate, CC's bottom plate to the Q1 base bars, CD's top plate
  to the Q2 base bars, the emitter strips of each side to its Re pads, C1 and C2 to the collector
  bars) and prints its resistance,
  the share in vias, each device alone, and Magic's figure for the same lead from an "rc"
  extraction (`magic_lead`). It exits 1 when a Q1/Q2 base or emitter lead passes 2 ohm.
- `nf_leads.py` puts each measured lead in as a resistor between its net and the devices of its
  side, in a copy of the reference and in a copy of the tile's "c" extraction, and runs
  benches/noise.sp at the five corners (27 C).
- `rc.toml` is the signoff configuration for the "rc" extraction of gm_stage and quad_stage;
  signoff/mixer.toml keeps "c" for them, because Magic's "rc" adds the rppd contacts that the kit's
  model already holds.

## Run

    make layouts
    signoff extract signoff/mixer.toml gm_stage quad_stage
    signoff extract studies/gm_leads/rc.toml gm_stage quad_stage --to build/gm_leads_rc
    .venv/bin/python studies/gm_leads/gm_leads.py
    .venv/bin/python studies/gm_leads/nf_leads.py

On 2026-12-23, layout of commit 086c7e1, ngspice-45 one thread a run: gm_leads.py 16.1 s (100 nm
grid, 19 solves), nf_leads.py 9.9 s for 20 noise runs. Figures and the three layouts measured on the way are in
docs/cells.md (gm_stage). Tests: `tests/test_gm_leads.py`.

## Result

| lead | R (ohm) | Magic "rc" (ohm) |
|---|---|---|
| Q1 base | 0.869 | 30.25 |
| Q2 base | 1.812 | 31.58 |
| Q1 emitter | 1.584 | 3.86 |
| Q2 emitter | 1.997 | 4.79 |
| Q1 collector | 1.733 | |
| Q2 collector | 1.477 | |

Magic hangs the bases on the node of the RB resistor's contact, so its base figures run from the
cap plate to that contact; its emitter figures start at one emitter finger and end inside the rppd
contacts. nf_static_db at slow: 5.501 dB schematic, 5.708 with the leads, 5.789 with the "c"
extraction, 6.002 with both (7 dB allowed). Rerun with the sizes and layout of issue 16
(2026-12-23, 11.4 s; the gm pair's leads are unchanged): 5.501, 5.708, 5.785 and 5.999 dB.
