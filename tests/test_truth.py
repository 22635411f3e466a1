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
     r"INV needs exactly one of function, latch and flipflop"),
    ('[FF]\nlatch = { data = "D", enable = "G", output = "Q" }\n'
     'flipflop = { clock = "CLK", data = "D", output = "Q" }\n',
     r"FF needs exactly one of function, latch and flipflop"),
    ('[LATCH]\nlatch = { data = "D", enable = "G", output = "Q", set = "S" }\n', r"LATCH: latch has unknown keys set"),
    ('[LATCH]\nlatch = { data = "D", enable = "G", output = "Q", reset = "G" }\n', r"LATCH: latch names one pin twice"),
    ('[LATCH]\nlatch = { data = "D", enable = "G", output = "Q", reset = 0 }\n',
     r"LATCH: latch reset = 0 is not a pin name"),
    ('[FF]\nflipflop = "CLK"\n', r"FF: flipflop must be a table of clock, data, output"),
    ('[FF]\nflipflop = { clock = "CLK", output = "Q" }\n', r"FF: flipflop lacks data"),
    ('[FF]\nflipflop = { clock = "CLK", data = "D", output = "Q", enable = "G" }\n',
     r"FF: flipflop has unknown keys enable"),
    ('[FF]\nflipflop = { clock = "CLK", data = "D", output = "Q", reset = "d" }\n',
     r"FF: flipflop names one pin twice"),
    ('[FF]\nflipflop = { clock = "CLK", data = "D", output = "Q", set = "S", reset = "R" }\n',
     r"FF: flipflop has set and reset but lacks both, together"),
    ('[FF]\nflipflop = { clock = "CLK", data = "D", output = "Q", set = "S", reset = "R", both = "reset" }\n',
     r"FF: flipflop has set and reset but lacks together"),
    ('[FF]\nflipflop = { clock = "CLK", data = "D", output = "Q", reset = "R", both = "reset" }\n',
     r"FF: flipflop gives both, which only a flip-flop with set and reset takes"),
    ('[FF]\nflipflop = { clock = "CLK", data = "D", output = "Q", set = "S", reset = "R", both = "race", '
     'together = "race" }\n', r"FF: flipflop both = 'race'; expected one of set, reset"),
    ('[FF]\nflipflop = { clock = "CLK", data = "D", output = "Q", set = "S", reset = "R", both = "set", '
     'together = "first" }\n', r"FF: flipflop together = 'first'; expected one of set, reset, race"),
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


def test_latch_with_reset_clears_at_both_enable_levels():
    latch = truth.Latch("D", "G", "Q", "RESET_B")
    entry = truth.Entry("LATCH", {}, latch)
    steps = truth.steps(entry, None)
    print(f"truth: latch with reset, {len(steps)} steps")
    assert entry.inputs == ["G", "D", "RESET_B"]
    assert steps[:len(truth.LATCH_SEQUENCE)] == [
        truth.Step({**step.levels, "RESET_B": 1}, step.expected, step.label.replace(" at step", " RESET_B=1 at step"))
        for step in truth.steps(truth.Entry("LATCH", {}, truth.Latch("D", "G", "Q")), None)]
    cleared = {(step.levels["G"], step.levels["D"]) for step in steps if not step.levels["RESET_B"]}
    assert cleared == {(0, 1), (1, 1), (0, 0), (1, 0)}
    assert all(step.expected["Q"] == 0 for step in steps if not step.levels["RESET_B"])

    # a cleared latch holds 0 once RESET_B is released while G is low
    released = [step for index, step in enumerate(steps[1:], 1)
                if step.levels["RESET_B"] and not steps[index - 1].levels["RESET_B"]]
    assert {(step.levels["G"], step.expected["Q"]) for step in released} == {(0, 0), (1, 1)}


def test_flipflop_entry_runs_the_function_bench_sequence(tmp_path):
    path = table(tmp_path, '[FF]\nflipflop = { clock = "CLK", data = "D", set = "SET_B", reset = "RESET_B", '
                           'output = "Q", both = "reset", together = "race" }\n'
                           '[DFF]\nflipflop = { clock = "CLK", data = "D", reset = "RESET_B", output = "Q" }\n')
    entries = truth.load_table(path)
    pins = truth.Flipflop("CLK", "D", "Q", "SET_B", "RESET_B", "reset", "race")
    assert entries["FF"].flipflop == pins
    assert entries["FF"].inputs == ["CLK", "D", "SET_B", "RESET_B"]
    assert entries["FF"].outputs == ["Q"]
    assert truth.steps(entries["FF"], None) == truth.flipflop_steps(pins)
    assert entries["DFF"].flipflop == truth.Flipflop("CLK", "D", "Q", reset="RESET_B")
    assert len(truth.steps(entries["DFF"], None)) < len(truth.flipflop_steps(pins))


def test_the_cases_table_holds_the_sequential_cases(root):
    entries = truth.load_table(root / "tests/cases/functions.toml")
    kinds = {name: ("latch" if entry.latch else "flipflop" if entry.flipflop else "function")
             for name, entry in entries.items()}
    print(f"truth: {kinds}")
    for name in ("CASE_LATCH", "LATCH_INNER_KEEPER", "LATCH_C2MOS", "LATCH_NAND_KEEPER"):
        assert kinds[name] == "latch"
    assert entries["LATCH_NAND_KEEPER"].latch.reset == "RESET_B"
    for name in ("DFF_RESET", "DFSR_TG", "DFSR_C2MOS"):
        assert kinds[name] == "flipflop"
    assert entries["DFF_RESET"].flipflop.set is None
    assert entries["DFSR_TG"].flipflop == entries["DFSR_C2MOS"].flipflop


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
    race = truth.Miss("FF", "Q", "step 53", 0.9, None, VDD)
    assert str(race) == "FF: output Q is 0.900 V in state step 53; expected at a rail, above 1.620 V or under 0.180 V"


def test_races_name_the_rail_taken_and_holds_follow_it():
    entry = truth.Entry("FF", {}, flipflop=truth.Flipflop("CLK", "D", "Q", "SET_B", "RESET_B", "reset", "race"))
    steps = truth.steps(entry, None)
    first, second = [index for index, step in enumerate(steps) if step.expected["Q"] is None and step.follows is None]
    measured = {truth.key_of(index, "Q"): VDD * step.expected["Q"] for index, step in enumerate(steps)
                if step.expected["Q"] is not None}
    measured.update({truth.key_of(first, "Q"): 1.7, truth.key_of(second, "Q"): 0.1})
    for index, step in enumerate(steps):
        if step.follows is not None:
            measured[truth.key_of(index, "Q")] = 0.0
    found = truth.races(entry, steps, measured, VDD)
    print(f"truth: races {[(index, level) for index, _, _, level in found]}")
    assert [(index, level) for index, _, _, level in found] == [(first, 1), (second, 0)]
    assert truth.misses("FF", entry, steps, measured, VDD) == []

    # a hold that leaves the rail that its race took fails
    held = next(index for index, step in enumerate(steps) if step.follows == second)
    measured[truth.key_of(held, "Q")] = VDD
    (miss,) = truth.misses("FF", entry, steps, measured, VDD)
    assert miss.expected == 0 and f"at step {held} " in miss.label


@pytest.mark.parametrize("printed, message", [
    ("s0.Y = 1.8\n", r"deck\.sp: ngspice printed no s1\.Y for A=1; see deck\.log"),
    ("s0.Y = 1.8\ns1.Y = failed\n", r"deck\.sp: cannot read s1\.Y = failed for A=1; see deck\.log"),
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
