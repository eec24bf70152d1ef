"""IHP SG13G2 kit access: layers, the 5 nm grid, the rules the generators obey, SG13_dev PCells.

Only the kit under $PDK_ROOT/ihp-sg13g2 is used. The PCell library SG13_dev is the kit's own
Python code; it imports `pya`, which is served here by klayout.db.
"""
import os
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ET

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU_UM = 0.001          # 1 nm database unit
GRID_NM = 5             # manufacturing grid

# The layer map is the kit's own layer-properties file; a name without a purpose is ".drawing".
LYP = os.path.join("libs.tech", "klayout", "tech", "sg13g2.lyp")
# The manufacturing grid, as the kit's DRC deck states it ("GRID = 5.nm").
OFFGRID_DECK = os.path.join("libs.tech", "klayout", "tech", "drc", "rule_decks", "geometry", "3_1_offgrid.drc")

# Rules the generators obey (um), from the kit's DRC manual (drc/docs/main_rules.md).
RULES = {
    "Act.b": 0.21,      # Activ space
    "Cnt.a": 0.16,      # Cont size
    "Cnt.b": 0.18,      # Cont space
    "Cnt.c": 0.07,      # Activ enclosure of Cont
    "pSD.c1": 0.03,     # pSD enclosure of P+ Activ
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.e": 0.22,       # M1 space, a line wider than 0.3 um over more than 1 um
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.e": 0.24,       # M2 space, a line wider than 0.39 um over more than 1 um
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c1": 0.05,      # metal endcap enclosure of Via1 (used on all sides here)
}


class KitError(RuntimeError):
    """The kit is missing, wrong or unreadable."""


def kit_root(pdk_root=None, kit=KIT):
    """Folder of the kit; stops with a clear message when PDK_ROOT or the kit is missing."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is empty: set it to the folder that holds ihp-sg13g2")
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported: tafgrid draws for {KIT} only")
    path = os.path.join(root, kit)
    pcells = os.path.join(path, "libs.tech", "klayout", "python", "sg13g2_pycell_lib")
    if not os.path.isdir(pcells):
        raise KitError(f"kit {kit} not found under PDK_ROOT={root}: no {pcells}")
    return path


_layer_map = {}


def read_layer_map(pdk_root=None, kit=KIT):
    """{kit layer name: (layer, datatype)} from the kit's sg13g2.lyp, e.g. 'Metal1.pin': (8, 2)."""
    path = os.path.join(kit_root(pdk_root, kit), LYP)
    try:
        tree = ET.parse(path)
    except (OSError, ET.ParseError) as exc:
        raise KitError(f"layer map {path} not readable: {exc}") from exc
    out = {}
    for props in tree.getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source:
            continue
        m = re.match(r"^(\d+)/(\d+)", source.strip())
        if m:
            out[name.strip()] = (int(m.group(1)), int(m.group(2)))
    if "Metal1.drawing" not in out:
        raise KitError(f"layer map {path} names no Metal1.drawing layer")
    return out


def read_grid_nm(pdk_root=None, kit=KIT):
    """The manufacturing grid in nm, read from the kit's offgrid DRC deck."""
    path = os.path.join(kit_root(pdk_root, kit), OFFGRID_DECK)
    try:
        text = open(path).read()
    except OSError as exc:
        raise KitError(f"offgrid deck {path} not readable: {exc}") from exc
    m = re.search(r"^\s*GRID\s*=\s*(\d+)\.nm", text, re.M)
    if not m:
        raise KitError(f"offgrid deck {path} states no GRID")
    return int(m.group(1))


def layer_numbers(name):
    """(layer, datatype) of a kit layer: 'Metal1.pin', or 'Metal1' for 'Metal1.drawing'."""
    if not _layer_map:
        _layer_map.update(read_layer_map())
        if read_grid_nm() != GRID_NM:
            raise KitError(f"the kit's grid is not the {GRID_NM} nm that tafgrid draws on")
    full = name if "." in name else name + ".drawing"
    if full not in _layer_map:
        raise KitError(f"layer '{name}' is not in the kit's layer map")
    return _layer_map[full]


def load_pcells(pdk_root=None, kit=KIT):
    """Register the kit's SG13_dev PCell library in klayout.db and return it."""
    lib = db.Library.library_by_name(LIBRARY)
    if lib is not None:
        return lib
    path = kit_root(pdk_root, kit)
    py = os.path.join(path, "libs.tech", "klayout", "python")
    for p in (py, os.path.join(py, "pycell4klayout-api", "source", "python")):
        if p not in sys.path:
            sys.path.append(p)
    sys.modules.setdefault("pya", db)
    # The kit's loader writes NAME_pre.py into the temp folder and removes it after the import, so
    # two processes loading at once can lose each other's file. Each load gets a folder of its own.
    private = tempfile.mkdtemp(prefix="tafgrid_pcells_")
    saved, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    except Exception as exc:  # the kit's own code failed
        raise KitError(f"kit {kit}: SG13_dev PCells did not load: {exc}") from exc
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    lib = db.Library.library_by_name(LIBRARY)
    if lib is None:
        raise KitError(f"kit {kit}: library {LIBRARY} was not registered")
    return lib


def new_layout():
    """An empty layout in the kit's technology, 1 nm database unit."""
    load_pcells()
    ly = db.Layout()
    ly.dbu = DBU_UM
    ly.technology_name = TECHNOLOGY
    return ly


def write_gds(layout, path):
    """A plain GDS: no PCell context records and no timestamps, so a rebuild in the same order
    writes the same bytes. A kit PCell's shapes follow the order in which the process first made
    each layer: rppd_array, rf_pad and probe_mux built after other cells differ in bytes from a
    lone build, with an empty XOR."""
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    opt.gds2_write_timestamps = False
    layout.write(str(path), opt)
    return str(path)


def read_gds(path, cell, error):
    """(layout, top cell) of a GDS file; raises `error` on a missing file, a file that is no
    readable GDS, or a GDS without the cell."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as exc:
        raise error(f"{path}: not a readable GDS: {exc}") from exc
    top = ly.cell(cell)
    if top is None:
        raise error(f"{path}: no cell {cell}")
    return ly, top


def layer(ly, name):
    """Layer index of a kit layer by its kit name ('Metal1', 'Metal2.pin', 'prBoundary.boundary')."""
    ln, dt = layer_numbers(name)
    return ly.layer(ln, dt)


def nm(um):
    """um -> integer nm on the 5 nm grid; a value off the grid stops."""
    v = round(um * 1000)
    if abs(v - um * 1000) > 1e-6 or v % GRID_NM:
        raise KitError(f"{um} um is off the {GRID_NM} nm grid")
    return v


def on_grid(v_nm):
    return v_nm % GRID_NM == 0


def pcell(ly, name, params):
    """A variant of an SG13_dev PCell; parameters as the kit names them."""
    lib = load_pcells()
    decl = lib.layout().pcell_declaration(name)
    if decl is None:
        raise KitError(f"{LIBRARY} has no PCell '{name}'")
    cell = ly.create_cell(name, LIBRARY, params)
    if cell is None:
        raise KitError(f"{LIBRARY}.{name} did not build with {params}")
    return cell
