"""rf_pad's ESD diodes and probe_mux's sizes, from small ngspice runs of the kit's models.

rf_pad: the kit's diodevdd (PAD to VCC) and diodevss (VSS to PAD) of one class, which have one
size. Each diode's junction capacitance at the pad comes from an .ac run, C = Im(Y) / (2 pi f)
at 1 MHz, at the five corners, and is checked against the model card's depletion formula.

probe_mux: two sg13_hv transmission gates and an inverter. One deck per corner holds every
candidate width at every IF DC level; the smallest candidate whose worst loss from IFP to PROBE
is 0.3 dB or less is chosen. Ron and the off gate's capacitance at IFN come from two typ decks.
Every deck's sources are ideal; the cell itself holds kit devices only.
"""
import cmath
import math
import os
import re

from tafgrid import measure
from tafgrid.sizing import spice
from tafgrid.sizing.core import C_PROBE as PROBE_C_F, SizingError   # one error for every refused size

VCC_V = 3.3

# ---- rf_pad ----
PAD_DC_V = 0.0                # RF source 0 V DC through 50 ohm; the pad couples to the gm stage by cap_cmim
F_CAP_HZ = 1e6
ESD_CLASS = "2kv"             # architecture section 4; the cell's text gives the reason
ESD_COUNT = 1
ESD_LIB = "sg13g2_esd.lib"
HAND_TOLERANCE = 0.01         # .ac run against the model card's formula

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


def _um(x):
    return f"{x:g}u"


def _admittance(raw, source):
    """Admittance seen from an AC 1 V source's + node, one value per frequency point."""
    return -raw.get_trace(f"i({source})").get_wave()


# ---------------------------------------------------------------- rf_pad

def esd_card(model, pdk_root=None):
    """{is, rs, n, cj0, m, vj, ikf, ...} of the diode in subcircuit `model` of the kit's ESD
    library, with the subcircuit's area DEV_A as "area" (um2; Is, rs, cj0 and ikf scale by it)."""
    path = os.path.join(spice.pdk_root() if pdk_root is None else pdk_root, spice.MODELS, ESD_LIB)
    try:
        text = open(path).read()
    except OSError as exc:
        raise SizingError(f"{path}: not readable: {exc}") from None
    sub = re.search(rf"^\.subckt\s+{model}\s+VDD\s+PAD\s+VSS\s*$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not sub:
        raise SizingError(f"{path}: no .subckt {model} VDD PAD VSS")
    area = re.search(r"DEV_A\s*=\s*([\d.eE+-]+)", sub.group(1))
    diode = re.search(rf"^{model}\s+\S+\s+\S+\s+(\w+)\s", sub.group(1), re.M | re.I)
    if not area or not diode:
        raise SizingError(f"{path}: .subckt {model}: no DEV_A or no diode line")
    card = re.search(rf"^\.MODEL\s+{diode.group(1)}\s+D\s*\((.*?)\)", text, re.M | re.I)
    if not card:
        raise SizingError(f"{path}: no .MODEL {diode.group(1)}")
    try:
        out = {key.lower(): measure.spice_number(value)
               for key, value in re.findall(r"(\w+)\s*=\s*([^\s)]+)", card.group(1))}
    except measure.MeasureError as exc:
        raise SizingError(f"{path}: .MODEL {diode.group(1)}: {exc}") from None
    for key in ("is", "rs", "n", "cj0", "m", "vj"):
        if key not in out:
            raise SizingError(f"{path}: .MODEL {diode.group(1)} has no {key}")
    out["area"] = float(area.group(1))
    return out


def junction_hand_ff(card, reverse_v):
    """Depletion capacitance of a level-1 diode reverse-biased by reverse_v: cj0 area / (1 + V/vj)^m."""
    return card["cj0"] * card["area"] / (1 + reverse_v / card["vj"]) ** card["m"] * 1e15


def esd_deck(corner, esd):
    """Each diode alone on its own pad node at PAD_DC_V; VCC at VCC_V, VSS at ground."""
    return "\n".join([
        f"rf_pad ESD diode capacitance, corner {corner}", spice.header(corner),
        f"vcc vcc 0 dc {VCC_V}",
        f"vp p 0 dc {PAD_DC_V} ac 1", f"xdp vcc p 0 diodevdd_{esd}",
        f"vn n 0 dc {PAD_DC_V} ac 1", f"xdn vcc n 0 diodevss_{esd}",
        f".ac lin 1 {F_CAP_HZ:g} {F_CAP_HZ:g}", ".end", ""])


def esd_ff(workdir, corner, esd, name):
    """(diodevss fF, diodevdd fF) at the pad at one corner."""
    raw = spice.run(esd_deck(corner, esd), workdir, name)
    w = 2 * math.pi * F_CAP_HZ
    dp = float(_admittance(raw, "vp")[0].imag) / w * 1e15
    dn = float(_admittance(raw, "vn")[0].imag) / w * 1e15
    return dn, dp


def check_hand(got_ff, want_ff, what):
    if not abs(got_ff - want_ff) <= HAND_TOLERANCE * want_ff:
        raise SizingError(f"{what}: {got_ff:.3f} fF in the run, {want_ff:.3f} fF by the model card's formula")


def rf_pad_table(workdir, esd=ESD_CLASS):
    """{corner: (diodevss fF, diodevdd fF)}, the typ figures checked against the model cards."""
    table = {c: esd_ff(workdir, c, esd, f"rf_pad_{c}") for c in spice.CORNERS}
    dn, dp = table["typ"]
    check_hand(dn, junction_hand_ff(esd_card(f"diodevss_{esd}"), 0.0 - PAD_DC_V), f"diodevss_{esd}")
    check_hand(dp, junction_hand_ff(esd_card(f"diodevdd_{esd}"), VCC_V - PAD_DC_V), f"diodevdd_{esd}")
    return table


def rf_pad_sizes(workdir, esd=ESD_CLASS, count=ESD_COUNT):
    table = rf_pad_table(workdir, esd)
    totals = [count * (dn + dp) for dn, dp in table.values()]
    dn_typ, dp_typ = table["typ"]
    rs = {k: esd_card(f"diode{k}_{esd}") for k in ("vss", "vdd")}
    return {"esd": esd, "count": count,
            "dn_ff": round(dn_typ, 2), "dp_ff": round(dp_typ, 2),
            "dn_rs_ohm": round(rs["vss"]["rs"] / rs["vss"]["area"], 2),
            "dp_rs_ohm": round(rs["vdd"]["rs"] / rs["vdd"]["area"], 2),
            "junction_ff": round(count * (dn_typ + dp_typ), 2),
            "junction_ff_min": round(min(totals), 2), "junction_ff_max": round(max(totals), 2)}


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
