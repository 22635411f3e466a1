# li1 routing, contact stacks and pin tracks

import pytest

from valley import graph
from valley.access import access_points, rails
from valley.netlist import Cell, Device, read
from valley.place import Column, Placement, place
from valley.route import RouteError, _column_width, contact_stack, route
from valley.tech import TEMPLATE


def placement_of(path, name):
    return place(graph.build(read(path, name)))


def test_inverter_pins_on_tracks(root):
    routing = route(placement_of(root / "cells" / "INV_1.spice", "INV_1"))
    assert routing.width == pytest.approx(1.38)
    assert sorted(routing.pins) == ["A", "Y"]
    for net, pin in routing.pins.items():
        centre = (pin.x0 + pin.x1) / 2
        k = round((centre - 0.23) / 0.46)
        points = access_points(pin, rails(routing.width))
        print(f"pin {net} on track {k} at x = {centre:.3f}, {len(points)} access points")
        assert centre == pytest.approx(0.23 + 0.46 * k)
        assert points
    assert (routing.pins["Y"].x0 + routing.pins["Y"].x1) / 2 == pytest.approx(0.69)
    assert (routing.pins["A"].x0 + routing.pins["A"].x1) / 2 == pytest.approx(1.15)


@pytest.mark.parametrize("width, count", [(0.52, 1), (0.625, 1), (0.63, 2), (0.79, 2)])
def test_contact_stack(width, count):
    low = TEMPLATE.n_row[0]
    centres = contact_stack((low, low + width))
    assert len(centres) == count
    assert centres[0] - 0.085 >= low + 0.06 - 1e-9
    assert centres[-1] + 0.085 <= low + width - 0.06 + 1e-9


def gate(width):
    device = Device("XM", "nfet_01v8", "Y", "A", "VGND", "VNB", width, 0.15)
    return Column("gate", 0.0, gate="A", p=device, n=device)


@pytest.mark.parametrize("left, right", [(0.52, 0.42), (0.42, 0.52)])
def test_column_width_narrower(left, right):
    columns = [gate(left), Column("contact", 0.0), gate(right)]
    assert _column_width(columns, 1, "n") == pytest.approx(0.42)
    assert _column_width(columns, 1, "p") == pytest.approx(0.42)


def test_column_width_one_neighbour():
    columns = [Column("contact", 0.0), gate(0.52), Column("contact", 0.0)]
    assert _column_width(columns, 0, "n") == pytest.approx(0.52)
    assert _column_width(columns, 2, "n") == pytest.approx(0.52)


def test_pair_gate_pin_has_no_track(cases):
    with pytest.raises(RouteError, match="INV_PAIR: pin A1 cannot reach a free li1 track"):
        route(placement_of(cases / "INV_PAIR.spice", "INV_PAIR"))


def test_too_few_sites(root):
    with pytest.raises(RouteError, match=r"INV_1: pin \w+ cannot reach a free li1 track"):
        route(placement_of(root / "cells" / "INV_1.spice", "INV_1"), sites=2)


def test_unconnected_port(write_cell, inverter):
    text = inverter("INV_Z").replace(" Y\n", " Y Z\n", 1)
    with pytest.raises(RouteError, match="INV_Z: ports with no connection in the cell: Z"):
        route(placement_of(write_cell("INV_Z", text), "INV_Z"))


def test_inner_strip_beside_a_widened_pin():
    # Y at x = 0.47 widens right onto track 0.69, which leaves 0.04 um to the strip of m at 0.90
    p_device = Device("XP", "pfet_01v8_hvt", "m", "A", "Y", "VPB", 0.79, 0.15)
    n_device = Device("XN", "nfet_01v8", "m", "A", "Y", "VNB", 0.52, 0.15)
    cell = Cell("CROWD", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], [p_device, n_device])
    columns = [
        Column("contact", 0.47, p_net="Y", n_net="Y"),
        Column("gate", 0.685, gate="A", p=p_device, n=n_device),
        Column("contact", 0.90, p_net="m", n_net="m"),
    ]
    placement = Placement(cell, "logic", columns, sites=3)
    with pytest.raises(RouteError, match="CROWD: the contact strip of m crowds another net; unrouted nets: m"):
        route(placement)

    # with m 0.13 um further right, and a fourth site for the pin of A, the cell routes
    columns[2] = Column("contact", 1.03, p_net="m", n_net="m")
    routing = route(Placement(cell, "logic", columns, sites=4))
    assert {net for net, _ in routing.li1} >= {"Y", "m"}
