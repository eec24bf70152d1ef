"""Sizes of the mixer core from its operating point (architecture sections 5 and 9).

Every choice is a closed form on the kit data of tafgrid.sizing.device and the specification's
rows; the constants below are the plan's, each with its reason. Currents in A, voltages in V,
resistances in ohm, capacitances in F, lengths in um, unless a key says otherwise.
"""
import math

RS = 50.0                      # RF source (specification header)
F_RF, F_LO, F_IF = 2.4e9, 2.3e9, 0.1e9
RF_NOMINAL_DBM = -30.0
# The Vce budget's large signal: the level that p1db_in asks the mixer to carry (its limit,
# read from the specification), the vce_peak_large row's RF input.
LO_DBM, LO_R = 0.0, 100.0      # LO available power and differential source resistance
C_IF_LOAD = 0.5e-12            # each IF side (specification header)
C_PROBE = 0.2e-12              # PROBE's load (specification header), seen by IFP through the mux with SEL = 0
# IF node wiring from level_shifter's "c" extraction (docs/cells.md): 11.2 fF to VSS a side and
# 5.8 fF from IFP to IFN, counted twice, so that the second pole holds the tile's own wiring
C_IF_WIRING = 23e-15

# Aims (issue 7): the margins to aim at, inside the specification's limits.
AIM = {"gain_db": 11.0, "nf_db": 5.5, "idd_ma": 6.0, "vce_v": 1.35}
P1DB_MARGIN_DB = 3.0           # design P1dB this far above the specification's limit
PAD_RISE_DB = 0.3              # planned NF rise of the RF pad's diodes (review R9: 150 fF gave 0.3 dB)
VCE_REFUSE = 1.5               # the specification's vce_peak limit: a budget past it is refused

# Plan constants.
# Every mirror's emitter-resistor drop. The follower sinks need 0.45 V or more at every corner
# (review R8); the bias is referred to RREF, so the drop follows the resistor corner: planned at
# 0.45 V it read 0.429 V at slow (studies/bias_dc), hence 0.5 V.
V_RE = 0.5
TAIL_VCE = 0.5                 # tail sink Vce at the operating point
# Follower Vce at the operating point. At RF -15 dBm the collector swings against the emitter
# (RC carries the IF node's charging current), so 1.0 V left QF1 at 1.455 V at slow, -40 C,
# 3.6 V on five_r with ideal common-mode caps at the loads; 0.9 V read 1.375 V there, 0.52 V
# least (vce_large, scratch runs of 2026-12-24 before the layouts).
FOLLOWER_VCE = 0.9
# Sink Vce at the operating point, through a collector drop RK from the IF node. The sink's Vce
# follows VCC: without RK it read 1.31 V at slow, 85 C, 3.6 V on five_r, 1.509 V at RF -15 dBm
# (the same scratch runs).
SINK_VCE = 0.9
# Common mode at 2 f_LO left at the loads by the caps from each load to VCC, against the
# resistive load alone. The quad's emitter nodes charge at 2 f_LO through the loads, and CF
# between OUTP and OUTN holds only the differential mode.
CM_2LO_DB = 20.0
# 2 f_LO common mode at a resistive load at RF -15 dBm: 0.133 V on five_r at slow, -40 C, 3.6 V,
# 0.079 V on the schematic (vce_large, layouts of 87888cd)
V_CM_2LO_RL = 0.14
LO_BASE_AMP = 0.6              # differential LO amplitude at the quad bases: 0.6 V = 23 VT, full switching
LO_DIV_I = 0.15e-3             # LO bias divider current
GM_M = 2                       # devices a side in hbt_pair (ABBA interleave)
FT_OVER_RF = 25                # gm pair: fT at its density at least 25 x f_RF at every corner
GM_NX_LIST = (10, 8, 6, 4, 2)  # Nx a device; the largest that keeps fT, for the least rb
QUAD_M = 2
QUAD_NX_LIST = (1, 2, 4, 8)    # the smallest that keeps full-switching density at half the peak-fT density
TAIL_STEP = 0.5e-3
TAIL_LIST = tuple(round((3.0e-3 + TAIL_STEP * k), 6) for k in range(7))     # 3.0 .. 6.0 mA
IDD_SHARE = 0.9                # the planned current stays within 90 % of the aim, for corners
POLE_OVER_IF = 2.5             # each of the two IF poles at 2.5 x f_IF: 0.65 dB at IF, 19.3 dB at LO
R_BIAS_OVER_RS = 100           # gm base bias resistors: 100 x Rs adds 1 % to F
R_ISO = 5e3                    # VBT to VBS isolation resistor
X_CD_OVER_RS = 1 / 3           # Q2 base decoupling: reactance at f_RF at most Rs/3
CC_LOSS_DB = 0.1               # RF coupling cmim: at most 0.1 dB of divider loss into the pair
X_BIAS_DEC = 100.0             # bias-node decoupling: at most 100 ohm at f_RF
X_LO_DEC_OVER_RB = 1 / 3       # LO bias node: at most R_b/3 at 2 f_LO (the balanced LO leaves only 2 f_LO there)
C_SUPPLY_OVER_FILTER = 4       # supply decoupling: four times the load filter's capacitance
RPPD_J_MAX = 0.5e-3            # A per um of rppd width (plan's limit for poly resistors)
RPPD_W_LIST = (0.5, 1.0, 2.0)  # unit widths; wider resistors are parallel units of 2 um
RPPD_UNITS_MAX = 8             # rppd_array's units a group
RPPD_L_MIN = 0.5
CMIM_SIDE = (5.0, 60.0)        # square unit side range; more capacitance is more units
GAIN_ALLOWANCE_DB = 1.5        # closed form over the schematic: 1 dB (X1's tolerance) + 0.5 dB; the closed form
                               # read 0.66 dB above conv.gain_db at typ (docs/mixer.md)
SLEW_FACTOR = 2                # follower current at least 2 x the IF node's peak charging current


class SizingError(ValueError):
    pass


def dbm_to_emf(dbm, r):
    """Open-circuit peak amplitude of a source of available power dbm and resistance r."""
    return math.sqrt(8 * r * 1e-3 * 10 ** (dbm / 10))


def snap(x, step):
    return round(round(x / step) * step, 6)


def resistor(name, ohm, current, rp):
    """rppd in parallel units: width from the current, length from the value."""
    if ohm <= 0:
        raise SizingError(f"{name}: {ohm:.4g} ohm")
    w_need = current / RPPD_J_MAX
    for w in RPPD_W_LIST:
        if w >= w_need:
            units = 1
            break
    else:
        w = RPPD_W_LIST[-1]
        units = math.ceil(w_need / w)
    while True:
        length = snap(rp.length_um(ohm * units, w), 0.01)
        if length >= RPPD_L_MIN:
            break
        units += 1
        if units > RPPD_UNITS_MAX:
            raise SizingError(f"{name}: {ohm:.4g} ohm needs more than {RPPD_UNITS_MAX} units")
    if units > RPPD_UNITS_MAX:
        raise SizingError(f"{name}: {current * 1e3:.3g} mA needs more than {RPPD_UNITS_MAX} units")
    real = rp.ohm(w, length) / units
    return {"w_um": w, "l_um": length, "units": units, "ohm": round(real, 2)}


def capacitor(name, farad, cm):
    lo, hi = CMIM_SIDE
    units = 1
    while cm.side_um(farad / units) > hi:
        units += 1
    side = max(lo, snap(cm.side_um(farad / units), 0.05))
    return {"side_um": side, "units": units, "ff": round(cm.farad(side, side) * units * 1e15, 1)}


def nf_closed(rb, re_dev, re_deg, r_load, r_bias):
    """Noise factor of the degenerated pair driven single-ended from RS, the other base at AC
    ground: base and emitter resistances of both sides, collector shot noise of both (re/2 each),
    the gm bias resistor across the source, the two loads referred to the input."""
    a = r_load / (re_deg + re_dev)
    return (1 + (2 * rb + 2 * re_deg + re_dev) / RS + RS / r_bias
            + 2 * r_load / (a * a * RS))


def pole(f, fp):
    return 1 / math.sqrt(1 + (f / fp) ** 2)


def mux_farad(ron, c_off, f):
    """Capacitance that the probe mux puts on the IF pair at f with SEL = 0, the mean of its two
    sides: IFP sees C_PROBE through the on-gate's ron, IFN the off gate's c_off."""
    y = 1 / (ron + 1 / (2j * math.pi * f * C_PROBE))
    return (y.imag / (2 * math.pi * f) + c_off) / 2


def size_core(npn, rp, cm, spec, mux):
    """npn: {corner: device.Npn}; rp: device.Rppd; cm: device.Cmim; spec: limits read by
    tafgrid.sizing.spec; mux: probe_mux's sizes (ron_ohm, c_off_ff). Returns (sizes, plan,
    budget, nets): nets are the operating-point values that vce_budget reads."""
    typ = npn["typ"]
    vcc = spec["vdd"]
    p1db_dbm = spec["p1db_min_dbm"] + P1DB_MARGIN_DB
    v_p1 = dbm_to_emf(p1db_dbm, RS)
    v_rf = dbm_to_emf(RF_NOMINAL_DBM, RS)
    v_rf_large = dbm_to_emf(spec["p1db_min_dbm"], RS)

    # the IF node: the specification's load, the mux, two anti-parallel cmim of the smallest unit, wiring
    fp = POLE_OVER_IF * F_IF
    c_p = capacitor("level_shifter.cp", cm.farad(CMIM_SIDE[0], CMIM_SIDE[0]), cm)
    c_own = 2 * 2 * c_p["ff"] * 1e-15
    c_mux = mux_farad(mux["ron_ohm"], mux["c_off_ff"] * 1e-15, fp)
    c_node = C_IF_LOAD + c_mux + c_own + C_IF_WIRING
    for i_tail in sorted(TAIL_LIST, reverse=True):
        i_half = i_tail / 2
        gm_nx = next((nx for nx in GM_NX_LIST
                      if all(n.ft_at(i_half / (GM_M * nx)) >= FT_OVER_RF * F_RF for n in npn.values())),
                     None)
        if gm_nx is None:
            continue
        # tail: two devices of the gm pair's Nx; reference: one Nx=1 device at the tail's density;
        # sinks and followers at the same density (mirrors of one Vbe)
        tail_nx = gm_nx
        i_ref = i_tail / (GM_M * tail_nx)
        # follower current: the IF node's charging current at the design P1dB, at the gain aim + 2 dB
        v_if_p1 = v_p1 * 10 ** ((AIM["gain_db"] + 2) / 20) / 2
        i_need = SLEW_FACTOR * 2 * math.pi * F_IF * c_node * v_if_p1
        i_f = i_ref * max(1, math.ceil(i_need / i_ref - 1e-9))     # a whole multiple of the reference
        idd = i_tail + i_ref + 2 * i_f + LO_DIV_I
        if idd <= IDD_SHARE * AIM["idd_ma"] * 1e-3:
            break
    else:
        raise SizingError("no tail current in the list keeps the supply current within its aim")
    j_ref = i_ref                          # one Nx=1 reference device
    sink_nx = max(1, round(i_f / j_ref))
    foll_nx = sink_nx

    # quad: the smallest Nx whose full-switching density stays at half the peak-fT density
    quad_nx = next((nx for nx in QUAD_NX_LIST
                    if all(i_half / (QUAD_M * nx) <= n.peak_ft()[0] / 2 for n in npn.values())), None)
    if quad_nx is None:
        raise SizingError("quad: no Nx in the list keeps the density at half the peak-fT density")

    # degeneration from P1dB: the per-side signal current reaches I_T/2 at the design P1dB
    re_gm = typ.re_at(i_half / (GM_M * gm_nx)) / (GM_M * gm_nx)
    rb_gm = typ.rb_at(i_half / (GM_M * gm_nx)) / (GM_M * gm_nx)
    re_target = v_p1 / i_tail - re_gm
    r_e = resistor("gm_stage.re", re_target, i_half, rp)
    re_deg = r_e["ohm"]
    r_bias = R_BIAS_OVER_RS * RS

    # IF poles; the follower's own emitter resistance is in series with RS
    re_foll = typ.re_at(i_f / foll_nx) / foll_nx
    r_s_val = 1 / (2 * math.pi * fp * c_node) - re_foll
    # load from the gain aim: conv gain at the worst corner >= the aim + the closed form's allowance

    def gain_parts(r_load, n):
        """(2/pi) R_L / (re + Re), and the follower into R_s and the IF node, pole 2 included."""
        re_c = n.re_at(i_half / (GM_M * gm_nx)) / (GM_M * gm_nx)
        g_base = (2 / math.pi) * r_load / (re_c + re_deg)
        re_f = n.re_at(i_f / foll_nx) / foll_nx
        z_c = 1 / (2j * math.pi * F_IF * c_node)
        g_foll = abs(z_c / (re_f + r_s_val + z_c))
        return g_base, g_foll

    # coupling: the pair's input is a capacitance 1 / (2 pi fT 2 (re + Re)) at f_RF
    ft_gm = min(n.ft_at(i_half / (GM_M * gm_nx)) for n in npn.values())
    c_in = 1 / (2 * math.pi * ft_gm * 2 * (re_gm + re_deg))
    cc = c_in / (10 ** (CC_LOSS_DB / 20) - 1)
    c_c = capacitor("gm_stage.cc", cc, cm)
    cc_f = c_c["ff"] * 1e-15
    k_cc = cc_f / (cc_f + c_in)
    k_pole1 = pole(F_IF, fp)
    r_load = None
    for r in range(200, 1001, 5):
        worst = min(20 * math.log10(math.prod(gain_parts(r, n)) * k_cc * k_pole1)
                    for n in npn.values())
        if worst >= AIM["gain_db"] + GAIN_ALLOWANCE_DB:
            r_load = float(r)
            break
    if r_load is None:
        raise SizingError("load: no R_L up to 1000 ohm gives the gain aim")
    r_l = resistor("load_filter.rl", r_load, i_half, rp)
    r_load = r_l["ohm"]
    c_pole1 = 1 / (2 * math.pi * r_load * fp)        # to ground a side, differential mode
    # common-mode part from each load to VCC, the rest as two anti-parallel units between the
    # loads: 2 units x C_d x 2 + C_cm = C a side
    w_2lo = 2 * math.pi * 2 * F_LO
    c_cm_val = math.sqrt(10 ** (CM_2LO_DB / 10) - 1) / (w_2lo * r_load)
    if c_cm_val >= c_pole1:
        raise SizingError(f"load: the common-mode part {c_cm_val * 1e12:.3f} pF is past the first pole's "
                          f"{c_pole1 * 1e12:.3f} pF a side")
    c_m = capacitor("load_filter.cm", c_cm_val, cm)
    c_f = capacitor("load_filter.cf", (c_pole1 - c_m["ff"] * 1e-15) / 4, cm)
    cm_left = abs(1 / (1 + 1j * w_2lo * r_load * c_m["ff"] * 1e-15))

    # second pole: series rppd into the IF node, the node's own two anti-parallel cmim of the smallest unit
    r_s = resistor("level_shifter.rs", r_s_val, i_f, rp)

    # LO feed resistors from the LO bias node to each base
    v_lo = dbm_to_emf(LO_DBM, LO_R)
    r_b_val = LO_R * LO_BASE_AMP / (2 * (v_lo - LO_BASE_AMP))
    r_b = resistor("quad_stage.rlo", r_b_val, 0.1e-3, rp)

    # operating point and the Vce budget at the typical corner
    vbe_gm = typ.vbe_at(i_half / (GM_M * gm_nx))
    vbe_ref = typ.vbe_at(i_ref)
    vbe_q2 = typ.vbe_at(i_half / 2 / QUAD_M / quad_nx)      # balance: I_half/2 a transistor
    vbe_q1 = typ.vbe_at(i_half / QUAD_M / quad_nx)          # fully on
    ib_gm = i_half / typ.beta_at(i_half / (GM_M * gm_nx))
    v_tail = V_RE + TAIL_VCE
    v_e1 = v_tail + i_half * re_deg
    out = vcc - i_half * r_load
    lift = LO_BASE_AMP / 2 - (vbe_q1 - vbe_q2)
    gain_typ = math.prod(gain_parts(r_load, typ)) * k_cc * k_pole1
    v_if_nom = gain_parts(r_load, typ)[0] * k_pole1 * k_cc * v_rf / 2     # at the loads, a side
    v_if_large = v_if_nom * v_rf_large / v_rf
    head = out - v_e1
    vce_gm = (head - lift + v_if_nom) / 2
    c1 = v_e1 + vce_gm
    vlo = c1 + vbe_q2
    v_sh = TAIL_VCE + V_RE + vbe_gm + i_half * re_deg + ib_gm * r_bias - (vbe_ref + V_RE)

    # bias branch: VCC - R_ref - VBRF - R_sh - VBT - Q_ref - R_Eref - VSS
    beta_ref = typ.beta_at(i_ref)
    ib_vbt = (i_tail + 2 * i_f) / beta_ref                 # tail and sink bases on VBT and VBS
    i_sh = i_ref + i_ref / beta_ref + ib_vbt
    vbt = vbe_ref + V_RE
    vbrf = vbt + v_sh
    i_rref = i_sh + 2 * ib_gm
    r_ref = resistor("bias_gen.rref", (vcc - vbrf) / i_rref, i_rref, rp)
    r_sh = resistor("bias_gen.rsh", v_sh / i_sh, i_sh, rp)
    r_eref = resistor("bias_gen.reref", V_RE / i_ref, i_ref, rp)
    r_t = resistor("gm_stage.rt", V_RE / i_tail, i_tail, rp)
    r_se = resistor("level_shifter.re", V_RE / i_f, i_f, rp)
    r_bb = resistor("gm_stage.rb", r_bias, ib_gm, rp)
    r_iso = resistor("bias_gen.riso", R_ISO, 0.1e-3, rp)
    # LO bias divider
    r_top = resistor("quad_stage.rtop", (vcc - vlo) / LO_DIV_I, LO_DIV_I, rp)
    r_bot = resistor("quad_stage.rbot", vlo / LO_DIV_I, LO_DIV_I, rp)
    # followers and their collector drop
    v_fp = out - typ.vbe_at(i_f / foll_nx)
    r_c = resistor("level_shifter.rc", (vcc - v_fp - FOLLOWER_VCE) / i_f, i_f, rp)
    v_if_dc = v_fp - i_f * r_s["ohm"]
    r_k = resistor("level_shifter.rk", (v_if_dc - V_RE - SINK_VCE) / i_f, i_f, rp)

    # decoupling
    c_d = capacitor("gm_stage.cd", 1 / (2 * math.pi * F_RF * RS * X_CD_OVER_RS), cm)
    c_bias = capacitor("bias_gen.cdec", 1 / (2 * math.pi * F_RF * X_BIAS_DEC), cm)
    c_lo = capacitor("quad_stage.clo", 1 / (2 * math.pi * 2 * F_LO * r_b["ohm"] * X_LO_DEC_OVER_RB), cm)
    c_filter = 2 * 2 * c_f["ff"] * 1e-15 + c_m["ff"] * 1e-15
    c_s = capacitor("mixer_core.cs", C_SUPPLY_OVER_FILTER * c_filter, cm)

    sizes = {
        "gm_stage": {"q_nx": gm_nx, "q_m": GM_M, "tail_nx": tail_nx, "tail_m": GM_M,
                     "re": r_e, "rt": r_t, "rb": r_bb, "cc": c_c, "cd": c_d},
        "quad_stage": {"q_nx": quad_nx, "q_m": QUAD_M, "rtop": r_top, "rbot": r_bot, "rlo": r_b,
                       "clo": c_lo},
        "load_filter": {"rl": r_l, "cf": c_f, "cm": c_m},
        "level_shifter": {"qf_nx": foll_nx, "qs_nx": sink_nx, "rc": r_c, "rs": r_s, "re": r_se,
                          "rk": r_k, "cp": c_p},
        "bias_gen": {"qr_nx": 1, "rref": r_ref, "rsh": r_sh, "reref": r_eref, "riso": r_iso,
                     "cdec": c_bias},
        "mixer_core": {"cs": c_s},
    }
    f_nf = nf_closed(rb_gm, re_gm, re_deg, r_load, r_bias)
    plan = {
        "tail_ma": i_tail * 1e3, "ref_ma": i_ref * 1e3, "follower_ma": i_f * 1e3,
        "lo_divider_ma": LO_DIV_I * 1e3,
        "idd_ma": (i_tail + i_sh + 2 * ib_gm + 2 * i_f + LO_DIV_I) * 1e3,
        "re_gm_ohm": re_gm, "rb_gm_ohm": rb_gm, "ft_gm_ghz": ft_gm / 1e9,
        "peak_ft_ma_per_nx": typ.peak_ft()[0] * 1e3, "peak_ft_ghz": typ.peak_ft()[1] / 1e9,
        "gain_base_db": 20 * math.log10(gain_parts(r_load, typ)[0]),
        "gain_db": 20 * math.log10(gain_typ),
        "k_pole1_db": 20 * math.log10(k_pole1),
        "k_follower_pole2_db": 20 * math.log10(gain_parts(r_load, typ)[1]),
        "k_coupling_db": 20 * math.log10(k_cc),
        "pole_mhz": fp / 1e6, "nf_core_db": 10 * math.log10(f_nf),
        "nf_db": 10 * math.log10(f_nf) + PAD_RISE_DB, "p1db_design_dbm": p1db_dbm,
        "vbrf_v": vbrf, "vbt_v": vbt, "vlo_v": vlo, "out_v": out, "c1_v": c1, "tail_v": v_tail,
        "if_dc_v": v_if_dc, "lift_v": lift,
        "cm_2lo_left_db": 20 * math.log10(cm_left),
    }
    nets = {"i_half": i_half, "i_f": i_f, "i_ref": i_ref, "i_tail": i_tail, "re_deg": re_deg,
            "r_load": r_load, "r_s": r_s["ohm"], "vlo": vlo, "v_sh": v_sh, "gm_nx": gm_nx,
            "quad_nx": quad_nx, "foll_nx": foll_nx, "sink_nx": sink_nx, "v_if_nom": v_if_nom,
            "r_bias": r_bias, "vcc": vcc, "r_c": r_c["ohm"], "r_k": r_k["ohm"],
            "v_if_large": v_if_large, "c_node": c_node, "v_cm_2lo": V_CM_2LO_RL * cm_left}
    budget = vce_budget(npn, nets)
    return sizes, plan, budget, nets


def vce_budget(npn, p):
    """Vce of each HBT at each corner: operating point, peak at the nominal RF -30 dBm and peak
    at the large RF (p1db_in's limit, -15 dBm), section 5's stack at 27 C and the corner's VCC.
    The divider sets vlo; each corner's Vbe moves the nodes under it. The peaks add each
    signal's amplitude: the IF a side at the loads, and at the large RF the common mode at
    2 f_LO left at the loads. The follower's collector swings against its emitter, RC carrying
    the current that the emitter's swing drives through RS into the IF node (1 + RC / (RS + Z)),
    Z the IF node's capacitance at f_IF and a short at 2 f_LO."""
    z_if = 1 / (2j * math.pi * F_IF * p["c_node"])
    k_foll_if = abs(1 + p["r_c"] / (p["r_s"] + z_if))
    k_foll_2lo = 1 + p["r_c"] / p["r_s"]
    k_sink_if = abs(z_if / (p["r_s"] + z_if))
    v_l, v_cm = p["v_if_large"], p["v_cm_2lo"]
    out = {}
    for corner, n in npn.items():
        i_half, i_f = p["i_half"], p["i_f"]
        vbe_ref = n.vbe_at(p["i_ref"])
        vbe_gm = n.vbe_at(i_half / (GM_M * p["gm_nx"]))
        ib_gm = i_half / n.beta_at(i_half / (GM_M * p["gm_nx"]))
        vbe_q2 = n.vbe_at(i_half / 2 / QUAD_M / p["quad_nx"])
        vbe_q1 = n.vbe_at(i_half / QUAD_M / p["quad_nx"])
        vbe_f = n.vbe_at(i_f / p["foll_nx"])
        vbrf = vbe_ref + V_RE + p["v_sh"]
        v_e1 = vbrf - ib_gm * p["r_bias"] - vbe_gm
        v_tail = v_e1 - i_half * p["re_deg"]
        c1 = p["vlo"] - vbe_q2
        out_dc = p["vcc"] - i_half * p["r_load"]
        lift = LO_BASE_AMP / 2 - (vbe_q1 - vbe_q2)
        fp = out_dc - vbe_f
        if_dc = fp - i_f * p["r_s"]
        foll = p["vcc"] - i_f * p["r_c"] - fp
        sink = if_dc - i_f * p["r_k"] - V_RE
        rows = {
            "tail": (v_tail - V_RE, v_tail - V_RE, v_tail - V_RE),
            "gm": (c1 - v_e1, c1 + lift - v_e1 + p["v_if_nom"], c1 + lift - v_e1 + v_l),
            "quad": (out_dc - c1, out_dc + p["v_if_nom"] - c1, out_dc + v_l + v_cm - c1),
            "follower": (foll, foll + k_foll_if * p["v_if_nom"], foll + k_foll_if * v_l + k_foll_2lo * v_cm),
            "sink": (sink, sink + k_sink_if * p["v_if_nom"], sink + k_sink_if * v_l),
            "reference": (vbe_ref, vbe_ref, vbe_ref),
        }
        out[corner] = {k: tuple(round(x, 4) for x in v) for k, v in rows.items()}
        for name, values in rows.items():
            for what, peak in zip(("nominal", "large"), values[1:]):
                if peak > VCE_REFUSE:
                    raise SizingError(f"Vce budget of {name} is {peak:.3f} V at corner {corner} "
                                      f"({what} RF), past {VCE_REFUSE} V")
    return out
