# Template, tap profile and the review findings R1 and R3

import dataclasses
import math

import pytest

from valley.build import ERRORS, layout_cell
from valley.shapes import Rect
from valley.tech import TAP_PROFILE, TEMPLATE, TemplateError, check_tap_profile, rule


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


@pytest.mark.parametrize("changes, problem", [
    (dict(p_tap=(0.30, 0.71)), "under psd.10b"),
    (dict(p_tap=(0.30, 0.715)), None),
    (dict(n_tap=(1.40, 1.81)), "under nsd.10b"),
    (dict(n_tap=(1.40, 1.815)), None),
    (dict(p_tap=(0.30, 1.01)), "difftap.11"),
    (dict(p_tap=(0.30, 1.005)), None),
    (dict(n_tap=(1.31, 2.06)), "difftap.10"),
    (dict(n_tap=(1.315, 2.06)), None),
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
