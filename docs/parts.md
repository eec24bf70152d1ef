# Parts not built yet: the rules they must keep

Each part below has a row in `signoff/pending` until it is built and signed off. The rules come
from the plan (`../shared/architecture.md`), from design-review findings R1 to R9, and from the
second review of the plan (issue 5, cases 1 to 3). A part that lands keeps its rules here until
a test or a bench of its own holds it to them; the test's name then stands beside the rule.

## probe_mux (review case 1)

| rule | value |
|---|---|
| SEL = 0 | PROBE carries IFP |
| SEL = 1 | PROBE carries IFN |
| devices | two sg13_hv transmission gates and an inverter, ports IFP IFN PROBE SEL VCC VSS |

Built so far: the schematic `schematics/probe_mux.spice` (SEL 0 = IFP, SEL 1 = IFN, named in
its comment) and `studies/probe_mux/sel_sense.sp`, which prints the loss and phase of
V(PROBE)/V(selected) at both SEL values and exits 1 when a phase lies 30 degrees or more from 0.
The probe bench `benches/probe.sp` with `benches/probe_post.py` (issue 8). The layout,
`src/tafgrid/cells/probe_mux.py` (docs/cells.md), names the sense once (`SEL_LOW = "IFP"`), and
`tests/test_probe_mux.py` reads it back from the drawn gates.

The probe bench takes the complex ratio V(PROBE)/V(selected output) at 100 MHz, not only its
magnitude. IFP and IFN have equal amplitude and opposite phase, so a magnitude-only loss passes a
mux whose select is inverted or stuck. loss_db = -20 log10 |V(PROBE)/V(selected)| (design-review
F5); a point whose phase lies more than 30 degrees from 0 prints loss_db = 99 and fails (a
swapped output reads about 180 degrees). Held by `tests/test_bench_posts.py` (an ideal inverted
probe reads 99 dB, a plain one 0 dB). The
schematic and the layout of probe_mux both name which gate SEL = 0 turns on; LVS alone can't
catch an inversion that both views share.

## mixer_core and mixer_top extraction (review case 2)

- Every binding row is judged on mixer_top's extraction with the drawn wires' resistance
  (`tafgrid extract`, docs/extraction.md). Magic's own "rc" extraction of rf_pad crashed with
  the antenna diodes drawn before (docs/cells.md), and Magic sees no device in the kit's ESD
  cells that rf_pad holds now, so rf_pad's netlist is the project's own.
- Wiring and via resistance in the gm pair's leads adds to the noise factor in series with the
  50 ohm source: 5 ohm in each base and emitter lead of Q1/Q2 (20 ohm in the input loop)
  adds about 20/50 = 0.40 to F. `studies/review2/` runs this on a schematic gm stage.
- nf_pad_rise subtracts mixer_core's noise figure from mixer_top's. Both terms come from
  netlists of one kind (design-review F1): on the schematic both are the reference schematics
  (`benches/noise.sp`, one deck, the same source, static LO and loads); on the layout,
  mixer_core is listed with the same parasitics as mixer_top ("c"). With mixer_top "c" and
  mixer_core "rc", the core's lead resistance (0.40 to 0.47 in F, above) would hide in the
  difference: a true 0.9 dB rise reads 0.38 dB.
- The lead resistance is judged by a bench of its own (noise_rc, not built yet): mixer_core's
  "rc" extraction against its "c" extraction, the same noise deck. How signoff supplies two
  extractions of one cell is settled when mixer_core lands.
- When mixer_top lands, a pending row whose reason starts with 'tool:' stands for the full
  tile's missing resistance, with what was seen, until signoff can extract it with "rc".

## quad_stage, LO port and the LO benches (review case 3)

| rule | value |
|---|---|
| LOP, LON coupling | DC-coupled: the pins are the quad bases |
| LO bias | set on chip by the quad_stage divider: 2.57 V planned (designs/sizes.toml [plan] vlo_v), 2.55 V in the dc bench at typ; divider Thevenin 3.8 kOhm, then 102 ohm to each base (schematics/quad_stage.spice) |
| external LO source | floating, or through DC blocks; a generator with 50 ohm to ground at each output pulls the bases toward 0 V and turns the quad off |
| static LO (noise, sparam) | a floating differential DC voltage between LOP and LON, about the on-chip bias; no node is forced to ground |
| transient LO (conv, compress, twotone) | 100 ohm differential source, DC-blocked or floating, 0 dBm available |

The README and the datasheet state the external DC blocks. The benches feed LO in the same
way, so no bench hides a bias that a user's set-up would pull down.
