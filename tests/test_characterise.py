# Characteriser: decks, picking, tables and failures

import re

import pytest

from valley import characterise, library, liberty, logic, ngspice
from valley.characterise import LOADS_PF, SLEWS_NS, Point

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
               "final": "1.79", "stop": "1e-9"}
    numbers.update(values)
    return {f"{key}.{name}": text for name, text in numbers.items()}


LEAKAGE = [{"state": {"A": 0}, "supply_w": 1e-13, "input_w": 0.0, "power_w": 1e-13},
           {"state": {"A": 1}, "supply_w": 3e-12, "input_w": 0.0, "power_w": 3e-12}]


def test_energy_and_capacitance_by_hand():
    cell = logic_cell("!A")
    point = Point(7, "A", "Y", (), False, True, 0, 3)
    result = characterise.measure(point, _printed("p7"), cell, CORNER, LEAKAGE, "deck.sp", "deck.log")
    # 1.8 V x 20.1 fC from VPWR and VPB, less 1.55 pW for 1 ns and the 10 fF load charged to 1.8 V
    supplied = 1.8 * 2.01e-14
    expected = supplied - 1.55e-12 * 1e-9 - 1e-14 * 1.8 ** 2
    assert result["energy"] == pytest.approx(expected)
    # input falling: 4 fC flows back into the source, 4 fC / 1.8 V = 2.22 fF
    assert result["capacitance"] == pytest.approx(-4e-15 / 1.8)


def test_energy_of_a_falling_output_keeps_the_load():
    cell = logic_cell("!A")
    point = Point(3, "A", "Y", (), True, False, 0, 3)
    result = characterise.measure(point, _printed("p3", final="0.01", qin="4e-15"), cell, CORNER, LEAKAGE,
                                  "deck.sp", "deck.log")
    assert result["energy"] == pytest.approx(1.8 * 2.01e-14 - 1.55e-12 * 1e-9)
    assert result["capacitance"] == pytest.approx(4e-15 / 1.8)


@pytest.mark.parametrize("values, words", [
    ({"final": "1.70"}, "ends at 1.7 V, not 1.8 V"),
    ({"delay": "nan-ish"}, "reads 'nan-ish'"),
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


# settling limit: 2% of the supply from the target rail, 0.036 V at 1.8 V

RISING = Point(7, "A", "Y", (), False, True, 0, 3)
FALLING = Point(3, "A", "Y", (), True, False, 0, 3)


@pytest.mark.parametrize("point, final", [(RISING, "1.765"), (FALLING, "0.035")])
def test_output_just_inside_the_settling_limit_passes(point, final):
    cell = logic_cell("!A", "INV_1")
    result = characterise.measure(point, _printed(point.key, final=final), cell, CORNER, LEAKAGE,
                                  "deck.sp", "deck.log")
    print(f"characterise: Y {'rising' if point.output_rises else 'falling'} to {final} V settles, "
          f"delay {result['delay'] * 1e12:.0f} ps")
    assert result["delay"] == pytest.approx(5e-11)


@pytest.mark.parametrize("point, final, words", [
    (RISING, "1.763", "INV_1 Y ends at 1.76 V, not 1.8 V, in point p7 (A fall)"),
    (FALLING, "0.037", "INV_1 Y ends at 0.037 V, not 0 V, in point p3 (A rise)"),
])
def test_output_just_past_the_settling_limit_fails(point, final, words):
    cell = logic_cell("!A", "INV_1")
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.measure(point, _printed(point.key, final=final), cell, CORNER, LEAKAGE, "deck.sp", "deck.log")
    message = str(error.value)
    print(f"characterise: {message}")
    assert message.startswith(words)
    assert message.endswith("see deck.sp and deck.log")


def test_missing_final_level_fails():
    printed = _printed("p7")
    del printed["p7.final"]
    with pytest.raises(characterise.CharacteriseError, match="p7.final is missing; see deck.sp and deck.log"):
        characterise.measure(RISING, printed, logic_cell("!A", "INV_1"), CORNER, LEAKAGE, "deck.sp", "deck.log")


def test_garbled_final_level_fails():
    printed = _printed("p7", final="1.7.9")
    with pytest.raises(characterise.CharacteriseError,
                       match=re.escape("p7.final reads '1.7.9'; see deck.sp and deck.log")):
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
    text, states, points = characterise.deck(cell, CORNER, tmp_path / "INV_1.spice",
                                             ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "gmin=1e-15")
    assert text.splitlines()[0] == "INV_1 characterisation at tt_025C_1v80"
    assert text.count("\ntran ") == len(points) == 98
    assert text.count("\nop\n") == len(states) == 2
    assert ".option gmin=1e-15" in text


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
    print("characterise: running a netlist whose output never switches")
    cell = library.load()["INV_1"]
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.characterise(cell, CORNER, cases / "char_stuck_output.spice", tmp_path / "run",
                                  ngspice.options())
    message = str(error.value)
    assert "measure" in message and "delay" in message
    assert "INV_1__tt_025C_1v80.sp" in message and "INV_1__tt_025C_1v80.log" in message
    assert not (tmp_path / "run" / "tt_025C_1v80" / "INV_1.json").exists()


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
    assert message.endswith("INV_1__tt_025C_1v80.sp")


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
