# GDS and LEF writers

import copy
import pathlib

import gdstk
import pytest

from valley import write
from valley.shapes import Rect
from valley.tech import TEMPLATE


def pin_blocks(text):
    blocks = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
            blocks[current] = []
        elif words == ["END", current]:
            current = None
        elif current:
            blocks[current].append(line.strip())
    return blocks


def obstruction(text):
    # rectangles of the OBS section by layer
    layers = {}
    current = None
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words == ["OBS"]:
            inside = True
        elif inside and words == ["END"]:
            break
        elif inside and words[:1] == ["LAYER"]:
            current = layers.setdefault(words[1], [])
        elif inside and words[:1] == ["RECT"]:
            current.append(tuple(float(word) for word in words[1:5]))
    return layers


def corners(rect):
    return (round(rect.x0, 3), round(rect.y0, 3), round(rect.x1, 3), round(rect.y1, 3))


def value(block, keyword):
    (line,) = [line for line in block if line.startswith(keyword + " ")]
    return float(line.split()[1])


def test_inverter_antenna(inv_1):
    cell, layout = inv_1
    blocks = pin_blocks(write.lef_text(layout, cell, "cells/INV_1.spice"))
    gate_area = 0.15 * (0.52 + 0.79)
    drain_area = (0.815 - 0.55) * (0.52 + 0.79)
    print(f"A gate area {gate_area:.6f} um2, Y drain area {drain_area:.6f} um2")
    assert value(blocks["A"], "ANTENNAGATEAREA") == pytest.approx(0.1965, abs=1e-6)
    assert value(blocks["A"], "ANTENNAGATEAREA") == pytest.approx(gate_area, abs=1e-6)
    assert value(blocks["Y"], "ANTENNADIFFAREA") == pytest.approx(0.34715, abs=1e-6)
    assert value(blocks["Y"], "ANTENNADIFFAREA") == pytest.approx(drain_area, abs=1e-6)
    assert not any(line.startswith("ANTENNADIFFAREA") for line in blocks["A"])
    assert not any(line.startswith("ANTENNAGATEAREA") for line in blocks["Y"])
    assert "DIRECTION INPUT ;" in blocks["A"]
    assert "DIRECTION OUTPUT ;" in blocks["Y"]


@pytest.mark.parametrize("name, size, kind", [
    ("INV_1", "SIZE 1.380 BY 2.380 ;", "CLASS CORE ;"),
    ("TAP_1", "SIZE 0.920 BY 2.380 ;", "CLASS CORE WELLTAP ;"),
    ("FILL_1", "SIZE 0.460 BY 2.380 ;", "CLASS CORE SPACER ;"),
])
def test_macro_header(request, name, size, kind):
    cell, layout = request.getfixturevalue(name.lower())
    text = write.lef_text(layout, cell, f"cells/{name}.spice")
    lines = [line.strip() for line in text.splitlines()]
    assert size in lines
    assert "SITE unitvs ;" in lines
    assert kind in lines
    blocks = pin_blocks(text)
    abutment = sorted(pin for pin, block in blocks.items() if "SHAPE ABUTMENT ;" in block)
    assert abutment == ["VGND", "VPWR"]
    assert lines.count("SHAPE ABUTMENT ;") == 2


@pytest.mark.parametrize("name", ["INV_1", "TAP_1", "FILL_1"])
def test_committed_lef_matches(request, root, name):
    cell, layout = request.getfixturevalue(name.lower())
    committed = (root / "lef" / f"{name}.lef").read_text()
    assert write.lef_text(layout, cell, f"cells/{name}.spice") == committed


def test_obstruction_holds_every_other_wire(inv_1, xor2_1):
    for cell, layout in (inv_1, (xor2_1.cell, xor2_1.layout)):
        text = write.lef_text(layout, cell, f"cells/{cell.name}.spice")
        layers = obstruction(text)
        rails = (layout.pins["VPWR"], layout.pins["VGND"])
        wires = sorted({corners(rect) for rect in layout.on("met1") if rect not in rails})
        signals = [net for net in layout.pins if net not in ("VPWR", "VGND")]
        pins = {corners(rect) for net in signals for layer, rect in layout.nets[net] if layer == "li1"}
        print(f"{cell.name}: OBS layers {sorted(layers)}, {len(wires)} met1 wires, {len(pins)} pin li1 shapes")
        assert sorted(set(layers.get("met1", []))) == wires
        assert not pins & set(layers["li1"])
        assert {corners(rect) for rect in layout.on("li1")} - pins == set(layers["li1"])
        assert sorted(layers["mcon"]) == sorted(corners(rect) for rect in layout.on("mcon"))
    assert wires


def test_committed_site_matches(root):
    assert write.site_lef_text() == (root / "lef" / "unitvs.lef").read_text()


@pytest.mark.parametrize("name", ["INV_1", "TAP_1", "FILL_1"])
def test_gds_reads_back(request, tmp_path, name):
    _, layout = request.getfixturevalue(name.lower())
    path = tmp_path / f"{name}.gds"
    write.write_gds(layout, path)
    (cell,) = gdstk.read_gds(str(path)).cells
    assert cell.name == name
    assert len(cell.polygons) == len(layout.shapes)
    assert sorted(label.text for label in cell.labels) == sorted(label.text for label in layout.labels)

    hvtp = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (78, 44)]
    assert len(hvtp) == 1
    (low, high) = hvtp[0].bounding_box()
    assert (low[0], low[1], high[0], high[1]) == pytest.approx((0.0, TEMPLATE.hvtp[0], layout.width, TEMPLATE.hvtp[1]))


class FailingLibrary(gdstk.Library):
    def write_gds(self, outfile, *arguments, **options):
        pathlib.Path(outfile).write_bytes(b"\x00\x06\x00\x02")
        raise OSError("disk full")


def test_failed_gds_leaves_no_file(monkeypatch, tmp_path, inv_1):
    monkeypatch.setattr(gdstk, "Library", FailingLibrary)
    path = tmp_path / "INV_1.gds"
    with pytest.raises(OSError, match="disk full"):
        write.write_gds(inv_1[1], path)
    assert not path.exists()
    assert list(tmp_path.iterdir()) == []


def test_failed_gds_keeps_old_file(monkeypatch, tmp_path, inv_1):
    path = tmp_path / "INV_1.gds"
    write.write_gds(inv_1[1], path)
    before = path.read_bytes()
    monkeypatch.setattr(gdstk, "Library", FailingLibrary)
    with pytest.raises(OSError):
        write.write_gds(inv_1[1], path)
    assert path.read_bytes() == before
    assert list(tmp_path.iterdir()) == [path]


def test_failed_lef_leaves_no_file(monkeypatch, tmp_path, inv_1):
    def fail(self, text, *arguments, **options):
        with open(self, "w") as handle:
            handle.write(text[:40])
        raise OSError("disk full")

    monkeypatch.setattr(pathlib.Path, "write_text", fail)
    path = tmp_path / "INV_1.lef"
    with pytest.raises(OSError, match="disk full"):
        write.write_lef(inv_1[1], inv_1[0], path, "cells/INV_1.spice")
    assert not path.exists()
    assert list(tmp_path.iterdir()) == []


def test_unknown_layer_leaves_no_file(tmp_path, inv_1):
    layout = copy.deepcopy(inv_1[1])
    layout.add("nokit", Rect.of(0, 0, 0.1, 0.1))
    path = tmp_path / "INV_1.gds"
    with pytest.raises(KeyError, match="nokit"):
        write.write_gds(layout, path)
    assert not path.exists()
