# Datasheet pages against their Liberty entries

import copy
import json
import re
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from valley import characterise, datasheet, liberty, library, ngspice, verilog, write

ROOT = Path(__file__).resolve().parents[1]
TT = ROOT / "lib" / "valley__tt_025C_1v80.lib"
SS = ROOT / "lib" / "valley__ss_100C_1v60.lib"
CASES = ROOT / "tests" / "cases"
COLUMN = re.compile(r"^(Capacitance|Max capacitance|Delay|Transition|Energy|Leakage|Area|Voltage) at (\S+) \((\w+)\)$")
SCALES = {"fF": 1e3, "ps": 1e3, "fJ": 1e3, "pW": 1e3, "um2": 1.0, "V": 1.0}
MEASURED = {"Capacitance", "Max capacitance", "Delay", "Transition", "Energy", "Leakage"}


# page tables

def page_tables(text):
    found = []
    section = ""
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if lines[index].startswith("## "):
            section = lines[index][3:]
        if not lines[index].startswith("|"):
            index += 1
            continue
        block = []
        while index < len(lines) and lines[index].startswith("|"):
            block.append([cell.strip().strip("`") for cell in lines[index].strip().strip("|").split("|")])
            index += 1
        header = block[0]
        found.append({"section": section, "header": header, "rows": [dict(zip(header, row)) for row in block[2:]]})
    return found


def close(text, expected, precise=False):
    """Whether a page figure is expected to the digits it shows."""
    try:
        value = float(text)
    except ValueError:
        return False
    decimals = len(text.split(".")[1]) if "." in text else 0
    allowed = 0.5 * 10 ** -decimals * (1 + 1e-9) + 1e-12
    if precise and expected != 0 and allowed > 0.01 * abs(expected):
        return False
    return abs(value - expected) <= allowed


# independent Liberty, LEF and netlist reading

def lef_size(path):
    match = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(path).read_text())
    return float(match.group(1)), float(match.group(2))


def devices(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            values = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (words[5], float(values["w"]), float(values["l"]))
    return found


def header_run(path):
    text = Path(path).read_text()
    return " ".join(text[text.index("/*") + 2:text.index("*/")].split())


def related(cell, output, kind, pin, row):
    """The groups of a kind from pin to output whose when is the row's side state (none where it has none)."""
    when = row.get("Side state", "any")
    return [group for group in cell.one("pin", output).find(kind) if group.attributes["related_pin"] == pin
            and group.attributes.get("when", "any") == when]


class Checker:
    def __init__(self, name, paths, lef, netlist):
        self.name = name
        self.paths = {}
        self.cells = {}
        self.libraries = {}
        for path in paths:
            group = liberty.read(path)
            corner = group.attributes["default_operating_conditions"]
            self.paths[corner] = path
            self.libraries[corner] = group
            self.cells[corner] = group.one("cell", name)
        self.lef = lef_size(lef)
        self.site = lef_size(ROOT / "lef" / "unitvs.lef")[0]
        self.devices = devices(netlist)
        self.misses = []
        self.checked = set()
        self.figures = 0

    def expect(self, key, text, expected, precise=False):
        self.checked.add(key)
        if isinstance(expected, str):
            good = text == expected
        else:
            self.figures += 1
            good = expected is not None and close(text, expected, precise)
        if not good:
            self.misses.append(f"{key}: page {text!r}, expected {expected!r}")

    def miss(self, key, text):
        self.checked.add(key)
        self.misses.append(f"{key}: {text}")

    def entry(self, corner, table_name, group, slew_text, load_text, key):
        first, second, rows = liberty.table(group.one(table_name))
        slews = [i for i, value in enumerate(first) if close(slew_text, value)]
        loads = [j for j, value in enumerate(second) if close(load_text, value * 1e3)]
        if len(slews) != 1 or len(loads) != 1:
            self.miss(key, f"{slew_text} ns, {load_text} fF is not one index point of {table_name} at {corner}")
            return None
        return rows[slews[0]][loads[0]]

    def check(self, tables):
        for number, table in enumerate(tables):
            for row_number, row in enumerate(table["rows"]):
                for column, text in row.items():
                    key = (number, row_number, column)
                    match = COLUMN.match(column)
                    if match:
                        quantity, corner, unit = match.groups()
                        if corner not in self.cells:
                            self.miss(key, f"no Liberty file at {corner}")
                            continue
                        expected = self.figure(table, row, quantity, corner, key)
                        if expected == "n/a" or expected is None:
                            self.expect(key, text, expected)
                        else:
                            self.expect(key, text, expected * SCALES[unit], quantity in MEASURED)
                    else:
                        self.label(table, row, column, text, key)
        unchecked = [(table["section"], table["rows"][row_number], column)
                     for number, table in enumerate(tables)
                     for row_number, row in enumerate(table["rows"]) for column in row
                     if (number, row_number, column) not in self.checked]
        assert not unchecked, f"cells left unchecked: {unchecked}"
        return self.misses

    def figure(self, table, row, quantity, corner, key):
        cell = self.cells[corner]
        if quantity == "Area":
            return float(cell.attributes["area"])
        if quantity == "Voltage":
            library = self.libraries[corner]
            name = cell.one("pg_pin", row["Power pin"]).attributes["voltage_name"]
            return float(next(arguments[1] for arguments in library.attributes["voltage_map"]
                              if arguments[0] == name))
        if quantity in ("Capacitance", "Max capacitance"):
            pin = cell.one("pin", row["Pin"])
            attribute = "capacitance" if quantity == "Capacitance" else "max_capacitance"
            if attribute not in pin.attributes:
                return "n/a"
            return float(pin.attributes[attribute])
        if quantity == "Leakage":
            if row["State"] == "mean":
                return float(cell.attributes["cell_leakage_power"])
            found = [group for group in cell.find("leakage_power") if group.attributes["when"] == row["State"]]
            return float(found[0].attributes["value"]) if len(found) == 1 else None
        pin, output = row["Arc"].split(" to ")
        kind = "internal_power" if quantity == "Energy" else "timing"
        groups = related(cell, output, kind, pin, row)
        if len(groups) != 1:
            return None
        name = {"Delay": "cell_{}", "Transition": "{}_transition", "Energy": "{}_power"}[quantity]
        return self.entry(corner, name.format(row["Edge"]), groups[0], row["Input transition (ns)"],
                          row["Load (fF)"], key)

    def label(self, table, row, column, text, key):
        any_cell = next(iter(self.cells.values()))
        if column == "Pin":
            self.expect(key, text, any_cell.one("pin", text).name)
        elif column == "Direction":
            self.expect(key, text, any_cell.one("pin", row["Pin"]).attributes["direction"])
        elif column == "Power pin":
            self.expect(key, text, any_cell.one("pg_pin", text).name)
        elif column == "Type":
            self.expect(key, text, any_cell.one("pg_pin", row["Power pin"]).attributes["pg_type"])
        elif column == "Output":
            direction = any_cell.one("pin", text).attributes["direction"]
            self.expect(key, text, text if direction == "output" else "an output pin")
        elif column == "Function":
            for cell in self.cells.values():
                self.expect(key, text, cell.one("pin", row["Output"]).attributes["function"])
        elif column == "Device":
            self.expect(key, text, text if text in self.devices else "a netlist device")
        elif column == "Model":
            self.expect(key, text, self.devices[row["Device"]][0])
        elif column in ("W (um)", "L (um)"):
            self.expect(key, text, self.devices[row["Device"]][1 if column.startswith("W") else 2])
        elif column == "Arc":
            pin, _, output = text.partition(" to ")
            found = [group for group in any_cell.one("pin", output).find("timing")
                     if group.attributes["related_pin"] == pin]
            self.expect(key, text, text if found else "an arc of the Liberty cell")
        elif column == "Side state":
            pin, output = row["Arc"].split(" to ")
            kind = "timing" if "Sense" in row else "internal_power"
            found = related(any_cell, output, kind, pin, row)
            self.expect(key, text, text if len(found) == 1 else f"the when of one {kind} group")
        elif column == "Sense":
            pin, output = row["Arc"].split(" to ")
            for cell in self.cells.values():
                timing = related(cell, output, "timing", pin, row)
                self.expect(key, text, timing[0].attributes["timing_sense"] if len(timing) == 1 else "one group")
        elif column in ("Edge", "Input transition (ns)", "Load (fF)", "State"):
            self.checked.add(key)
        elif column == "Figure":
            self.checked.add(key)
            width, height = self.lef
            value = {"Width (sites)": width / self.site, "Width (um)": width, "Height (um)": height}
            if text in value:
                self.expect((*key[:2], "Value"), row["Value"], value[text])
            elif COLUMN.match(text):
                quantity, corner, unit = COLUMN.match(text).groups()
                self.expect((*key[:2], "Value"), row["Value"], float(self.cells[corner].attributes["area"]))
                self.expect((*key[:2], "Value"), row["Value"], width * height)
            else:
                self.miss(key, "unknown size figure")
        elif column == "Value":
            pass
        elif column == "Corner":
            self.expect(key, text, text if text in self.libraries else "a corner of the Liberty files")
        elif column == "Voltage (V)":
            conditions = self.libraries[row["Corner"]].one("operating_conditions", row["Corner"])
            self.expect(key, text, float(conditions.attributes["voltage"]))
        elif column == "Temperature (C)":
            conditions = self.libraries[row["Corner"]].one("operating_conditions", row["Corner"])
            self.expect(key, text, float(conditions.attributes["temperature"]))
        elif column == "Liberty file":
            self.expect(key, text, str(self.paths[row["Corner"]]))
        elif column == "Run named in its header":
            run_text = header_run(self.paths[row["Corner"]])
            self.expect(key, text, text if len(text) > 40 and text in run_text else run_text)
        else:
            self.miss(key, "a column the test does not know")


# fixtures

@pytest.fixture(scope="module")
def gds(tmp_path_factory, inv_1, tap_1, fill_1, xor2_1, library_build):
    folder = tmp_path_factory.mktemp("gds")
    for name, layout in (("INV_1", inv_1[1]), ("TAP_1", tap_1[1]), ("FILL_1", fill_1[1]), ("XOR2_1", xor2_1.layout)):
        write.write_gds(layout, folder / f"{name}.gds")

    # take FA_1 from the library laid out once for the tests
    shutil.copy(library_build / "gds" / "FA_1.gds", folder / "FA_1.gds")
    return folder


def run(out, gds, *cells, lib_tt=TT, lib_ss=SS, lef=ROOT / "lef"):
    return datasheet.main([*cells, "--library", str(ROOT / "cells" / "library.toml"),
                           "--cells-dir", str(ROOT / "cells"), "--lib-tt", str(lib_tt), "--lib-ss", str(lib_ss),
                           "--gds", str(gds), "--lef", str(lef), "--out", str(out)])


@pytest.fixture(scope="module")
def pages(tmp_path_factory, gds):
    out = tmp_path_factory.mktemp("datasheets")
    assert run(out, gds, "INV_1", "TAP_1") == 0
    return out


def checker(name):
    return Checker(name, [TT, SS], ROOT / "lef" / f"{name}.lef", ROOT / "cells" / f"{name}.spice")


# figures

@pytest.mark.parametrize("name", ["INV_1", "TAP_1"])
def test_every_figure_matches_liberty(pages, name):
    tables = page_tables((pages / f"{name}.md").read_text())
    found = checker(name)
    misses = found.check(tables)
    print(f"{name}: compared {found.figures} figures in {len(tables)} tables")
    assert not misses, "\n".join(misses)


def test_inverter_page_sections(pages):
    text = (pages / "INV_1.md").read_text()
    sections = [table["section"] for table in page_tables(text)]
    for section in ("Size", "Pins", "Devices", "Timing", "Internal energy", "Leakage", "Source"):
        assert section in sections, f"no {section} table"
    timing = next(table for table in page_tables(text) if table["section"] == "Timing")
    arcs = {(row["Arc"], row["Edge"], row["Input transition (ns)"], row["Load (fF)"]) for row in timing["rows"]}
    print(f"INV_1: {len(arcs)} timing rows")
    assert len(arcs) == 4


def test_first_point_is_the_verilog_point(pages):
    text = (pages / "INV_1.md").read_text()
    slew = characterise.SLEWS_NS[verilog.POINT[0]]
    load = characterise.LOADS_PF[verilog.POINT[1]] * 1e3
    assert f"The first is an input transition of {slew:g} ns and a load of {load:g} fF, the point of the " \
           f"Verilog model's specify delays." in text
    second = (characterise.SLEWS_NS[datasheet.HEAVY_POINT[0]], characterise.LOADS_PF[datasheet.HEAVY_POINT[1]] * 1e3)
    assert f"The second is an input transition of {second[0]:g} ns and a load of {second[1]:g} fF." in text
    for table in page_tables(text):
        if table["section"] in ("Timing", "Internal energy"):
            points = {(float(row["Input transition (ns)"]), float(row["Load (fF)"])) for row in table["rows"]}
            assert points == {(slew, load), second}


@pytest.mark.parametrize("name", ["INV_1", "TAP_1"])
def test_prose_figures_match_liberty(pages, name):
    text = (pages / f"{name}.md").read_text()
    libraries = [liberty.read(path) for path in (TT, SS)]
    site = re.search(r"A site is (\S+) um wide\.", text)
    assert site and close(site.group(1), lef_size(ROOT / "lef" / "unitvs.lef")[0])
    stated = 1
    if name == "INV_1":
        limit = re.search(r"the library's max transition of (\S+) ns", text)
        assert limit
        for library in libraries:
            assert close(limit.group(1), float(library.attributes["default_max_transition"]))
        match = re.search(r"Delay is measured from (\S+)% of the supply at the input to (\S+)% at the output, "
                          r"and transition between (\S+)% and (\S+)% of the supply\.", text)
        assert match
        for library in libraries:
            for edge in ("rise", "fall"):
                assert close(match.group(1), float(library.attributes[f"input_threshold_pct_{edge}"]))
                assert close(match.group(2), float(library.attributes[f"output_threshold_pct_{edge}"]))
                assert close(match.group(3), float(library.attributes[f"slew_lower_threshold_pct_{edge}"]))
                assert close(match.group(4), float(library.attributes[f"slew_upper_threshold_pct_{edge}"]))
        stated += 5
    print(f"{name}: {stated} figures in the prose match")


def test_tap_page(pages):
    text = (pages / "TAP_1.md").read_text()
    sections = {table["section"] for table in page_tables(text)}
    print(f"TAP_1: tables in {', '.join(sorted(sections))}")
    assert "TAP_1 has no logic and no signal pins." in text
    assert sections == {"Size", "Pins", "Leakage", "Source"}
    pins = next(table for table in page_tables(text) if table["section"] == "Pins")
    assert [row["Power pin"] for row in pins["rows"]] == ["VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("name", ["INV_1", "TAP_1"])
def test_page_names_its_run(pages, name):
    text = (pages / f"{name}.md").read_text()
    assert text.startswith(f"<!-- Generated by {datasheet.GENERATOR} from {TT}, {SS}")
    assert f"This page was written by {datasheet.GENERATOR}" in text
    for path in (TT, SS):
        assert str(path) in text
        assert "valley.liberty" in header_run(path) and "ngspice" in header_run(path)


# the checker is tight enough

def _tampered(tables, number, row_number, column, text):
    changed = copy.deepcopy(tables)
    changed[number]["rows"][row_number][column] = text
    return changed


def test_checker_catches_a_doubled_figure(pages):
    tables = page_tables((pages / "INV_1.md").read_text())
    count = 0
    for number, table in enumerate(tables):
        for row_number, row in enumerate(table["rows"]):
            for column, text in row.items():
                try:
                    value = float(text)
                except ValueError:
                    continue
                if value == 0:
                    continue
                changed = _tampered(tables, number, row_number, column, f"{value * 2:g}")
                assert checker("INV_1").check(changed), f"doubling {column} of {row} went unseen"
                count += 1
    print(f"INV_1: {count} doubled figures caught")
    assert count >= 40


def test_checker_catches_a_swapped_edge(pages):
    tables = page_tables((pages / "INV_1.md").read_text())
    count = 0
    for number, table in enumerate(tables):
        if table["section"] not in ("Timing", "Internal energy"):
            continue
        for row_number, row in enumerate(table["rows"]):
            swapped = {"rise": "fall", "fall": "rise"}[row["Edge"]]
            changed = _tampered(tables, number, row_number, "Edge", swapped)
            assert checker("INV_1").check(changed), f"swapping the edge of {row} went unseen"
            count += 1
    print(f"INV_1: {count} swapped edges caught")
    assert count == 8


def test_checker_catches_a_swapped_corner(pages):
    tables = page_tables((pages / "INV_1.md").read_text())
    count = 0
    for number, table in enumerate(tables):
        for row_number, row in enumerate(table["rows"]):
            for column in row:
                match = COLUMN.match(column)
                if not match or "tt_" not in column:
                    continue
                other = column.replace(match.group(2), "ss_100C_1v60")
                if row[column] == row[other]:
                    continue
                changed = _tampered(tables, number, row_number, column, row[other])
                changed[number]["rows"][row_number][other] = row[column]
                assert checker("INV_1").check(changed), f"swapping the corners of {column} in {row} went unseen"
                count += 1
    print(f"INV_1: {count} swapped corners caught")
    assert count >= 19


# bad input

def _listing(folder):
    return sorted(path.name for path in folder.iterdir()) if folder.exists() else []


@pytest.mark.parametrize("case, cells, words", [
    ("datasheet_no_cell.lib", ["INV_1", "TAP_1"], ["no cell INV_1"]),
    ("datasheet_no_table.lib", ["INV_1"], ["pin Y related_pin A", "no cell_fall table"]),
    ("datasheet_no_state.lib", ["INV_1"], ["no leakage_power when 'A'"]),
    ("datasheet_area.lib", ["INV_1"], ["area 3 um2", "INV_1.lef", "3.2844 um2"]),
])
def test_bad_liberty_writes_nothing(tmp_path, gds, capsys, case, cells, words):
    out = tmp_path / "datasheets"
    out.mkdir()
    (out / "INV_1.md").write_text("earlier page\n")
    assert run(out, gds, *cells, lib_tt=CASES / case) == 1
    error = capsys.readouterr().err.strip()
    print(f"{case}: {error}")
    assert error.startswith(f"datasheet: error: {CASES / case}: ")
    for word in words:
        assert word in error
    assert _listing(out) == ["INV_1.md"]
    assert (out / "INV_1.md").read_text() == "earlier page\n"


def test_swapped_corner_files(tmp_path, gds, capsys):
    out = tmp_path / "datasheets"
    assert run(out, gds, "INV_1", lib_tt=SS, lib_ss=TT) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert f"{SS}: its corner is ss_100C_1v60, not a tt corner" in error
    assert _listing(out) == []


def test_missing_gds(tmp_path, capsys):
    out = tmp_path / "datasheets"
    assert run(out, tmp_path, "INV_1") == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert f"{tmp_path / 'INV_1.gds'}: no such file" in error
    assert _listing(out) == []


def test_unknown_cell(tmp_path, gds, capsys):
    out = tmp_path / "datasheets"
    assert run(out, gds, "INV_1", "FA_9") == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "no cell FA_9" in error
    assert _listing(out) == []


# picture

@pytest.mark.parametrize("name", ["INV_1", "TAP_1"])
def test_picture_is_svg(pages, name):
    path = pages / f"{name}.svg"
    text = path.read_text()
    root = ElementTree.fromstring(text)
    polygons = root.findall(".//{http://www.w3.org/2000/svg}polygon")
    print(f"{name}.svg: {len(polygons)} polygons, {len(text)} bytes")
    assert root.tag == "{http://www.w3.org/2000/svg}svg"
    assert len(polygons) >= 1
    assert len(text) < 20000
    assert text.splitlines()[1].startswith(f"<!-- Generated by {datasheet.GENERATOR} from ")
    assert 'id="0x' not in text
    assert float(root.get("width")) <= datasheet.PICTURE_WIDTH_PX + 20
    assert float(root.get("height")) <= datasheet.PICTURE_HEIGHT_PX + 20
    assert f"![Layout of {name}]({name}.svg)" in (pages / f"{name}.md").read_text()


# committed pages

def test_committed_pages_are_current(tmp_path, gds, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "datasheets"
    assert datasheet.main(["--gds", str(gds), "--out", str(out)]) == 0
    for path in sorted(out.iterdir()):
        committed = ROOT / "doc" / "datasheets" / path.name
        print(f"comparing {committed.relative_to(ROOT)}")
        assert committed.is_file(), f"{committed} is missing; run python -m valley.datasheet"
        expected = path.read_text().replace(str(gds), "build/gds")
        assert committed.read_text() == expected, f"{committed} is out of date; run python -m valley.datasheet"


# a cell with side states

XOR_CASE = CASES / "VIEWS_XOR2_1_tt_025C_1v80.json"
XOR_SITES = 11
SLOWER = 1.5


def _slower(entry):
    """A copy of a result's tables with every time scaled, for a made-up slow corner."""
    if isinstance(entry, dict):
        return {key: [[value * SLOWER for value in row] for row in value]
                if key.startswith("cell_") or key.endswith("_transition") else _slower(value)
                for key, value in entry.items()}
    if isinstance(entry, list):
        return [_slower(value) for value in entry]
    return entry


@pytest.fixture(scope="module")
def xor_page(tmp_path_factory):
    # the tt result was characterised on cells/XOR2_1.spice as a stand-in for its extraction
    folder = tmp_path_factory.mktemp("xor")
    cell = library.load(ROOT / "cells" / "library.toml")["XOR2_1"]
    typical = json.loads(XOR_CASE.read_text())
    slow = _slower(typical)
    slow["corner"] = {"name": "ss_100C_1v60"}
    width = XOR_SITES * 0.46
    height = 2.38
    paths = []
    for corner, result in ((ngspice.Corner("tt_025C_1v80", "tt", 1.8, 25), typical),
                           (ngspice.Corner("ss_100C_1v60", "ss", 1.6, 100), slow)):
        path = folder / f"valley__{corner.name}.lib"
        path.write_text(liberty.library_text(corner, {"XOR2_1": cell}, {"XOR2_1": result},
                                             {"XOR2_1": width * height}))
        paths.append(path)
    lef = folder / "XOR2_1.lef"
    lef.write_text(f"MACRO XOR2_1\n  SIZE {width:.3f} BY {height:.3f} ;\nEND XOR2_1\n")
    netlist = ROOT / "cells" / "XOR2_1.spice"

    corners = [datasheet.read_corner(paths[0], "tt"), datasheet.read_corner(paths[1], "ss")]
    groups = [datasheet._cell_group(corner, cell) for corner in corners]
    figures = {
        "size": {"width": width, "height": height, "sites": XOR_SITES,
                 "area": [float(group.attributes["area"]) for group, _ in groups]},
        "pins": datasheet._pins(cell, groups),
        "power": datasheet._power_pins(corners, groups),
        "devices": datasheet.read_devices(netlist, "XOR2_1"),
        "timing": datasheet._timing(cell, groups),
        "leakage": datasheet._leakage(cell, groups),
    }
    text = datasheet.page_text(cell, corners, paths + [lef, folder / "XOR2_1.gds", netlist], figures)
    return {"text": text, "paths": paths, "lef": lef, "netlist": netlist, "cell": cell, "corners": corners}


def xor_checker(page):
    return Checker("XOR2_1", page["paths"], page["lef"], page["netlist"])


def test_xor_every_figure_matches_liberty(xor_page):
    tables = page_tables(xor_page["text"])
    found = xor_checker(xor_page)
    misses = found.check(tables)
    print(f"XOR2_1: compared {found.figures} figures in {len(tables)} tables")
    assert not misses, "\n".join(misses)


def test_xor_page_has_each_side_state(xor_page):
    tables = page_tables(xor_page["text"])
    timing = next(table for table in tables if table["section"] == "Timing")
    energy = next(table for table in tables if table["section"] == "Internal energy")
    states = sorted({(row["Arc"], row["Side state"], row["Sense"]) for row in timing["rows"]})
    print(f"XOR2_1: {len(timing['rows'])} timing rows, {len(energy['rows'])} energy rows")
    assert states == [("A to X", "!B", "positive_unate"), ("A to X", "B", "negative_unate"),
                      ("A to X", "any", "non_unate"), ("B to X", "!A", "positive_unate"),
                      ("B to X", "A", "negative_unate"), ("B to X", "any", "non_unate")]
    assert len(timing["rows"]) == 2 * 3 * 2 * 2
    assert sorted({(row["Arc"], row["Side state"]) for row in energy["rows"]}) == [
        ("A to X", "!B"), ("A to X", "B"), ("B to X", "!A"), ("B to X", "A")]
    assert len(energy["rows"]) == 2 * 2 * 2 * 2
    assert "one without a condition, which holds the slowest side state at each entry" in xor_page["text"]


def test_xor_checker_catches_a_swapped_side_state(xor_page):
    tables = page_tables(xor_page["text"])
    swaps = {"!B": "B", "B": "!B", "!A": "A", "A": "!A"}
    count = 0
    for number, table in enumerate(tables):
        if table["section"] not in ("Timing", "Internal energy"):
            continue
        for row_number, row in enumerate(table["rows"]):
            if row["Side state"] not in swaps:
                continue
            changed = _tampered(tables, number, row_number, "Side state", swaps[row["Side state"]])
            assert xor_checker(xor_page).check(changed), f"swapping the side state of {row} went unseen"
            count += 1
    print(f"XOR2_1: {count} swapped side states caught")
    assert count == 16 + 16


def test_xor_checker_catches_a_doubled_figure(xor_page):
    tables = page_tables(xor_page["text"])
    count = 0
    for number, table in enumerate(tables):
        if table["section"] not in ("Timing", "Internal energy", "Pins", "Leakage"):
            continue
        for row_number, row in enumerate(table["rows"]):
            for column, text in row.items():
                if not COLUMN.match(column) or column.startswith("Voltage") or text == "n/a":
                    continue
                value = float(text)
                if value == 0:
                    continue
                changed = _tampered(tables, number, row_number, column, f"{value * 2:g}")
                assert xor_checker(xor_page).check(changed), f"doubling {column} of {row} went unseen"
                count += 1
    print(f"XOR2_1: {count} doubled figures caught")
    assert count == 24 * 4 + 16 * 2 + 6 + 10


def _xor_groups(xor_page):
    return [(liberty.read(path).one("cell", "XOR2_1"), str(path)) for path in xor_page["paths"]]


def test_xor_side_states_that_differ_between_corners_fail(xor_page):
    groups = _xor_groups(xor_page)
    output = groups[1][0].one("pin", "X")
    output.groups = [group for group in output.groups if group.attributes.get("when") != "B"]
    with pytest.raises(datasheet.DatasheetError, match="when conditions related to A differ between the corners"):
        datasheet._timing(xor_page["cell"], groups)


def test_xor_without_a_default_arc_fails(xor_page):
    groups = _xor_groups(xor_page)
    output = groups[0][0].one("pin", "X")
    output.groups = [group for group in output.groups
                     if group.kind != "timing" or group.attributes["related_pin"] != "B" or "when" in group.attributes]
    with pytest.raises(datasheet.DatasheetError, match="pin X: no timing group related to B without a when"):
        datasheet._timing(xor_page["cell"], groups)


def test_xor_two_groups_of_one_side_state_fail(xor_page):
    groups = _xor_groups(xor_page)
    output = groups[0][0].one("pin", "X")
    output.groups.append(next(group for group in output.groups if group.attributes.get("when") == "!B"))
    with pytest.raises(datasheet.DatasheetError, match="two timing groups related to A when '!B'"):
        datasheet._timing(xor_page["cell"], groups)
