# The RF pad's capacitance budget, and the noise bench with the drawn pad

rf_pad's extraction holds 42.9 fF of wiring on PAD (38.6 fF to VSS, 4.3 fF to VCC) beside the
diodes' 125.0 fF of junction. The question of design-review F2 is how much of nf_pad_rise that
metal takes, and how much more capacitance at the pad the row (0.5 dB) allows.

`pad_noise.py` runs `benches/noise.sp` at the five corners, with the reference schematics of
every other cell, in four ways:
- rf_pad's reference schematic (the bench as signoff runs it on the schematic);
- a plain 125.03 fF capacitor in place of the diodes;
- rf_pad's extraction (`signoff extract signoff/mixer.toml rf_pad`);
- that extraction with 50 to 400 fF more from the pad to ground, in a copy of the deck that the
  script writes with one added line.

## Run

    signoff extract signoff/mixer.toml rf_pad
    .venv/bin/python studies/pad_budget/pad_noise.py build/extracted/rf_pad.spice build/pad_budget

ngspice-45, one thread a run, 2026-12-22; 4.4 s for the 45 runs. The extraction is of rf_pad as
first committed with its generator (pad 80 um, dantenna 8.13 um, dpantenna 11.44 um).

## Result

nf_pad_rise_db:

| corner | schematic | 125 fF capacitor | extracted | extracted + 100 fF | extracted + 200 fF | extracted + 300 fF | added at 0.5 dB |
|---|---|---|---|---|---|---|---|
| typ | 0.2683 | 0.0458 | 0.2819 | 0.3350 | 0.4169 | 0.5260 | 276 fF |
| slow | 0.2722 | 0.0489 | 0.2868 | 0.3428 | 0.4284 | 0.5420 | 263 fF |
| fast | 0.2642 | 0.0430 | 0.2769 | 0.3273 | 0.4055 | 0.5101 | 290 fF |
| slowhbt_lowres | 0.2689 | 0.0487 | 0.2835 | 0.3387 | 0.4227 | 0.5338 | 270 fF |
| fasthbt_highres | 0.2680 | 0.0435 | 0.2809 | 0.3322 | 0.4125 | 0.5201 | 281 fF |

The last column interpolates between the two points that straddle 0.5 dB.

Reading:
- The pad's metal adds 0.013 to 0.015 dB. The drawn pad has nothing under its TopMetal2.
- Most of the rise is not capacitance. A plain capacitor of the junction's size gives 0.046 dB,
  the diodes 0.27 dB. The kit's diode model (diodes.lib, darea) has a series resistance of
  2.193e5 ohm um2, which is 3.3 kOhm for the 66.1 um2 dantenna. Against the junction's 1.07 kOhm
  reactance at 2.4 GHz, each diode is a lossy shunt, and its series resistance adds thermal
  noise at the input. The wider-diode fault acts through the same term.
- The row allows about 263 fF more at the pad (slow), 1.6 times what the pad already holds.
  F2's worry (a 224 fF Metal1 plate, by reading about 0.6 dB) would cost about 0.15 dB here.

With the fault `esd_4x_wider` applied to a copy (both diodes w x 4, layout and schematic), the
same script on that copy's extraction (70.7 fF of wiring) gave nf_pad_rise_db 1.0672 (typ),
1.0838 (slow), 1.0500 (fast), 1.0705 (slowhbt_lowres) and 1.0654 dB (fasthbt_highres). The
patched layout passed signoff's drc, lvs and pex in a scratch configuration.

Not run: mixer_top's own extraction, which does not exist yet. Here the pad is the only
extracted cell.
