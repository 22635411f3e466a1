# Verilog models and their specify delays

import json
import re
import shutil
import subprocess

import pytest

from valley import characterise, library, liberty, logic, ngspice, verilog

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
    # a sequential cell has no model yet, and the writer leaves it out
    for name, cell in library.load().items():
        if cell.sequential:
            assert not (tmp_path / f"{name}.v").exists() and not (root / "verilog" / f"{name}.v").exists(), name
            continue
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


# a cell with side states

XOR_CASE = "VIEWS_XOR2_1_tt_025C_1v80.json"
PATH = re.compile(r"^\s*(?:if \((.+)\) )?\((\w+) => (\w+)\) = \(([-0-9.]+), ([-0-9.]+)\);$", re.MULTILINE)
BENCH = """`timescale 1ns / 1ps
module bench;
    reg A, B;
    wire X;
    XOR2_1 dut (.A(A), .B(B), .X(X));
    always @(X) $display("%0.1f %b", $realtime * 1000.0, X);
    initial begin
        A = 0; B = 0;
        #1 A = 1;
        #1 B = 1;
        #1 A = 0;
        #1 B = 0;
        #1 $finish;
    end
endmodule
"""


def xor(cases):
    # characterised on cells/XOR2_1.spice as a stand-in for its extraction
    result = json.loads((cases / XOR_CASE).read_text())
    cell = library.Cell("XOR2_1", "logic", "", {"X": logic.Expression("A ^ B")})
    text = liberty.library_text(ngspice.Corner("tt_025C_1v80", "tt", 1.8, 25), {"XOR2_1": cell},
                                {"XOR2_1": result}, {"XOR2_1": 12.0428})
    return cell, liberty.parse(text).one("cell", "XOR2_1")


def at_point(timing, name):
    first, second, rows = liberty.table(timing.one(name))
    return rows[first.index(characterise.SLEWS_NS[verilog.POINT[0]])][second.index(
        characterise.LOADS_PF[verilog.POINT[1]])]


def groups(cell_group, pin):
    return {group.attributes.get("sdf_cond", ""): group for group in cell_group.one("pin", "X").find("timing")
            if group.attributes["related_pin"] == pin}


def test_xor_has_a_path_for_each_side_state_and_a_plain_one(cases):
    cell, cell_group = xor(cases)
    text = verilog.module_text(cell, cell_group, "valley__tt_025C_1v80.lib")
    paths = PATH.findall(text)
    for line in text.splitlines():
        if "=>" in line:
            print(f"verilog: {line.strip()}")
    assert [(condition, pin) for condition, pin, _, _, _ in paths] == [
        ("B == 1'b0", "A"), ("B == 1'b1", "A"), ("", "A"), ("A == 1'b0", "B"), ("A == 1'b1", "B"), ("", "B")]
    for condition, pin, output, rise, fall in paths:
        timing = groups(cell_group, pin)[condition]
        assert float(rise) == pytest.approx(at_point(timing, "cell_rise"), abs=5e-5)
        assert float(fall) == pytest.approx(at_point(timing, "cell_fall"), abs=5e-5)

    # the plain path is the slowest, so a simulator takes it only where no condition holds
    for pin in ("A", "B"):
        plain = [(float(rise), float(fall)) for condition, name, _, rise, fall in paths
                 if name == pin and not condition]
        states = [(float(rise), float(fall)) for condition, name, _, rise, fall in paths
                  if name == pin and condition]
        assert plain[0] == (max(rise for rise, _ in states), max(fall for _, fall in states))


def test_xor_model_takes_the_side_states_delay_in_icarus(cases, tmp_path):
    assert shutil.which("iverilog") and shutil.which("yosys"), "Icarus Verilog and Yosys must be installed"
    cell, cell_group = xor(cases)
    model = tmp_path / "XOR2_1.v"
    model.write_text(verilog.module_text(cell, cell_group, "valley__tt_025C_1v80.lib"))
    (tmp_path / "bench.v").write_text(BENCH)
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "XOR2_1.v", "bench.v"], cwd=tmp_path,
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    changes = [(float(time), level) for time, level in (line.split() for line in run.stdout.splitlines()
                                                         if re.match(r"^[0-9.]+ [01x]$", line))]
    print(f"verilog: Icarus X changes {changes}")

    # each input edge, the state it moves in and the output edge it makes
    edges = [(1000, "A", "B == 1'b0", "cell_rise", "1"), (2000, "B", "A == 1'b1", "cell_fall", "0"),
             (3000, "A", "B == 1'b1", "cell_rise", "1"), (4000, "B", "A == 1'b0", "cell_fall", "0")]
    expected = [(start + 1000 * at_point(groups(cell_group, pin)[condition], name), level)
                for start, pin, condition, name, level in edges]
    assert [level for _, level in changes[-4:]] == [level for _, level in expected]
    for (time, _), (wanted, _) in zip(changes[-4:], expected):
        assert time == pytest.approx(wanted, abs=1.0)

    read = subprocess.run(["yosys", "-p", f"read_verilog {model}"], capture_output=True, text=True, timeout=120)
    assert read.returncode == 0, read.stdout + read.stderr


def test_side_state_without_sdf_cond_fails(cases):
    cell, cell_group = xor(cases)
    timing = groups(cell_group, "B")["A == 1'b1"]
    del timing.attributes["sdf_cond"]
    with pytest.raises(verilog.VerilogError, match="from B to X when A has no sdf_cond"):
        verilog.module_text(cell, cell_group, "valley__tt_025C_1v80.lib")


def test_two_plain_groups_fail(cases):
    cell, cell_group = xor(cases)
    timing = groups(cell_group, "A")["B == 1'b1"]
    del timing.attributes["when"]
    with pytest.raises(verilog.VerilogError, match="2 timing groups from A to X without a when"):
        verilog.module_text(cell, cell_group, "valley__tt_025C_1v80.lib")
