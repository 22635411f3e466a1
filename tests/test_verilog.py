# Verilog models and their specify delays

import re

import pytest

from valley import characterise, library, liberty, logic, verilog

DELAY = re.compile(r"\((\w+) => (\w+)\) = \(([-0-9.]+), ([-0-9.]+)\);")


def specify(path):
    return {(pin, output): (float(rise), float(fall)) for pin, output, rise, fall in DELAY.findall(path.read_text())}


def entry(group, slew, load):
    first, second, rows = liberty.table(group)
    return rows[first.index(slew)][second.index(load)]


def test_each_specify_delay_is_the_stated_table_entry(root):
    text = (root / "verilog" / "INV_1.v").read_text()
    match = re.search(r"input transition of ([0-9.]+) ns and a load of ([0-9.]+) pF", text)
    assert match, "the model does not state its index point"
    slew, load = float(match.group(1)), float(match.group(2))
    cell = liberty.read(root / "lib" / "valley__tt_025C_1v80.lib").one("cell", "INV_1")
    delays = specify(root / "verilog" / "INV_1.v")
    assert list(delays) == [("A", "Y")]
    rise, fall = delays[("A", "Y")]
    timing = cell.one("pin", "Y").one("timing")
    table_rise = entry(timing.one("cell_rise"), slew, load)
    table_fall = entry(timing.one("cell_fall"), slew, load)
    print(f"verilog: INV_1 A to Y rise {rise} ns against {table_rise:.5f}, fall {fall} ns against {table_fall:.5f}")
    assert rise == pytest.approx(table_rise, abs=5e-5)
    assert fall == pytest.approx(table_fall, abs=5e-5)
    # the edges differ by far more than the rounding, so a swap would show
    assert abs(table_rise - table_fall) > 1e-3


def test_committed_models_are_what_the_generator_writes(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    assert verilog.main(["--out", str(tmp_path)]) == 0
    for name in library.load():
        assert (tmp_path / f"{name}.v").read_text() == (root / "verilog" / f"{name}.v").read_text(), name


def test_stated_point_is_on_the_grid():
    slew, load = verilog.POINT
    assert 0 <= slew < len(characterise.SLEWS_NS)
    assert 0 <= load < len(characterise.LOADS_PF)


def test_tap_model_has_no_logic(root):
    text = (root / "verilog" / "TAP_1.v").read_text()
    assert "module TAP_1" in text
    assert "specify" not in text and "assign" not in text


def test_expression_keeps_precedence():
    assert verilog.expression(logic.Expression("!(A&B)|C^D").tree) == "(~(A & B) | (C ^ D))"


def test_missing_timing_group_fails():
    group = liberty.parse('library ("x") { cell ("INV_1") { pin ("Y") { direction : output; } } }')
    with pytest.raises(verilog.VerilogError, match="0 timing groups from A to Y"):
        verilog.delays(group.one("cell", "INV_1"), "Y", "A")


def test_table_off_the_grid_fails():
    text = ('library ("x") { cell ("INV_1") { pin ("Y") { timing () { related_pin : "A"; '
            'cell_rise ("t") { index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); values ("1, 2, 3", "1, 2, 3", "1, 2, 3"); } '
            'cell_fall ("t") { index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); values ("1, 2, 3", "1, 2, 3", "1, 2, 3"); } '
            '} } } }')
    with pytest.raises(verilog.VerilogError, match="not on the library's index grid"):
        verilog.delays(liberty.parse(text).one("cell", "INV_1"), "Y", "A")


def test_cell_missing_from_liberty_fails(root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(root)
    lib = tmp_path / "empty.lib"
    lib.write_text('library ("x") { }\n')
    assert verilog.main(["--lib", str(lib), "--out", str(tmp_path / "out")]) == 1
    assert "expected one cell INV_1" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
