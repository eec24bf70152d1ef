"""Sizes of rf_pad's two antenna diodes and of probe_mux, from small ngspice runs of the kit's models.

rf_pad: a dpantenna PAD (anode) to VCC (cathode) and a dantenna VSS (anode) to PAD (cathode).
Each diode's junction capacitance comes from an .ac run: C = Im(Y) / (2 pi f) at 1 MHz.
Run 1 (typ) measures three reference squares of each kind; C = a s^2 + p 4 s + k is solved
for the square side s that gives half the 125 fF target. Run 2 measures the chosen squares at
the five corners and checks the closed form and the 100 to 150 fF budget.

probe_mux: two sg13_hv transmission gates and an inverter. One deck per corner holds every
candidate width at every IF DC level; the smallest candidate whose worst loss from IFP to PROBE
is 0.3 dB or less is chosen. Ron and the off gate's capacitance at IFN come from two typ decks.
Every deck's sources are ideal; the cell itself holds kit devices only.
"""
import cmath
import math

import numpy as np

from tafgrid.sizing import spice
from tafgrid.sizing.core import C_PROBE as PROBE_C_F, SizingError   # one error for every refused size

VCC_V = 3.3
GRID_UM = 0.005

# ---- rf_pad ----
PAD_DC_V = 0.0                # RF source 0 V DC through 50 ohm; the pad couples to the gm stage by cap_cmim
F_CAP_HZ = 1e6
JUNCTION_TARGET_FF = 125.0    # typ, both diodes; half each
JUNCTION_MIN_FF = 100.0       # architecture section 4, design-review finding R9
JUNCTION_MAX_FF = 150.0
MIN_SIDE_UM = 0.78            # the kit's default dantenna and dpantenna side
REF_SIDES_UM = (4.0, 8.0, 16.0)
FIT_TOLERANCE = 0.01          # closed form against the second run

# ---- probe_mux ----
F_IF_HZ = 100e6
IF_DC_V = (1.35, 1.5, 1.65)   # the IF outputs' DC over corners, and typical
PROBE_R_OHM = 1e6
LOSS_TARGET_DB = 0.3
PHASE_LIMIT_DEG = 30.0
L_UM = 0.45                   # Gat.a3 (3.3 V NFET, 0.45 um) > Gat.a4 (3.3 V PFET, 0.40 um): one l for both
TG_N_W_UM = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0)
P_OVER_N = 2.0                # sg13_hv PMOS carries about half the NMOS current at equal size
INV_N_W_UM = 1.0              # the select is static; the inverter only holds SELB at a rail
INV_P_W_UM = 2.0
F_RON_HZ = 1e3


def snap(x_um):
    """x on the 5 nm grid, in um."""
    return round(round(x_um / GRID_UM) * GRID_UM, 3)


def _um(x):
    return f"{x:g}u"


def _admittance(raw, source):
    """Admittance seen from an AC 1 V source's + node, one value per frequency point."""
    return -raw.get_trace(f"i({source})").get_wave()


# ---------------------------------------------------------------- rf_pad

def diode_deck(corner, dn_sides_um, dp_sides_um):
    """One square dantenna per side at 0 V, one square dpantenna per side reverse-biased by VCC."""
    lines = [f"rf_pad diode capacitance, corner {corner}", spice.header(corner),
             f"vcc vcc 0 dc {VCC_V}"]
    for i, s in enumerate(dn_sides_um):
        lines += [f"vn{i} n{i} 0 dc {PAD_DC_V} ac 1",
                  f"xdn{i} 0 n{i} dantenna w={_um(s)} l={_um(s)}"]
    for i, s in enumerate(dp_sides_um):
        lines += [f"vp{i} p{i} 0 dc {PAD_DC_V} ac 1",
                  f"xdp{i} p{i} vcc dpantenna w={_um(s)} l={_um(s)}"]
    lines += [f".ac lin 1 {F_CAP_HZ:g} {F_CAP_HZ:g}", ".end", ""]
    return "\n".join(lines)


def diode_ff(workdir, corner, dn_sides_um, dp_sides_um, name):
    """(dantenna fF list, dpantenna fF list) of the given square sides at one corner."""
    raw = spice.run(diode_deck(corner, dn_sides_um, dp_sides_um), workdir, name)
    w = 2 * math.pi * F_CAP_HZ
    dn = [float(_admittance(raw, f"vn{i}")[0].imag) / w * 1e15 for i in range(len(dn_sides_um))]
    dp = [float(_admittance(raw, f"vp{i}")[0].imag) / w * 1e15 for i in range(len(dp_sides_um))]
    return dn, dp


def fit_square(sides_um, ffs):
    """(a fF/um2, p fF/um, k fF) of C = a s^2 + p 4 s + k through three squares."""
    m = np.array([[s * s, 4 * s, 1.0] for s in sides_um])
    return tuple(float(c) for c in np.linalg.solve(m, np.array(ffs, dtype=float)))


def side_for(coef, target_ff):
    """Square side (um, not snapped) whose C from fit_square's coefficients is target_ff."""
    a, p, k = coef
    disc = (4 * p) ** 2 - 4 * a * (k - target_ff)
    if a <= 0 or disc < 0:
        raise SizingError(f"no square side gives {target_ff} fF from a={a}, p={p}, k={k}")
    return (-4 * p + math.sqrt(disc)) / (2 * a)


def check_junction(total_ff_by_corner):
    """(least, largest) total junction fF; SizingError if a corner lies outside 100 to 150 fF."""
    bad = {c: v for c, v in total_ff_by_corner.items()
           if not JUNCTION_MIN_FF <= v <= JUNCTION_MAX_FF}
    if bad:
        raise SizingError(f"pad junction outside {JUNCTION_MIN_FF}..{JUNCTION_MAX_FF} fF: {bad}")
    vals = list(total_ff_by_corner.values())
    return min(vals), max(vals)


def rf_pad_table(workdir):
    """Chosen sides and {corner: (dn_ff, dp_ff)} from the second run."""
    dn_ref, dp_ref = diode_ff(workdir, "typ", REF_SIDES_UM, REF_SIDES_UM, "rf_pad_fit")
    half = JUNCTION_TARGET_FF / 2
    dn_coef, dp_coef = fit_square(REF_SIDES_UM, dn_ref), fit_square(REF_SIDES_UM, dp_ref)
    dn_side = max(MIN_SIDE_UM, snap(side_for(dn_coef, half)))
    dp_side = max(MIN_SIDE_UM, snap(side_for(dp_coef, half)))
    table = {}
    for corner in spice.CORNERS:
        dn, dp = diode_ff(workdir, corner, [dn_side], [dp_side], f"rf_pad_{corner}")
        table[corner] = (dn[0], dp[0])
    for kind, coef, side, got in (("dantenna", dn_coef, dn_side, table["typ"][0]),
                                  ("dpantenna", dp_coef, dp_side, table["typ"][1])):
        a, p, k = coef
        want = a * side * side + 4 * p * side + k
        if abs(got - want) > FIT_TOLERANCE * want:
            raise SizingError(f"{kind} {side} um: closed form {want:.3f} fF, run {got:.3f} fF")
    return dn_side, dp_side, table


def rf_pad_sizes(workdir):
    dn_side, dp_side, table = rf_pad_table(workdir)
    least, largest = check_junction({c: dn + dp for c, (dn, dp) in table.items()})
    dn_typ, dp_typ = table["typ"]
    return {"dn_w_um": dn_side, "dn_l_um": dn_side, "dp_w_um": dp_side, "dp_l_um": dp_side,
            "dn_ff": round(dn_typ, 2), "dp_ff": round(dp_typ, 2),
            "junction_ff": round(dn_typ + dp_typ, 2),
            "junction_ff_min": round(least, 2), "junction_ff_max": round(largest, 2)}


# ---------------------------------------------------------------- probe_mux

def mux_subckt(name, tg_n_w, tg_p_w, l, inv_n_w, inv_p_w):
    """probe_mux as schematics/probe_mux.spice holds it. SEL = 0: gate P (IFP) on; SEL = 1: gate N (IFN)."""
    return "\n".join([
        f".subckt {name} IFP IFN PROBE SEL VCC VSS",
        f"XMNP PROBE SELB IFP VSS sg13_hv_nmos w={_um(tg_n_w)} l={_um(l)}",
        f"XMPP PROBE SEL IFP VCC sg13_hv_pmos w={_um(tg_p_w)} l={_um(l)}",
        f"XMNN PROBE SEL IFN VSS sg13_hv_nmos w={_um(tg_n_w)} l={_um(l)}",
        f"XMPN PROBE SELB IFN VCC sg13_hv_pmos w={_um(tg_p_w)} l={_um(l)}",
        f"XMNI SELB SEL VSS VSS sg13_hv_nmos w={_um(inv_n_w)} l={_um(l)}",
        f"XMPI SELB SEL VCC VCC sg13_hv_pmos w={_um(inv_p_w)} l={_um(l)}",
        f".ends {name}", ""])


def _dc_tag(dc):
    return f"{round(dc * 100):d}"


def loss_deck(corner, tg_n_widths):
    """One mux a candidate and IF DC level; SEL = 0; IFP AC 1, IFN AC 1 at 180 deg; probe load on PROBE."""
    lines = [f"probe_mux loss IFP to PROBE at 100 MHz, corner {corner}", spice.header(corner),
             f"vcc vcc 0 dc {VCC_V}", "vsel sel 0 dc 0"]
    for i, wn in enumerate(tg_n_widths):
        lines.append(mux_subckt(f"mux{i}", wn, P_OVER_N * wn, L_UM, INV_N_W_UM, INV_P_W_UM))
        for dc in IF_DC_V:
            t = f"{i}_{_dc_tag(dc)}"
            lines += [f"vifp{t} ifp{t} 0 dc {dc} ac 1",
                      f"vifn{t} ifn{t} 0 dc {dc} ac 1 180",
                      f"x{t} ifp{t} ifn{t} pr{t} sel vcc 0 mux{i}",
                      f"rpr{t} pr{t} 0 {PROBE_R_OHM:g}",
                      f"cpr{t} pr{t} 0 {PROBE_C_F:g}"]
    lines += [f".ac lin 1 {F_IF_HZ:g} {F_IF_HZ:g}", ".end", ""]
    return "\n".join(lines)


def loss_table(workdir, tg_n_widths=TG_N_W_UM, corners=tuple(spice.CORNERS)):
    """{tg_n_w: {(corner, dc): (loss_db, phase_deg)}} of V(PROBE)/V(IFP)."""
    table = {wn: {} for wn in tg_n_widths}
    for corner in corners:
        raw = spice.run(loss_deck(corner, tg_n_widths), workdir, f"probe_mux_loss_{corner}")
        for i, wn in enumerate(tg_n_widths):
            for dc in IF_DC_V:
                t = f"{i}_{_dc_tag(dc)}"
                h = complex(raw.get_trace(f"v(pr{t})").get_wave()[0]
                            / raw.get_trace(f"v(ifp{t})").get_wave()[0])
                table[wn][(corner, dc)] = (-20 * math.log10(abs(h)), math.degrees(cmath.phase(h)))
    return table


def smallest_passing(worst_db_by_width, target_db=LOSS_TARGET_DB):
    """Least width whose worst loss is target_db or less; SizingError if none."""
    ok = [w for w, db in worst_db_by_width.items() if db <= target_db]
    if not ok:
        raise SizingError(f"no candidate width meets {target_db} dB: {worst_db_by_width}")
    return min(ok)


def check_phase(phase_by_point):
    """SizingError if any phase of V(PROBE)/V(selected) lies 30 degrees or more from 0."""
    bad = {k: v for k, v in phase_by_point.items() if abs(v) >= PHASE_LIMIT_DEG}
    if bad:
        raise SizingError(f"phase of V(PROBE)/V(selected) beyond {PHASE_LIMIT_DEG} deg: {bad}")


def _typ_deck(title, tg_n_w, body, f_hz):
    return "\n".join([title, spice.header("typ"), f"vcc vcc 0 dc {VCC_V}", "vsel sel 0 dc 0",
                      mux_subckt("mux", tg_n_w, P_OVER_N * tg_n_w, L_UM, INV_N_W_UM, INV_P_W_UM),
                      *body, f".ac lin 1 {f_hz:g} {f_hz:g}", ".end", ""])


def ron_ohm(workdir, tg_n_w, dc=1.5):
    """On resistance IFP to PROBE at 1 kHz, typ, SEL = 0, both ends at dc."""
    deck = _typ_deck("probe_mux on resistance, typ", tg_n_w,
                     [f"vifp ifp 0 dc {dc} ac 1", f"vifn ifn 0 dc {dc}", f"vpr pr 0 dc {dc}",
                      "x1 ifp ifn pr sel vcc 0 mux"], F_RON_HZ)
    y = complex(_admittance(spice.run(deck, workdir, "probe_mux_ron"), "vifp")[0])
    return (1 / y).real


def c_off_ff(workdir, tg_n_w, dc=1.5):
    """Capacitance at IFN (off gate N) at 100 MHz, typ, SEL = 0, IFP at AC ground, probe load on PROBE."""
    deck = _typ_deck("probe_mux off capacitance at IFN, typ", tg_n_w,
                     [f"vifp ifp 0 dc {dc}", f"vifn ifn 0 dc {dc} ac 1",
                      "x1 ifp ifn pr sel vcc 0 mux",
                      f"rpr pr 0 {PROBE_R_OHM:g}", f"cpr pr 0 {PROBE_C_F:g}"], F_IF_HZ)
    y = complex(_admittance(spice.run(deck, workdir, "probe_mux_coff"), "vifn")[0])
    return y.imag / (2 * math.pi * F_IF_HZ) * 1e15


def probe_mux_sizes(workdir):
    table = loss_table(workdir)
    worst = {wn: max(db for db, _ in pts.values()) for wn, pts in table.items()}
    wn = smallest_passing(worst)
    check_phase({k: ph for k, (_, ph) in table[wn].items()})
    return {"tg_n_w_um": wn, "tg_p_w_um": P_OVER_N * wn, "l_um": L_UM,
            "inv_n_w_um": INV_N_W_UM, "inv_p_w_um": INV_P_W_UM,
            "ron_ohm": round(ron_ohm(workdir, wn), 1),
            "loss_db_max": round(worst[wn], 4),
            "c_off_ff": round(c_off_ff(workdir, wn), 2)}
