# hvtp where a tap sits diagonally across a VPWR rail

import copy
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from valley import build, write

ROW = 2.38
ROOT = Path(__file__).resolve().parents[1]


def _deck():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's KLayout deck cannot be found"
    deck = Path(root) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    assert deck.is_file(), f"{deck} is missing"
    assert shutil.which("klayout"), "klayout is not installed"
    return deck


def _arrangement(folder, tap_layout):
    # row 0: INV_1, TAP_1, TAP_1; row 1, mirrored: TAP_1, INV_1, so each INV_1 meets the other at a corner
    _, inverter = build.layout_cell("INV_1", "logic", ROOT / "cells/INV_1.spice")
    write.write_gds(inverter, folder / "INV_1.gds")
    write.write_gds(tap_layout, folder / "TAP_1.gds")
    library = gdstk.Library("arrangement", unit=1e-6, precision=1e-9)
    cells = {}
    for name in ("INV_1", "TAP_1"):
        source = gdstk.read_gds(str(folder / f"{name}.gds"))
        cells[name] = source.cells[0]
        library.add(cells[name])
    top = library.new_cell("corner")
    for name, x in (("INV_1", 0.0), ("TAP_1", 1.38), ("TAP_1", 2.30)):
        top.add(gdstk.Reference(cells[name], (x, 0.0)))
    for name, x in (("TAP_1", 0.46), ("INV_1", 1.38)):
        top.add(gdstk.Reference(cells[name], (x, 2 * ROW), x_reflection=True))
    path = folder / "corner.gds"
    library.write_gds(str(path))
    return path


def _start(folder, gds):
    report = folder / "corner.lyrdb"
    command = ["klayout", "-b", "-r", str(_deck()), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", "topcell=corner", "-rd", "top_cell=corner", "-rd", "thr=1", "-rd", "threads=1",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    print("running the kit's KLayout deck on", gds.parent.name, gds.name)
    return subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True), report


def _markers(process, report):
    stdout, stderr = process.communicate(timeout=600)
    assert process.returncode == 0, stdout[-2000:] + stderr[-2000:]
    assert report.is_file(), "the deck wrote no report"
    text = report.read_text()
    categories = re.findall(r"<category>'?([^<']+)'?</category>", text)
    assert "<items>" in text or "<items/>" in text, "the report has no items section"
    return categories


@pytest.fixture(scope="module")
def arrangements(tmp_path_factory):
    # run the deck on both arrangements at once: the tap as built, and the tap without its hvtp band
    _, tap = build.layout_cell("TAP_1", "tap", ROOT / "cells/TAP_1.spice")
    bare = copy.deepcopy(tap)
    bare.shapes = [(layer, rect) for layer, rect in bare.shapes if layer != "hvtp"]
    started = {}
    for name, layout in (("built", tap), ("bare", bare)):
        folder = tmp_path_factory.mktemp(name)
        started[name] = _start(folder, _arrangement(folder, layout))
    return {name: _markers(*run) for name, run in started.items()}


def test_tap_hvtp_band_keeps_diagonal_neighbours_clean(arrangements):
    markers = arrangements["built"]
    print("markers:", markers)
    assert markers == []


def test_tap_without_hvtp_breaks_hvtp_rules_at_the_corner(arrangements):
    markers = arrangements["bare"]
    print("markers:", markers)
    assert "hvtp.1" in markers and "hvtp.2" in markers
