# Characteriser: decks, picking, tables and failures

import importlib.util
import json
import re
import shutil
import subprocess

import pytest

from valley import characterise, library, liberty, logic, ngspice
from valley.characterise import LOADS_PF, SLEWS_NS, Point

from conftest import ROOT

CORNER = ngspice.Corner("tt_025C_1v80", "tt", 1.8, 25)


def logic_cell(function, name="CELL"):
    return library.Cell(name, "logic", "", {"Y": logic.Expression(function)})


def candidate(state, delay, slew=1e-11, energy=1e-15):
    return {"state": state, "delay": delay, "slew": slew, "energy": energy, "capacitance": 1e-15}


def test_ramp_spans_the_slew_thresholds():
    assert characterise.ramp_ns(0.06) == pytest.approx(0.1)


def test_inverter_has_both_edges_on_the_whole_grid():
    points = characterise.timing_points(logic_cell("!A"))
    assert len(points) == 2 * len(SLEWS_NS) * len(LOADS_PF)
    assert {point.output_rises for point in points if point.rising} == {False}
    assert {point.output_rises for point in points if not point.rising} == {True}


def test_xor_runs_every_side_state():
    points = characterise.timing_points(logic_cell("A^B"))
    assert len(points) == 2 * 2 * 2 * len(SLEWS_NS) * len(LOADS_PF)
    sides = {(point.pin, point.side, point.rising, point.output_rises) for point in points}
    assert ("A", (("B", 1),), True, False) in sides
    assert ("A", (("B", 0),), True, True) in sides


def test_pick_worst_takes_the_larger_delay_in_either_order():
    slow = candidate({"B": 0}, 3e-11)
    fast = candidate({"B": 1}, 2e-11)
    assert characterise.pick_worst([slow, fast]) is slow
    assert characterise.pick_worst([fast, slow]) is slow


def test_pick_worst_keeps_the_first_of_equal_delays():
    first = candidate({"B": 0}, 2e-11)
    second = candidate({"B": 1}, 2e-11)
    assert characterise.pick_worst([first, second]) is first


def test_pick_worst_of_nothing_fails():
    with pytest.raises(characterise.CharacteriseError, match="no side state"):
        characterise.pick_worst([])


def _xor_tables(order):
    cell = logic_cell("A^B")
    points = characterise.timing_points(cell)
    measured = {}
    for point in points:
        side = dict(point.side)
        # side state B=1 is slower at every point, with a faster slew, so the slew shows which state was taken
        slow = side.get("B", side.get("A")) == order
        measured[point.index] = candidate(side, 5e-11 if slow else 4e-11, 2e-11 if slow else 3e-11,
                                          2e-15 if slow else 4e-15)
    return characterise.tables(points, measured)


@pytest.mark.parametrize("order", [0, 1])
def test_tables_take_delay_and_slew_of_the_slowest_side_state(order):
    arcs = _xor_tables(order)
    arc = next(entry for entry in arcs if entry["pin"] == "A")
    assert arc["cell_rise"][2][3] == pytest.approx(0.05)
    assert arc["rise_transition"][2][3] == pytest.approx(0.02)
    assert arc["rise_state"][2][3] == f"{'' if order else '!'}B"
    assert arc["rise_power"][2][3] == pytest.approx(0.003)


def _edge_tables(function, order=0):
    """Tables of a made-up cell whose delay tells the side state and the input edge apart."""
    cell = logic_cell(function)
    points = characterise.timing_points(cell)
    measured = {}
    for point in points:
        side = dict(point.side)
        delay = 1e-11 * (1 + 2 * abs(sum(side.values()) - order) + point.rising)
        measured[point.index] = candidate(side, delay, delay / 2, delay * 1e-4)
    return characterise.tables(points, measured)


def test_xor_tables_keep_each_side_state():
    arc = next(entry for entry in _edge_tables("A^B") if entry["pin"] == "A")
    states = {entry["when"]: entry for entry in arc["states"]}
    print(f"characterise: A to Y has side states {', '.join(states)}")
    assert list(states) == ["!B", "B"]
    assert [entry["state"] for entry in arc["states"]] == [{"B": 0}, {"B": 1}]
    # B=0: A rising makes Y rise (0.02 ns), A falling makes it fall (0.01 ns); B=1 the other way round
    assert states["!B"]["cell_rise"][4][1] == pytest.approx(0.02)
    assert states["!B"]["cell_fall"][4][1] == pytest.approx(0.01)
    assert states["B"]["cell_rise"][4][1] == pytest.approx(0.03)
    assert states["B"]["cell_fall"][4][1] == pytest.approx(0.04)
    assert states["B"]["fall_transition"][4][1] == pytest.approx(0.02)
    assert states["!B"]["rise_power"][4][1] == pytest.approx(0.002)
    assert states["B"]["fall_power"][4][1] == pytest.approx(0.004)


@pytest.mark.parametrize("order, rise, fall", [(0, (0.03, "A"), (0.04, "A")), (1, (0.04, "!A"), (0.03, "!A"))])
def test_xor_default_tables_take_the_slower_state_of_each_edge(order, rise, fall):
    arc = next(entry for entry in _edge_tables("A^B", order) if entry["pin"] == "B")
    assert (arc["cell_rise"][0][6], arc["rise_state"][0][6]) == (pytest.approx(rise[0]), rise[1])
    assert (arc["cell_fall"][0][6], arc["fall_state"][0][6]) == (pytest.approx(fall[0]), fall[1])
    # energy of the default tables is the mean of the side states
    assert arc["rise_power"][0][6] == pytest.approx(0.0025)


def test_inverter_has_no_side_states():
    assert "states" not in _edge_tables("!A")[0]


def test_unate_pin_with_several_side_states_keeps_them():
    arc = next(entry for entry in _edge_tables("A&(B|C)") if entry["pin"] == "A")
    assert [entry["when"] for entry in arc["states"]] == ["!B&C", "B&!C", "B&C"]
    assert arc["states"][2]["cell_rise"][0][0] == pytest.approx(0.06)


def _transition(values):
    table = [[0.01] * len(LOADS_PF) for _ in SLEWS_NS]
    table[-1] = list(values)
    return table


def test_max_capacitance_interpolates_where_the_transition_reaches_the_limit():
    # the worst transition rises from 1.0 ns at 0.025 pF to 2.0 ns at 0.06 pF, so the limit of 1.5 ns is
    # reached halfway: 0.025 + 0.5 * 0.035 = 0.0425 pF
    arc = {"output": "Y", "rise_transition": _transition([0.1, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0]),
           "fall_transition": _transition([0.1] * 7)}
    assert characterise.max_capacitance([arc])["Y"] == pytest.approx(0.0425)


@pytest.mark.parametrize("swap", [False, True])
def test_max_capacitance_takes_the_tighter_edge_in_either_order(swap):
    early = _transition([0.1, 0.2, 0.3, 1.0, 2.0, 3.0, 4.0])
    late = _transition([0.1, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0])
    rise, fall = (late, early) if swap else (early, late)
    arc = {"output": "Y", "rise_transition": rise, "fall_transition": fall}
    assert characterise.max_capacitance([arc])["Y"] == pytest.approx(0.01 + 0.5 * 0.015)


def test_max_capacitance_just_past_the_limit_at_the_first_load():
    arc = {"output": "Y", "rise_transition": _transition([1.5001] + [2.0] * 6),
           "fall_transition": _transition([0.1] * 7)}
    assert characterise.max_capacitance([arc])["Y"] == pytest.approx(LOADS_PF[0])


def test_max_capacitance_is_the_last_load_when_the_limit_is_never_reached():
    arc = {"output": "Y", "rise_transition": _transition([1.5] * 7), "fall_transition": _transition([0.1] * 7)}
    assert characterise.max_capacitance([arc])["Y"] == LOADS_PF[-1]


def _printed(key, **values):
    numbers = {"delay": "5e-11", "slew": "4e-11", "qpwr": "-2e-14", "qpb": "-1e-16", "qin": "-4e-15",
               "final.Y": "1.799", "end": "1e-9"}
    numbers.update({name.replace("_", "."): text for name, text in values.items()})
    return {f"{key}.{name}": text for name, text in numbers.items()}


LEAKAGE = [{"state": {"A": 0}, "supply_w": 1e-13, "input_w": 0.0, "power_w": 1e-13},
           {"state": {"A": 1}, "supply_w": 3e-12, "input_w": 0.0, "power_w": 3e-12}]


def test_energy_and_capacitance_by_hand():
    cell = logic_cell("!A")
    point = Point(7, "A", "Y", (), False, True, 0, 3)
    result = characterise.measure(point, _printed("p7"), cell, CORNER, LEAKAGE, "deck.sp", "deck.log")
    # 1.8 V x 20.1 fC from VPWR and VPB, less 0.1 pW of the state A=0 after the edge for 1 ns and the
    # 17.99 fC that VPWR put on the 10 fF load, which the run left at 1.799 V
    supplied = 1.8 * 2.01e-14
    expected = supplied - 1e-13 * 1e-9 - 1e-14 * 1.799 * 1.8
    assert result["energy"] == pytest.approx(expected)
    # input falling: 4 fC flows back into the source, 4 fC / 1.8 V = 2.22 fF
    assert result["capacitance"] == pytest.approx(-4e-15 / 1.8)


def test_energy_of_a_falling_output_keeps_the_load():
    cell = logic_cell("!A")
    point = Point(3, "A", "Y", (), True, False, 0, 3)
    result = characterise.measure(point, _printed("p3", final_Y="0.001", qin="4e-15"), cell, CORNER, LEAKAGE,
                                  "deck.sp", "deck.log")
    assert result["energy"] == pytest.approx(1.8 * 2.01e-14 - 3e-12 * 1e-9)
    assert result["capacitance"] == pytest.approx(4e-15 / 1.8)


# leakage of 1 nW in one state and 1 pW in the other, over a run of 20 ns: 20 fJ against 0.02 fJ
STRONG = [{"state": {"A": 0}, "supply_w": 1e-9, "input_w": 0.0, "power_w": 1e-9},
          {"state": {"A": 1}, "supply_w": 1e-12, "input_w": 0.0, "power_w": 1e-12}]


@pytest.mark.parametrize("leakage", [STRONG, [{**row, "state": {"A": 1 - row["state"]["A"]}} for row in STRONG]])
@pytest.mark.parametrize("point", [Point(7, "A", "Y", (), False, True, 0, 3),
                                   Point(3, "A", "Y", (), True, False, 0, 3)])
def test_energy_takes_the_leakage_of_the_state_after_the_edge(point, leakage):
    after = 0 if point.output_rises else 1
    leak = next(row["supply_w"] for row in leakage if row["state"] == {"A": after})
    final = "1.799" if point.output_rises else "0.001"
    result = characterise.measure(point, _printed(point.key, end="2e-8", final_Y=final), logic_cell("!A"), CORNER,
                                  leakage, "deck.sp", "deck.log")
    expected = 1.8 * 2.01e-14 - leak * 2e-8 - (1e-14 * 1.799 * 1.8 if point.output_rises else 0.0)
    print(f"characterise: A={after} after the edge leaks {leak * 1e12:g} pW, energy {result['energy'] * 1e15:.4f} fJ")
    assert result["energy"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("values, words", [
    ({"final_Y": "1.70"}, "ends at 1.7 V, not 1.8 V"),
    ({"delay": "nan-ish"}, "reads 'nan-ish'"),
    ({"slew": "nan"}, "reads 'nan'"),
    ({"qpwr": "inf"}, "reads 'inf'"),
])
def test_bad_measurement_names_deck_and_log(values, words):
    cell = logic_cell("!A")
    point = Point(7, "A", "Y", (), False, True, 0, 3)
    with pytest.raises(characterise.CharacteriseError, match=words) as error:
        characterise.measure(point, _printed("p7", **values), cell, CORNER, LEAKAGE, "deck.sp", "deck.log")
    assert "deck.sp" in str(error.value) and "deck.log" in str(error.value)


def test_missing_measurement_names_deck_and_log():
    cell = logic_cell("!A")
    point = Point(7, "A", "Y", (), False, True, 0, 3)
    printed = _printed("p7")
    del printed["p7.slew"]
    with pytest.raises(characterise.CharacteriseError, match="p7.slew is missing; see deck.sp and deck.log"):
        characterise.measure(point, printed, cell, CORNER, LEAKAGE, "deck.sp", "deck.log")


# settling limit: 0.2% of the supply from the target rail, 3.6 mV at 1.8 V

RISING = Point(7, "A", "Y", (), False, True, 0, 3)
FALLING = Point(3, "A", "Y", (), True, False, 0, 3)


@pytest.mark.parametrize("point, final", [(RISING, "1.7965"), (FALLING, "0.0035")])
def test_output_just_inside_the_settling_limit_passes(point, final):
    cell = logic_cell("!A", "INV_1")
    result = characterise.measure(point, _printed(point.key, final_Y=final), cell, CORNER, LEAKAGE,
                                  "deck.sp", "deck.log")
    print(f"characterise: Y {'rising' if point.output_rises else 'falling'} to {final} V settles, "
          f"delay {result['delay'] * 1e12:.0f} ps")
    assert result["delay"] == pytest.approx(5e-11)


@pytest.mark.parametrize("point, final, words", [
    (RISING, "1.7963", "INV_1 Y ends at 1.796 V, not 1.8 V, in point p7 (A fall)"),
    (FALLING, "0.0037", "INV_1 Y ends at 0.0037 V, not 0 V, in point p3 (A rise)"),
])
def test_output_just_past_the_settling_limit_fails(point, final, words):
    cell = logic_cell("!A", "INV_1")
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.measure(point, _printed(point.key, final_Y=final), cell, CORNER, LEAKAGE, "deck.sp", "deck.log")
    message = str(error.value)
    print(f"characterise: {message}")
    assert message.startswith(words)
    assert message.endswith("see deck.sp and deck.log")


def test_missing_final_level_fails():
    printed = _printed("p7")
    del printed["p7.final.Y"]
    with pytest.raises(characterise.CharacteriseError, match="p7.final.Y is missing; see deck.sp and deck.log"):
        characterise.measure(RISING, printed, logic_cell("!A", "INV_1"), CORNER, LEAKAGE, "deck.sp", "deck.log")


def test_garbled_final_level_fails():
    printed = _printed("p7", final_Y="1.7.9")
    with pytest.raises(characterise.CharacteriseError,
                       match=re.escape("p7.final.Y reads '1.7.9'; see deck.sp and deck.log")):
        characterise.measure(RISING, printed, logic_cell("!A", "INV_1"), CORNER, LEAKAGE, "deck.sp", "deck.log")


# step limit: a run that reaches the end of its window has not settled

def test_run_just_inside_its_window_passes():
    window = characterise.window_s(RISING)
    printed = _printed("p7", end=f"{window * 0.9999:.9e}")
    result = characterise.measure(RISING, printed, logic_cell("!A", "INV_1"), CORNER, LEAKAGE, "deck.sp", "deck.log")
    print(f"characterise: a run of {window * 1e9:.3f} ns less 0.01% is accepted")
    assert result["delay"] == pytest.approx(5e-11)


def test_run_that_lasts_its_window_fails_naming_the_deck():
    window = characterise.window_s(RISING)
    printed = _printed("p7", end=f"{window:.9e}")
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.measure(RISING, printed, logic_cell("!A", "INV_1"), CORNER, LEAKAGE, "deck.sp", "deck.log")
    message = str(error.value)
    print(f"characterise: {message}")
    assert message.startswith(f"INV_1 has not settled after {characterise.STEP_LIMIT} steps of ")
    assert "in point p7 (A fall); see deck.sp and deck.log" in message


def test_held_run_past_its_window_passes_at_its_fixed_end():
    window = characterise.window_s(RISING)
    until = 2 * window
    result = characterise.measure(RISING, _printed("p7", end=f"{until:.9e}"), logic_cell("!A", "INV_1"), CORNER,
                                  LEAKAGE, "deck.sp", "deck.log", until_s=until)
    assert result["end"] == pytest.approx(until)


@pytest.mark.parametrize("share", [0.99999, 1.00001])
def test_held_run_that_ends_off_its_fixed_end_fails(share):
    until = 30e-9
    printed = _printed("p7", end=f"{until * share:.9e}")
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.measure(RISING, printed, logic_cell("!A", "INV_1"), CORNER, LEAKAGE, "deck.sp", "deck.log",
                             until_s=until)
    message = str(error.value)
    print(f"characterise: {message}")
    assert message.startswith("INV_1 run ends at ") and "not at its fixed end of 30 ns" in message


def test_missing_end_fails():
    printed = _printed("p7")
    del printed["p7.end"]
    with pytest.raises(characterise.CharacteriseError, match="p7.end is missing; see deck.sp and deck.log"):
        characterise.measure(RISING, printed, logic_cell("!A", "INV_1"), CORNER, LEAKAGE, "deck.sp", "deck.log")


def test_leakage_counts_both_supplies_and_the_high_inputs():
    printed = {"s0.vpwr": "-1e-13", "s0.vpb": "-2e-13", "s0.a": "0",
               "s1.vpwr": "-1e-15", "s1.vpb": "-1e-12", "s1.a": "-5e-16"}
    table = characterise.leakage([{"A": 0}, {"A": 1}], printed, CORNER, "deck.sp", "deck.log")
    assert table[0]["power_w"] == pytest.approx(1.8 * 3e-13)
    assert table[1]["supply_w"] == pytest.approx(1.8 * 1.001e-12)
    assert table[1]["input_w"] == pytest.approx(1.8 * 5e-16)


def test_deck_starts_with_its_title_and_has_one_tran_a_point(tmp_path, pdk_root):
    cell = logic_cell("!A", "INV_1")
    points = characterise.timing_points(cell)
    states = list(enumerate(logic.states(cell.inputs)))
    text = characterise.deck(cell, CORNER, tmp_path / "INV_1.spice", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                             "gmin=1e-15", points, states, ", batch 0 of 1")
    assert text.splitlines()[0] == "INV_1 characterisation at tt_025C_1v80, batch 0 of 1"
    assert text.count("\ntran ") == len(points) == 98
    assert text.count("\nop\n") == len(states) == 2
    assert ".option gmin=1e-15" in text
    assert "\n.lib " not in text


def test_run_stops_once_the_ramp_is_over_and_every_output_settles(tmp_path, pdk_root):
    cell = library.Cell("HALF", "logic", "", {"S": logic.Expression("A^B"), "C": logic.Expression("A&B")})
    point = next(point for point in characterise.timing_points(cell)
                 if point.pin == "A" and point.output == "S" and point.side == (("B", 1),) and point.rising
                 and (point.slew, point.load) == (2, 3))
    lines = characterise.point_lines(point, cell, CORNER)
    stop = next(line for line in lines if line.startswith("stop "))
    print(f"characterise: {stop}")
    # A rises with B high: S falls, C rises; the ramp of 0.07 ns / 0.6 starts at 0.02 ns
    quiet = " ".join(f"when v(f{supply}) > -1e-07 when v(f{supply}) < 1e-07"
                     for supply in ("vpwr", "vpb", "vgnd", "vnb"))
    assert stop == f"stop when time > 1.36667e-10 {quiet} when v(c) > 1.7964 when v(s) < 0.0036"
    saved = next(line for line in lines if line.startswith("save ")).split()
    assert {"v(fvpwr)", "v(fvpb)", "v(fvgnd)", "v(fvnb)"} <= set(saved)
    tran = next(line for line in lines if line.startswith("tran "))
    step = characterise.step_s(point)
    # a fiftieth of 20 ps, a quarter of 20 kOhm times 10 fF and a fiftieth of the ramp
    assert step == pytest.approx((20e-12 + 50e-12 + 0.07e-9 / 0.6 / 50) / 50)
    # each supply's filter: ten steps on 1 MOhm
    filters = [line for line in lines if line.startswith("alter cf")]
    assert filters == [f"alter cf{supply} c={10 * step / 1e6:.6g}" for supply in ("VPWR", "VPB", "VGND", "VNB")]
    assert tran == f"tran {step:.4g} {characterise.window_s(point):.6g} 0 {step:.4g}"
    assert characterise.window_s(point) == pytest.approx(0.02e-9 + 0.07e-9 / 0.6 + characterise.STEP_LIMIT * step)


def test_tighter_stop_scales_the_settling_band_and_the_quiet_limit():
    cell = logic_cell("!A", "INV_1")
    lines = characterise.point_lines(RISING, cell, CORNER, stop_scale=0.1)
    stop = next(line for line in lines if line.startswith("stop "))
    print(f"characterise: {stop}")
    # 0.02% of 1.8 V is 0.36 mV, and a tenth of 0.1 uA is 10 nA
    assert stop.endswith("when v(fvnb) > -1e-08 when v(fvnb) < 1e-08 when v(y) > 1.79964")
    assert stop.count("1e-08") == 8 and "1e-07" not in stop
    plain = characterise.point_lines(RISING, cell, CORNER)
    assert [line for line in lines if not line.startswith("stop ")] == \
        [line for line in plain if not line.startswith("stop ")]


def test_held_run_has_no_stop_and_ends_at_its_fixed_time():
    cell = logic_cell("!A", "INV_1")
    lines = characterise.point_lines(RISING, cell, CORNER, until_s=30e-9)
    tran = next(line for line in lines if line.startswith("tran "))
    print(f"characterise: {tran}")
    assert not any(line.startswith("stop ") for line in lines)
    step = characterise.step_s(RISING)
    assert tran == f"tran {step:.4g} 3e-08 0 {step:.4g}"


def test_least_step_holds_for_a_light_load():
    point = Point(0, "A", "Y", (), True, False, 0, 0)
    assert characterise.step_s(point) == characterise.STEP_FLOOR


def test_ports_that_differ_from_the_library_fail(tmp_path):
    netlist = tmp_path / "INV_1.spice"
    netlist.write_text(".subckt INV_1 A VGND VNB VPB VPWR Z\n.ends\n")
    with pytest.raises(characterise.CharacteriseError, match="missing Y, unknown Z"):
        characterise.characterise(logic_cell("!A", "INV_1"), CORNER, netlist, tmp_path / "run", "gmin=1e-15")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="cannot read"):
        characterise.subcircuit_ports(tmp_path / "none.spice", "INV_1")


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt OTHER A Y\n.ends\n")
    with pytest.raises(characterise.CharacteriseError, match="no .subckt INV_1"):
        characterise.subcircuit_ports(netlist, "INV_1")


def test_output_that_never_switches_stops_the_cell(cases, tmp_path, pdk_root, root, monkeypatch):
    monkeypatch.chdir(root)
    print("characterise: running one point of a netlist whose output never switches")
    cell = library.load()["INV_1"]
    run = characterise.Run(cell, CORNER, cases / "char_stuck_output.spice", tmp_path / "run", ngspice.options(),
                           only={0})
    [(_, outcome, _)] = list(characterise.run_all([run], 1))
    assert isinstance(outcome, characterise.CharacteriseError)
    message = str(outcome)
    print(f"characterise: {message}")
    assert "measure" in message and "delay" in message
    assert "INV_1__tt_025C_1v80__batch00.sp" in message and "INV_1__tt_025C_1v80__batch00.log" in message


# a missing ngspice

def _path_of(folder, monkeypatch, program=None):
    """Set PATH to one folder, holding a program file that cannot run if one is named."""
    folder.mkdir()
    if program:
        (folder / program).write_text("#!/bin/sh\n")
        (folder / program).chmod(0o644)
    monkeypatch.setenv("PATH", str(folder))


def test_missing_ngspice_is_named_with_the_deck(tmp_path, monkeypatch):
    _path_of(tmp_path / "bin", monkeypatch)
    with pytest.raises(ngspice.SpiceError) as error:
        ngspice.run("* empty deck\n.end\n", tmp_path / "run", "INV_1__tt_025C_1v80")
    message = str(error.value)
    print(f"ngspice: {message}")
    deck_path = tmp_path / "run" / "INV_1__tt_025C_1v80.sp"
    assert message == f"ngspice is not installed or not on PATH; cannot run {deck_path}"
    assert deck_path.is_file()


def test_missing_ngspice_stops_the_cell(tmp_path, monkeypatch, pdk_root):
    netlist = tmp_path / "INV_1.spice"
    netlist.write_text(".subckt INV_1 A VGND VNB VPB VPWR Y\n.ends\n")
    _path_of(tmp_path / "bin", monkeypatch)
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.characterise(logic_cell("!A", "INV_1"), CORNER, netlist, tmp_path / "run", "gmin=1e-15")
    message = str(error.value)
    print(f"characterise: {message}")
    assert message.startswith("INV_1 at tt_025C_1v80: ngspice is not installed or not on PATH")
    assert message.endswith("INV_1__tt_025C_1v80__batch00.sp")


def test_missing_ngspice_has_no_version(tmp_path, monkeypatch):
    _path_of(tmp_path / "bin", monkeypatch)
    with pytest.raises(ngspice.SpiceError, match="ngspice is not installed or not on PATH"):
        ngspice.version()


def test_ngspice_that_cannot_start_names_deck_and_error(tmp_path, monkeypatch):
    _path_of(tmp_path / "bin", monkeypatch, "ngspice")
    with pytest.raises(ngspice.SpiceError) as error:
        ngspice.run("* empty deck\n.end\n", tmp_path / "run", "INV_1__tt_025C_1v80")
    message = str(error.value)
    print(f"ngspice: {message}")
    deck_path = tmp_path / "run" / "INV_1__tt_025C_1v80.sp"
    assert message == f"cannot start ngspice for {deck_path}: Permission denied"


def test_command_refuses_unknown_cell_and_corner(root, monkeypatch, capsys):
    monkeypatch.chdir(root)
    assert characterise.main(["NOCELL", "--corner", "nokit_corner", "--out", "/nonexistent"]) == 1
    error = capsys.readouterr().err
    assert "NOCELL is not in cells/library.toml" in error
    assert "no corner nokit_corner" in error



def test_failed_run_leaves_no_result(cases, tmp_path, root, monkeypatch):
    monkeypatch.chdir(root)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "INV_1.spice").write_text(".subckt INV_1 A VGND VNB VPB VPWR Z\n.ends\n")
    stale = tmp_path / "char" / "tt_025C_1v80" / "INV_1.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}\n")
    assert characterise.main(["INV_1", "--corner", "tt_025C_1v80", "--extracted", str(extracted),
                              "--out", str(tmp_path / "char")]) == 1
    assert not stale.exists()


def test_committed_max_capacitance_by_hand(root):
    # INV_1 at tt: the slowest transition of Y passes 1.5 ns between the last two loads of the grid
    pin = liberty.read(root / "lib" / "valley__tt_025C_1v80.lib").one("cell", "INV_1").one("pin", "Y")
    timing = pin.one("timing")
    _, loads, rise = liberty.table(timing.one("rise_transition"))
    _, _, fall = liberty.table(timing.one("fall_transition"))
    low = max(max(row[-2] for row in rise), max(row[-2] for row in fall))
    high = max(max(row[-1] for row in rise), max(row[-1] for row in fall))
    assert low < 1.5 < high
    by_hand = loads[-2] + (1.5 - low) / (high - low) * (loads[-1] - loads[-2])
    print(f"characterise: INV_1 max_capacitance {pin.attributes['max_capacitance']} pF, by hand {by_hand:.6f} pF")
    assert float(pin.attributes["max_capacitance"]) == pytest.approx(by_hand, rel=1e-4)


# batches

def test_batches_split_the_points_in_order_by_count():
    cell = logic_cell("A^B")
    points = characterise.timing_points(cell)
    states = list(logic.states(cell.inputs))
    found = characterise.batches(states, points, 49)
    print(f"characterise: {len(points)} points in {len(found)} decks of at most 49")
    assert [len(batch.points) for batch in found] == [49] * 8
    assert [point for batch in found for point in batch.points] == points
    assert [len(batch.states) for batch in found] == [4] + [0] * 7
    assert [len(batch.points) for batch in characterise.batches(states, points, 150)] == [150, 150, 92]


def test_batches_of_a_cell_without_points_hold_its_states():
    found = characterise.batches([{}], [], 49)
    assert len(found) == 1 and found[0].points == () and found[0].states == ((0, {}),)


@pytest.mark.parametrize("size", [0, -1])
def test_batches_of_no_points_are_refused(size):
    with pytest.raises(characterise.CharacteriseError, match=f"at least one point, not {size}"):
        characterise.batches([{}], [], size)


@pytest.fixture(scope="module")
def inverter_by_two_batchings(tmp_path_factory):
    cell = library.load(ROOT / "cells/library.toml")["INV_1"]
    netlist = ROOT / "tests/fixtures/leakage/INV_1.spice"
    results = []
    for size in (49, 10):
        print(f"characterise: INV_1 at {CORNER.name} in decks of {size} points")
        folder = tmp_path_factory.mktemp(f"batch{size}")
        options = ngspice.options(ROOT / "signoff/valley.toml")
        results.append(characterise.characterise(cell, CORNER, netlist, folder, options, jobs=characterise.cores(),
                                                 size=size))
    return results


def test_two_batchings_give_identical_tables(inverter_by_two_batchings, pdk_root):
    first, second = inverter_by_two_batchings
    assert json.dumps(first, sort_keys=True) == json.dumps(second, sort_keys=True)
    assert first["arcs"][0]["cell_rise"][3][3] > 0


def test_command_prints_points_wall_and_cpu_time(tmp_path, root, monkeypatch, capsys, pdk_root):
    monkeypatch.chdir(root)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "TAP_1.spice").write_text("* TAP_1 without devices\n.subckt TAP_1 VGND VNB VPB VPWR\n.ends\n")
    assert characterise.main(["TAP_1", "--corner", CORNER.name, "--extracted", str(extracted),
                              "--out", str(tmp_path / "char"), "--jobs", "1"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert re.search(r"^TAP_1 tt_025C_1v80: 1 points in 1 decks, \d+\.\d s wall, \d+\.\d s CPU, "
                     r"\d+\.\d{3} s CPU a point$", printed, re.MULTILINE)
    assert (tmp_path / "char" / CORNER.name / "TAP_1.json").is_file()


# step bound: 0.5% or 1 ps for delay and transition, 0.5% for energy

def _figures(delay=100e-12, slew=50e-12, energy=10e-15):
    return {"delay": delay, "slew": slew, "energy": energy}


def _pair():
    """Both edges of an inverter at one grid point."""
    return [point for point in characterise.timing_points(logic_cell("!A")) if (point.slew, point.load) == (3, 3)]


@pytest.mark.parametrize("figure, fine, coarse, missed", [
    ("delay", 400e-12, 401.9e-12, False),
    ("delay", 400e-12, 402.1e-12, True),
    ("delay", 402.1e-12, 400e-12, True),
    ("slew", 10e-12, 10.99e-12, False),
    ("slew", 10e-12, 11.01e-12, True),
    ("slew", 11.01e-12, 10e-12, True),
])
def test_step_bound_on_delay_and_transition(figure, fine, coarse, missed):
    points = _pair()
    reference = {point.index: _figures() for point in points}
    measured = {point.index: _figures() for point in points}
    reference[points[0].index][figure] = fine
    measured[points[0].index][figure] = coarse
    misses = characterise.step_misses(points, measured, reference)
    print(f"characterise: {figure} {coarse * 1e12:.2f} ps against {fine * 1e12:.2f} ps: {misses or 'agrees'}")
    assert bool(misses) == missed
    if missed:
        assert misses[0].startswith(f"A rise to Y (no side state) at slew 0.15 ns, load 0.01 pF: {figure} ")


@pytest.mark.parametrize("rise, fall, coarse_fall, missed", [
    # the falling edge draws 10 fJ: 0.5% of it
    (10e-15, 10e-15, 10.049e-15, False),
    (10e-15, 10e-15, 10.051e-15, True),
    # the falling edge draws almost nothing: 0.5% of half the 10.2 fJ toggle, 25.5 aJ
    (10e-15, 0.2e-15, 0.2254e-15, False),
    (10e-15, 0.2e-15, 0.2256e-15, True),
    (0.2e-15, 10e-15, 10.0505e-15, True),
])
def test_step_bound_on_energy(rise, fall, coarse_fall, missed):
    points = _pair()
    rising = next(point for point in points if point.rising)
    falling = next(point for point in points if not point.rising)
    reference = {rising.index: _figures(energy=rise), falling.index: _figures(energy=fall)}
    measured = {rising.index: _figures(energy=rise), falling.index: _figures(energy=coarse_fall)}
    misses = characterise.step_misses(points, measured, reference)
    print(f"characterise: falling energy {coarse_fall * 1e15:.4f} fJ against {fall * 1e15:.4f} fJ: "
          f"{misses or 'agrees'}")
    assert bool(misses) == missed


def _drift_figures(energies, end):
    return {index: {"delay": 1e-10, "slew": 5e-11, "energy": energy, "end": end} for index, energy in energies.items()}


@pytest.mark.parametrize("swap", [False, True])
def test_drift_puts_the_largest_share_first_in_either_order(swap):
    points = _pair()
    rising, falling = sorted(points, key=lambda point: not point.rising)
    # held: 10 fJ rising and 2 fJ falling, so the falling edge's share is of half the 12 fJ toggle
    held = _drift_figures({rising.index: 10e-15, falling.index: 2e-15}, 3e-8)
    small, large = (rising, falling) if not swap else (falling, rising)
    stopped = _drift_figures({rising.index: 10e-15, falling.index: 2e-15}, 1e-9)
    stopped[small.index]["energy"] -= 0.01e-15
    stopped[large.index]["energy"] -= 0.06e-15
    rows = characterise.drift(points, stopped, held)
    for row in rows:
        print(f"characterise: {characterise.point_name(row['point'])}: {row['share']:.3%}")
    assert rows[0]["point"] == large and rows[1]["point"] == small
    scale = {rising.index: 10e-15, falling.index: 6e-15}
    assert rows[0]["share"] == pytest.approx(0.06e-15 / scale[large.index])
    assert rows[1]["share"] == pytest.approx(0.01e-15 / scale[small.index])
    assert rows[0]["stop"] == 1e-9


def test_drift_keeps_the_order_of_equal_shares():
    points = _pair()
    held = _drift_figures({point.index: 10e-15 for point in points}, 3e-8)
    stopped = _drift_figures({point.index: 9.9e-15 for point in points}, 1e-9)
    assert [row["point"] for row in characterise.drift(points, stopped, held)] == points


def test_drift_needs_both_runs():
    points = _pair()
    held = _drift_figures({point.index: 10e-15 for point in points}, 3e-8)
    stopped = _drift_figures({points[0].index: 10e-15}, 1e-9)
    with pytest.raises(characterise.CharacteriseError, match="has no result in both runs"):
        characterise.drift(points, stopped, held)


def test_drift_refuses_a_stop_after_the_held_end():
    points = _pair()
    held = _drift_figures({point.index: 10e-15 for point in points}, 3e-8)
    stopped = _drift_figures({point.index: 10e-15 for point in points}, 3.1e-8)
    with pytest.raises(characterise.CharacteriseError, match="stops at 31 ns, after its held run's end at 30 ns"):
        characterise.drift(points, stopped, held)


def test_drift_of_an_arc_without_energy_fails():
    points = _pair()
    held = _drift_figures({point.index: 0.0 for point in points}, 3e-8)
    stopped = _drift_figures({point.index: 0.0 for point in points}, 1e-9)
    with pytest.raises(characterise.CharacteriseError, match="draw no energy"):
        characterise.drift(points, stopped, held)


@pytest.mark.parametrize("until", ["0", "-30"])
def test_command_refuses_a_held_end_that_is_not_positive(root, monkeypatch, capsys, until):
    monkeypatch.chdir(root)
    assert characterise.main(["INV_1", "--until", until, "--out", "/nonexistent"]) == 1
    assert "--until must be a positive time" in capsys.readouterr().err


def test_step_bound_needs_both_runs():
    points = _pair()
    reference = {point.index: _figures() for point in points}
    with pytest.raises(characterise.CharacteriseError, match="has no result in both runs"):
        characterise.step_misses(points, {points[0].index: _figures()}, reference)


# a tenth of the step: one grid point an arc, both input edges, on the extraction fixtures

STEP_POINTS = [(6, 0), (0, 6), (3, 3), (1, 5), (5, 1), (6, 6)]


def one_point_an_arc(cell):
    """Indices of both edges of each arc at a grid point that moves round the grid from arc to arc."""
    points = characterise.timing_points(cell)
    arcs = sorted({(point.pin, point.output, point.side) for point in points})
    chosen = {arc: STEP_POINTS[number % len(STEP_POINTS)] for number, arc in enumerate(arcs)}
    return {point.index for point in points if (point.slew, point.load) == chosen[point.pin, point.output, point.side]}


# the product's run, a run at a tenth of the step and a run with a ten times tighter stop
SCALES = [(1.0, 1.0), (0.1, 1.0), (1.0, 0.1)]


@pytest.fixture(scope="module")
def tenth_step_runs(tmp_path_factory):
    cells = library.load(ROOT / "cells/library.toml")
    corners = ngspice.corners(ROOT / "signoff/valley.limits.toml")
    options = ngspice.options(ROOT / "signoff/valley.toml")
    runs = []
    for name in ("INV_1", "XOR2_1", "FA_1"):
        only = one_point_an_arc(cells[name])
        for corner in corners.values():
            for step_scale, stop_scale in SCALES:
                folder = tmp_path_factory.mktemp(f"{name}_{corner.name}_{step_scale}_{stop_scale}")
                runs.append(characterise.Run(cells[name], corner, ROOT / f"tests/fixtures/leakage/{name}.spice", folder,
                                             options, size=1, step_scale=step_scale, only=only, stop_scale=stop_scale))
    found = {}
    for run, outcome, cost in characterise.run_all(runs, characterise.cores()):
        if isinstance(outcome, Exception):
            raise outcome
        print(f"characterise: {run.cell.name} {run.corner.name} at {run.step_scale} of the step and "
              f"{run.stop_scale} of the stop: {len(run.points)} points, {cost.cpu_s:.1f} s CPU")
        found[run.cell.name, run.corner.name, run.step_scale, run.stop_scale] = (run.points, run.figures(outcome)[1])
    return found


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.parametrize("name", ["INV_1", "XOR2_1", "FA_1"])
def test_a_tenth_of_the_step_agrees(tenth_step_runs, name, corner, pdk_root):
    points, coarse = tenth_step_runs[name, corner, 1.0, 1.0]
    _, fine = tenth_step_runs[name, corner, 0.1, 1.0]
    misses = characterise.step_misses(points, coarse, fine)
    for point in points:
        print(f"characterise: {name} {point.key} delay {coarse[point.index]['delay'] * 1e12:.3f} ps against "
              f"{fine[point.index]['delay'] * 1e12:.3f} ps, energy {coarse[point.index]['energy'] * 1e15:.4f} fJ "
              f"against {fine[point.index]['energy'] * 1e15:.4f} fJ")
    assert misses == []


def test_tighter_stop_runs_the_weakly_held_state_of_xor2_1():
    # module I's pull-up node creeps after every edge that leaves A=0 B=1
    cell = library.load(ROOT / "cells/library.toml")["XOR2_1"]
    only = one_point_an_arc(cell)
    creeping = [point for point in characterise.timing_points(cell)
                if point.index in only and characterise.after_state(point, cell) == {"A": 0, "B": 1}]
    for point in creeping:
        print(f"characterise: XOR2_1 {characterise.point_name(point)} ends in A=0 B=1")
    assert {(point.pin, point.rising) for point in creeping} == {("A", False), ("B", True)}


# Points whose energy at the stop misses that of the ten times tighter stop, with the figures of the run of
# 2026-12-20. Each edge leaves FA_1 with A and B low, and the cell still draws charge after the stop.
TIGHT_MISSES = {
    ("FA_1", "tt_025C_1v80", "CIN rise to SUM (!A&!B) at slew 0.15 ns, load 0.01 pF"):
        "16.3221 fJ at the stop against 16.4513 fJ with the tighter stop (0.79%)",
    ("FA_1", "ss_100C_1v60", "CIN rise to SUM (!A&!B) at slew 0.15 ns, load 0.01 pF"):
        "13.4465 fJ at the stop against 13.5762 fJ with the tighter stop (0.96%)",
    ("FA_1", "ss_100C_1v60", "CIN fall to SUM (!A&!B) at slew 0.15 ns, load 0.01 pF"):
        "16.3691 fJ at the stop against 16.4691 fJ with the tighter stop (0.61%)",
}


def _tight_misses(tenth_step_runs, name, corner):
    points, product = tenth_step_runs[name, corner, 1.0, 1.0]
    _, tight = tenth_step_runs[name, corner, 1.0, 0.1]
    for point in points:
        print(f"characterise: {name} {point.key} stops at {product[point.index]['end'] * 1e9:.3f} ns against "
              f"{tight[point.index]['end'] * 1e9:.3f} ns, energy {product[point.index]['energy'] * 1e15:.4f} fJ "
              f"against {tight[point.index]['energy'] * 1e15:.4f} fJ")
    return characterise.step_misses(points, product, tight)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.parametrize("name", ["INV_1", "XOR2_1", "FA_1"])
def test_a_tighter_stop_agrees(tenth_step_runs, name, corner, pdk_root):
    misses = _tight_misses(tenth_step_runs, name, corner)
    listed = [key[2] for key in TIGHT_MISSES if key[:2] == (name, corner)]
    points, _ = tenth_step_runs[name, corner, 1.0, 1.0]
    assert set(listed) <= {characterise.point_name(point) for point in points}
    unlisted = [miss for miss in misses if miss.split(": ")[0] not in listed]
    for miss in misses:
        print(f"characterise: {miss}{'' if miss in unlisted else ' (listed)'}")
    assert unlisted == []


@pytest.mark.parametrize("name, corner, point", [
    pytest.param(*key, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                               reason=f"{key[0]} at {key[1]}, {key[2]}: {figures}"))
    for key, figures in TIGHT_MISSES.items()])
def test_a_tighter_stop_agrees_at_a_listed_point(tenth_step_runs, name, corner, point, pdk_root):
    misses = [miss for miss in _tight_misses(tenth_step_runs, name, corner) if miss.split(": ")[0] == point]
    for miss in misses:
        print(f"characterise: {miss}")
    assert misses == []


def _patched_characteriser(root, tmp_path, patch):
    """valley/characterise.py of a copy of the package with a planted fault, as a module of its own."""
    assert shutil.which("git"), "git is not installed"
    project = tmp_path / "project"
    shutil.copytree(root / "valley", project / "valley", ignore=shutil.ignore_patterns("__pycache__"))
    original = (project / "valley" / "characterise.py").read_text()
    print(f"characterise: planting {patch} in {project}")
    subprocess.run(["git", "apply", str(root / "tests" / "faults" / f"{patch}.patch")], cwd=project, check=True)
    path = project / "valley" / "characterise.py"
    assert path.read_text() != original
    assert (root / "valley" / "characterise.py").read_text() == original
    spec = importlib.util.spec_from_file_location(f"patched_{patch}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_stop_at_first_crossing_is_caught_by_a_tighter_stop(root, tmp_path, pdk_root):
    patched = _patched_characteriser(root, tmp_path, "char_stops_at_first_crossing")
    cell = library.load(ROOT / "cells/library.toml")["XOR2_1"]
    corner = ngspice.corners(ROOT / "signoff/valley.limits.toml")["tt_025C_1v80"]
    options = ngspice.options(ROOT / "signoff/valley.toml")
    netlist = ROOT / "tests/fixtures/leakage/XOR2_1.spice"

    # Take the rising output of arcs A (B low) and B (A low) at a 0.75 ns input: the output crosses the
    # threshold during the ramp, so the patched run still yields every figure. The reference is the committed
    # characteriser's, because the patch also takes the stop of the tighter run.
    points = [point for point in characterise.timing_points(cell)
              if point.side in ((("B", 0),), (("A", 0),)) and point.output_rises and (point.slew, point.load) == (5, 0)]
    only = {point.index for point in points}
    runs = [patched.Run(cell, corner, netlist, tmp_path / "patched", options, size=1, only=only),
            characterise.Run(cell, corner, netlist, tmp_path / "tight", options, size=1, only=only, stop_scale=0.1)]
    figures = []
    for run, outcome, cost in patched.run_all(runs, 2):
        if isinstance(outcome, Exception):
            raise outcome
        figures.append(run.figures(outcome)[1])
    for point in points:
        print(f"characterise: patched {characterise.point_name(point)} stops at "
              f"{figures[0][point.index]['end'] * 1e9:.3f} ns against {figures[1][point.index]['end'] * 1e9:.3f} ns")
    misses = characterise.step_misses(points, *figures)
    for miss in misses:
        print(f"characterise: {miss}")
    assert len(misses) == 2
    assert all(": energy " in miss for miss in misses)


def test_stop_at_first_crossing_fails_where_the_output_crosses_after_the_ramp(root, tmp_path, pdk_root):
    patched = _patched_characteriser(root, tmp_path, "char_stops_at_first_crossing")
    cell = library.load(ROOT / "cells/library.toml")["XOR2_1"]
    corner = ngspice.corners(ROOT / "signoff/valley.limits.toml")["tt_025C_1v80"]
    only = {point.index for point in characterise.timing_points(cell)
            if point.side == (("B", 0),) and not point.output_rises and (point.slew, point.load) == (5, 0)}
    run = patched.Run(cell, corner, ROOT / "tests/fixtures/leakage/XOR2_1.spice", tmp_path / "patched",
                      ngspice.options(ROOT / "signoff/valley.toml"), only=only)
    [(_, outcome, _)] = list(patched.run_all([run], 1))
    print(f"characterise: {outcome}")
    assert isinstance(outcome, patched.CharacteriseError)
    assert "measure  slew  trig(TARG) : out of interval" in str(outcome)


def summing(start, stop):
    """The characteriser's point lines, with each metered supply's current also summed by trapezoids."""
    plain = characterise.point_lines

    def with_sums(point, cell, corner, step_scale=1.0, stop_scale=1.0, until_s=None):
        lines = plain(point, cell, corner, step_scale, stop_scale, until_s)
        end = lines.index("destroy all")
        sums = []
        for supply in ("vpwr", "vpb"):
            sums += [f"meas tran sum_{supply} integ i(v{supply}) from={start} to={stop}",
                     f'echo "{point.key}.sum_{supply} = $&sum_{supply}"']
        return lines[:end] + sums + lines[end:]

    return with_sums


def test_drift_agrees_with_the_supply_current_summed_after_the_stop(tmp_path, monkeypatch, pdk_root):
    # hold one point that ends in A=0 B=1 to 30 ns, summing VPWR and VPB current from the stop on by trapezoids
    cell = library.load(ROOT / "cells/library.toml")["XOR2_1"]
    corner = ngspice.corners(ROOT / "signoff/valley.limits.toml")["tt_025C_1v80"]
    options = ngspice.options(ROOT / "signoff/valley.toml")
    netlist = ROOT / "tests/fixtures/leakage/XOR2_1.spice"
    [point] = [point for point in characterise.timing_points(cell) if point.pin == "A" and not point.rising
               and point.side == (("B", 1),) and (point.slew, point.load) == (0, 0)]
    stopped = characterise.Run(cell, corner, netlist, tmp_path / "stop", options, only={point.index})
    [(_, printed, _)] = list(characterise.run_all([stopped], 1))
    if isinstance(printed, Exception):
        raise printed
    leakage_table, measured = stopped.figures(printed)
    stop = measured[point.index]["end"]

    monkeypatch.setattr(characterise, "point_lines", summing(f"{stop:.9e}", f"{30e-9:.9e}"))
    held = characterise.Run(cell, corner, netlist, tmp_path / "held", options, only={point.index}, until_s=30e-9)
    [(_, printed, _)] = list(characterise.run_all([held], 1))
    if isinstance(printed, Exception):
        raise printed
    [row] = characterise.drift([point], measured, held.figures(printed)[1])
    charge = sum(float(printed[0][f"{point.key}.sum_{supply}"]) for supply in ("vpwr", "vpb"))
    leak = next(entry["supply_w"] for entry in leakage_table if entry["state"] == {"A": 0, "B": 1})
    summed = -corner.vdd * charge - leak * (30e-9 - stop)
    print(f"characterise: stop at {stop * 1e9:.3f} ns, drift to 30 ns {(row['held'] - row['stopped']) * 1e15:.4f} fJ, "
          f"summed {summed * 1e15:.4f} fJ")
    assert row["held"] - row["stopped"] == pytest.approx(summed, rel=0.02)


SUPPLY_READINGS = ("vpwr", "vgnd")


def test_filtered_supply_current_follows_a_slow_current(tmp_path, monkeypatch, pdk_root):
    # Halfway up a 2.5 ns input ramp, INV_1 draws a crowbar current that changes over hundreds of ps. A
    # filter of ten 1.5 ps steps follows it 15 ps late.
    cell = library.load(ROOT / "cells/library.toml")["INV_1"]
    [point] = [point for point in characterise.timing_points(cell)
               if point.rising and (point.slew, point.load) == (6, 0)]
    lag = characterise.FILTER_STEPS * characterise.step_s(point)
    assert lag == pytest.approx(15e-12)
    plain = characterise.point_lines

    def with_readings(point, cell, corner, step_scale=1.0, stop_scale=1.0, until_s=None):
        lines = plain(point, cell, corner, step_scale, stop_scale, until_s)
        tran = next(number for number, line in enumerate(lines) if line.startswith("tran "))
        lines.insert(tran, "save vvgnd#branch")
        end = lines.index("destroy all")
        # Number the readings, because ngspice echoes a line that holds gnd without the spaces around its equals sign.
        readings = []
        for number, supply in enumerate(SUPPLY_READINGS):
            readings += [f"meas tran raw{number} find i(v{supply}) at={1.27e-9 - lag:.6g}",
                         f"meas tran filtered{number} find v(f{supply}) at=1.27e-9",
                         f'echo "{point.key}.raw{number} = $&raw{number}"',
                         f'echo "{point.key}.filtered{number} = $&filtered{number}"']
        return lines[:end] + readings + lines[end:]

    monkeypatch.setattr(characterise, "point_lines", with_readings)
    run = characterise.Run(cell, CORNER, ROOT / "tests/fixtures/leakage/INV_1.spice", tmp_path,
                           ngspice.options(ROOT / "signoff/valley.toml"), only={point.index})
    [(_, printed, _)] = list(characterise.run_all([run], 1))
    if isinstance(printed, Exception):
        raise printed
    for number, supply in enumerate(SUPPLY_READINGS):
        raw = float(printed[0][f"{point.key}.raw{number}"])
        filtered = float(printed[0][f"{point.key}.filtered{number}"])
        print(f"characterise: {supply} {raw * 1e6:.4f} uA at 1.255 ns, filtered {filtered * 1e6:.4f} uA at 1.27 ns")
        assert abs(raw) > 1e-6
        assert filtered == pytest.approx(raw, rel=0.01)


def test_charge_meters_agree_with_the_summed_supply_current(tmp_path, monkeypatch, pdk_root):
    # the same run also sums each supply's current over the saved points, by trapezoids
    monkeypatch.setattr(characterise, "point_lines", summing("0", "$&end"))
    cell = library.load(ROOT / "cells/library.toml")["INV_1"]
    only = {point.index for point in characterise.timing_points(cell) if (point.slew, point.load) == (3, 6)}
    run = characterise.Run(cell, CORNER, ROOT / "tests/fixtures/leakage/INV_1.spice", tmp_path,
                           ngspice.options(ROOT / "signoff/valley.toml"), only=only)
    [(_, printed, _)] = list(characterise.run_all([run], 1))
    if isinstance(printed, Exception):
        raise printed
    values = printed[0]
    for point in run.points:
        for supply in ("vpwr", "vpb"):
            meter = float(values[f"{point.key}.q{supply[1:]}"])
            summed = float(values[f"{point.key}.sum_{supply}"])
            print(f"characterise: {point.key} {supply} meter {meter * 1e15:.5f} fC, summed {summed * 1e15:.5f} fC")
            assert meter == pytest.approx(summed, rel=0.005, abs=1e-18)
