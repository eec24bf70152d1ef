"""The netlister: Subckt, Instance, Net. Writes SPICE; knows no geometry.

Same input, same bytes: ports keep their declared order, instances their order of addition,
parameters their order of declaration. Device cards are written as the kit names them
(`XQ1 c b e bn npn13G2 Nx=10`).
"""
import re

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_!]*$")


class NetlistError(ValueError):
    pass


def _check_name(kind, name):
    if not isinstance(name, str) or not _NAME.match(name):
        raise NetlistError(f"{kind} name {name!r} is not a SPICE name")
    return name


class Net:
    def __init__(self, name):
        self.name = _check_name("net", name)

    def __str__(self):
        return self.name


def _fmt(value):
    if isinstance(value, bool):
        raise NetlistError(f"parameter value {value!r} is a bool")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, str) and value and " " not in value:
        return value
    raise NetlistError(f"parameter value {value!r} cannot be written")


class Instance:
    """One subcircuit call: X<name> nets... cell params..."""

    def __init__(self, name, cell, nets, params=None):
        self.name = _check_name("instance", name)
        self.cell = _check_name("cell", cell)
        self.nets = [n if isinstance(n, Net) else Net(n) for n in nets]
        self.params = dict(params or {})
        for k in self.params:
            _check_name("parameter", k)

    def card(self):
        parts = ["X" + self.name] + [n.name for n in self.nets] + [self.cell]
        parts += [f"{k}={_fmt(v)}" for k, v in self.params.items()]
        return " ".join(parts)


class Subckt:
    def __init__(self, name, ports, comment=None):
        self.name = _check_name("subcircuit", name)
        self.ports = [_check_name("port", p) for p in ports]
        if len(set(self.ports)) != len(self.ports):
            raise NetlistError(f"subcircuit {name}: a port is declared twice in {self.ports}")
        self.comment = comment
        self.instances = []

    def add(self, inst):
        if any(i.name == inst.name for i in self.instances):
            raise NetlistError(f"subcircuit {self.name}: instance {inst.name} added twice")
        self.instances.append(inst)
        return inst

    def nets(self):
        """Every net, ports first in declared order, then inner nets in order of first use."""
        seen = list(self.ports)
        for inst in self.instances:
            for n in inst.nets:
                if n.name not in seen:
                    seen.append(n.name)
        return seen

    def spice(self):
        lines = []
        if self.comment:
            lines += ["* " + c for c in self.comment.splitlines()]
        lines.append(".subckt " + " ".join([self.name] + self.ports))
        lines += [i.card() for i in self.instances]
        lines.append(".ends " + self.name)
        return "\n".join(lines) + "\n"


def write(subckts, title):
    """A netlist file: a title comment, then each subcircuit, in the order given."""
    body = [f"* {title}", "* written by tafgrid.netlist from the cell generator; not edited", ""]
    return "\n".join(body) + "\n".join(s.spice() for s in subckts)
