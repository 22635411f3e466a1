# Wiring capacitance of extracted pins

import re
import shutil

import pytest

from valley import library, wiring

KIT_INV = "sky130_fd_sc_hd__inv_1"
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def hand_sum(path, net):
    """Farads of every capacitor line with one terminal on net, read without valley.wiring."""
    total = 0.0
    for first, second, text in CAPACITOR.findall(path.read_text()):
        if net in (first, second) and first != second:
            total += float(text)
    return total


def test_hand_placed_capacitance(cases):
    found = wiring.read(cases / "WIRING_NAND2.spice").pins(["A", "B", "Y"])
    print(f"wiring: WIRING_NAND2 A {found['A'] * 1e15:.3f} fF, B {found['B'] * 1e15:.3f} fF")
    assert found["A"] == pytest.approx(0.425e-15)
    assert found["B"] == pytest.approx(0.08e-15)
    assert found["Y"] == pytest.approx(0.02e-15)


def test_capacitor_between_two_pins_counts_for_both():
    text = ".subckt PAIR A B Y\nC0 A B 3e-17\n.ends\n"
    found = wiring.parse(text).pins(["A", "B", "Y"])
    assert found == {"A": pytest.approx(3e-17), "B": pytest.approx(3e-17), "Y": 0.0}


def test_capacitor_to_ground_counts_once():
    found = wiring.parse(".subckt ONE A\nC0 A 0 2e-17\nC1 gnd A 1e-17\n.ends\n").capacitance
    assert found == {"A": pytest.approx(3e-17)}


@pytest.mark.parametrize("text, farads", [
    ("1e-16", 1e-16), ("0.1f", 1e-16), ("0.1fF", 1e-16), ("100a", 1e-16), ("1.5E-17", 1.5e-17), (".2p", 2e-13),
    ("1meg", 1e6), ("2m", 2e-3),
])
def test_spice_values(text, farads):
    assert wiring.value(text) == pytest.approx(farads)


def test_missing_pin_is_named(cases):
    with pytest.raises(wiring.WiringError, match="WIRING_NAND2 has no pin C, D"):
        wiring.read(cases / "WIRING_NAND2.spice").pins(["A", "C", "D"])


def test_garbled_capacitor_names_file_and_line(cases):
    path = cases / "WIRING_GARBLED.spice"
    with pytest.raises(wiring.WiringError, match=re.escape(f"{path}:6: capacitor Cw1 has no value")):
        wiring.read(path)


@pytest.mark.parametrize("text, words", [
    (".subckt X A\nC0 A\n.ends\n", "<netlist>:2: capacitor C0 needs two nets and a value"),
    (".subckt X A\nC0 A 0 -1e-17\n.ends\n", "<netlist>:2: capacitor C0 has no value"),
    (".subckt X A\nC0 A 0 1e-17\n", "X has no .ends"),
    ("C0 A 0 1e-17\n", "<netlist>:1: capacitor C0 outside a .subckt"),
    (".subckt X A\n.ends\n.subckt Y A\n.ends\n", "2 subcircuits, expected one"),
    ("+ A 0 1e-17\n", "<netlist>:1: continuation line"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(wiring.WiringError, match=re.escape(words)):
        wiring.parse(text)


def test_wrong_subcircuit_name_fails(cases):
    with pytest.raises(wiring.WiringError, match="no .subckt nokit_nand2"):
        wiring.read(cases / "WIRING_NAND2.spice", "nokit_nand2")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.read(tmp_path / "none.spice")


# real extractions, as signoff extract wrote them for the leakage fixtures

FIXTURES = "tests/fixtures/leakage"


def extracted(root, name):
    path = root / FIXTURES / f"{name}.spice"
    assert path.is_file(), f"{path} is missing"
    return path


def test_inverter_pin_by_hand(root):
    own = extracted(root, "INV_1")
    kit = extracted(root, KIT_INV)
    mine = wiring.read(own, "INV_1").pins(["A"])["A"]
    theirs = wiring.read(kit, KIT_INV).pins(["A"])["A"]
    print(f"wiring: INV_1 A {mine * 1e15:.3f} fF, by hand "
          f"{hand_sum(own, 'A') * 1e15:.3f} fF; {KIT_INV} A {theirs * 1e15:.3f} fF")
    assert mine == pytest.approx(hand_sum(own, "A"), rel=1e-9)
    assert theirs == pytest.approx(hand_sum(kit, "A"), rel=1e-9)
    assert theirs == pytest.approx(0.319e-15, abs=0.001e-15)


def test_command_prints_both_cells(root, monkeypatch, capsys):
    extracted(root, "INV_1")
    extracted(root, KIT_INV)
    monkeypatch.chdir(root)
    assert wiring.main(["--cell", "INV_1", "--kit", KIT_INV, "--extracted", FIXTURES]) == 0
    output = capsys.readouterr().out
    print(output)
    rows = [line.split() for line in output.splitlines()[1:]]
    assert rows[0] == ["Pin", "INV_1", KIT_INV]
    assert rows[1][0] == "A" and rows[1][2] == "0.319"


def test_command_names_the_pin_the_kit_lacks(root, tmp_path, monkeypatch, capsys):
    shutil.copy(extracted(root, "INV_1"), tmp_path / "INV_1.spice")
    (tmp_path / "nokit_inv.spice").write_text(".subckt nokit_inv Z VGND VNB VPB VPWR Y\nC0 Z 0 1e-17\n.ends\n")
    monkeypatch.chdir(root)
    assert wiring.main(["--cell", "INV_1", "--kit", "nokit_inv", "--extracted", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert "wiring: error: nokit_inv has no pin A" in captured.err
    assert captured.out == ""


def test_command_names_the_pin_the_cell_lacks(root, tmp_path, monkeypatch, capsys):
    (tmp_path / "INV_1.spice").write_text(".subckt INV_1 Z VGND VNB VPB VPWR Y\nC0 Z 0 1e-17\n.ends\n")
    monkeypatch.chdir(root)
    assert wiring.main(["--cell", "INV_1", "--extracted", str(tmp_path)]) == 1
    assert "wiring: error: INV_1 has no pin A" in capsys.readouterr().err


# the README's wiring table against the committed extractions

TABLE_HEADING = "| Cell | Pin | Wiring (fF) | Kit cell | Wiring (fF) |"
FIGURE = re.compile(r"^[0-9]+\.[0-9]{3}$")


def readme_rows(text):
    """(cell, pin, fF, kit cell, fF) of every row of the wiring table; fails on a row it cannot read."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == TABLE_HEADING]
    assert len(starts) == 1, f"README holds {len(starts)} wiring tables, expected one"
    rows = []
    for number, line in enumerate(lines[starts[0] + 2:], starts[0] + 3):
        if not line.startswith("|"):
            break
        words = [word.strip() for word in line.strip().strip("|").split("|")]
        assert len(words) == 5 and FIGURE.match(words[2]) and FIGURE.match(words[4]), \
            f"README line {number} is no wiring row: {line!r}"
        rows.append(tuple(words))
    assert rows, "README wiring table has no rows"
    return rows


def figure(folder, cell, pin):
    """Wiring capacitance of one pin in fF, at the README's precision."""
    path = folder / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing"
    return f"{wiring.read(path, cell).pins([pin])[pin] * 1e15:.3f}"


def test_readme_wiring_table_matches_the_fixtures(root):
    rows = readme_rows((root / "README.md").read_text())
    folder = root / FIXTURES
    for cell, pin, printed, kit, kit_printed in rows:
        found = figure(folder, cell, pin)
        kit_found = figure(folder, kit, pin)
        print(f"wiring: {cell} {pin} {found} fF (README {printed}), {kit} {pin} {kit_found} fF (README {kit_printed})")
        assert (found, kit_found) == (printed, kit_printed), f"{cell} {pin} beside {kit}"


def test_readme_wiring_table_names_every_input(root):
    rows = {(cell, pin) for cell, pin, *_ in readme_rows((root / "README.md").read_text())}
    cells = library.load(root / "cells" / "library.toml")
    inputs = {(name, pin) for name, cell in cells.items() for pin in cell.inputs
              if (root / FIXTURES / f"{name}.spice").is_file()}
    print(f"wiring: README rows for {', '.join(f'{cell} {pin}' for cell, pin in sorted(inputs))}")
    assert inputs == {("FA_1", "A"), ("FA_1", "B"), ("FA_1", "CIN"), ("INV_1", "A"), ("XOR2_1", "A"), ("XOR2_1", "B"),
                      ("DFSR_1", "CLK"), ("DFSR_1", "D"), ("DFSR_1", "RESET_B"), ("DFSR_1", "SET_B")}
    assert inputs <= rows, f"README has no wiring row for {sorted(inputs - rows)}"


@pytest.mark.parametrize("row, words", [
    ("| INV_1 | A | 0.3 | sky130_fd_sc_hd__inv_1 | 0.319 |", "README line 5 is no wiring row"),
    ("| INV_1 | A | 0.295 | sky130_fd_sc_hd__inv_1 |", "README line 5 is no wiring row"),
    ("| INV_1 | A | n/a | sky130_fd_sc_hd__inv_1 | 0.319 |", "README line 5 is no wiring row"),
])
def test_garbled_readme_row_fails(row, words):
    text = f"Wiring\n\n{TABLE_HEADING}\n| --- | --- | --- | --- | --- |\n{row}\n\nAfter.\n"
    with pytest.raises(AssertionError, match=words):
        readme_rows(text)


def test_readme_without_the_wiring_table_fails():
    with pytest.raises(AssertionError, match="0 wiring tables"):
        readme_rows("| Cell | Pin |\n| --- | --- |\n| INV_1 | A |\n")


def test_empty_readme_wiring_table_fails():
    with pytest.raises(AssertionError, match="has no rows"):
        readme_rows(f"{TABLE_HEADING}\n| --- | --- | --- | --- | --- |\n\n")


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(AssertionError, match="nokit_inv.spice is missing"):
        figure(tmp_path, "nokit_inv", "A")
