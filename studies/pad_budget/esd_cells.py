"""Magic's "c" capacitance on PAD inside one kit ESD cell alone: the cell's own metal, which
rf_pad's extraction carries beside the junction of the kit's model.

    .venv/bin/python studies/pad_budget/esd_cells.py [WORKDIR]

Each cell is the kit's `esd` PCell alone, with labels on its Metal2 pins, through
src/tafgrid/magic_c.tcl as `make extract` runs it for rf_pad. Prints each capacitor on PAD.
"""
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "src"))

from tafgrid import extract, kit  # noqa: E402

MODELS = ("diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv")
SCRIPT = os.path.join(ROOT, "src", "tafgrid", "magic_c.tcl")


class CellError(RuntimeError):
    pass


def write_gds(model, path):
    import klayout.db as db
    from tafgrid.cells.draw import Drawer
    from tafgrid.cells.rf_pad import Esd

    ly = kit.new_layout()
    top = ly.create_cell(model)
    esd = Esd(ly, model)
    top.insert(db.CellInstArray(esd.cell.cell_index(), db.Trans(0, 0)))
    d = Drawer(ly, top)
    for name, box in esd.pins.items():
        d.pin("Metal2", name, box)
    ly.write(path)


def magic_c(model, workdir):
    os.makedirs(workdir, exist_ok=True)
    write_gds(model, os.path.join(workdir, f"{model}.gds"))
    rc = os.path.join(kit.kit_root(), "libs.tech", "magic", "ihp-sg13g2.magicrc")
    env = dict(os.environ, CELL=model, GDS=f"{model}.gds")
    res = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, SCRIPT], cwd=workdir, env=env,
                         capture_output=True, text=True)
    out = os.path.join(workdir, f"{model}.spice")
    if res.returncode != 0 or not os.path.isfile(out):
        raise CellError(f"{model}: magic failed ({res.returncode}): {(res.stdout + res.stderr)[-500:]}")
    return out


def capacitors(path, cell):
    """[(net, net, fF)] of the C cards of `.subckt CELL` in Magic's netlist."""
    try:
        return [(a, b, farad * 1e15) for _, a, b, farad in extract.read_magic(path, cell).caps]
    except extract.ExtractError as exc:
        raise CellError(str(exc)) from None


def on_pad(caps, pad="PAD"):
    """{other net: fF} of the capacitors on pad; a netlist with none on pad fails."""
    out = {}
    for a, b, ff in caps:
        if pad in (a, b) and a != b:
            other = b if a == pad else a
            out[other] = out.get(other, 0.0) + ff
    if not out:
        raise CellError(f"no capacitor on {pad}")
    return out


def main(argv):
    work = os.path.abspath(argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "esd_cells"))
    kit.load_pcells()
    for model in MODELS:
        pad = on_pad(capacitors(magic_c(model, os.path.join(work, model)), model))
        parts = " ".join(f"{net} {ff:.2f}" for net, ff in sorted(pad.items()))
        print(f"{model}: PAD to {parts} fF; {sum(pad.values()):.2f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
