# Layout invariants before writing

import copy
import dataclasses

import pytest

from valley.check import InvariantError, check
from valley.shapes import Rect

WHOLE = "width is whole sites"
MARKER = "marker present"
ABUT = "rails and wells abut in any order"
MARGIN = "gate margin"
PIN = "every pin reachable on its track"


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
    old = layout.pins[net]
    strip = next(shape for layer, shape in layout.nets[net] if layer == "li1" and shape.contains(old))
    replace_shape(layout, "li1", strip, rect)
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
    strip = next(shape for layer, shape in layout.nets["A"] if layer == "li1")
    replace_shape(layout, "li1", strip, dataclasses.replace(strip, y1=strip.y1 - 0.005))
    expect(layout, PIN)
