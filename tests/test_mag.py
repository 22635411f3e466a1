# Magic view against the gdstk GDS

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from valley import build, mag, write
from valley.shapes import Label, Layout, Rect

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"INV_1": "logic", "TAP_1": "tap", "FILL_1": "fill", "XOR2_1": "logic"}
DRAWN = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
         "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nwell": (64, 20)}
HINTED = {"nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "npc": (95, 20), "areaid.sc": (81, 4)}
PINS = {"li1.pin": (67, 16), "met1.pin": (68, 16), "nwell.pin": (64, 16), "pwell.pin": (122, 16)}

# Magic 8.3 reports every mask hint as truncated although it reads all of it, so that line is no trouble
TROUBLE = ("rror", "nrecognized", "couldn't", "Creating new cell", "non-integer")

COMPARE = r"""
import json
import sys

import klayout.db as db


def load(path):
    layout = db.Layout()
    layout.read(path)
    (top,) = layout.top_cells()
    return layout, top, db.ICplxTrans(layout.dbu / 0.001, 0, False, 0, 0)


def region(view, number, datatype):
    layout, top, scale = view
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).transformed(scale).merged()


def texts(view):
    layout, top, scale = view
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = scale * shape.text.trans.disp
                found.append([shape.text.string, info.layer, info.datatype, point.x, point.y])
    return sorted(found)


request = json.loads(sys.argv[1])
magic, gdstk = load(request["magic"]), load(request["gdstk"])
layers = {}
for name, (number, datatype) in request["layers"].items():
    ours, theirs = region(magic, number, datatype), region(gdstk, number, datatype)
    difference = (ours ^ theirs).merged()
    boxes = sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in difference.each())
    layers[name] = {"magic": ours.area() / 1e6, "gdstk": theirs.area() / 1e6, "regions": len(boxes),
                    "first": [value / 1000 for value in boxes[0]] if boxes else None}
print(json.dumps({"layers": layers, "texts": {"magic": texts(magic), "gdstk": texts(gdstk)}}))
"""


def _magicrc():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Magic set-up cannot be found"
    rcfile = Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile} is missing"
    assert shutil.which("magic"), "magic is not installed"
    return rcfile


def _klayout_python():
    for python in (sys.executable, os.environ.get("PYTHON_EXE")):
        if python and subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return python
    pytest.fail("no Python here has the klayout module (looked at this interpreter and $PYTHON_EXE)")


def _views(folder, name, laid_out=None):
    # build the cell, or write the views of one laid out already, then let Magic write its own GDS from the .mag
    out = folder / "build"
    view = out / "mag" / f"{name}.mag"
    if laid_out is None:
        print(f"building {name} into {out}")
        layout = build.build_cell(name, CELLS[name], ROOT / "cells" / f"{name}.spice", out)
    else:
        print(f"writing the views of {name} into {out}")
        layout = laid_out
        write.write_gds(layout, out / "gds" / f"{name}.gds")
        mag.write_mag(layout, view)
    run = folder / "magic"
    run.mkdir()
    magic_gds = run / f"{name}.gds"
    script = run / "write.tcl"
    script.write_text(f"load {{{view.with_suffix('')}}}\ngds write {{{magic_gds}}}\nquit -noprompt\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(_magicrc()), str(script)]
    print(f"running Magic on {view.name}")
    result = subprocess.run(command, cwd=run, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (run / "magic.txt").write_text(log)
    assert result.returncode == 0, log[-3000:]
    troubles = [line for line in log.splitlines() if any(word in line for word in TROUBLE)]
    assert not troubles, "\n".join(troubles)
    assert magic_gds.is_file(), f"Magic wrote no GDS:\n{log[-3000:]}"

    # compare in KLayout
    request = {"magic": str(magic_gds), "gdstk": str(out / "gds" / f"{name}.gds"),
               "layers": {**DRAWN, **HINTED, **PINS}}
    print(f"comparing {magic_gds.name} with the gdstk GDS in KLayout")
    result = subprocess.run([_klayout_python(), "-c", COMPARE, json.dumps(request)],
                            cwd=run, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-3000:]
    return layout, view, json.loads(result.stdout)


@pytest.fixture(scope="module")
def views(request, tmp_path_factory):
    made = {}

    def make(name):
        if name not in made:
            # reuse the session's XOR2_1, which takes several seconds to lay out
            laid_out = request.getfixturevalue("xor2_1").layout if name == "XOR2_1" else None
            made[name] = _views(tmp_path_factory.mktemp(name), name, laid_out)
        return made[name]

    return make


def _assert_same(views, name, layer):
    layout, _, report = views(name)
    found = report["layers"][layer]
    print(f"{name} {layer}: Magic {found['magic']:.5f} um2, gdstk {found['gdstk']:.5f} um2")
    assert (found["gdstk"] > 0) == bool(layout.on(layer)), f"{name}: the gdstk GDS does not hold the {layer} shapes"
    assert found["first"] is None, (
        f"{name}: {layer} differs between Magic and gdstk in {found['regions']} regions, "
        f"the first in the box {found['first']} um")


@pytest.mark.parametrize("layer", list(DRAWN))
@pytest.mark.parametrize("name", list(CELLS))
def test_drawn_layers_match(views, name, layer):
    _assert_same(views, name, layer)


@pytest.mark.parametrize("layer", list(HINTED))
@pytest.mark.parametrize("name", list(CELLS))
def test_hinted_layers_match(views, name, layer):
    _assert_same(views, name, layer)


@pytest.mark.parametrize("name", list(CELLS))
def test_port_labels_survive(views, name):
    layout, view, report = views(name)
    texts = report["texts"]
    magic = {tuple(text) for text in texts["magic"]}
    print(f"{name}: gdstk texts {texts['gdstk']}")
    print(f"{name}: Magic texts {texts['magic']}")
    for text in texts["gdstk"]:
        assert tuple(text) in magic, f"{name}: Magic lost the label {text}"
    assert {tuple(text[:3]) for text in texts["magic"]} == {tuple(text[:3]) for text in texts["gdstk"]}
    expected = {"VPWR", "VGND", "VPB", "VNB"} | {net for net in layout.pins if net not in ("VPWR", "VGND")}
    assert {text[0] for text in texts["magic"]} == expected

    # every label in the view is a port
    lines = view.read_text().splitlines()
    labels = [index for index, line in enumerate(lines) if line.startswith(("flabel ", "rlabel "))]
    assert all(lines[index + 1].startswith("port ") for index in labels)
    assert {lines[index].split()[-1] for index in labels} == expected

    for layer in PINS:
        found = report["layers"][layer]
        assert found["first"] is None, f"{name}: {layer} differs, first in the box {found['first']} um"


# mag_text without Magic

def _layout(*shapes, labels=()):
    layout = Layout("CASE", 1.38, 2.38, "logic")
    for layer, rect in shapes:
        layout.add(layer, rect)
    layout.labels.extend(labels)
    return layout


def _sections(text):
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("<< "):
            current = line[3:-3]
            sections[current] = []
        elif line.startswith("rect "):
            sections[current].append(tuple(int(value) for value in line.split()[1:]))
    return sections


N_GATE = [("diff", Rect.of(0.135, 0.235, 0.815, 0.755)), ("poly", Rect.of(0.4, 0.105, 0.55, 0.885)),
          ("nsdm", Rect.of(0, -0.19, 1.38, 0.88))]
P_GATE = [("diff", Rect.of(0.135, 1.355, 0.815, 2.145)), ("poly", Rect.of(0.4, 1.225, 0.55, 2.275)),
          ("psdm", Rect.of(0, 1.225, 1.38, 2.57)), ("nwell", Rect.of(-0.19, 1.135, 1.57, 2.57))]
HVTP = [("hvtp", Rect.of(0, 1.17, 1.38, 2.38))]
P_TAP = [("tap", Rect.of(0.145, 0.3, 0.315, 0.72)), ("licon", Rect.of(0.145, 0.425, 0.315, 0.595)),
         ("li1", Rect.of(0.145, 0.0, 0.315, 0.675)), ("psdm", Rect.of(0, 0.19, 0.46, 0.845))]
RAIL = [("li1", Rect.of(0, -0.085, 1.38, 0.085)), ("mcon", Rect.of(0.145, -0.085, 0.315, 0.085)),
        ("met1", Rect.of(0, -0.24, 1.38, 0.24))]


TYPES = {
    "n gate": (N_GATE, "nmos", [(80, 47, 110, 151)]),
    "n gate at 0.42 um": ([("diff", Rect.of(0.135, 0.235, 0.815, 0.655))] + N_GATE[1:], "nmos", [(80, 47, 110, 131)]),
    "special n gate just under 0.42 um": ([("diff", Rect.of(0.135, 0.235, 0.815, 0.65))] + N_GATE[1:], "scnmos",
                                          [(80, 47, 110, 130)]),
    "p gate in hvtp": (P_GATE + HVTP, "pmoshvt", [(80, 271, 110, 429)]),
    "p gate": (P_GATE, "pmos", [(80, 271, 110, 429)]),
    "p diffusion in hvtp": (P_GATE + HVTP, "pdiff", [(27, 271, 80, 429), (110, 271, 163, 429)]),
    "p tap contact": (P_TAP, "psubdiffcont", [(29, 85, 63, 119)]),
    "p tap": (P_TAP, "psubdiff", [(29, 60, 63, 85), (29, 119, 63, 144)]),
    "rail contact": (RAIL, "viali", [(29, -17, 63, 17)]),
}


@pytest.mark.parametrize("case", list(TYPES))
def test_shape_becomes_type(case):
    shapes, section, rects = TYPES[case]
    found = _sections(mag.mag_text(_layout(*shapes))).get(section)
    print(f"{case}: {section} {found}")
    assert found == rects


def test_header_and_repeat():
    layout = _layout(*N_GATE, labels=[Label("li1.label", "A", 0.475, 1.0)])
    text = mag.mag_text(layout)
    assert text.startswith("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n")
    assert text.endswith("<< end >>\n")
    assert mag.mag_text(layout) == text
    assert "flabel locali s 95 200 95 200 0 FreeSans 100 0 0 0 A\nport 1 nsew signal input\n" in text


BAD_SHAPES = {
    "unknown layer": (("met2", Rect.of(0.1, 0.2, 0.3, 0.4)),
                      "CASE: met2 rect (0.100, 0.200) (0.300, 0.400): is on a layer that the Magic writer does not know"),
    "off grid": (("met1", Rect(0.1, 0.2, 0.303, 0.4)),
                 "CASE: met1 rect (0.100, 0.200) (0.303, 0.400): is off Magic's 0.005 um grid"),
    "empty": (("met1", Rect(0.1, 0.2, 0.1, 0.4)), "CASE: met1 rect (0.100, 0.200) (0.100, 0.400): is empty"),
}


@pytest.mark.parametrize("case", list(BAD_SHAPES))
def test_bad_shape(case):
    shape, message = BAD_SHAPES[case]
    with pytest.raises(mag.MagError) as caught:
        mag.mag_text(_layout(shape))
    print(f"{case}: {caught.value}")
    assert isinstance(caught.value, ValueError)
    assert str(caught.value) == message


BAD_LAYOUTS = {
    "no implant": (N_GATE[:2], "CASE: diff rect (0.135, 0.235) (0.815, 0.755): needs exactly one of nsdm and psdm"),
    "licon on a gate": (N_GATE + [("licon", Rect.of(0.39, 0.4, 0.56, 0.57)), ("li1", Rect.of(0.3, 0.3, 0.7, 0.7))],
                        "CASE: licon rect (0.390, 0.400) (0.560, 0.570): lies on a gate"),
    "licon off li1": (P_TAP[:2] + P_TAP[3:], "CASE: licon rect (0.145, 0.425) (0.315, 0.595): is not covered by li1"),
    "wide licon": (P_TAP[:1] + [("licon", Rect.of(0.145, 0.425, 0.315, 0.6))] + P_TAP[2:],
                   "CASE: licon rect (0.145, 0.425) (0.315, 0.600): is not a 0.17 um square cut"),
    "mcon off met1": (RAIL[:2], "CASE: mcon rect (0.145, -0.085) (0.315, 0.085): is not covered by both li1 and met1"),
    "touching mcon": (RAIL + [("mcon", Rect.of(0.315, -0.085, 0.485, 0.085))],
                      "CASE: mcon rect (0.315, -0.085) (0.485, 0.085): touches mcon rect (0.145, -0.085) (0.315, 0.085)"),
}


@pytest.mark.parametrize("case", list(BAD_LAYOUTS))
def test_bad_layout(case):
    shapes, message = BAD_LAYOUTS[case]
    with pytest.raises(mag.MagError) as caught:
        mag.mag_text(_layout(*shapes))
    print(f"{case}: {caught.value}")
    assert str(caught.value) == message


def test_bad_label():
    with pytest.raises(mag.MagError, match=r"CASE: li1\.label label A at \(0\.101, 1\.000\): is off Magic's"):
        mag.mag_text(_layout(*RAIL, labels=[Label("li1.label", "A", 0.101, 1.0)]))
    with pytest.raises(mag.MagError, match=r"CASE: poly\.label label A at \(0\.100, 1\.000\): is on a layer"):
        mag.mag_text(_layout(*RAIL, labels=[Label("poly.label", "A", 0.1, 1.0)]))


def test_write_mag_leaves_nothing_on_error(tmp_path):
    path = tmp_path / "mag" / "CASE.mag"
    with pytest.raises(mag.MagError):
        mag.write_mag(_layout(("met2", Rect.of(0, 0, 0.2, 0.2))), path)
    assert not path.exists()
    mag.write_mag(_layout(*RAIL), path)
    assert path.read_text() == mag.mag_text(_layout(*RAIL))
    assert [item.name for item in path.parent.iterdir()] == ["CASE.mag"]


def test_build_removes_views_when_a_write_fails(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "lef").write_text("")
    with pytest.raises(OSError):
        build.build_cell("INV_1", "logic", ROOT / "cells" / "INV_1.spice", out)
    assert not (out / "gds" / "INV_1.gds").exists()
    assert not (out / "mag" / "INV_1.mag").exists()


def _extract(folder, view):
    script = folder / "extract.tcl"
    script.write_text(f"load {{{view.with_suffix('')}}}\nextract all\next2spice lvs\next2spice\nquit -noprompt\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(_magicrc()), str(script)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    netlist = folder / f"{view.stem}.spice"
    assert result.returncode == 0 and netlist.is_file(), (result.stdout + result.stderr)[-3000:]
    devices = sorted((line.split()[5], line.split()[-2]) for line in netlist.read_text().splitlines()
                     if line.startswith("X"))
    print(f"{view.stem}: {devices}")
    return devices


@pytest.mark.parametrize("model, width, expected", [
    ("nfet_01v8", 0.42, "sky130_fd_pr__nfet_01v8"),
    ("special_nfet_01v8", 0.36, "sky130_fd_pr__special_nfet_01v8"),
])
def test_magic_extracts_the_netlist_models(tmp_path, write_cell, inverter, model, width, expected):
    # extract the .mag in Magic and read the device models back
    source = write_cell("INV_N", inverter("INV_N", n_width=width, n_model=model))
    build.build_cell("INV_N", "logic", source, tmp_path / "build")
    devices = _extract(tmp_path / "build" / "mag", tmp_path / "build" / "mag" / "INV_N.mag")
    assert devices == sorted([(expected, f"w={width}"), ("sky130_fd_pr__pfet_01v8_hvt", "w=0.79")])
