# Routing on li1 and met1, contact stacks and pin tracks

import re
from pathlib import Path

import pytest

from valley import graph, route
from valley.access import access_points, rails
from valley.netlist import Cell, Device, read
from valley.place import Diffusion, Placement, place
from valley.tech import TEMPLATE, rule

ROOT = Path(__file__).resolve().parents[1]
SHAPES = ("li1", "met1", "mcon", "poly", "poly_licon", "diff_licon")
SIDE_SPACING = {"li1": "li.3", "met1": "m1.2", "mcon": "ct.2", "poly": "poly.2"}


def placement_of(path, name):
    return place(graph.build(read(path, name)))


@pytest.fixture(scope="module")
def inv_routed():
    placement = placement_of(ROOT / "cells" / "INV_1.spice", "INV_1")
    return placement, route.route(placement)


def routed(request, name):
    if name == "INV_1":
        return request.getfixturevalue("inv_routed")
    built = request.getfixturevalue("xor2_1")
    return built.placement, built.routing


def centre(rect):
    return round((rect.x0 + rect.x1) / 2, 3)


@pytest.mark.parametrize("name", ["INV_1", "XOR2_1"])
def test_pins_on_tracks_with_access(request, name):
    placement, routing = routed(request, name)
    sites = round(routing.width / TEMPLATE.site_width)
    assert sorted(routing.pins) == sorted(placement.cell.signal_ports)
    met1 = [rect for _, rect in routing.met1] + rails(routing.width)
    for net, pin in sorted(routing.pins.items()):
        k = round((centre(pin) - 0.23) / 0.46)
        points = access_points(pin, met1)
        print(f"{name}: pin {net} on track {k} at x = {centre(pin):.3f}, access points {points}")
        assert centre(pin) == pytest.approx(0.23 + 0.46 * k)
        assert 0 <= k < sites
        assert pin.width == pytest.approx(rule("li.1"))
        assert points
        assert all(y in TEMPLATE.met1_tracks() for _, y in points)


@pytest.mark.parametrize("name, net", [("INV_1", "A"), ("XOR2_1", "A"), ("XOR2_1", "B")])
def test_input_pin_is_short(request, name, net):
    _, routing = routed(request, name)
    pin = routing.pins[net]
    low, high = TEMPLATE.contact_row
    pad = (high - low) + 2 * rule("li.5")
    print(f"{name}: pin {net} is {pin.height:.3f} um tall, against {pad:.3f} um of pad, "
          f"{rule('li.1'):.3f} um of access square and the old 1.87 um strip")
    assert pin.height <= pad + rule("li.1") + 1e-9
    assert pin.height < 0.6


def test_xor_shapes_inside_the_cell(xor2_1):
    routing = xor2_1.routing
    for layer in SHAPES:
        for net, rect in getattr(routing, layer):
            assert 0 <= rect.x0 and rect.x1 <= routing.width, f"{layer} {net} {rect} leaves the cell"
            assert 0 <= rect.y0 and rect.y1 <= TEMPLATE.height, f"{layer} {net} {rect} leaves the cell"
    for net, rect in routing.pins.items():
        assert 0 <= rect.x0 and rect.x1 <= routing.width, f"pin {net} {rect} leaves the cell"

    # keep half of each spacing to the sides, so that any two cells abut
    for layer, name in SIDE_SPACING.items():
        margin = rule(name) / 2
        rects = [rect for _, rect in getattr(routing, layer)]
        print(f"XOR2_1 {layer}: {len(rects)} shapes from x = {min(r.x0 for r in rects)} "
              f"to {max(r.x1 for r in rects)} in {routing.width} um")
        assert all(rect.x0 >= margin - 1e-9 and rect.x1 <= routing.width - margin + 1e-9 for rect in rects)


def test_routing_repeats(inv_routed, xor2_1):
    placement, routing = inv_routed
    assert route.route(placement) == routing
    again = route.route(xor2_1.placement)
    print(f"XOR2_1 routed again in {again.iterations} iterations")
    assert again == xor2_1.routing


def test_iteration_limit(monkeypatch, xor2_1):
    count = xor2_1.routing.iterations
    print(f"XOR2_1 settled in {count} of {route.ITERATIONS} iterations")
    assert 1 <= count <= route.ITERATIONS
    assert count >= 2, "XOR2_1 settled in one iteration, so this case no longer tests a smaller limit"

    # one iteration short, the routing fails and keeps its last attempt
    monkeypatch.setattr(route, "ITERATIONS", count - 1)
    with pytest.raises(route.RouteError) as caught:
        route.route(xor2_1.placement)
    print(caught.value)
    message = str(caught.value)
    assert message.startswith(f"XOR2_1: routing did not settle in {count - 1} iterations; unrouted nets: ")
    nets = message.split("unrouted nets: ")[1].split()
    assert nets
    assert isinstance(caught.value.routing, route.Routing)
    drawn = {net for net, _ in caught.value.routing.li1 + caught.value.routing.met1}
    assert set(nets) <= drawn


def test_too_few_sites(inv_routed):
    placement, _ = inv_routed
    assert route.route(placement, sites=placement.sites).width == pytest.approx(1.38)
    for sites in (placement.sites - 1, 1):
        with pytest.raises(route.RouteError) as caught:
            route.route(placement, sites=sites)
        print(f"{sites} sites: {caught.value}")
        assert str(caught.value).startswith("INV_1: ")
        assert re.search(r"\bA\b", str(caught.value))


def test_too_few_sites_lists_unrouted_nets(inv_routed):
    placement, _ = inv_routed
    with pytest.raises(route.RouteError, match=r"unrouted nets: .*\bA\b"):
        route.route(placement, sites=1)


def test_unconnected_port(write_cell, inverter):
    text = inverter("INV_Z").replace(" Y\n", " Y Z\n", 1)
    with pytest.raises(route.RouteError, match="INV_Z: ports with no connection in the cell: Z"):
        route.route(placement_of(write_cell("INV_Z", text), "INV_Z"))


@pytest.mark.parametrize("row, width", [("n", 0.36), ("n", 0.42), ("n", 0.52), ("p", 0.42), ("p", 0.55),
                                        ("p", 0.795)])
def test_contact_stack(row, width):
    span = route.diffusion_span(row, width)
    (y,) = route.contact_stack(span, row)
    half = rule("licon.1") / 2
    over = rule("li.5")
    low, high = TEMPLATE.li1_span
    below, above = route.access_rows()
    print(f"{row} diffusion {span}: licon at y = {y}")
    assert y - half >= span[0] + rule("licon.5c") - 1e-9
    assert y + half <= span[1] - rule("licon.5c") + 1e-9
    assert y - half - over >= low - 1e-9 and y + half + over <= high + 1e-9

    # clear an li1 wire on the access track beside the contact row
    if row == "n":
        assert y + half + over <= below - rule("li.1") / 2 - rule("li.3") + 1e-9
    else:
        assert y - half - over >= above + rule("li.1") / 2 + rule("li.3") - 1e-9

    # cover an mcon on a met1 track
    assert any(y - half - over <= track - rule("ct.1") / 2 + 1e-9 and track + rule("ct.1") / 2 <= y + half + over + 1e-9
               for track in TEMPLATE.met1_tracks())


@pytest.mark.parametrize("row", ["n", "p"])
def test_contact_stack_without_room(row):
    # a licon and its licon.5c enclosure on both sides need 0.29 um
    span = route.diffusion_span(row, 0.285)
    with pytest.raises(route.RouteError, match=f"a {row} contact in .* has no room for a licon"):
        route.contact_stack(span, row)


def contact_case(widths):
    devices = [Device(f"XM{index}", "nfet_01v8", "Y", "A", "VGND", "VNB", width, 0.15)
               for index, width in enumerate(widths)]
    cell = Cell("CASE", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], devices)
    diffusions = [Diffusion("n", devices[0], 0.135, 0.815), Diffusion("n", devices[1], 0.565, 1.245)]
    return Placement(cell, "logic", diffusions=diffusions, sites=3)


@pytest.mark.parametrize("widths", [(0.52, 0.42), (0.42, 0.52)])
def test_contact_width_narrower(widths):
    placement = contact_case(widths)
    assert route.contact_width(placement, 0.69, "n") == pytest.approx(0.42)
    assert route.contact_width(placement, 0.26, "n") == pytest.approx(widths[0])
    assert route.contact_width(placement, 1.12, "n") == pytest.approx(widths[1])


def test_contact_width_without_diffusion():
    placement = contact_case((0.52, 0.42))
    with pytest.raises(route.RouteError, match="CASE: no n diffusion under the contact at x = 2.0"):
        route.contact_width(placement, 2.0, "n")
    with pytest.raises(route.RouteError, match="CASE: no p diffusion under the contact at x = 0.69"):
        route.contact_width(placement, 0.69, "p")
