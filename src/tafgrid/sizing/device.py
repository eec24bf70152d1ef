"""The kit's npn13G2, rppd and cap_cmim as ngspice sees them at each corner of the specification.

npn13G2 (one Nx=1 device, Vce = 0.8 V):
- dc: collector and base current against Vbe, 0.70 to 1.05 V in 5 mV steps.
- ac: at each Vbe of AC_VBE, |h21| at 20 GHz (fT = |h21| x 20 GHz, valid where f is far above
  f_beta) and Re{h11} at 100 GHz (the input resistance with the collector shorted: rb plus the
  emitter resistance, an upper estimate of rb).
The model scales every current with Nx (architecture section 4), so a device of Nx units at
current I behaves as Nx=1 at I/Nx: re(Nx, I) = re1(I/Nx)/Nx, rb(Nx) = rb1/Nx.
"""
from dataclasses import dataclass

import numpy as np

from tafgrid.sizing import spice

VCE = 0.8
DC_VBE = (0.70, 1.05, 0.005)
AC_VBE = tuple(round(0.76 + 0.02 * i, 2) for i in range(15))     # 0.76 .. 1.04 V
F_FT = 20e9
F_RB = 100e9


class DeviceError(RuntimeError):
    pass


@dataclass
class Npn:
    corner: str
    vbe: np.ndarray         # V
    ic: np.ndarray          # A, Nx=1
    ib: np.ndarray          # A, Nx=1
    ac_ic: np.ndarray       # A at AC_VBE
    ft: np.ndarray          # Hz at AC_VBE
    rin_hf: np.ndarray      # ohm at AC_VBE, Re{h11} at F_RB

    def vbe_at(self, i_unit):
        """Vbe of one Nx=1 unit carrying i_unit (A)."""
        if not self.ic[0] < i_unit < self.ic[-1]:
            raise DeviceError(f"{self.corner}: {i_unit * 1e3:.4g} mA a unit is outside the swept range")
        return float(np.interp(np.log(i_unit), np.log(self.ic), self.vbe))

    def beta_at(self, i_unit):
        return float(np.interp(np.log(i_unit), np.log(self.ic), self.ic / self.ib))

    def re_at(self, i_unit):
        """Small-signal emitter resistance dVbe/dIc of one unit, model emitter resistance included."""
        v0 = self.vbe_at(i_unit * 0.99)
        v1 = self.vbe_at(i_unit * 1.01)
        return (v1 - v0) / (0.02 * i_unit)

    def ft_at(self, i_unit):
        return float(np.interp(np.log(i_unit), np.log(self.ac_ic), self.ft))

    def rb_at(self, i_unit):
        return float(np.interp(np.log(i_unit), np.log(self.ac_ic), self.rin_hf))

    def peak_ft(self):
        k = int(np.argmax(self.ft))
        if k == 0 or k == len(self.ft) - 1:
            raise DeviceError(f"{self.corner}: fT peaks at the end of the Vbe list")
        return float(self.ac_ic[k]), float(self.ft[k])


def npn(corner, workdir):
    lo, hi, step = DC_VBE
    dc_deck = "\n".join([
        f"npn13G2 Nx=1 dc sweep at {corner}",
        spice.header(corner),
        f"vc c 0 {VCE}",
        f"vb b 0 {lo}",
        "XQ c b 0 0 npn13G2 Nx=1",
        f".dc vb {lo} {hi} {step}",
        ".end", ""])
    raw = spice.run(dc_deck, workdir, f"npn_dc_{corner}")
    vbe = np.asarray(raw.get_trace("v(b)").get_wave(), dtype=float)
    ic = -np.asarray(raw.get_trace("i(vc)").get_wave(), dtype=float)
    ib = -np.asarray(raw.get_trace("i(vb)").get_wave(), dtype=float)
    if len(vbe) < 10 or np.any(ic <= 0) or np.any(np.diff(ic) <= 0):
        raise DeviceError(f"{corner}: collector current not rising with Vbe")
    waves = {}
    for tag, f in (("ft", F_FT), ("rb", F_RB)):
        lines = [f"npn13G2 Nx=1 small signal at {f:g} Hz at {corner}", spice.header(corner)]
        for i, v in enumerate(AC_VBE):
            lines += [f"vc{i} c{i} 0 {VCE}", f"vb{i} b{i} 0 dc {v} ac 1",
                      f"XQ{i} c{i} b{i} 0 0 npn13G2 Nx=1"]
        lines += [f".ac lin 1 {f:g} {f:g}", ".end", ""]
        raw = spice.run("\n".join(lines), workdir, f"npn_{tag}_{corner}")
        freq = np.real(np.asarray(raw.get_trace("frequency").get_wave()))
        if len(freq) != 1 or abs(freq[0] - f) > 1:
            raise DeviceError(f"{corner}: ac frequency {freq}, not {f:g}")
        waves[tag] = [(complex(raw.get_trace(f"i(vc{i})").get_wave()[0]),
                       complex(raw.get_trace(f"i(vb{i})").get_wave()[0])) for i in range(len(AC_VBE))]
    ft = [abs(i_c / i_b) * F_FT for i_c, i_b in waves["ft"]]
    rin = [(1.0 / -i_b).real for _, i_b in waves["rb"]]
    ac_ic = np.exp(np.interp(AC_VBE, vbe, np.log(ic)))
    return Npn(corner, vbe, ic, ib, ac_ic, np.array(ft), np.array(rin))


@dataclass
class Rppd:
    """R = (rsh l + rend) / w, w and l in um, from two lengths at two widths (typical corner)."""
    rsh: float      # ohm per square
    rend: float     # ohm um, both ends

    def ohm(self, w_um, l_um):
        return (self.rsh * l_um + self.rend) / w_um

    def length_um(self, ohm, w_um):
        return (ohm * w_um - self.rend) / self.rsh


def rppd(workdir, corner="typ"):
    sizes = [(1.0, 2.0), (1.0, 8.0), (2.0, 2.0), (2.0, 8.0)]
    lines = [f"rppd values at {corner}", spice.header(corner)]
    for i, (w, l) in enumerate(sizes):
        lines += [f"v{i} a{i} 0 1", f"XR{i} a{i} 0 0 rppd w={w}u l={l}u"]
    lines += [".op", ".end", ""]
    raw = spice.run("\n".join(lines), workdir, f"rppd_{corner}")
    r = [1.0 / -float(np.asarray(raw.get_trace(f"i(v{i})").get_wave())[0]) for i in range(len(sizes))]
    fits = []
    for w, (ra, rb) in ((1.0, r[0:2]), (2.0, r[2:4])):
        rsh = (rb - ra) * w / 6.0
        fits.append((rsh, ra * w - rsh * 2.0))
    (rsh1, end1), (rsh2, end2) = fits
    if abs(rsh1 - rsh2) > 0.02 * rsh1 or abs(end1 - end2) > 0.1 * abs(end1) + 2:
        raise DeviceError(f"rppd: not of the form (rsh l + rend)/w: {fits}")
    return Rppd((rsh1 + rsh2) / 2, (end1 + end2) / 2)


@dataclass
class Cmim:
    """C = ca w l + cp 2 (w + l), w and l in um, in F (typical corner)."""
    ca: float
    cp: float

    def farad(self, w_um, l_um):
        return self.ca * w_um * l_um + self.cp * 2 * (w_um + l_um)

    def side_um(self, farad):
        """Side of a square unit of capacitance farad."""
        a, b, c = self.ca, 4 * self.cp, -farad
        return (-b + (b * b - 4 * a * c) ** 0.5) / (2 * a)


def cmim(workdir, corner="typ"):
    sides = (10.0, 40.0)
    lines = [f"cap_cmim values at {corner}", spice.header(corner)]
    for i, s in enumerate(sides):
        lines += [f"v{i} a{i} 0 dc 0 ac 1", f"XC{i} a{i} 0 cap_cmim w={s}u l={s}u"]
    lines += [".ac lin 1 100e6 100e6", ".end", ""]
    raw = spice.run("\n".join(lines), workdir, f"cmim_{corner}")
    c = [float(np.imag(-np.asarray(raw.get_trace(f"i(v{i})").get_wave())[0])) / (2 * np.pi * 1e8)
         for i in range(len(sides))]
    (s0, s1), (c0, c1) = sides, c
    # c = ca s^2 + 4 cp s for a square
    ca = (c1 / s1 - c0 / s0) / (s1 - s0)
    cp = (c0 / s0 - ca * s0) / 4
    if ca <= 0:
        raise DeviceError(f"cap_cmim: no area capacitance from {c}")
    return Cmim(ca, cp)
