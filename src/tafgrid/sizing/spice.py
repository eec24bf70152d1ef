"""ngspice runs for the sizing script, through spicelib: one deck, one thread, one raw file.

A run fails (SpiceError) on a non-zero exit, an error line in the log or a missing raw file;
it never returns partial data.
"""
import os
import re
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
# The five corners of the specification (signoff/mixer.limits.toml): name -> hbt, res, cap, mos.
CORNERS = {
    "typ": ("typ", "typ", "typ", "tt"),
    "slow": ("wcs", "wcs", "wcs", "ss"),
    "fast": ("bcs", "bcs", "bcs", "ff"),
    "slowhbt_lowres": ("wcs", "bcs", "bcs", "ss"),
    "fasthbt_highres": ("bcs", "wcs", "wcs", "ff"),
}
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|unable to find definition",
                        re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


class KitNgspice(NGspiceSimulator):
    _compatibility_mode = None   # plain ngspice syntax, as the kit's model cards are written


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, MODELS)):
        raise SpiceError(f"PDK_ROOT={root!r}: no {MODELS} under it")
    return root


def header(corner):
    """Model lines of one specification corner, as signoff writes them."""
    if corner not in CORNERS:
        raise SpiceError(f"corner {corner!r}: not one of {', '.join(CORNERS)}")
    hbt, res, cap, mos = CORNERS[corner]
    m = os.path.join(pdk_root(), MODELS)
    return "\n".join([
        f".lib {m}/cornerHBT.lib hbt_{hbt}",
        f".lib {m}/cornerRES.lib res_{res}",
        f".lib {m}/cornerCAP.lib cap_{cap}",
        f".lib {m}/cornerMOShv.lib mos_{mos}",
        f".lib {m}/cornerDIO.lib dio_{mos}",
    ])


def spiceinit():
    o = os.path.join(pdk_root(), OSDI)
    return "\n".join(["set num_threads=1",
                      f"osdi '{o}/psp103.osdi'",
                      f"osdi '{o}/r3_cmc.osdi'", ""])


def run(deck, workdir, name, traces=None):
    """Write workdir/name.sp, run ngspice in workdir, return the RawRead of its one analysis."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text(spiceinit())
    sp = wd / f"{name}.sp"
    sp.write_text(deck)
    raw, log = sp.with_suffix(".raw"), sp.with_suffix(".log")
    for f in (raw, log):
        if f.exists():
            f.unlink()
    rc = KitNgspice.run(sp, cwd=wd, exe_log=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if rc != 0:
        raise SpiceError(f"{sp}: ngspice exited with {rc}")
    bad = ERROR_LINE.search(text)
    if bad:
        line = text[bad.start():].splitlines()[0]
        raise SpiceError(f"{sp}: ngspice: {line.strip()}")
    if not raw.exists() or raw.stat().st_size == 0:
        raise SpiceError(f"{sp}: no raw file written")
    return RawRead(str(raw), traces_to_read=traces, verbose=False)
