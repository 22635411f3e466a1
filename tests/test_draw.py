# Kit layers of the drawn cells

import dataclasses

import pytest

from valley import draw, graph, place, route
from valley.netlist import read
from valley.shapes import Rect
from valley.tech import TEMPLATE, rule


def placed(root):
    cell = read(root / "cells" / "INV_1.spice", "INV_1")
    placement = place.place(graph.build(cell))
    return placement, route.route(placement)


def test_inverter_layers(inv_1):
    layout = inv_1[1]
    width = layout.width
    assert layout.on("hvtp") == [Rect.of(0, TEMPLATE.hvtp[0], width, TEMPLATE.hvtp[1])]
    assert layout.on("npc") == [Rect.of(0, TEMPLATE.npc[0], width, TEMPLATE.npc[1])]
    assert layout.on("nsdm") == [Rect.of(0, TEMPLATE.nsdm[0], width, TEMPLATE.nsdm[1])]
    assert layout.on("psdm") == [Rect.of(0, TEMPLATE.psdm[0], width, TEMPLATE.psdm[1])]
    gate = max(layout.on("poly"), key=lambda rect: rect.height)
    print("gate line", gate)
    assert (gate.y0, gate.y1) == pytest.approx((0.105, 2.275))
    assert gate.width == pytest.approx(rule("device.l"))


def test_hvtp_follows_the_picked_model(root):
    placement, routing = placed(root)
    assert draw.draw(placement, routing).on("hvtp")

    # a regular-Vt pick leaves the p row without hvtp
    regular = {name: dataclasses.replace(pick, model="pfet_01v8", hvt=False) for name, pick in placement.picks.items()}
    layout = draw.draw(dataclasses.replace(placement, picks=regular), routing)
    assert layout.on("hvtp") == []


def test_tap_layers(tap_1):
    layout = tap_1[1]
    assert layout.on("hvtp") == [Rect.of(0, TEMPLATE.hvtp[0], layout.width, TEMPLATE.hvtp[1])]
    taps = sorted(layout.on("tap"), key=lambda rect: rect.y0)
    assert [value for rect in taps for value in (rect.y0, rect.y1)] == pytest.approx([0.32, 0.72, 1.40, 2.06])
    assert [rect.width for rect in taps] == pytest.approx([0.42, 0.17])
    assert [(rect.x0 + rect.x1) / 2 for rect in taps] == pytest.approx([0.46, 0.46])
    assert layout.width == pytest.approx(0.92)
    assert layout.on("diff") == [] and layout.on("poly") == []
    assert {net for net, shapes in layout.nets.items() if any(layer == "tap" for layer, _ in shapes)} == {"VGND", "VPWR"}


def test_fill_layers(fill_1):
    layout = fill_1[1]
    assert layout.width == pytest.approx(0.46) and layout.role == "fill"
    for layer, span in (("nsdm", TEMPLATE.nsdm), ("psdm", TEMPLATE.psdm), ("hvtp", TEMPLATE.hvtp)):
        assert layout.on(layer) == [Rect.of(0, span[0], layout.width, span[1])]
    for layer in ("diff", "tap", "poly", "licon", "npc"):
        assert layout.on(layer) == []


def test_labels(inv_1, tap_1):
    for layout, signals in ((inv_1[1], {"A", "Y"}), (tap_1[1], set())):
        texts = {(label.layer, label.text) for label in layout.labels}
        assert {("met1.label", "VGND"), ("met1.label", "VPWR"), ("nwell.label", "VPB"), ("pwell.label", "VNB")} <= texts
        assert {text for layer, text in texts if layer == "li1.label"} == signals


def test_gate_lines_follow_their_devices(xor2_1):
    # a gate line runs through both rows only where its column holds a p and an n device
    layout = xor2_1.layout
    half = rule("device.l") / 2
    cap = rule("poly.8")
    pad_low, pad_high = TEMPLATE.poly_pad
    columns = [column for column in xor2_1.placement.columns if column.kind == "gate"]
    assert any(column.p is None or column.n is None for column in columns)
    for column in columns:
        lines = [rect for layer, rect in layout.nets[column.gate] if layer == "poly"
                 and rect.x0 == pytest.approx(column.x - half) and rect.x1 == pytest.approx(column.x + half)]
        (line,) = lines
        low = route.diffusion_span("n", column.n.w)[0] - cap if column.n else pad_low
        high = route.diffusion_span("p", column.p.w)[1] + cap if column.p else pad_high
        rows = "".join(row for row in ("p", "n") if getattr(column, row) is not None)
        print(f"{column.gate} at x = {column.x} ({rows}): poly from {line.y0} to {line.y1}")
        assert (line.y0, line.y1) == pytest.approx((low, high))
        if column.n is None:
            assert line.y0 >= TEMPLATE.n_row[1] + rule("poly.4") - 1e-9
        if column.p is None:
            assert line.y1 <= TEMPLATE.p_row[0] - rule("poly.4") + 1e-9
