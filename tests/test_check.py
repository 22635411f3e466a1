# Layout invariants before writing

import copy
import dataclasses

import pytest

from valley import fold, graph, place
from valley.check import InvariantError, check, check_devices, covered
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
    # replace the li1 under the pin, which may be a pad and an access square, by the one rectangle
    old = layout.pins[net]
    under = [shape for layer, shape in layout.nets[net] if layer == "li1" and old.contains(shape)]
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
