# Layout invariants before writing

import copy
import dataclasses

import pytest

from valley import fold, graph, place
from valley.build import SPREADS
from valley.check import InvariantError, check, check_devices, covered
from valley.netlist import read
from valley.place import Column, Diffusion
from valley.shapes import Rect

WHOLE = "width is whole sites"
MARKER = "marker present"
ABUT = "rails and wells abut in any order"
MARGIN = "gate margin"
PIN = "every pin reachable on its track"
SERIES = "series stacks stay series"


def test_good_cells(inv_1, tap_1):
    assert check(inv_1[1]) == "logic"
    assert check(tap_1[1]) == "tap"


def replace_shape(layout, layer, old, new):
    index = layout.shapes.index((layer, old))
    if new is None:
        del layout.shapes[index]
    else:
        layout.shapes[index] = (layer, new)
    for shapes in layout.nets.values():
        if (layer, old) in shapes:
            position = shapes.index((layer, old))
            if new is None:
                del shapes[position]
            else:
                shapes[position] = (layer, new)


def broken(cell, layer, pick, change):
    layout = copy.deepcopy(cell[1])
    old = pick(layout.on(layer))
    replace_shape(layout, layer, old, change(old) if change else None)
    return layout


def lowest(rects):
    return min(rects, key=lambda rect: rect.y0)


def highest(rects):
    return max(rects, key=lambda rect: rect.y1)


def tallest(rects):
    return max(rects, key=lambda rect: rect.height)


def only(rects):
    (rect,) = rects
    return rect


def expect(layout, invariant):
    with pytest.raises(InvariantError) as error:
        check(layout)
    print(error.value)
    assert error.value.cell == layout.name
    assert error.value.invariant == invariant
    assert str(error.value).startswith(f"{layout.name}: invariant '{invariant}' failed")


@pytest.mark.parametrize("width", [1.40, 1.375, 0.0])
def test_width_not_whole_sites(inv_1, width):
    layout = copy.deepcopy(inv_1[1])
    layout.width = width
    expect(layout, WHOLE)


@pytest.mark.parametrize("change", [
    None,
    lambda rect: dataclasses.replace(rect, y1=2.375),
    lambda rect: dataclasses.replace(rect, x0=0.005),
])
def test_marker_not_boundary(inv_1, change):
    expect(broken(inv_1, "areaid.sc", only, change), MARKER)


def test_marker_twice(tap_1):
    layout = copy.deepcopy(tap_1[1])
    layout.add("areaid.sc", layout.on("areaid.sc")[0])
    expect(layout, MARKER)


@pytest.mark.parametrize("cell", ["inv_1", "tap_1"])
@pytest.mark.parametrize("side, edge, fits", [("x1", -0.005, False), ("x1", 0.0, True), ("x0", 0.005, False), ("x0", 0.0, True)])
def test_nwell_cut_short(request, cell, side, edge, fits):
    good = request.getfixturevalue(cell)
    width = good[1].width
    at = edge if side == "x0" else width + edge
    layout = broken(good, "nwell", only, lambda rect: dataclasses.replace(rect, **{side: at}))
    if fits:
        assert check(layout) == good[1].role
    else:
        expect(layout, ABUT)


def test_nwell_edge_moved(inv_1):
    expect(broken(inv_1, "nwell", only, lambda rect: dataclasses.replace(rect, y0=1.14)), ABUT)


def test_rail_missing(tap_1):
    expect(broken(tap_1, "met1", lowest, None), ABUT)


@pytest.mark.parametrize("side, at", [("x0", 0.13), ("x1", 1.25)])
def test_diffusion_near_side(inv_1, side, at):
    layout = broken(inv_1, "diff", lowest, lambda rect: dataclasses.replace(rect, **{side: at}))
    expect(layout, ABUT)


def test_diffusion_at_side_margin(inv_1):
    layout = broken(inv_1, "diff", lowest, lambda rect: dataclasses.replace(rect, x1=1.245))
    assert check(layout) == "logic"


def test_tap_near_side(tap_1):
    expect(broken(tap_1, "tap", lowest, lambda rect: dataclasses.replace(rect, x0=0.13)), ABUT)


def test_hvtp_not_band(inv_1):
    expect(broken(inv_1, "hvtp", only, lambda rect: dataclasses.replace(rect, y0=1.165)), ABUT)


@pytest.mark.parametrize("pick, side, at", [(lowest, "y0", 0.23), (highest, "y1", 2.15)])
def test_gate_diffusion_in_margin(inv_1, pick, side, at):
    layout = broken(inv_1, "diff", pick, lambda rect: dataclasses.replace(rect, **{side: at}))
    expect(layout, MARGIN)


@pytest.mark.parametrize("side, at", [("y0", 0.10), ("y1", 2.28)])
def test_poly_in_margin(inv_1, side, at):
    expect(broken(inv_1, "poly", tallest, lambda rect: dataclasses.replace(rect, **{side: at})), MARGIN)


def move_pin(layout, net, rect):
    # replace the li1 under the pin, which may be a pad, a wire and an access square, by the one rectangle
    old = layout.pins[net]
    under = [shape for layer, shape in layout.nets[net] if layer == "li1" and old.overlaps(shape)]
    assert under, f"pin {net} has no li1 of its own"
    replace_shape(layout, "li1", under[0], rect)
    for shape in under[1:]:
        replace_shape(layout, "li1", shape, None)
    replace_shape(layout, "li1.pin", old, rect)
    layout.pins[net] = rect


@pytest.mark.parametrize("net", ["A", "Y"])
def test_pin_off_track(inv_1, net):
    layout = copy.deepcopy(inv_1[1])
    pin = layout.pins[net]
    move_pin(layout, net, Rect.of(pin.x0 + 0.005, pin.y0, pin.x1 + 0.005, pin.y1))
    expect(layout, PIN)


@pytest.mark.parametrize("net", ["A", "Y"])
def test_pin_without_access(inv_1, net):
    layout = copy.deepcopy(inv_1[1])
    pin = layout.pins[net]
    move_pin(layout, net, Rect.of(pin.x0, 0.58, pin.x1, 0.78))
    expect(layout, PIN)


def test_pin_off_own_li1(inv_1):
    layout = copy.deepcopy(inv_1[1])
    pin = layout.pins["A"]
    top = [shape for layer, shape in layout.nets["A"] if layer == "li1" and abs(shape.y1 - pin.y1) < 1e-9]
    for strip in top:
        replace_shape(layout, "li1", strip, dataclasses.replace(strip, y1=strip.y1 - 0.005))
    expect(layout, PIN)


# placed devices against the netlist

def inverter_placement(cell):
    return place.place(fold.fold(graph.build(cell)))


def expect_devices(placement, *words):
    with pytest.raises(InvariantError) as error:
        check_devices(placement)
    print(error.value)
    assert error.value.cell == placement.cell.name
    assert error.value.invariant == SERIES
    assert str(error.value).startswith(f"{placement.cell.name}: invariant '{SERIES}' failed")
    for word in words:
        assert word in str(error.value)


def test_good_placements(inv_1, xor2_1):
    assert check_devices(inverter_placement(inv_1[0])) is None
    assert check_devices(xor2_1.placement) is None


def column_of(placement, row, name):
    return next(column for column in placement.columns
                if column.kind == "gate" and getattr(column, row) is not None and getattr(column, row).name == name)


def test_p_device_under_another_gate(xor2_1):
    # trade the p devices of two columns whose gate nets differ
    placement = copy.deepcopy(xor2_1.placement)
    first, second = column_of(placement, "p", "XP3"), column_of(placement, "p", "XP4")
    assert first.gate != second.gate
    first.p, second.p = second.p, first.p
    expect_devices(placement, "sits under the")


def test_series_device_moved_from_its_stack(xor2_1):
    # move XP5 of the XP4 and XP5 stack to the column and diffusion of XP1, which has the same gate net
    placement = copy.deepcopy(xor2_1.placement)
    stacked, other = column_of(placement, "p", "XP5"), column_of(placement, "p", "XP1")
    assert stacked.gate == other.gate
    stacked.p, other.p = other.p, stacked.p
    for diffusion in placement.diffusions:
        if diffusion.row == "p" and diffusion.device.name in ("XP1", "XP5"):
            diffusion.device = stacked.p if diffusion.device.name == "XP5" else other.p
    expect_devices(placement, "which is neither its source nor drain")


@pytest.mark.parametrize("count", [0, 2])
def test_p_device_placed_wrongly_often(inv_1, count):
    placement = inverter_placement(inv_1[0])
    (column,) = [column for column in placement.columns if column.kind == "gate"]
    if count == 0:
        column.p = None
    else:
        placement.columns.append(dataclasses.replace(column, x=column.x + 0.43, n=None))
    expect_devices(placement, f"device XMP is placed {count} times")


def test_p_device_in_the_n_row(inv_1):
    placement = inverter_placement(inv_1[0])
    (column,) = [column for column in placement.columns if column.kind == "gate"]
    column.p, column.n = column.n, column.p
    expect_devices(placement, "sits in the")


def contact_of(placement, row, net):
    (column,) = [column for column in placement.columns
                 if column.kind == "contact" and getattr(column, f"{row}_net") == net]
    return column


def add_contact(placement, x, row, net):
    placement.columns.append(Column("contact", x, **{f"{row}_net": net}))
    placement.columns.sort(key=lambda column: (column.x, column.kind))


def test_drain_contact_relabelled_supply(inv_1):
    placement = inverter_placement(inv_1[0])
    contact_of(placement, "p", "Y").p_net = "VPWR"
    expect_devices(placement, "device XMP has VPWR on its left side (x = 0.135 to 0.475) and VPWR on its right side",
                   "the netlist gives drain Y and source VPWR")


def test_drain_contacts_removed(inv_1):
    placement = inverter_placement(inv_1[0])
    column = contact_of(placement, "p", "Y")
    assert column.n_net == "Y"
    placement.columns.remove(column)
    expect_devices(placement, "device XMP has no contact on its right side (x = 0.475 to 0.815)",
                   "abuts no other device at x = 0.815")


@pytest.mark.parametrize("x, fails", [(0.4, True), (0.135, True), (0.13, False)])
def test_side_with_two_contact_nets(inv_1, x, fails):
    # the p diffusion runs from 0.135 um, so a contact at 0.13 um is off it
    placement = inverter_placement(inv_1[0])
    add_contact(placement, x, "p", "Y")
    if fails:
        expect_devices(placement, "device XMP has contacts of VPWR and Y on its left side (x = 0.135 to 0.475)")
    else:
        assert check_devices(placement) is None


def series_pair(placement, row, net):
    # the two diffusions that meet without a contact on a private series node
    first, second = sorted((diffusion for diffusion in placement.diffusions
                            if diffusion.row == row and net in (diffusion.device.d, diffusion.device.s)),
                           key=lambda diffusion: diffusion.left)
    assert first.right == second.left
    print(f"{net} joins {first.device.name} and {second.device.name} at x = {first.right}")
    return first, second


@pytest.mark.parametrize("net, fails", [("VPWR", True), ("XNOR", True), ("PU", False)])
def test_series_node_given_a_contact(xor2_1, net, fails):
    placement = copy.deepcopy(xor2_1.placement)
    first, _ = series_pair(placement, "p", "PU")
    add_contact(placement, first.right, "p", net)
    if fails:
        expect_devices(placement, f"joins {net} at x = {first.right}", "which is neither its source nor drain")
    else:
        assert check_devices(placement) is None


@pytest.mark.parametrize("shift", [0.005, -0.005])
def test_series_node_apart(xor2_1, shift):
    placement = copy.deepcopy(xor2_1.placement)
    _, second = series_pair(placement, "p", "PU")
    second.left = round(second.left + shift, 3)
    expect_devices(placement, "has no contact on its", "abuts no other device")


def case_placement(cases, name):
    return place.place(fold.fold(graph.build(read(cases / f"{name}.spice", name))))


def test_series_node_abutting_two_sides(cases):
    # start XN3 where XN1 and XN2 meet on n1, so that n1 meets three sides
    placement = case_placement(cases, "CASE_NAND3")
    first, _ = series_pair(placement, "n", "n1")
    (third,) = [diffusion for diffusion in placement.diffusions if diffusion.device.name == "XN3"]
    third.left = first.right
    expect_devices(placement, "device XN1 has no contact on its right side", "abuts XN2, XN3")


def test_series_node_beside_a_contacted_side(cases):
    placement = case_placement(cases, "CASE_NAND2")
    first, second = series_pair(placement, "n", "n1")
    add_contact(placement, round(second.left + 0.06, 3), "n", "n1")
    expect_devices(placement, f"device {first.device.name} has no contact on its right side",
                   f"of {second.device.name} that it abuts carries n1")


def test_uncontacted_node_on_a_port(cases):
    # n1 is a private series net only while it is no port
    placement = case_placement(cases, "CASE_NAND2")
    first, second = series_pair(placement, "n", "n1")
    placement.cell = dataclasses.replace(placement.cell, ports=placement.cell.ports + ["n1"])
    expect_devices(placement, f"device {first.device.name} has no contact on its right side",
                   f"where it abuts {second.device.name}", "no private series net between them")


def p_diffusion(placement):
    (diffusion,) = [diffusion for diffusion in placement.diffusions if diffusion.row == "p"]
    return diffusion


def without_p_diffusion(placement):
    placement.diffusions.remove(p_diffusion(placement))


def twice_p_diffusion(placement):
    placement.diffusions.append(dataclasses.replace(p_diffusion(placement)))


def open_p_diffusion(placement):
    p_diffusion(placement).right = None


def short_p_diffusion(placement):
    p_diffusion(placement).right = 0.475


def stray_diffusion(placement):
    p_device = p_diffusion(placement).device
    placement.diffusions.append(Diffusion("p", dataclasses.replace(p_device, name="XMQ"), 1.0, 1.2))


def foreign_device(placement):
    (column,) = [column for column in placement.columns if column.kind == "gate"]
    placement.columns.append(dataclasses.replace(column, x=1.0, p=dataclasses.replace(column.p, name="XMQ"), n=None))


@pytest.mark.parametrize("garble, words", [
    (without_p_diffusion, "device XMP has 0 diffusions in the p row"),
    (twice_p_diffusion, "device XMP has 2 diffusions in the p row"),
    (open_p_diffusion, "device XMP has diffusion from 0.135 to None"),
    (short_p_diffusion, "which does not hold its gate at x = 0.475"),
    (stray_diffusion, "a p diffusion of device XMQ lies under no gate column"),
    (foreign_device, "device XMQ is placed but is not in the netlist"),
])
def test_garbled_placement(inv_1, garble, words):
    placement = inverter_placement(inv_1[0])
    garble(placement)
    expect_devices(placement, words)


PLACED_CASES = ["CASE_AOI21", "CASE_AOI22", "CASE_MUX2", "CASE_NAND2", "CASE_NAND3", "CASE_NOR2", "CASE_OAI21",
                "FOLD_NOR2", "GRAPH_AOI21", "GRAPH_MUX2", "GRAPH_NOR2", "GRAPH_NOT_DUAL", "INV_PAIR", "INV_WIDE",
                "NAND2", "NAND2_ALIGNED", "PLACE_CHAIN14", "PLACE_NO_EULER", "XOR2_BARE", "XOR2_OUTINV"]
FOLDED_CASES = {"FOLD_NOR2"}


@pytest.mark.parametrize("name", PLACED_CASES)
def test_case_placements(cases, name):
    networks = fold.fold(graph.build(read(cases / f"{name}.spice", name)))
    fingers = [device.name for device in networks.cell.devices if device.origin]
    assert bool(fingers) == (name in FOLDED_CASES)
    tries = SPREADS[0][1]
    found = list(place.candidates(networks, limit=tries))
    for placement in found:
        check_devices(placement)
    print(f"{name}: {len(found)} placements pass, sites {[placement.sites for placement in found]}, "
          f"fingers {fingers or 'none'}")
    assert len(found) == tries


# area cover

HALVES = [Rect.of(0, 0, 0.5, 1), Rect.of(0.5, 0, 1, 1)]


@pytest.mark.parametrize("rects", [HALVES, HALVES[::-1]])
def test_covered_by_abutting_rects(rects):
    assert covered(Rect.of(0, 0, 1, 1), rects)
    assert covered(Rect.of(0.2, 0.2, 0.8, 0.8), rects)


@pytest.mark.parametrize("rects", [
    [Rect.of(0, 0, 0.5, 1), Rect.of(0.505, 0, 1, 1)],
    [Rect.of(0.505, 0, 1, 1), Rect.of(0, 0, 0.5, 1)],
    [Rect.of(0, 0, 1, 0.995)],
    [],
])
def test_not_covered(rects):
    assert not covered(Rect.of(0, 0, 1, 1), rects)
