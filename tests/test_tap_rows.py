# Tap implants and spacing in mirrored rows

from pathlib import Path

import gdstk
import pytest

from implants import arrange, read_rects, row_margins, row_misses
from valley import library
from valley.shapes import Rect

ROOT = Path(__file__).resolve().parents[1]


# small arrangements of hand-drawn cells
def band_cell(name, width, taps=(), diffusions=(), nsdm=((-0.19, 0.88),), psdm=((1.225, 2.57),)):
    shapes = {"diff": list(diffusions), "tap": list(taps),
              "nsdm": [Rect.of(0, low, width, high) for low, high in nsdm],
              "psdm": [Rect.of(0, low, width, high) for low, high in psdm]}
    return name, width, shapes


TAP_NSDM = ((-0.19, 0.19), (1.265, 2.19))
TAP_PSDM = ((0.19, 0.845), (2.19, 2.57))


def trial_tap(p_tap=(0.32, 0.72), n_tap=(1.40, 2.06), x=(0.25, 0.67), nsdm=TAP_NSDM, psdm=TAP_PSDM):
    taps = [Rect.of(x[0], p_tap[0], x[1], p_tap[1]), Rect.of(x[0], n_tap[0], x[1], n_tap[1])]
    return band_cell("TRIAL_TAP", 0.92, taps=taps, nsdm=nsdm, psdm=psdm)


def logic_cell(width=1.38):
    return band_cell("TRIAL_LOGIC", width, diffusions=[Rect.of(0.135, 0.235, width - 0.135, 0.755),
                                                       Rect.of(0.135, 1.35, width - 0.135, 2.145)])


def stacked(*cells, rows=2):
    return arrange([[(name, width, shapes, False) for name, width, shapes in cells]] * rows)


def misses_of(flat, owners):
    found = row_misses(row_margins(flat), owners)
    print("\n".join(found))
    return [" ".join(line.split()[:2]) for line in found]


def test_trial_tap_meets_every_rule():
    assert misses_of(*stacked(logic_cell(), trial_tap(), logic_cell(), trial_tap(), rows=4)) == []


# just past each margin, on the least side of the tap
@pytest.mark.parametrize("tap, misses", [
    (dict(p_tap=(0.315, 0.72)), ["nsd.7 0.125"]),
    (dict(p_tap=(0.32, 0.725)), ["psd.5b 0.120"]),
    (dict(n_tap=(1.385, 2.06)), ["nsd.5b 0.120"]),
    (dict(n_tap=(1.40, 2.065)), ["psd.7 0.125"]),
    (dict(x=(0.12, 0.67)), ["psd.5b 0.120", "nsd.7 0.120", "nsd.5b 0.120", "psd.7 0.120", "difftap.3 0.255"]),
    (dict(x=(0.25, 0.80)), ["psd.5b 0.120", "nsd.7 0.120", "nsd.5b 0.120", "psd.7 0.120", "difftap.3 0.255"]),
])
def test_just_past_each_margin(tap, misses):
    assert misses_of(*stacked(logic_cell(), trial_tap(**tap), logic_cell())) == misses


@pytest.mark.parametrize("bottom, misses", [(0.135, []), (0.13, ["difftap.3 0.260"])])
def test_stacked_taps_across_the_rail(bottom, misses):
    # p taps face each other across the VGND rail that rows 1 and 2 share, in psdm that spans the rail
    tap = trial_tap(p_tap=(bottom, 0.72), nsdm=((1.265, 2.19),), psdm=((-0.19, 0.845), (2.19, 2.57)))
    assert misses_of(*stacked(tap, rows=3)) == misses


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_tap_wins_in_either_order(order):
    taps = [trial_tap(p_tap=(0.32, 0.725)), trial_tap(p_tap=(0.32, 0.735))]
    flat, owners = stacked(taps[order[0]], logic_cell(), taps[order[1]], rows=1)
    (line,) = row_misses(row_margins(flat), owners)
    print(line)
    assert line == f"psd.5b 0.110 (TRIAL_TAP in row 0 at x = {0.0 if order[0] == 1 else 2.3:.2f})"


@pytest.mark.parametrize("implants, message", [
    (dict(psdm=((2.19, 2.57),)), "lies under no implant"),
    (dict(nsdm=((-0.19, 0.35), (1.265, 2.19))), "lies under nsdm and psdm"),
])
def test_margins_refuse_what_they_cannot_measure(implants, message):
    flat, _ = stacked(trial_tap(**implants), rows=1)
    with pytest.raises(ValueError, match=message):
        row_margins(flat)


def test_read_rects_refuses_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a GDS stream")
    with pytest.raises(OSError, match="Error reading input file"):
        read_rects(path)
    with pytest.raises(OSError, match="Error opening input file"):
        read_rects(tmp_path / "missing.gds")


def test_read_rects_refuses_a_cell_without_boundary(tmp_path):
    lib = gdstk.Library()
    cell = lib.new_cell("BARE")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=65, datatype=44))
    path = tmp_path / "bare.gds"
    lib.write_gds(str(path))
    with pytest.raises(ValueError, match="areaid.sc"):
        read_rects(path)


def test_read_rects_refuses_a_shape_that_is_no_rectangle(tmp_path):
    lib = gdstk.Library()
    cell = lib.new_cell("BENT")
    cell.add(gdstk.rectangle((0, 0), (0.92, 2.38), layer=81, datatype=4))
    cell.add(gdstk.Polygon([(0, 0), (1, 0), (1, 1), (0.5, 1), (0.5, 0.5), (0, 0.5)], layer=94, datatype=20))
    path = tmp_path / "bent.gds"
    lib.write_gds(str(path))
    with pytest.raises(ValueError, match="psdm polygon at \\(0.000, 0.000\\) is not a rectangle"):
        read_rects(path)


# the library's own cells
@pytest.fixture(scope="module")
def library_rows(library_build):
    # every row cell that the library fixture lays out, each beside a tap in both flips
    cells = library.load(ROOT / "cells" / "library.toml")
    read = {name: read_rects(library_build / "gds" / f"{name}.gds") for name in cells if not cells[name].sequential}
    taps = [name for name in read if cells[name].role == "tap"]
    assert taps, "the library has no tap cell"
    tap = read[taps[0]]
    sequence = []
    for name, (cell_name, width, shapes) in read.items():
        sequence += [(tap[0], tap[1], tap[2], False), (cell_name, width, shapes, False),
                     (tap[0], tap[1], tap[2], True), (cell_name, width, shapes, True)]
    sequence.append((tap[0], tap[1], tap[2], False))
    print(f"rows of {', '.join(read)} beside {tap[0]}")

    # taps stacked over taps across both rails, then over the other cells
    return arrange([sequence, sequence, sequence, sequence[::-1]])


def test_library_rows_meet_implant_and_spacing_rules(library_rows):
    flat, owners = library_rows
    margins = row_margins(flat)
    taps = [margin for margin in margins if margin[0] == "tap"]
    print(f"{len(taps)} taps and {len(margins) - len(taps)} diffusions measured")
    for name in ("enclosure", "spacing"):
        column = 3 if name == "enclosure" else 4
        print(f"least tap {name}: {min(margin[column] for margin in taps):.3f} um")
    misses = row_misses(margins, owners)
    print("\n".join(misses))
    assert misses == []
