# Cell functions in ngspice: table, deck, judging and runs

from pathlib import Path

import pytest

from valley import logic, netlist, ngspice, truth

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.8


def corner():
    return ngspice.corners(ROOT / "signoff/valley.limits.toml")[truth.CORNER]


def table(tmp_path, text):
    path = tmp_path / "functions.toml"
    path.write_text(text)
    return path


def inverter_cell(write_cell, inverter, name="INV"):
    path = write_cell(name, inverter(name))
    return path, netlist.read(path, name)


# the table

def test_missing_table_fails(tmp_path):
    with pytest.raises(truth.TruthError, match=r"functions\.toml: cannot read"):
        truth.load_table(tmp_path / "functions.toml")


def test_cell_absent_from_the_table_fails(tmp_path):
    path = table(tmp_path, '[INV]\nfunction = { Y = "!A" }\n')
    entries = truth.load_table(path)
    with pytest.raises(truth.TruthError, match=r"^NAND2 is not in .*functions\.toml$"):
        truth.entry_of(entries, "NAND2", path)


@pytest.mark.parametrize("text, message", [
    ('[INV]\nfunction = { Y = "!(A" }\n', r"INV: output Y: .*"),
    ('[INV]\nfunction = { Y = "A $ B" }\n', r"INV: output Y: .*unknown symbol '\$'"),
    ('[INV]\nfunction = { Y = 1 }\n', r"INV: function of Y is 1, not a string"),
    ('[INV]\nfunction = { Y = "!A" }\nlatch = { data = "D", enable = "G", output = "Q" }\n',
     r"INV needs exactly one of function and latch"),
    ('[LATCH]\nlatch = { data = "D", output = "Q" }\n', r"LATCH: latch lacks enable"),
    ('[LATCH]\nlatch = { data = "D", enable = "D", output = "Q" }\n', r"LATCH: latch names one pin twice"),
    ('[INV]\nfunction = { Y = "!A" \n', r"functions\.toml: "),
])
def test_garbled_entry_fails(tmp_path, text, message):
    with pytest.raises(truth.TruthError, match=message) as error:
        truth.load_table(table(tmp_path, text))
    print(f"truth: {error.value}")


def test_port_outside_the_table_fails(write_cell):
    cell = netlist.read(write_cell("NAND2", (ROOT / "tests/cases/CASE_NAND2.spice").read_text()
                                   .replace("CASE_NAND2", "NAND2")), "NAND2")
    entry = truth.Entry("NAND2", {"Y": logic.Expression("!A")})
    with pytest.raises(truth.TruthError, match="port B is in no function"):
        truth.bind(entry, cell)


def test_pin_that_the_netlist_lacks_fails(write_cell, inverter):
    _, cell = inverter_cell(write_cell, inverter)
    entry = truth.Entry("INV", {"Z": logic.Expression("!A")})
    with pytest.raises(truth.TruthError, match="the table names Z"):
        truth.bind(entry, cell)


# steps and deck

def test_latch_follows_then_holds_each_level():
    entry = truth.Entry("LATCH", {}, truth.Latch("D", "G", "Q"))
    steps = truth.steps(entry, ["D", "G"])
    print(f"truth: latch steps {', '.join(step.label for step in steps)}")
    open_steps = {(step.levels["D"], step.expected["Q"]) for step in steps if step.levels["G"]}
    assert open_steps == {(0, 0), (1, 1)}

    # every stored level sees both data levels while G is low
    held = {(step.expected["Q"], step.levels["D"]) for step in steps if not step.levels["G"]}
    assert held == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_deck_walks_every_state_in_one_transient(write_cell, inverter, pdk_root):
    path, cell = inverter_cell(write_cell, inverter)
    entry = truth.Entry("INV", {"Y": logic.Expression("!A")})
    steps = truth.steps(entry, truth.bind(entry, cell))
    text = truth.deck_text(cell, path, entry, steps, corner(), "gmin=1e-15")
    lines = text.splitlines()
    print(f"truth: deck of {len(lines)} lines")
    assert lines[0] == "INV function at tt_025C_1v80"
    assert ".option gmin=1e-15" in lines
    assert "vA A 0 pwl(0 0 2e-09 0 2.05e-09 1.8)" in lines
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert [line for line in lines if line.startswith("meas ")] == [
        "meas tran s0_y find v(y) at=1.95e-09", "meas tran s1_y find v(y) at=3.95e-09"]


# judging

@pytest.mark.parametrize("voltage, expected, passes", [
    (1.621, 1, True), (1.619, 1, False),
    (0.179, 0, True), (0.181, 0, False),
])
def test_levels_just_inside_and_outside_the_bounds(voltage, expected, passes):
    print(f"truth: {voltage} V expected {expected}")
    assert truth.judge(voltage, expected, VDD) is passes


def test_miss_names_cell_output_state_and_voltage():
    miss = truth.Miss("BUF", "Y", "A=0", 1.79, 0, VDD)
    assert str(miss) == "BUF: output Y is 1.790 V in state A=0; expected low, under 0.180 V"


@pytest.mark.parametrize("printed, message", [
    ("s0.Y = 1.8\n", r"deck\.sp: ngspice printed no s1\.Y; see deck\.log"),
    ("s0.Y = 1.8\ns1.Y = failed\n", r"deck\.sp: cannot read s1\.Y = failed; see deck\.log"),
])
def test_unprinted_or_garbled_output_fails(printed, message):
    entry = truth.Entry("INV", {"Y": logic.Expression("!A")})
    steps = truth.steps(entry, ["A"])
    with pytest.raises(truth.TruthError, match=message):
        truth.voltages(printed, entry, steps, "deck.sp", "deck.log")


def test_missing_netlist_fails(tmp_path):
    entry = truth.Entry("INV", {"Y": logic.Expression("!A")})
    with pytest.raises(truth.TruthError, match=r"INV: no netlist .*INV\.spice"):
        truth.check_cell("INV", tmp_path / "INV.spice", entry, corner(), "gmin=1e-15", tmp_path / "run")


def test_missing_ngspice_fails(write_cell, inverter, tmp_path, pdk_root, monkeypatch):
    path, _ = inverter_cell(write_cell, inverter)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    entry = truth.Entry("INV", {"Y": logic.Expression("!A")})
    with pytest.raises(truth.TruthError, match="INV: ngspice is not installed or not on PATH") as error:
        truth.check_cell("INV", path, entry, corner(), "gmin=1e-15", tmp_path / "run")
    print(f"truth: {error.value}")


# ngspice runs, two simulations

def test_inverter_passes(write_cell, inverter, tmp_path, pdk_root):
    print("truth: running an inverter")
    path, _ = inverter_cell(write_cell, inverter)
    entry = truth.Entry("INV", {"Y": logic.Expression("!A")})
    steps, misses = truth.check_cell("INV", path, entry, corner(), ngspice.options(ROOT / "signoff/valley.toml"),
                                     tmp_path / "run")
    assert [step.label for step in steps] == ["A=0", "A=1"]
    assert misses == []


def test_inverter_declared_as_buffer_fails_naming_each_state(write_cell, inverter, tmp_path, pdk_root, capsys):
    print("truth: running an inverter declared as a buffer")
    path, _ = inverter_cell(write_cell, inverter)
    functions = table(tmp_path, '[INV]\nfunction = { Y = "A" }\n')
    status = truth.main(["--cells-dir", str(path.parent), "--table", str(functions), "--out", str(tmp_path / "run"),
                         "--limits", str(ROOT / "signoff/valley.limits.toml"),
                         "--config", str(ROOT / "signoff/valley.toml"), "INV"])
    printed = capsys.readouterr()
    with capsys.disabled():
        print(printed.out + printed.err)
    assert status == 1
    assert "INV: 2 states, fail" in printed.out
    assert "output Y is" in printed.err
    assert "in state A=0; expected low" in printed.err
    assert "in state A=1; expected high" in printed.err


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_under_one_fail(write_cell, inverter, tmp_path, capsys, jobs):
    path, _ = inverter_cell(write_cell, inverter)
    functions = table(tmp_path, '[INV]\nfunction = { Y = "!A" }\n')
    status = truth.main(["--cells-dir", str(path.parent), "--table", str(functions), "--out", str(tmp_path / "run"),
                         "--limits", str(ROOT / "signoff/valley.limits.toml"),
                         "--config", str(ROOT / "signoff/valley.toml"), "--jobs", jobs, "INV"])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert "truth: error: --jobs must be at least 1" in printed.err
