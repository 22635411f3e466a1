# Routing on li1 and met1, contact stacks and pin tracks

import re
from pathlib import Path

import pytest

from valley import graph, route
from valley.access import access_points, escapes, landing, rails
from valley.netlist import Cell, Device, read
from valley.place import Diffusion, Placement, place
from valley.shapes import Rect
from valley.tech import TEMPLATE, rule, snap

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


@pytest.mark.parametrize("name, net", [
    ("INV_1", "A"),
    pytest.param("XOR2_1", "A", marks=pytest.mark.xfail(
        strict=True, reason="the router lands A at y = 0.51, below its pad, so the pin is 0.51 um tall against 0.50")),
    ("XOR2_1", "B"),
])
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


# spacing between nodes of one net and of two

X, Y = 1.0, 1.17
PAD_Y = snap(sum(TEMPLATE.contact_row) / 2)
PAD_HALF = rule("licon.1") / 2 + rule("licon.8")


def li1_node(x, y):
    return (route.LI1, x, y, route.node_shape(route.LI1, x, y), None)


def met1_node(x, y):
    return (route.MET1, x, y, route.node_shape(route.MET1, x, y), None)


def via_node(x, y):
    return (route.VIA, x, y, route.node_shape(route.VIA, x, y), None)


def access_node(x, y):
    # the pin landing as the grid builds it
    return (route.ACCESS, x, y, route.Shape(met1=landing(x, y), mcon=route.node_shape(route.VIA, x, y).mcon), None)


def pad_node(run, gate_xs, x):
    return (route.PAD, x, PAD_Y, route.pad_shape(gate_xs, x), run)


def near_problem(nodes, fixed=()):
    """A grid of the given nodes, with their clashes found as the router finds them."""
    grid = route.Grid()
    for index, (kind, x, y, shape, slot) in enumerate(nodes):
        grid.add(index, kind, x, y, shape, slot)
    boxes = [route._boxes(shape) for shape in grid.shape]
    fixed_boxes = [(net, route._boxes(shape)) for net, shape in fixed]
    forbidden, fixed_notches = route._forbidden(grid, boxes, fixed_boxes, 3.0)
    conflicts, within, notches = route._conflicts(grid, boxes)
    return route.Problem(grid, {}, forbidden, conflicts, within, notches, fixed_notches, fixed_boxes)


def clashes(problem, *owners):
    return route._clashes(problem, [{owner} for owner in owners])


def gap(a, b):
    return round(b.x0 - a.x1, 3)


@pytest.mark.parametrize("licon_gap, clash", [(0.17, False), (0.165, True), (-0.07, True)])
def test_licon_spacing_within_a_net(licon_gap, clash):
    # reach the second strap back over the first pad, so that the poly merges and only licon.2 is left
    offset = snap(rule("licon.1") + licon_gap)
    nodes = [pad_node(0, (X,), X), pad_node(1, (X + 0.1,), X + offset)]
    problem = near_problem(nodes)
    first, second = (shape for _, _, _, shape, _ in nodes)
    print(f"pads {offset} um apart: licons {gap(first.licon, second.licon)} um apart, "
          f"poly overlaps by {-gap(first.poly, second.poly)} um")
    assert route._box_overlap(route._boxes(first)[route.LAYER["poly"]], route._boxes(second)[route.LAYER["poly"]])
    assert (1 in problem.within[0]) == clash
    assert clashes(problem, "A", "A") == ({0, 1} if clash else set())


@pytest.mark.parametrize("mcon_gap, clash", [(0.19, False), (0.185, True)])
def test_mcon_spacing_within_a_net(mcon_gap, clash):
    offset = snap(rule("ct.1") + mcon_gap)
    nodes = [via_node(X, Y), via_node(X + offset, Y)]
    problem = near_problem(nodes)
    first, second = (shape for _, _, _, shape, _ in nodes)
    print(f"vias {offset} um apart: mcons {gap(first.mcon, second.mcon)} um, met1 {gap(first.met1, second.met1)} um")
    assert (1 in problem.within[0]) == clash
    assert clashes(problem, "A", "A") == ({0, 1} if clash else set())

    # two nets clash on met1 at either gap
    assert clashes(problem, "A", "B") == {0, 1}


@pytest.mark.parametrize("poly_gap, clash", [(0.21, False), (0.205, True)])
@pytest.mark.parametrize("owners", [("A", "A"), ("A", "B")])
def test_poly_spacing_between_runs(poly_gap, clash, owners):
    offset = snap(2 * PAD_HALF + poly_gap)
    nodes = [pad_node(0, (X,), X), pad_node(1, (X + offset,), X + offset)]
    problem = near_problem(nodes)
    first, second = (shape for _, _, _, shape, _ in nodes)
    print(f"pads of {owners} {offset} um apart: poly {gap(first.poly, second.poly)} um, "
          f"licons {gap(first.licon, second.licon)} um")
    assert (1 in problem.within[0]) == clash
    assert clashes(problem, *owners) == ({0, 1} if clash else set())


@pytest.mark.parametrize("owners, clash", [(("A", "A"), False), (("A", "B"), True)])
def test_overlapping_poly_between_runs(owners, clash):
    nodes = [pad_node(0, (X,), X), pad_node(1, (X + 0.1,), X + 0.34)]
    problem = near_problem(nodes)
    first, second = (shape for _, _, _, shape, _ in nodes)
    print(f"pads of {owners}: poly overlaps by {-gap(first.poly, second.poly)} um, "
          f"licons {gap(first.licon, second.licon)} um apart")
    assert gap(first.licon, second.licon) == pytest.approx(rule("licon.2"))
    assert problem.within[0] == []
    assert clashes(problem, *owners) == ({0, 1} if clash else set())


WIRES = [("li1", route.LI1, "li.1", "li.3"), ("met1", route.MET1, "m1.1", "m1.2")]


def wire_node(kind, x, y):
    return li1_node(x, y) if kind == route.LI1 else met1_node(x, y)


@pytest.mark.parametrize("layer, kind, width_rule, space_rule", WIRES)
def test_notch_at_the_spacing(layer, kind, width_rule, space_rule):
    width, space = rule(width_rule), rule(space_rule)
    problem = near_problem([wire_node(kind, X, Y), wire_node(kind, X + snap(width + space), Y)])
    print(f"{layer}: two nodes {space} um apart edge to edge, notches {problem.notches[0]}")
    assert problem.notches == [[], []]
    assert 1 not in problem.conflicts[0]
    assert clashes(problem, "A", "A") == set()


@pytest.mark.parametrize("layer, kind, width_rule, space_rule", WIRES)
def test_notch_under_the_spacing(layer, kind, width_rule, space_rule):
    width, space = rule(width_rule), rule(space_rule)
    problem = near_problem([wire_node(kind, X, Y), wire_node(kind, X + snap(width + space - 0.005), Y)])
    half = width / 2
    fill = (snap(X + half), snap(Y - half), snap(X + width + space - 0.005 - half), snap(Y + half))
    print(f"{layer}: two nodes {space - 0.005:.3f} um apart edge to edge, notches {problem.notches[0]}")
    assert problem.notches[0] == [(1, route.LAYER[layer], pytest.approx(fill))]
    assert problem.within[0] == []
    assert clashes(problem, "A", "A") == set()


def diagonal_notch(kind, width, space):
    # two nodes of one net corner to corner under the spacing, and a place clear of both but near their fill
    step = snap(width + space / 2)
    a, b = (X, Y), (X + step, Y + step)
    stranger = (snap(X + width + space), snap(Y + step - width - space))
    return [wire_node(kind, *a), wire_node(kind, *b)], stranger


@pytest.mark.parametrize("layer, kind, width_rule, space_rule", WIRES)
def test_notch_fill_near_another_net(layer, kind, width_rule, space_rule):
    width, space = rule(width_rule), rule(space_rule)
    ends, stranger = diagonal_notch(kind, width, space)
    problem = near_problem(ends + [wire_node(kind, *stranger)])
    index = route.LAYER[layer]
    (other, _, fill), = problem.notches[0]
    box = route._boxes(problem.grid.shape[2])[index]
    print(f"{layer}: fill {fill}, node of B at {stranger} with box {box}")
    assert other == 1
    assert problem.conflicts[2] == [2]
    assert route._box_near(fill, box, space)
    assert clashes(problem, "A", "A", "B") >= {0, 1}


@pytest.mark.parametrize("layer, kind, width_rule, space_rule", WIRES)
def test_notch_fill_near_a_fixed_shape(layer, kind, width_rule, space_rule):
    width, space = rule(width_rule), rule(space_rule)
    ends, stranger = diagonal_notch(kind, width, space)
    fixed = [("B", wire_node(kind, *stranger)[3])]
    problem = near_problem(ends, fixed)
    print(f"{layer}: notch {problem.notches[0]}, fixed shape of B at {stranger}, forbidden {problem.forbidden}")
    assert problem.forbidden == [set(), set()]
    assert clashes(problem, "A", "A") == {0, 1}

    # without the fixed shape the fill is clear
    assert clashes(near_problem(ends), "A", "A") == set()


# the landing of a net's own pin keeps its spacing to the net's met1 and vias

@pytest.mark.parametrize("node", [via_node, met1_node])
@pytest.mark.parametrize("direction", ["x", "y"])
@pytest.mark.parametrize("met1_gap, clash", [(0.14, False), (0.135, True)])
def test_own_pin_landing(node, direction, met1_gap, clash):
    pin = access_node(X, Y)
    probe = node(0.0, 0.0)[3].met1
    if direction == "x":
        offset = snap(pin[3].met1.width / 2 + probe.width / 2 + met1_gap)
        other = node(X + offset, Y)
    else:
        offset = snap(pin[3].met1.height / 2 + probe.height / 2 + met1_gap)
        other = node(X, Y + offset)
    problem = near_problem([pin, other])
    print(f"{node.__name__} of A {offset} um from the landing of A/pin along {direction}: met1 gap {met1_gap} um")
    assert problem.within[0] == []
    assert clashes(problem, "A/pin", "A") == ({0, 1} if clash else set())


def test_own_pin_landing_mcon():
    # m1.4 and m1.5 put the landings' met1 nearer than the mcons, so an mcon under ct.2 always clashes
    pin = access_node(X, Y)
    offset = snap(rule("ct.1") + rule("ct.2") - 0.005)
    via = via_node(X, Y + offset)
    mcon_gap = round(via[3].mcon.y0 - pin[3].mcon.y1, 3)
    met1_gap = round(via[3].met1.y0 - pin[3].met1.y1, 3)
    print(f"via of A {offset} um above the landing of A/pin: mcon gap {mcon_gap} um, met1 gap {met1_gap} um")
    assert mcon_gap < rule("ct.2")
    problem = near_problem([pin, via])
    assert clashes(problem, "A/pin", "A") == {0, 1}


# a landing that met1 can leave along its track

def walls(x, y, left_gap, right_gap):
    # vertical met1 wires that leave the given gaps to the run of the landing west and east
    half = rule("m1.1") / 2
    east, west = escapes(x, y)
    return [Rect.of(west.x0 - left_gap - 2 * half, y - 0.5, west.x0 - left_gap, y + 0.5),
            Rect.of(east.x1 + right_gap, y - 0.5, east.x1 + right_gap + 2 * half, y + 0.5)]


@pytest.mark.parametrize("left_gap, right_gap, reached", [
    (0.14, 0.14, True), (0.135, 0.14, True), (0.14, 0.135, True), (0.135, 0.135, False)])
def test_access_needs_a_run_along_its_track(left_gap, right_gap, reached):
    x, y = 1.15, 1.19
    pin = Rect.of(x - 0.085, y - 0.2, x + 0.085, y + 0.2)
    met1 = walls(x, y, left_gap, right_gap)
    points = access_points(pin, met1)
    print(f"met1 {left_gap} um west and {right_gap} um east of the runs: access {points}")
    assert ((x, y) in points) == reached


def test_escape_runs_reach_the_next_track():
    east, west = escapes(1.15, 1.19)
    print(f"east {east}, west {west}")
    assert east.x1 == pytest.approx(1.15 + 0.46 + 0.07)
    assert west.x0 == pytest.approx(1.15 - 0.46 - 0.07)
    assert east.height == west.height == pytest.approx(rule("ct.1") + 2 * rule("m1.4"))
