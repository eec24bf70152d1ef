import pytest

from tafgrid import netlist
from tafgrid.cells import hbt_pair, switch_quad


def _pair():
    s = netlist.Subckt("p", ["Z", "A", "VSS"])
    s.add(netlist.Instance("Q1", "npn13G2", ["Z", "A", "VSS", "VSS"], {"Nx": 10}))
    s.add(netlist.Instance("Q2", "npn13G2", ["A", "Z", "VSS", "VSS"], {"Nx": 4}))
    return s


def test_same_input_same_bytes():
    assert netlist.write([_pair()], "t") == netlist.write([_pair()], "t")


def test_cells_write_the_same_bytes_twice():
    for mod in (hbt_pair, switch_quad):
        a = netlist.write([mod.build().subckt], mod.NAME)
        b = netlist.write([mod.build().subckt], mod.NAME)
        assert a == b


def test_ports_keep_declared_order():
    text = _pair().spice()
    assert ".subckt p Z A VSS" in text          # not sorted
    assert hbt_pair.build().subckt.ports == ["CA", "CB", "BA", "BB", "EA", "EB", "VSS"]
    assert switch_quad.build().subckt.ports == ["OUTP", "OUTN", "LOP", "LON", "EA", "EB", "VSS"]


def test_device_card_as_the_kit_names_it():
    assert "XQ1 Z A VSS VSS npn13G2 Nx=10" in _pair().spice()


@pytest.mark.parametrize("bad", ["1Q", "a b", "", None])
def test_bad_names_stop(bad):
    with pytest.raises(netlist.NetlistError):
        netlist.Subckt("p", [bad])


def test_port_twice_stops():
    with pytest.raises(netlist.NetlistError, match="declared twice"):
        netlist.Subckt("p", ["A", "A"])


def test_instance_twice_stops():
    s = _pair()
    with pytest.raises(netlist.NetlistError, match="added twice"):
        s.add(netlist.Instance("Q1", "npn13G2", ["Z", "A", "VSS", "VSS"]))
