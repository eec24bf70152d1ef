"""Placement description: reads a tile's TOML and checks what needs no geometry.

Form (architecture section 3):

    [tile]
    name = "pair_tile"          # SPICE name of the tile
    grid_um = 5.0               # placement grid; every slot is a whole number of steps
    ports = ["CA", "VSS"]       # the tile's ports, in order
    sizes = "sizes.toml"        # optional: "sizes.KEY" in params reads KEY from this file

    [[place]]
    inst = "xpair"              # instance name, unique
    cell = "hbt_pair"           # a cell of tafgrid.cells.registry
    at = [0, 0]                 # column, row of the lower-left slot: whole numbers >= 0
    orient = "R0"               # R0, MX, MY, R180
    params = { nx = 10 }        # generator parameters; the rest keep their defaults
    nets = { CA = "CA", VSS = "VSS" }   # every port of the cell, to a net of the tile

    [[strap]]                   # a wire where abutment does not join a net
    net = "e1"
    layer = "Metal3"            # Metal3, Metal4, Metal5, TopMetal1, TopMetal2
    from = "xpair.EA"
    to = "xres.A1"
    width_um = 0.5              # optional
    first = "h"                 # optional: "h" (horizontal leg first) or "v"
    land = "square"             # optional: "square" (a square of the pin) or "pin" (the whole
                                # pin box, for as many cuts as it holds); or one a end,
                                # [from, to], such as ["pin", "square"]

    [[exit]]                    # a tile port brought out to the tile's edge
    net = "RFIN"                # a port of the tile, one exit a port
    layer = "Metal3"            # as a strap
    from = "xcc.TOP"
    side = "L"                  # L, R, B or T: the edge of the tile's slots it runs to
    width_um = 2.0              # optional
    land = "square"             # optional, as a strap

A port with an exit is labelled where the exit meets the edge; one without is labelled on the
first pin that carries its net.

Every error names the file, the line and the entry. The checks that need the cells' geometry
(ports, overlaps, abutment, joins) are the compiler's (tafgrid.compiler); it raises the same
PlacementError.
"""
import os
import re
import tomllib
from dataclasses import dataclass, field

from tafgrid import kit

ORIENTS = ("R0", "MX", "MY", "R180")
STRAP_LAYERS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
TILE_KEYS = {"name", "grid_um", "ports", "sizes"}
PLACE_KEYS = {"inst", "cell", "at", "orient", "params", "nets"}
STRAP_KEYS = {"net", "layer", "from", "to", "width_um", "first", "land"}
EXIT_KEYS = {"net", "layer", "from", "side", "width_um", "land"}
LANDS = ("square", "pin")
SIDES = ("L", "R", "B", "T")


class PlacementError(ValueError):
    """A placement description that can't be compiled; the message names file, line and entry."""


@dataclass
class Place:
    inst: str
    cell: str
    at: tuple
    orient: str
    params: dict
    nets: dict
    line: int


@dataclass
class Strap:
    index: int          # 1-based, in file order
    net: str
    layer: str
    frm: tuple          # (inst, port)
    to: tuple
    width_um: float
    first: str
    line: int
    land: object = "square"     # one for both ends, or (from, to)


@dataclass
class Exit:
    index: int          # 1-based, in file order
    net: str
    layer: str
    frm: tuple          # (inst, port)
    side: str
    width_um: float
    line: int
    land: str = "square"


@dataclass
class Description:
    path: str
    name: str
    grid_um: float
    ports: list
    places: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    exits: list = field(default_factory=list)
    tile_line: int = 1

    def error(self, line, entry, msg):
        return PlacementError(f"{self.path}:{line}: {entry}: {msg}")

    def place(self, inst):
        for p in self.places:
            if p.inst == inst:
                return p
        return None


def _line_of(lines, pattern, nth=0, default=1):
    hits = [i + 1 for i, l in enumerate(lines) if re.search(pattern, l)]
    return hits[nth] if nth < len(hits) else default


def _is_name(v):
    return isinstance(v, str) and bool(_NAME.match(v))


def load(path, known_cells=None):
    """Read and check a description. known_cells: the cell names a place may use."""
    if known_cells is None:
        from tafgrid.cells import registry
        known_cells = registry.CELLS
    try:
        with open(path, "rb") as f:
            raw = f.read()
    except OSError as exc:
        raise PlacementError(f"{path}: not readable: {exc.strerror}") from exc
    try:
        text = raw.decode("utf-8")
        data = tomllib.loads(text)
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise PlacementError(f"{path}: not a TOML file: {exc}") from exc
    lines = text.splitlines()

    unknown = set(data) - {"tile", "place", "strap", "exit"}
    if unknown:
        raise PlacementError(f"{path}: unknown table(s) {', '.join(sorted(unknown))}")
    tline = _line_of(lines, r"^\s*\[tile\]")
    tile = data.get("tile")
    if not isinstance(tile, dict):
        raise PlacementError(f"{path}:1: [tile]: missing")

    def terr(msg):
        return PlacementError(f"{path}:{tline}: [tile]: {msg}")
    bad = set(tile) - TILE_KEYS
    if bad:
        raise terr(f"unknown key(s) {', '.join(sorted(bad))}")
    name = tile.get("name")
    if not _is_name(name):
        raise terr(f"name {name!r} is not a SPICE name")
    grid = tile.get("grid_um")
    if isinstance(grid, bool) or not isinstance(grid, (int, float)) or not 0.5 <= grid <= 100:
        raise terr(f"grid_um={grid!r}: must be a number from 0.5 to 100 um")
    try:
        kit.nm(grid)
    except kit.KitError as exc:
        raise terr(f"grid_um={grid}: {exc}") from exc
    ports = tile.get("ports")
    if not isinstance(ports, list) or not ports or not all(_is_name(p) for p in ports):
        raise terr(f"ports={ports!r}: must be a list of SPICE names")
    if len(set(ports)) != len(ports):
        raise terr(f"ports={ports!r}: a port is named twice")
    sizes = _read_sizes(path, tile.get("sizes"), terr)

    desc = Description(path=path, name=name, grid_um=float(grid), ports=list(ports), tile_line=tline)

    places = data.get("place", [])
    if not isinstance(places, list) or not places:
        raise PlacementError(f"{path}: no [[place]] entry")
    for k, p in enumerate(places):
        desc.places.append(_place(desc, lines, k, p, known_cells, sizes))
    straps = data.get("strap", [])
    if not isinstance(straps, list):
        raise PlacementError(f"{path}: [[strap]] must be an array of tables")
    for k, s in enumerate(straps):
        desc.straps.append(_strap(desc, lines, k, s))
    exits = data.get("exit", [])
    if not isinstance(exits, list):
        raise PlacementError(f"{path}: [[exit]] must be an array of tables")
    for k, e in enumerate(exits):
        desc.exits.append(_exit(desc, lines, k, e))
    return desc


def _read_sizes(path, sizes, terr):
    if sizes is None:
        return None
    if not isinstance(sizes, str) or not sizes:
        raise terr(f"sizes={sizes!r}: must be a file name")
    spath = os.path.join(os.path.dirname(os.path.abspath(path)), sizes)
    try:
        with open(spath, "rb") as f:
            return tomllib.load(f)
    except OSError as exc:
        raise terr(f"sizes file {spath}: not readable: {exc.strerror}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise terr(f"sizes file {spath}: not a TOML file: {exc}") from exc


def _size(sizes, ref, err):
    if sizes is None:
        raise err(f"parameter value {ref!r} names sizes, but [tile] has no sizes file")
    node = sizes
    for part in ref.split(".")[1:]:
        if not isinstance(node, dict) or part not in node:
            raise err(f"{ref}: not in the sizes file")
        node = node[part]
    if isinstance(node, dict):
        raise err(f"{ref}: is a table, not a value")
    return node


def _place(desc, lines, k, p, known_cells, sizes):
    inst = p.get("inst") if isinstance(p, dict) else None
    line = _line_of(lines, r"^\s*inst\s*=\s*[\"']" + re.escape(inst) + r"[\"']") if isinstance(inst, str) else \
        _line_of(lines, r"^\s*\[\[place\]\]", k)
    entry = f"place {inst}" if isinstance(inst, str) else f"place #{k + 1}"

    def err(msg):
        return desc.error(line, entry, msg)
    if not isinstance(p, dict):
        raise err("must be a table")
    bad = set(p) - PLACE_KEYS
    if bad:
        raise err(f"unknown key(s) {', '.join(sorted(bad))}")
    if not _is_name(inst):
        raise err(f"inst {inst!r} is not a SPICE name")
    if desc.place(inst) is not None:
        raise err(f"instance {inst} is placed twice")
    cell = p.get("cell")
    if cell not in known_cells:
        raise err(f"unknown cell {cell!r}: tafgrid builds {', '.join(sorted(known_cells))}")
    at = p.get("at")
    if (not isinstance(at, list) or len(at) != 2
            or not all(isinstance(v, int) and not isinstance(v, bool) for v in at)):
        raise err(f"at={at!r}: slot off the grid: must be [column, row], two whole numbers")
    if at[0] < 0 or at[1] < 0:
        raise err(f"at={at!r}: slot off the grid: column and row start at 0")
    orient = p.get("orient", "R0")
    if orient not in ORIENTS:
        raise err(f"orient={orient!r}: must be one of {', '.join(ORIENTS)}")
    params = p.get("params", {})
    if not isinstance(params, dict):
        raise err(f"params={params!r}: must be a table")
    params = {key: (_size(sizes, v, err) if isinstance(v, str) and v.startswith("sizes.") else v)
              for key, v in params.items()}
    nets = p.get("nets")
    if not isinstance(nets, dict) or not nets:
        raise err("nets: missing; every port of the cell needs a net")
    for port, net in nets.items():
        if not _is_name(net):
            raise err(f"port {port}: net {net!r} is not a SPICE name")
    return Place(inst=inst, cell=cell, at=(at[0], at[1]), orient=orient, params=params,
                 nets=dict(nets), line=line)


def _endpoint(v, err, what):
    if not isinstance(v, str) or v.count(".") != 1:
        raise err(f"{what}={v!r}: must be 'inst.PORT'")
    inst, port = v.split(".")
    if not _is_name(inst) or not _is_name(port):
        raise err(f"{what}={v!r}: must be 'inst.PORT'")
    return inst, port


def _width(width, err):
    if width is not None:
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not 0.2 <= width <= 20:
            raise err(f"width_um={width!r}: must be a number from 0.2 to 20 um")
        try:
            if kit.nm(width) % (2 * kit.GRID_NM):
                raise err(f"width_um={width}: must be a whole number of 10 nm (its half lies on the grid)")
        except kit.KitError as exc:
            raise err(f"width_um={width}: {exc}") from exc
    return width


def _entry(desc, lines, k, table, kind, keys):
    """(line, error maker) of the k-th [[kind]] entry, after its type and keys are checked."""
    line = _line_of(lines, r"^\s*\[\[" + kind + r"\]\]", k)
    entry = f"{kind} #{k + 1}"

    def err(msg):
        return desc.error(line, entry, msg)
    if not isinstance(table, dict):
        raise err("must be a table")
    bad = set(table) - keys
    if bad:
        raise err(f"unknown key(s) {', '.join(sorted(bad))}")
    return line, err


def _strap(desc, lines, k, s):
    line, err = _entry(desc, lines, k, s, "strap", STRAP_KEYS)
    net = s.get("net")
    if not _is_name(net):
        raise err(f"net {net!r} is not a SPICE name")
    layer = s.get("layer")
    if layer not in STRAP_LAYERS:
        raise err(f"layer={layer!r}: straps run on {', '.join(STRAP_LAYERS)}")
    frm = _endpoint(s.get("from"), err, "from")
    to = _endpoint(s.get("to"), err, "to")
    if frm == to:
        raise err(f"from and to are one port, {frm[0]}.{frm[1]}")
    width = _width(s.get("width_um"), err)
    first = s.get("first", "h")
    if first not in ("h", "v"):
        raise err(f"first={first!r}: must be 'h' or 'v'")
    for inst, _ in (frm, to):
        if desc.place(inst) is None:
            raise err(f"instance {inst} is not placed")
    return Strap(index=k + 1, net=net, layer=layer, frm=frm, to=to,
                 width_um=width, first=first, line=line, land=_land(s, err, ends=True))


def _land(entry, err, ends=False):
    land = entry.get("land", "square")
    if ends and isinstance(land, list):
        if len(land) != 2 or any(end not in LANDS for end in land):
            raise err(f"land={land!r}: must be 'square', 'pin' or a pair of them, [from, to]")
        return tuple(land)
    if land not in LANDS:
        raise err(f"land={land!r}: must be 'square' or 'pin'" + (", or a pair of them, [from, to]" if ends else ""))
    return land


def _exit(desc, lines, k, e):
    line, err = _entry(desc, lines, k, e, "exit", EXIT_KEYS)
    net = e.get("net")
    if net not in desc.ports:
        raise err(f"net {net!r} is not a port of the tile ({' '.join(desc.ports)})")
    if any(x.net == net for x in desc.exits):
        raise err(f"port {net} has a second exit")
    layer = e.get("layer")
    if layer not in STRAP_LAYERS:
        raise err(f"layer={layer!r}: exits run on {', '.join(STRAP_LAYERS)}")
    frm = _endpoint(e.get("from"), err, "from")
    if desc.place(frm[0]) is None:
        raise err(f"instance {frm[0]} is not placed")
    side = e.get("side")
    if side not in SIDES:
        raise err(f"side={side!r}: must be one of {', '.join(SIDES)}")
    width = _width(e.get("width_um"), err)
    return Exit(index=k + 1, net=net, layer=layer, frm=frm, side=side, width_um=width, line=line,
                land=_land(e, err))
