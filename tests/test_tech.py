# Template, tap profile, implant margins and the review findings R1 and R3

import dataclasses
import math
import re
from types import SimpleNamespace

import pytest

from implants import cell_shapes, row_margins, row_misses
from valley import draw, fold, graph
from valley.build import ERRORS, layout_cell
from valley.netlist import Cell, Device
from valley.shapes import Rect
from valley.tech import (GRID, MOST_FINGERS, TAP_PROFILE, TEMPLATE, TemplateError, check_tap_profile, drawable,
                         finger_count, nearest_drawable, rule)


def test_template_from_rules():
    assert TEMPLATE.height == pytest.approx(TEMPLATE.pitch * TEMPLATE.tracks) == pytest.approx(2.38)
    assert TEMPLATE.gate_margin == pytest.approx(rule("poly.8") + rule("poly.2") / 2) == pytest.approx(0.235)
    assert TEMPLATE.n_row == pytest.approx((0.235, 0.755))
    assert TEMPLATE.contact_row == pytest.approx((0.945, 1.115))
    assert TEMPLATE.p_row == pytest.approx((1.35, 2.145))
    assert TEMPLATE.check() is TEMPLATE


# move the well with the rows so that only the row width is at issue
@pytest.mark.parametrize("row, changes, width, fits", [
    ("p", dict(n_row_height=0.9, nwell_bottom=1.5), 0.415, False),
    ("p", dict(n_row_height=0.895, nwell_bottom=1.5), 0.42, True),
    ("n", dict(n_row_height=0.415, nwell_bottom=1.0), 0.415, False),
    ("n", dict(n_row_height=0.42, nwell_bottom=1.0), 0.42, True),
])
def test_row_least_width(row, changes, width, fits):
    template = dataclasses.replace(TEMPLATE, **changes)
    low, high = template.p_row if row == "p" else template.n_row
    assert high - low == pytest.approx(width)
    if fits:
        assert template.check() is template
        return
    with pytest.raises(TemplateError) as error:
        template.check()
    assert str(error.value) == f"template does not fit: {row} row {width:.3f} um is under device.w 0.42"


@pytest.mark.parametrize("nwell_bottom, problem", [
    (1.09, "difftap.9"),
    (1.095, None),
    (1.17, None),
    (1.175, "difftap.8"),
])
def test_nwell_edge_limits(nwell_bottom, problem):
    template = dataclasses.replace(TEMPLATE, nwell_bottom=nwell_bottom)
    if problem is None:
        template.check()
        return
    with pytest.raises(TemplateError, match=rf"\({problem}\)$"):
        template.check()


@pytest.mark.parametrize("rail, fits", [(0.165, False), (0.17, True)])
def test_li1_rail_width(rail, fits):
    template = dataclasses.replace(TEMPLATE, rail_li1=rail)
    if fits:
        template.check()
        return
    with pytest.raises(TemplateError, match="li1 rail is under li.1"):
        template.check()


RAIL_PSDM = dict(nsdm=((1.265, 2.19),), psdm=((-0.19, 0.845), (2.19, 2.57)))


@pytest.mark.parametrize("changes, problem", [
    (dict(p_tap=(0.32, 0.49), p_width=0.41), "p tap area 0.0697 um2 is under psd.10b"),
    (dict(p_tap=(0.32, 0.495), p_width=0.41), None),
    (dict(n_tap=(1.40, 1.81)), "n tap area 0.0697 um2 is under nsd.10b"),
    (dict(n_tap=(1.40, 1.815)), None),
    (dict(p_tap=(0.32, 1.01)), "difftap.11"),
    (dict(n_tap=(1.31, 2.06)), "difftap.10"),
    (dict(p_tap=(0.32, 0.725)), "p tap has 0.120 um of its implant, under psd.5b"),
    (dict(p_tap=(0.315, 0.72)), "p tap is 0.125 um from the opposite implant, under nsd.7"),
    (dict(n_tap=(1.385, 2.06)), "n tap has 0.120 um of its implant, under nsd.5b"),
    (dict(n_tap=(1.40, 2.065)), "n tap is 0.125 um from the opposite implant, under psd.7"),
    (dict(p_width=0.65), None),
    (dict(p_width=0.66), "p tap is 0.130 um from the cell side, under half of difftap.3"),
    (dict(n_width=0.66), "n tap is 0.130 um from the cell side, under half of difftap.3"),
    (dict(p_tap=(0.135, 0.72), **RAIL_PSDM), None),
    (dict(p_tap=(0.13, 0.72), **RAIL_PSDM), "p tap is 0.130 um from its rail, under half of difftap.3"),
    (dict(p_width=0.41), None),
    (dict(p_width=0.40), "p tap encloses its licon by 0.115 um, under licon.7"),
    (dict(n_tap=(1.40, 1.81), n_width=0.17), "under nsd.10b"),
    (dict(psdm=((0.19, 0.5), (0.5, 0.845), (2.19, 2.57))), "p tap lies in no single psdm band"),
])
def test_tap_profile_limits(changes, problem):
    profile = dataclasses.replace(TAP_PROFILE, **changes)
    if problem is None:
        assert check_tap_profile(TEMPLATE, profile) is profile
        return
    with pytest.raises(TemplateError, match=problem):
        check_tap_profile(TEMPLATE, profile)


def test_tap_profile_fits():
    assert check_tap_profile() is TAP_PROFILE


@pytest.mark.parametrize("changes, problems", [
    # the one-site TAP_1 of 6adb21c
    (dict(sites=1, p_tap=(0.30, 0.72), p_width=0.17),
     ["p tap has 0.110 um of its implant, under psd.5b", "p tap is 0.110 um from the opposite implant, under nsd.7"]),
    # the one-site trial with its p tap from 0.315 um
    (dict(sites=1, p_tap=(0.315, 0.72), p_width=0.18),
     ["p tap is 0.125 um from the opposite implant, under nsd.7", "p tap encloses its licon by 0.117 um, under licon.7"]),
])
def test_one_site_profiles_fail(changes, problems):
    profile = dataclasses.replace(TAP_PROFILE, **changes)
    with pytest.raises(TemplateError) as caught:
        check_tap_profile(TEMPLATE, profile)
    print(caught.value)
    assert str(caught.value) == "tap profile does not fit: " + "; ".join(problems)


# finding R1
def mirrored(rect, axis):
    return Rect.of(rect.x0, 2 * axis - rect.y1, rect.x1, 2 * axis - rect.y0)


def least_mirror_gap(rects, axis):
    return min(rect.spacing(mirrored(other, axis)) for rect in rects for other in rects)


@pytest.mark.parametrize("name, folder", [("INV_1", "cells"), ("INV_WIDE", "tests/cases")])
def test_mirrored_rows_keep_spacing(root, name, folder):
    _, layout = layout_cell(name, "logic", root / folder / f"{name}.spice")
    diffusion = layout.on("diff")
    assert min(rect.y0 for rect in diffusion) == pytest.approx(TEMPLATE.gate_margin)
    assert max(rect.y1 for rect in diffusion) == pytest.approx(TEMPLATE.height - TEMPLATE.gate_margin)

    for layer, least in (("poly", rule("poly.2")), ("diff", rule("difftap.3"))):
        for axis in (0.0, TEMPLATE.height):
            gap = least_mirror_gap(layout.on(layer), axis)
            print(f"{name} {layer} mirrored about y = {axis}: {gap:.3f} um")
            assert gap >= least - 1e-9
    assert least_mirror_gap(layout.on("poly"), 0.0) == pytest.approx(rule("poly.2"))


@pytest.mark.parametrize("n_width, p_width", [(0.525, 0.79), (0.52, 0.8)])
def test_device_wider_than_row_fails(write_cell, inverter, n_width, p_width):
    path = write_cell("INV_OVER", inverter("INV_OVER", n_width=n_width, p_width=p_width))
    with pytest.raises(ERRORS):
        layout_cell("INV_OVER", "logic", path)


# finding R3
def least_gap(spans, others):
    gaps = [max(a[0], b[0]) - min(a[1], b[1]) for a in spans for b in others]
    apart = [gap for gap in gaps if gap > 1e-9]
    return min(apart) if apart else math.inf


def test_least_gap_either_order():
    assert least_gap([(0.0, 1.0), (2.0, 3.0)], [(3.5, 4.0)]) == pytest.approx(0.5)
    assert least_gap([(3.5, 4.0)], [(2.0, 3.0), (0.0, 1.0)]) == pytest.approx(0.5)
    assert least_gap([(0.0, 1.0)], [(1.0, 2.0)]) == math.inf


def test_tap_implants_beside_logic():
    nsdm = least_gap(TAP_PROFILE.nsdm, [TEMPLATE.nsdm])
    psdm = least_gap(TAP_PROFILE.psdm, [TEMPLATE.psdm])
    print(f"nsdm gap {nsdm:.3f} um, psdm gap {psdm:.3f} um")
    assert nsdm >= rule("nsd.1") - 1e-9
    assert psdm >= rule("psd.1") - 1e-9


PAST_R3 = [
    dict(nsdm=((-0.19, 0.19), (1.255, 2.19))),
    dict(psdm=((0.19, 0.85), (2.19, 2.57))),
]


@pytest.mark.parametrize("changes", PAST_R3)
def test_tap_implants_just_past(changes):
    profile = dataclasses.replace(TAP_PROFILE, **changes)
    nsdm = least_gap(profile.nsdm, [TEMPLATE.nsdm])
    psdm = least_gap(profile.psdm, [TEMPLATE.psdm])
    assert min(nsdm, psdm) == pytest.approx(0.375)


@pytest.mark.parametrize("changes", PAST_R3)
def test_check_tap_profile_refuses_implant_gap(changes):
    profile = dataclasses.replace(TAP_PROFILE, **changes)
    with pytest.raises(TemplateError):
        check_tap_profile(TEMPLATE, profile)


# implant margins, which neither deck checks
def tap_layout(**changes):
    profile = dataclasses.replace(TAP_PROFILE, **changes)
    return draw.draw_tap(SimpleNamespace(name="TAP_TRIAL"), TEMPLATE, profile)


def misses_alone(layout):
    found = row_misses(row_margins(cell_shapes(layout)[0]), {})
    print(f"{layout.name}: {found}")
    return [" ".join(line.split()[:2]) for line in found]


def test_tap_1_margins_by_hand(root):
    # the p tap from 0.32 to 0.72 um lies in psdm from 0.19 to 0.845 um, above the nsdm under the rail
    _, layout = layout_cell("TAP_1", "tap", root / "cells/TAP_1.spice")
    margins = row_margins(cell_shapes(layout)[0])
    print(margins)
    assert {own: (enclosure, spacing) for layer, _, own, enclosure, spacing, _ in margins if layer == "tap"} == \
        {"psdm": (0.125, 0.13), "nsdm": (0.13, 0.13)}


def test_tap_1_meets_implant_rules(root):
    _, layout = layout_cell("TAP_1", "tap", root / "cells/TAP_1.spice")
    assert misses_alone(layout) == []


@pytest.mark.parametrize("name", ["INV_1", "XOR2_1"])
def test_logic_diffusions_meet_implant_rules(root, name):
    _, layout = layout_cell(name, "logic", root / "cells" / f"{name}.spice")
    margins = row_margins(cell_shapes(layout)[0])
    print(f"{name}: least enclosure {min(m[3] for m in margins):.3f} um, least spacing {min(m[4] for m in margins):.3f} um")
    assert misses_alone(layout) == []


# just at and just past each margin, with the least side at the top and at the bottom
@pytest.mark.parametrize("changes, misses", [
    (dict(), []),
    (dict(p_tap=(0.315, 0.72)), ["nsd.7 0.125"]),
    (dict(p_tap=(0.32, 0.725)), ["psd.5b 0.120"]),
    (dict(psdm=((0.2, 0.85), (2.19, 2.57))), ["psd.5b 0.120"]),
    (dict(p_width=0.67), []),
    (dict(p_width=0.68), ["psd.5b 0.120"]),
    (dict(n_width=0.67), []),
    (dict(n_width=0.68), ["nsd.5b 0.120"]),
    (dict(n_tap=(1.385, 2.06)), ["nsd.5b 0.120"]),
    (dict(n_tap=(1.40, 2.065)), ["psd.7 0.125"]),
    (dict(n_tap=(1.40, 2.07)), ["nsd.5b 0.120", "psd.7 0.120"]),
    # psdm in two abutting rectangles reads as their union
    (dict(psdm=((0.19, 0.5), (0.5, 0.845), (2.19, 2.57))), []),
])
def test_implant_margins_just_past(changes, misses):
    assert misses_alone(tap_layout(**changes)) == misses


@pytest.mark.parametrize("changes, message", [
    (dict(psdm=((2.19, 2.57),)), "lies under no implant"),
    (dict(nsdm=((-0.19, 0.35), (1.265, 2.19))), "lies under nsdm and psdm"),
    (dict(psdm=((0.5, 0.845), (2.19, 2.57))), "is not inside its implant"),
])
def test_implant_margins_refuse_what_they_cannot_measure(changes, message):
    with pytest.raises(ValueError, match=message):
        row_margins(cell_shapes(tap_layout(**changes))[0])


# drawable widths
N_RANGES = [(0.42, 0.52, 1), (0.84, 1.04, 2), (1.26, 1.56, 3), (1.68, 2.08, 4), (2.1, 2.6, 5), (2.605, 3.12, 6),
            (3.125, 3.64, 7), (3.645, 4.16, 8)]
P_RANGES = [(0.42, 0.795, 1), (0.84, 1.59, 2), (1.595, 2.385, 3), (2.39, 3.18, 4), (3.185, 3.975, 5),
            (3.98, 4.77, 6), (4.775, 5.565, 7), (5.57, 6.36, 8)]


@pytest.mark.parametrize("kind, expected", [("n", N_RANGES), ("p", P_RANGES)])
def test_drawable_ranges(kind, expected):
    ranges = drawable(kind)
    print(kind, ranges)
    assert ranges == expected


def test_drawable_special_nfet():
    assert drawable("n", special=True) == [(0.36, 0.52, 1)]
    assert finger_count("n", 0.355, special=True) is None
    assert finger_count("n", 0.36, special=True) == 1
    assert finger_count("n", 0.52, special=True) == 1
    assert finger_count("n", 0.525, special=True) is None


@pytest.mark.parametrize("kind, w, count", [
    ("n", 0.415, None), ("n", 0.42, 1),
    ("n", 0.52, 1), ("n", 0.525, None),
    ("n", 0.835, None), ("n", 0.84, 2),
    ("n", 1.04, 2), ("n", 1.045, None),
    ("n", 1.255, None), ("n", 1.26, 3),
    ("n", 1.56, 3), ("n", 1.565, None),
    ("n", 1.675, None), ("n", 1.68, 4),
    ("n", 2.08, 4), ("n", 2.085, None),
    ("n", 2.095, None), ("n", 2.1, 5),
    ("n", 4.16, 8), ("n", 4.165, None),
    ("p", 0.415, None), ("p", 0.42, 1),
    ("p", 0.795, 1), ("p", 0.8, None),
    ("p", 0.835, None), ("p", 0.84, 2),
    ("p", 1.59, 2), ("p", 1.595, 3),
    ("p", 6.36, 8), ("p", 6.365, None),
])
def test_finger_count_limits(kind, w, count):
    found = finger_count(kind, w)
    print(kind, w, found)
    assert found == count
    assert any(least <= w <= most for least, most, _ in drawable(kind)) == (count is not None)


@pytest.mark.parametrize("kind, w, expected", [
    ("n", 0.36, (None, 0.42)),
    ("n", 0.415, (None, 0.42)),
    ("n", 0.42, (0.42, 0.42)),
    ("n", 0.525, (0.52, 0.84)),
    ("n", 0.64, (0.52, 0.84)),
    ("n", 0.835, (0.52, 0.84)),
    ("n", 1.045, (1.04, 1.26)),
    ("n", 1.255, (1.04, 1.26)),
    ("n", 2.09, (2.08, 2.1)),
    ("n", 0.8401, (0.84, 0.845)),
    ("n", 1.0401, (1.04, 1.26)),
    ("n", 4.165, (4.16, None)),
    ("n", 9.0, (4.16, None)),
    ("p", 0.8, (0.795, 0.84)),
    ("p", 0.835, (0.795, 0.84)),
    ("p", 6.365, (6.36, None)),
])
def test_nearest_drawable(kind, w, expected):
    found = nearest_drawable(kind, w)
    print(kind, w, found)
    assert found == expected


def test_nearest_drawable_in_tall_rows():
    # a 1.0 um n row draws every width from 0.42 um on, so only the ends are undrawable
    tall = dataclasses.replace(TEMPLATE, tracks=9, n_row_height=1.0)
    assert drawable("n", tall)[:2] == [(0.42, 1.0, 1), (1.005, 2.0, 2)]
    assert nearest_drawable("n", 1.0, tall) == (1.0, 1.0)
    assert nearest_drawable("n", 0.415, tall) == (None, 0.42)
    assert nearest_drawable("n", 8.005, tall) == (8.0, None)


@pytest.mark.parametrize("call, message", [
    (lambda: drawable("x"), "no 'x' row; the rows are n and p"),
    (lambda: finger_count("N", 0.52), "no 'N' row; the rows are n and p"),
    (lambda: finger_count("n", "0.52"), "W = '0.52' is not a width in um"),
    (lambda: nearest_drawable("n", None), "W = None is not a width in um"),
    (lambda: finger_count("n", float("nan")), "W = nan is not a width in um"),
    (lambda: drawable("p", special=True), "special_nfet_01v8 is drawn only in the n row"),
])
def test_drawable_garbled_input_fails(call, message):
    with pytest.raises(TemplateError, match=re.escape(message)):
        call()


def fold_count(kind, w, template=TEMPLATE):
    # fold a one-device cell and count the fingers, or None where the folder refuses it
    model, body, supply = ("nfet_01v8", "VNB", "VGND") if kind == "n" else ("pfet_01v8_hvt", "VPB", "VPWR")
    cell = Cell("ONE", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], [Device("XM1", model, "Y", "A", supply, body, w, 0.15)])
    try:
        result = fold.fold(graph.build(cell), template)
    except fold.FoldError:
        return None
    assert abs(sum(device.w for device in result.cell.devices) - w) < 1e-9
    return len(result.cell.devices)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_drawable_agrees_with_fold(kind):
    ranges = drawable(kind)
    drawn = 0
    for units in range(72, 801):
        w = round(units * GRID, 3)
        counts = [count for least, most, count in ranges if least <= w <= most]
        expected = counts[0] if counts else None
        assert len(counts) <= 1, (kind, w, counts)
        assert fold_count(kind, w) == expected == finger_count(kind, w), (kind, w)
        drawn += expected is not None
    print(f"{kind} row: {drawn} of 729 widths from 0.36 to 4.0 um drawn, fold and drawable agree")


def test_fold_refuses_past_most_fingers():
    assert fold_count("n", 4.16) == MOST_FINGERS == 8
    assert fold_count("n", 4.165) is None
