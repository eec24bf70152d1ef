# Leads of the IF and mirror resistors

Signoff extracts the pieces with parasitics "c", so no wire resistance reaches a bench. Most of
the resistors in the IF chain and the bias are hundreds of ohms to kilohms, and a few ohms of lead
do not matter to them. Two places are different. RT, the tail sink's emitter resistor, is
125 ohm and carries 4 mA, and its ratio to RER in bias_gen sets the tail current. And every
mirror's ratio changes with the leads on either side. `piece_leads.py` solves each lead on the
drawn metal and vias with `tafgrid.leads` (docs/cells.md, "Lead resistance"), from a device
terminal or a tile port to the resistor's rppd pads:

| resistor | tile | leads |
|---|---|---|
| RL1, RL2 | load_filter | VCC port to the VCC pads; the output pads to the OUTP (OUTN) port; the output pads to the node's three cap plates (CF1, CF2 and its CM) |
| RS1, RS2 | level_shifter | follower emitter to the near pad; far pad to the IF port; far pad to RK's pad on the IF node, which feeds the sink's collector; far pad to the node's two cap plates |
| RE1, RE2 | level_shifter | sink emitter to the near pad; far pad to the VSS port |
| RC1, RC2 | level_shifter | VCC port to the VCC pad; far pad to the follower's collector |
| RER | bias_gen | QR's emitter to the near pad; far pad to the VSS port |
| RREF | bias_gen | VCC port to the VCC pad; far pad to the VBRF port |
| RT | gm_stage | QT's two emitters to RT's four near pads; the far pads to the VSS port |

A port is the tile's own label in its top cell; the subcells' labels (every ring's VSS) do not
count. Each resistor's series figure adds its two leads on its current path. A mirror's current
ratio goes as the reference's emitter resistance over the output's, so the mirror error is
(1 + leads_RER / RER) / (1 + leads_RT / RT) - 1, and the same with RE for the follower sinks.

## Run

    make layouts
    .venv/bin/python studies/piece_leads/piece_leads.py [BUILD]

## Result

On 2026-12-23 with the layouts of issue 22 (commit 35a50e2 and after: gm_stage's RT joint,
load_filter's and level_shifter's supply plates): 28 leads in 9.7 s.

| resistor | value (ohm) | leads (ohm) | share |
|---|---|---|---|
| RL1, RL2 | 315.1 | 1.61, 1.52 | 0.51 %, 0.48 % |
| RS1, RS2 | 753.0 | 9.63, 9.64 | 1.28 %, 1.28 % |
| RE1, RE2 | 1250.3 | 10.51, 10.88 | 0.84 %, 0.87 % |
| RC1, RC2 | 1106.0 | 4.89, 4.80 | 0.44 %, 0.43 % |
| RER | 2500.5 | 19.11 | 0.76 % |
| RREF | 6850.1 | 24.65 | 0.36 % |
| RT | 125.0 | 1.10 | 0.88 % |

Mirror errors from the leads: tail -0.12 %, follower sinks -0.08 % and -0.11 %. With the layouts
of issue 16 the same run read RL 2.41 and 3.58 ohm, RS 10.04 and 9.65, RC 5.96 and 6.47, RT 1.68
ohm (1.34 %) and a tail mirror error of -0.57 %. The budgets that `tafgrid spans` now holds
(docs/cells.md, "Span budgets") take RT, RE and RER's leads to 1 % of their resistors and the two
halves of RL, RS and RC's paths to 0.5 ohm of each other.

The first layouts of this issue put far more on some of these. On 0.7 um pins a via stack holds
about one cut a level, 9 ohm a cut, and a ring's 0.6 um Metal1 pin takes one cut too. With
gm_stage as issue 15 left it, RT's far pads reached the VSS port through RT's ring, a 0.5 um
Metal4 strap and QT's ring: 49.9 ohm, and 10.6 ohm more from QT's emitters to RT. That is
60.5 ohm on RT's 112 ohm then, a tail mirror error of -34 %. RL's output went through both cap
pins' TopVia1 stacks to the port (13.6 ohm), and RER's far pad and RE's reached their VSS port
through rings. The tiles now take each of these currents out on 2 or 4 um tracks and straps, from
the resistor's own pad to the port (docs/cells.md). `tests/test_piece_leads.py` holds every mirror
error within 3 %.

Magic's "rc" extraction (`signoff extract studies/bias_dc/rc.toml ...`) gives larger figures on the
emitter leads: 3.69 ohm on QT's emitters to RT (ours 1.03), 14.2 ohm on fp and fn (ours 7.9),
14.5 and 14.1 ohm on sp and sn (ours 8.2 and 7.8), 31.6 ohm on er (ours 15.3); these were
read on the layouts of issue 16 and not again. As docs/cells.md
says for the gm pair, Magic hangs each npn13G2 terminal on one node and ends inside the rppd
contacts, which the rppd model already holds, so its spans are longer than ours. On the spans
Magic resolves, the measure agreed with it within 0.6 % on pair_tile (issue 15), and
`tests/test_leads.py` holds the solver to hand calculations. With the "rc" netlists in the dc bench
the tail current reads 2.5 % under the schematic's at typ (studies/bias_dc).
