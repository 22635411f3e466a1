# Flip-flop benches: sequence, judging, CLK to Q and the front

import math
import re
from pathlib import Path

import pytest

from valley import characterise, flipflop, leakage, library, ngspice, truth

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8
DFSR = truth.Flipflop("CLK", "D", "Q", "SET_B", "RESET_B", "reset", "race")
TABLE = '[{name}]\nflipflop = {{ clock = "CLK", data = "D", set = "SET_B", reset = "RESET_B", output = "Q", ' \
        'both = "reset", together = "race" }}\n'


def corners():
    return ngspice.corners(ROOT / "signoff/valley.limits.toml")


def options():
    return ngspice.options(ROOT / "signoff/valley.toml")


def subject(name, path, kit=False, pins=DFSR):
    return flipflop.subject(name, pins, path, kit=kit)


def function_arguments(tmp_path, cell, netlist, table=None):
    arguments = ["function", cell, "--netlist", str(netlist), "--corner", "tt_025C_1v80",
                 "--out", str(tmp_path / "run"), "--library", str(ROOT / "cells/library.toml"),
                 "--limits", str(ROOT / "signoff/valley.limits.toml"), "--config", str(ROOT / "signoff/valley.toml")]
    if table:
        arguments += ["--table", str(table)]
    else:
        arguments += ["--table", str(CASES / "functions.toml")]
    return arguments


def run_main(arguments, capsys):
    status = flipflop.main(arguments)
    printed = capsys.readouterr()
    with capsys.disabled():
        print(printed.out + printed.err)
    return status, printed


# the sequence

def _steps_where(steps, purpose):
    return [(index, step) for index, step in enumerate(steps) if step.purpose.startswith(purpose)]


def test_sequence_covers_every_case_at_both_clock_levels():
    steps = truth.flipflop_steps(DFSR)
    print(f"flipflop: {len(steps)} steps")

    # captures of both levels, and data and falling edges that leave Q alone
    captures = {step.expected["Q"] for _, step in _steps_where(steps, "CLK rises")}
    assert captures == {0, 1}
    for index, step in _steps_where(steps, "CLK falls"):
        assert step.expected["Q"] == steps[index - 1].expected["Q"] or step.follows is not None
    moved = {(step.levels["CLK"], step.levels["D"]) for _, step in _steps_where(steps, "D ")}
    assert moved == {(0, 0), (0, 1), (1, 0), (1, 1)}
    shown = {step.levels["CLK"] for _, step in _steps_where(steps, "D ") if step.levels["D"] != step.expected["Q"]}
    assert shown == {0, 1}
    assert any(step.levels["D"] != step.expected["Q"] for _, step in _steps_where(steps, "CLK falls"))

    # each asynchronous change at each clock level
    for clock in ("low", "high"):
        for purpose in (f"SET_B asserted while CLK is {clock}", f"RESET_B asserted while CLK is {clock}",
                        f"RESET_B released while CLK is {clock}, SET_B still asserted",
                        f"SET_B released while CLK is {clock}, RESET_B still asserted",
                        f"SET_B and RESET_B released together while CLK is {clock}"):
            assert _steps_where(steps, purpose), purpose

    # Q is set at once when RESET_B is released first, and each release is followed by a capture
    for index, step in _steps_where(steps, "RESET_B released while CLK"):
        if "SET_B still asserted" in step.purpose:
            assert step.expected["Q"] == 1
    for index, step in enumerate(steps):
        if "released" in step.purpose and "still asserted" not in step.purpose:
            later = [other for other in steps[index + 1:index + 4] if other.purpose.startswith("CLK rises")]
            assert later, f"no capture after step {index} ({step.purpose})"


def test_both_asserted_follows_the_table_not_the_netlist():
    for both, level in (("reset", 0), ("set", 1)):
        pins = truth.Flipflop("CLK", "D", "Q", "SET_B", "RESET_B", both, "race")
        held = {step.expected["Q"] for step in truth.flipflop_steps(pins)
                if step.levels["SET_B"] == 0 and step.levels["RESET_B"] == 0}
        print(f"flipflop: both = {both} expects Q in {held}")
        assert held == {level}


def test_together_race_checks_only_the_rail_and_then_holds_it():
    steps = truth.flipflop_steps(DFSR)
    races = [index for index, step in enumerate(steps) if step.expected["Q"] is None and step.follows is None]
    assert len(races) == 2
    assert {steps[index].levels["CLK"] for index in races} == {0, 1}
    followers = [step for step in steps if step.follows is not None]
    assert all(step.follows in races for step in followers)
    for together, level in (("set", 1), ("reset", 0)):
        pins = truth.Flipflop("CLK", "D", "Q", "SET_B", "RESET_B", "reset", together)
        released = _steps_where(truth.flipflop_steps(pins), "SET_B and RESET_B released together")
        assert {step.expected["Q"] for _, step in released} == {level}


@pytest.mark.parametrize("pins, absent", [
    (truth.Flipflop("CLK", "D", "Q", reset="RESET_B"), "SET_B"),
    (truth.Flipflop("CLK", "D", "Q", set="SET_B"), "RESET_B"),
])
def test_a_missing_set_or_reset_skips_its_steps(pins, absent):
    steps = truth.flipflop_steps(pins)
    print(f"flipflop: {len(steps)} steps without {absent}")
    assert all(absent not in step.levels and not re.search(rf"\b{absent}\b", step.purpose) for step in steps)
    assert all(step.judged for step in steps)


def test_without_set_or_reset_the_start_is_read_but_not_judged():
    steps = truth.flipflop_steps(truth.Flipflop("CLK", "D", "Q"))
    assert not steps[0].judged
    assert all(step.judged for step in steps[1:])
    assert steps[1].purpose == "CLK rises, capturing D=0"


# judging

def _rows(voltages, steps):
    measured = {truth.key_of(index, "Q"): voltage for index, voltage in enumerate(voltages)}
    return flipflop.function_rows(steps, measured, "Q", VDD)


def _step(expected, follows=None, judged=True):
    return truth.Step({"CLK": 0}, {"Q": expected}, f"step {expected}", follows, judged, "purpose")


@pytest.mark.parametrize("expected, voltage, passes", [
    (1, 1.621, True), (1, 1.619, False),
    (0, 0.179, True), (0, 0.181, False),
    (None, 1.621, True), (None, 1.619, False), (None, 0.179, True), (None, 0.181, False),
])
def test_each_level_just_inside_and_past_its_band(expected, voltage, passes):
    (row,) = _rows([voltage], [_step(expected)])
    print(f"flipflop: {voltage} V expected {expected}: {'pass' if row.passed else 'fail'}")
    assert row.passed is passes


@pytest.mark.parametrize("taken, voltage, passes", [
    (1.80, 1.621, True), (1.80, 1.619, False), (1.80, 0.0, False),
    (0.00, 0.179, True), (0.00, 0.181, False), (0.00, 1.8, False),
])
def test_a_held_race_level_just_inside_and_past_its_band(taken, voltage, passes):
    rows = _rows([taken, voltage], [_step(None), _step(None, follows=0)])
    print(f"flipflop: race took {taken} V, then {voltage} V")
    assert rows[0].passed
    assert rows[1].passed is passes


def test_a_race_between_the_rails_fails_and_so_does_its_hold():
    rows = _rows([0.9, 0.9], [_step(None), _step(None, follows=0)])
    assert [row.passed for row in rows] == [False, False]


def test_an_unjudged_start_passes_at_any_level():
    (row,) = _rows([0.9], [_step(None, judged=False)])
    assert row.passed


@pytest.mark.parametrize("printed, message", [
    ("", r"ngspice printed no s0\.Q for CLK=0 .* at step 0 \(start with RESET_B asserted while CLK is low\)"),
    ("s0.Q = 0\ns1.Q = failed\n", r"cannot read s1\.Q = failed for .* at step 1 \(RESET_B released while CLK is low\)"),
    ("s0.Q = 0\ns1.Q = nan\n", r"cannot read s1\.Q = nan for .* at step 1"),
])
def test_missing_or_garbled_measurement_names_the_step(printed, message):
    entry = truth.Entry("DFSR_1", {}, flipflop=DFSR)
    steps = truth.flipflop_steps(DFSR)
    with pytest.raises(truth.TruthError, match=message) as error:
        truth.voltages(printed, entry, steps, "deck.sp", "deck.log")
    print(f"flipflop: {error.value}")


def test_a_run_that_gives_up_names_its_step():
    entry = truth.Entry("DFSR_1", {}, flipflop=DFSR)
    steps = truth.flipflop_steps(DFSR)
    message = ("ngspice failed on deck.sp (doAnalyses: TRAN:  Timestep too small; time = 1.29e-07, timestep = "
               "2.5e-23: trouble with node \"vreset_b#branch\"); see deck.log")
    found = truth.failed_step(message, entry, steps)
    print(f"flipflop: {found}")
    assert found == f"; it stopped in {steps[43].label}"
    assert "SET_B released while CLK is low, RESET_B still asserted" in found
    assert truth.failed_step("ngspice failed on deck.sp (exit status 1); see deck.log", entry, steps) == ""


# cells, netlists and ports

def test_pins_come_from_the_library_then_the_cases_then_the_kit():
    cells = library.load(ROOT / "cells/library.toml")
    entries = truth.load_table(CASES / "functions.toml")
    assert flipflop.table_flipflop("DFSR_1", cells, entries) == DFSR
    assert flipflop.table_flipflop("DFSR_TG", cells, entries) == DFSR
    assert flipflop.table_flipflop("sky130_fd_sc_hd__dfbbp_1", cells, entries, kit=["sky130_fd_sc_hd__dfbbp_1"]) \
        == DFSR
    for name, message in (("DFSR_9", "DFSR_9 is no flip-flop of the library table or the cases' table"),
                          ("INV_1", "INV_1 is a library cell but not a flip-flop"),
                          ("CASE_LATCH", "CASE_LATCH is in the cases' table but not as a flip-flop")):
        with pytest.raises(flipflop.FlipflopError, match=message):
            flipflop.table_flipflop(name, cells, entries)


def test_an_own_cell_with_an_unnamed_port_is_refused_and_a_kit_cell_leaves_it_open(tmp_path):
    text = (ROOT / "cells/DFSR_1.spice").read_text()
    path = tmp_path / "DFSR_1.spice"
    path.write_text(text.replace("VPWR Q\n", "VPWR Q Q_N\n"))
    with pytest.raises(flipflop.FlipflopError, match="has port Q_N, which the flip-flop table does not name"):
        subject("DFSR_1", path)
    item = subject("DFSR_1", path, kit=True)
    assert item.open_ports == ("Q_N",)


def test_a_missing_pin_is_refused(tmp_path):
    path = tmp_path / "DFSR_1.spice"
    path.write_text((ROOT / "cells/DFSR_1.spice").read_text().replace("SET_B", "PRE_B"))
    with pytest.raises(flipflop.FlipflopError, match="DFSR_1 has no port SET_B"):
        subject("DFSR_1", path)


def test_netlists_and_lef_are_found_in_the_order_given(tmp_path):
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "DFSR_1.spice").write_text("* x\n")
        (tmp_path / folder / "DFSR_1.lef").write_text("# x\n")
    for order in (("first", "second"), ("second", "first")):
        folders = [tmp_path / folder for folder in order]
        assert flipflop.find_netlist("DFSR_1", folders).parent.name == order[0]
        assert flipflop.find_lef("DFSR_1", folders).parent.name == order[0]
    with pytest.raises(flipflop.FlipflopError, match=r"DFSR_1: no netlist DFSR_1\.spice in "):
        flipflop.find_netlist("DFSR_1", [tmp_path / "none"])


def test_missing_netlist_fails(tmp_path, capsys):
    status, printed = run_main(function_arguments(tmp_path, "DFSR_1", tmp_path / "DFSR_1.spice"), capsys)
    assert status == 1
    assert f"flipflop: error: DFSR_1: no netlist {tmp_path / 'DFSR_1.spice'}" in printed.err


def test_unknown_cell_fails(tmp_path, capsys):
    status, printed = run_main(function_arguments(tmp_path, "DFSR_9", ROOT / "cells/DFSR_1.spice"), capsys)
    assert status == 1
    assert "flipflop: error: DFSR_9 is no flip-flop of the library table or the cases' table" in printed.err


def test_unknown_corner_fails(tmp_path, capsys):
    arguments = function_arguments(tmp_path, "DFSR_1", ROOT / "cells/DFSR_1.spice")
    arguments[arguments.index("tt_025C_1v80")] = "nokit_corner"
    status, printed = run_main(arguments, capsys)
    assert status == 1
    assert "no corner nokit_corner" in printed.err


def test_missing_ngspice_fails(tmp_path, capsys, pdk_root, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, printed = run_main(function_arguments(tmp_path, "DFSR_1", ROOT / "cells/DFSR_1.spice"), capsys)
    assert status == 1
    assert "ngspice is not installed or not on PATH" in printed.err
    assert "DFSR_1 failed at tt_025C_1v80 (no result)" in printed.err


# the function bench in ngspice, one run a test

def test_function_bench_passes_on_the_schematic(tmp_path, capsys, pdk_root):
    print("flipflop: running DFSR_1's schematic at tt_025C_1v80")
    status, printed = run_main(function_arguments(tmp_path, "DFSR_1", ROOT / "cells/DFSR_1.spice"), capsys)
    assert status == 0
    steps = truth.flipflop_steps(DFSR)
    rows = [line for line in printed.out.splitlines() if line[:4].strip().isdigit()]
    assert len(rows) == len(steps)
    assert all(" pass " in row or " read " in row for row in rows)
    assert "DFSR_1 at tt_025C_1v80: 83 steps, pass" in printed.out
    races = [line for line in printed.out.splitlines() if "released together" in line and " left " in line]
    assert len(races) == 2
    assert all(line.endswith(("left Q=0", "left Q=1")) for line in races)


def _planted(tmp_path, name):
    table = tmp_path / "functions.toml"
    table.write_text(TABLE.format(name=name))
    return function_arguments(tmp_path, name, CASES / f"{name}.spice", table)


def test_planted_d_and_set_b_exchange_fails_naming_the_step(tmp_path, capsys, pdk_root):
    print("flipflop: running DFSR_1 with D and SET_B exchanged")
    status, printed = run_main(_planted(tmp_path, "FF_DFSR_SWAPPED"), capsys)
    assert status == 1
    assert ("flipflop: FF_DFSR_SWAPPED at tt_025C_1v80: step 1 (RESET_B released while CLK is low): Q is 1.800 V, "
            "expected 0") in printed.err
    assert "FF_DFSR_SWAPPED at tt_025C_1v80: 83 steps, fail" in printed.out


def test_planted_missing_slave_reset_fails_naming_the_step(tmp_path, capsys, pdk_root):
    print("flipflop: running DFSR_1 without the slave's reset pull-up")
    status, printed = run_main(_planted(tmp_path, "FF_DFSR_NO_SLAVE_RESET"), capsys)
    assert status == 1
    assert ("FF_DFSR_NO_SLAVE_RESET at tt_025C_1v80: step 23 (RESET_B asserted while CLK is low): Q is 1.800 V, "
            "expected 0") in printed.err

    # with CLK high the master's reset reaches XS through the slave's input
    assert "step 26 (RESET_B asserted while CLK is high)" not in printed.err


# CLK to Q

def _printed_edges(**values):
    text = {"rise.delay": "1.9e-10", "rise.before": "0", "rise.after": "1.8",
            "fall.delay": "3.0e-10", "fall.before": "1.8", "fall.after": "0"}
    text.update({key.replace("_", "."): value for key, value in values.items()})
    return "\n".join(f"{key} = {value}" for key, value in text.items() if value is not None) + "\n"


def _item():
    return flipflop.Subject("DFSR_1", DFSR, ROOT / "cells/DFSR_1.spice", [], 32)


def test_clk2q_reads_each_edge():
    corner = corners()["tt_025C_1v80"]
    found = flipflop.clk2q_figures(_printed_edges(), _item(), corner, flipflop.EDGES, "deck.sp", "deck.log")
    assert found == {"rise": 1.9e-10, "fall": 3.0e-10}


@pytest.mark.parametrize("values, message", [
    ({"rise_after": None}, r"ngspice printed no rise\.after"),
    ({"fall_delay": "failed"}, r"cannot read fall\.delay = failed"),
    ({"rise_before": "1.8"}, r"Q is 1\.800 V before the CLK edge of its rise, not low"),
    ({"rise_before": "0.181"}, r"Q is 0\.181 V before the CLK edge of its rise, not low"),
    ({"fall_after": "1.8"}, r"Q is 1\.800 V at the end of the run of its fall, not low"),
    ({"fall_after": "0.181"}, r"Q is 0\.181 V at the end of the run of its fall, not low"),
    ({"rise_after": "1.619"}, r"Q is 1\.619 V at the end of the run of its rise, not high"),
    ({"rise_delay": "-1e-12"}, r"CLK to Q rise reads -1e-12 s"),
])
def test_clk2q_refuses_a_missing_garbled_or_swapped_edge(values, message):
    corner = corners()["tt_025C_1v80"]
    with pytest.raises(flipflop.FlipflopError, match=message) as error:
        flipflop.clk2q_figures(_printed_edges(**values), _item(), corner, flipflop.EDGES, "deck.sp", "deck.log")
    print(f"flipflop: {error.value}")


@pytest.mark.parametrize("values", [{"rise_before": "0.179"}, {"fall_after": "0.179"}, {"rise_after": "1.621"}])
def test_clk2q_takes_levels_just_inside_the_band(values):
    corner = corners()["tt_025C_1v80"]
    assert flipflop.clk2q_figures(_printed_edges(**values), _item(), corner, flipflop.EDGES, "deck.sp", "deck.log")


def test_clk2q_deck_states_its_point(pdk_root):
    corner = corners()["tt_025C_1v80"]
    text = flipflop.clk2q_deck(_item(), corner, "gmin=1e-15")
    lines = text.splitlines()
    print(f"flipflop: deck of {len(lines)} lines")
    ramp = characterise.ramp_ns(0.15)
    assert math.isclose(ramp, 0.25)
    assert ".option gmin=1e-15" in lines
    assert "cQ Q 0 0.004p" in lines
    assert "alter @vclk[pwl] = [ 0 0 1e-10 0 3.5e-10 1.8 1e-09 1.8 1.25e-09 0 3e-09 0 3.25e-09 1.8 ]" in lines
    assert "alter @vd[pwl] = [ 0 0 1.5e-09 0 1.75e-09 1.8 ]" in lines
    assert "alter @vd[pwl] = [ 0 1.8 1.5e-09 1.8 1.75e-09 0 ]" in lines
    assert sum(line.startswith("tran 1.5e-12 5e-09") for line in lines) == 2
    assert "meas tran rise_delay trig v(clk) val=0.9 td=3e-09 rise=1 targ v(q) val=0.9 td=3e-09 rise=1" in lines
    assert "meas tran fall_delay trig v(clk) val=0.9 td=3e-09 rise=1 targ v(q) val=0.9 td=3e-09 fall=1" in lines


def test_clk2q_agrees_with_a_tenth_of_the_step(tmp_path, pdk_root):
    corner = corners()["tt_025C_1v80"]
    item = subject("DFSR_1", ROOT / "cells/DFSR_1.spice")
    print("flipflop: CLK to Q of DFSR_1's schematic at tt_025C_1v80, at the product's step and rise at a tenth")
    product = flipflop.run_clk2q(item, corner, options(), tmp_path / "product")
    fine = flipflop.run_clk2q(item, corner, options(), tmp_path / "tenth", edges=("rise",), step_scale=0.1)
    rise, fall = product["rise"], product["fall"]
    print(f"flipflop: DFSR_1 rise {rise * 1e12:.3f} ps against {fine['rise'] * 1e12:.3f} ps at a tenth of the "
          f"step; fall {fall * 1e12:.3f} ps")
    assert characterise.within_step(rise, fine["rise"], characterise.STEP_FLOOR_S)

    # the bound would catch the edges swapped or a delay off by a factor of 2
    assert not characterise.within_step(fall, fine["rise"], characterise.STEP_FLOOR_S)
    assert not characterise.within_step(2 * rise, fine["rise"], characterise.STEP_FLOOR_S)


def test_clk2q_refuses_an_inverted_q(tmp_path, pdk_root):
    corner = corners()["tt_025C_1v80"]
    item = subject("FF_DFSR_QB", CASES / "FF_DFSR_QB.spice")
    with pytest.raises(flipflop.FlipflopError, match=r"Q is 1\.800 V before the CLK edge of its rise, not low"):
        flipflop.run_clk2q(item, corner, options(), tmp_path / "run")


# the front

LEF = "MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {width} BY {height} ;\n  SITE unitvs ;\nEND {name}\n"


def _lef(folder, name, width, height=2.38):
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.lef"
    path.write_text(LEF.format(name=name, width=width, height=height))
    return path


def test_macro_size_reads_the_kit_lef(pdk_root):
    path = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    assert flipflop.macro_size(path, "sky130_fd_sc_hd__dfbbp_1") == (11.96, 2.72)


@pytest.mark.parametrize("text, message", [
    ("MACRO A\n  SIZE 1.38 2.38 ;\nEND A\n", "macro A has no SIZE"),
    ("MACRO A\n  CLASS CORE ;\nEND A\n", "macro A has no SIZE"),
    ("MACRO B\n  SIZE 1.38 BY 2.38 ;\nEND B\n", "no macro A"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    path = tmp_path / "A.lef"
    path.write_text(text)
    with pytest.raises(flipflop.FlipflopError, match=message):
        flipflop.macro_size(path, "A")


def test_width_off_the_site_fails():
    assert flipflop.sites(14.26, "DFSR_1") == 31
    with pytest.raises(flipflop.FlipflopError, match="not a whole number of 0.46 um sites"):
        flipflop.sites(14.3, "DFSR_1")


def _fake_leakage(means):
    calls = []

    def bench(name, netlist_path, corners, spice_options, folder, jobs=1, progress=print, flipflop=None):
        calls.append((name, flipflop))
        return {corner.name: {"mean": means[name] * (1 + index), "worst": 2 * means[name] * (1 + index),
                              "worst_state": "CLK=0 Q=1", "held": {}, "asserted": {}}
                for index, corner in enumerate(corners)}
    return bench, calls


def _fake_clk2q(items, corners, spice_options, folder, jobs=1, progress=print):
    return {item.name: {corner.name: {"rise": 1e-10 * (index + 1), "fall": 2e-10 * (index + 1)}
                        for corner in corners} for index, item in enumerate(items)}


def _front(tmp_path, extra=()):
    _lef(tmp_path / "lef", "DFSR_1", 14.26)
    _lef(tmp_path / "lef", "DFSR_TG", 14.72)
    kit = _lef(tmp_path / "kit", "sky130_fd_sc_hd__dfbbp_1", 11.96, 2.72)
    return ["front", "--cell", "DFSR_1", "--cell", "DFSR_TG", "--kit", "sky130_fd_sc_hd__dfbbp_1",
            "--out", str(tmp_path / "flipflop.md"), "--lef-dir", str(tmp_path / "lef"), "--kit-lef", str(kit),
            "--netlist-dir", str(ROOT / "cells"), "--netlist-dir", str(CASES),
            "--netlist-dir", str(ROOT / "tests/fixtures/leakage"), "--run", str(tmp_path / "run"),
            "--library", str(ROOT / "cells/library.toml"), "--table", str(CASES / "functions.toml"),
            "--limits", str(ROOT / "signoff/valley.limits.toml"), "--config", str(ROOT / "signoff/valley.toml"),
            *extra]


@pytest.fixture
def kit_netlist():
    path = ROOT / "tests/fixtures/leakage/sky130_fd_sc_hd__dfbbp_1.spice"
    assert path.is_file(), f"{path} is missing"
    return path


def test_front_writes_sizes_leakage_ratios_and_delays(tmp_path, capsys, monkeypatch, kit_netlist):
    bench, calls = _fake_leakage({"DFSR_1": 30e-12, "DFSR_TG": 45e-12, "sky130_fd_sc_hd__dfbbp_1": 20e-12})
    monkeypatch.setattr(leakage, "flipflop_leakage", bench, raising=False)
    monkeypatch.setattr(flipflop, "clk2q_all", _fake_clk2q)
    status, printed = run_main(_front(tmp_path), capsys)
    assert status == 0
    text = (tmp_path / "flipflop.md").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by valley.flipflop (python -m valley.flipflop front --cell DFSR_1 ")

    # 31 sites of 0.46 by 2.38 um, 26 of 0.46 by 2.72 um; means 30, 45 and 20 pW at tt, twice that at ss
    assert "| DFSR_1 | 32 | 31 | 33.939 | 30.000 | 60.000 | 1.50 | 60.000 | 120.000 | 1.50 |" in lines
    assert "| DFSR_TG | 32 | 32 | 35.034 | 45.000 | 90.000 | 2.25 | 90.000 | 180.000 | 2.25 |" in lines
    assert "| sky130_fd_sc_hd__dfbbp_1 | 40 | 26 | 32.531 | 20.000 | 40.000 | 1.00 | 40.000 | 80.000 | 1.00 |" in lines
    assert "| DFSR_TG | 0.2000 | 0.4000 | 0.2000 | 0.4000 |" in lines
    assert "| sky130_fd_sc_hd__dfbbp_1 | 0.3000 | 0.6000 | 0.3000 | 0.6000 |" in lines
    assert [name for name, _ in calls] == ["DFSR_1", "DFSR_TG", "sky130_fd_sc_hd__dfbbp_1"]
    assert calls[0][1]["reset"] == "RESET_B" and calls[0][1]["both"] == "reset"


def test_front_without_the_leakage_bench_fails(tmp_path, capsys, monkeypatch, kit_netlist):
    monkeypatch.delattr(leakage, "flipflop_leakage", raising=False)
    monkeypatch.setattr(flipflop, "clk2q_all", _fake_clk2q)
    status, printed = run_main(_front(tmp_path), capsys)
    assert status == 1
    assert "valley.leakage has no flipflop_leakage" in printed.err
    assert not (tmp_path / "flipflop.md").exists()


@pytest.mark.parametrize("mean", [math.nan, 0.0, None])
def test_front_refuses_a_leakage_figure_it_cannot_use(tmp_path, capsys, monkeypatch, kit_netlist, mean):
    bench, _ = _fake_leakage({"DFSR_1": 30e-12, "DFSR_TG": 45e-12, "sky130_fd_sc_hd__dfbbp_1": 20e-12})

    def broken(name, *arguments, **options):
        figures = bench(name, *arguments, **options)
        figures["ss_100C_1v60"]["mean"] = mean
        return figures
    monkeypatch.setattr(leakage, "flipflop_leakage", broken, raising=False)
    monkeypatch.setattr(flipflop, "clk2q_all", _fake_clk2q)
    status, printed = run_main(_front(tmp_path), capsys)
    assert status == 1
    assert f"DFSR_1: the leakage bench gave mean = {mean!r} at ss_100C_1v60" in printed.err


def test_front_of_a_candidate_that_was_not_laid_out(tmp_path, capsys, monkeypatch, kit_netlist):
    # DFSR_TG runs on its schematic, with no size and a sentence that says so
    bench, calls = _fake_leakage({"DFSR_1": 30e-12, "DFSR_TG": 45e-12, "sky130_fd_sc_hd__dfbbp_1": 20e-12})
    monkeypatch.setattr(leakage, "flipflop_leakage", bench, raising=False)
    monkeypatch.setattr(flipflop, "clk2q_all", _fake_clk2q)
    arguments = _front(tmp_path)
    at = arguments.index("DFSR_TG")
    arguments[at - 1:at + 1] = ["--unplaced", "DFSR_TG", "--cells-dir", str(CASES)]
    (tmp_path / "lef" / "DFSR_TG.lef").unlink()
    status, printed = run_main(arguments, capsys)
    assert status == 0, printed.err
    lines = (tmp_path / "flipflop.md").read_text().splitlines()
    assert "| DFSR_TG (schematic) | 32 | not laid out | none | 45.000 | 90.000 | 2.25 | 90.000 | 180.000 | 2.25 |" in lines
    assert any(line.startswith("The generator could not lay out DFSR_TG, so its row gives the figures of the "
                               "schematic netlist") for line in lines)
    assert calls[1][0] == "DFSR_TG"

    # a candidate named both ways is refused
    status, printed = run_main([*_front(tmp_path), "--unplaced", "DFSR_TG"], capsys)
    assert status == 1 and "DFSR_TG: both a --cell and --unplaced" in printed.err


def test_front_with_a_missing_lef_or_a_wrong_kit_fails(tmp_path, capsys, monkeypatch, kit_netlist):
    monkeypatch.setattr(flipflop, "clk2q_all", _fake_clk2q)
    arguments = _front(tmp_path)
    arguments[arguments.index("DFSR_TG")] = "DFSR_C2MOS"
    status, printed = run_main(arguments, capsys)
    assert status == 1
    assert "DFSR_C2MOS: no DFSR_C2MOS.lef in" in printed.err

    arguments = _front(tmp_path)
    arguments[arguments.index("sky130_fd_sc_hd__dfbbp_1")] = "nokit"
    status, printed = run_main(arguments, capsys)
    assert status == 1
    assert "nokit: no netlist nokit.spice in" in printed.err
