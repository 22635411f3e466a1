# Study bench: delays, settling times, worst picks and the sizing rule

import math

import pytest

from valley import liberty, ngspice, study

from conftest import ROOT

FIXTURES = ROOT / "tests" / "fixtures" / "leakage"
OPTIONS = "gmin=1e-15"
LOAD = study.LOAD_PF * 1e-12
RISE_OHMS = 20e3
FALL_OHMS = 10e3

# ideal switches that flip at exactly half the supply, so the output is a pure RC from the input's 50%
SWITCH = f"""* SWITCH ideal-switch inverter
.subckt SWITCH A VGND VNB VPB VPWR Y
SP Y VPWR VPWR A pull_up
SN Y VGND A VGND pull_down
.model pull_up sw vt=0.9 vh=0 ron={RISE_OHMS:g} roff=1e15
.model pull_down sw vt=0.9 vh=0 ron={FALL_OHMS:g} roff=1e15
.ends
"""


def _corner(name="tt_025C_1v80"):
    return ngspice.corners(ROOT / "signoff/valley.limits.toml")[name]


def _half_input_s():
    return (0.02 + study.SLEW_NS / 0.6 / 2) * 1e-9


def plateau(name, level, final=True):
    """A cell whose output ramps to level from 0.1 to 0.2 ns, holds it to 0.5 ns, then reaches 1.8 V at 0.6 ns."""
    tail = " 0.6n 1.8" if final else ""
    return (f"* {name} plateau\n.subckt {name} A VGND VNB VPB VPWR Y\n"
            f"VY Y VGND pwl(0 0 0.1n 0 0.2n {level:g} 0.5n {level:g}{tail})\n.ends\n")


def run_cell(tmp_path, name, text, rising=None, corner=None):
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(text)
    cell = study.make_cell(name, ["Y=!A"])
    points = [point for point in study.study_points(cell) if rising is None or point.rising == rising]
    job = study.Delays(cell, corner or _corner(), netlist, tmp_path / "run", OPTIONS, points)
    study.execute([job], 1)
    for entry in job.entries:
        print(f"study: {name} {study.edge_label(entry)}: delay {entry['delay'] * 1e12:.2f} ps, "
              f"10% time {entry['settle'] * 1e12:.2f} ps")
    return {entry["rising"]: entry for entry in job.entries}


def entry(delay, settle, pin="A", rising=True):
    return {"pin": pin, "output": "Y", "side": (), "rising": rising, "output_rises": not rising,
            "delay": delay, "settle": settle}


# delay and settling time against a hand calculation

def test_switch_delay_and_settling_by_hand(tmp_path, pdk_root):
    entries = run_cell(tmp_path, "SWITCH", SWITCH)

    # A falls: the 20 kOhm pull-up charges 4 fF from the input's 50%, so Y is at half in RC ln 2
    assert entries[False]["output_rises"]
    assert entries[False]["delay"] == pytest.approx(RISE_OHMS * LOAD * math.log(2), rel=0.01)
    assert entries[False]["settle"] == pytest.approx(RISE_OHMS * LOAD * math.log(10), rel=0.01)

    # A rises: the 10 kOhm pull-down, half the time
    assert not entries[True]["output_rises"]
    assert entries[True]["delay"] == pytest.approx(FALL_OHMS * LOAD * math.log(2), rel=0.01)
    assert entries[True]["settle"] == pytest.approx(FALL_OHMS * LOAD * math.log(10), rel=0.01)


def test_settling_on_a_plateau_just_inside_the_band(tmp_path, pdk_root):
    level = 0.905 * 1.8
    entries = run_cell(tmp_path, "INSIDE", plateau("INSIDE", level), rising=False)

    # the output enters the band on its first ramp and stays in it
    crossing = 0.1e-9 + 0.1e-9 * 0.9 * 1.8 / level
    assert entries[False]["settle"] == pytest.approx(crossing - _half_input_s(), abs=0.2e-12)
    assert entries[False]["delay"] == pytest.approx(0.1e-9 + 0.1e-9 * 0.9 / level - _half_input_s(), abs=0.2e-12)


def test_settling_on_a_plateau_just_past_the_band(tmp_path, pdk_root):
    level = 0.895 * 1.8
    entries = run_cell(tmp_path, "PAST", plateau("PAST", level), rising=False)

    # the plateau does not count, so the output enters the band on its last ramp
    crossing = 0.5e-9 + 0.1e-9 * (0.9 * 1.8 - level) / (1.8 - level)
    assert entries[False]["settle"] == pytest.approx(crossing - _half_input_s(), abs=0.2e-12)


def test_output_that_leaves_its_band_is_timed_from_its_last_entry(tmp_path, pdk_root):
    text = ("* BACK dip\n.subckt BACK A VGND VNB VPB VPWR Y\n"
            "VY Y VGND pwl(0 0 0.1n 0 0.2n 1.7 0.3n 1.5 0.5n 1.5 0.6n 1.8)\n.ends\n")
    entries = run_cell(tmp_path, "BACK", text, rising=False)
    crossing = 0.5e-9 + 0.1e-9 * (0.9 * 1.8 - 1.5) / (1.8 - 1.5)
    assert entries[False]["settle"] == pytest.approx(crossing - _half_input_s(), abs=0.2e-12)


def test_output_that_never_enters_its_band_fails(tmp_path, pdk_root):
    with pytest.raises(study.StudyError, match="measure +settle"):
        run_cell(tmp_path, "NEVER", plateau("NEVER", 0.895 * 1.8, final=False), rising=False)


def test_inverter_agrees_with_the_committed_liberty(tmp_path, pdk_root):
    # a second simulation: the characteriser's table at the same input transition and load
    corner = _corner()
    cell = study.make_cell("INV_1", ["Y=!A"])
    job = study.Delays(cell, corner, FIXTURES / "INV_1.spice", tmp_path, OPTIONS, study.study_points(cell))
    study.execute([job], 1)
    timing = liberty.read(ROOT / f"lib/valley__{corner.name}.lib").one("cell", "INV_1").one("pin", "Y").one("timing")
    for item in job.entries:
        kind = "cell_rise" if item["output_rises"] else "cell_fall"
        _, _, rows = liberty.table(timing.one(kind))
        expected = rows[study.SLEW_INDEX][study.LOAD_INDEX] * 1e-9
        print(f"study: INV_1 {kind} {item['delay'] * 1e9:.5f} ns, Liberty {expected * 1e9:.5f} ns")
        assert item["delay"] == pytest.approx(expected, rel=0.005, abs=1e-12)


# worst picks

def test_worst_takes_the_larger_figure_in_either_order():
    slow = entry(3e-10, 4e-10)
    fast = entry(2e-10, 5e-10, rising=False)
    for order in ([slow, fast], [fast, slow]):
        assert study.worst(order, "delay") is slow
        assert study.worst(order, "settle") is fast


def test_worst_keeps_the_first_of_equal_figures():
    first = entry(2e-10, 3e-10)
    second = entry(2e-10, 3e-10, rising=False)
    assert study.worst([first, second], "delay") is first
    assert study.worst([second, first], "delay") is second


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError, match="no edge"):
        study.worst([], "delay")


# reading what ngspice printed

def _point():
    cell = study.make_cell("INV", ["Y=!A"])
    return cell, next(point for point in study.study_points(cell) if point.rising)


def _printed(point, **changes):
    values = {"delay": "5e-11", "settle": "9e-11", "end": "1e-9", "final.Y": "0.001"}
    values.update(changes)
    return {f"{point.key}.{name}": value for name, value in values.items() if value is not None}


def test_measure_reads_delay_and_settling_time():
    cell, point = _point()
    found = study.measure(point, _printed(point), cell, _corner(), "deck.sp", "deck.log")
    assert (found["delay"], found["settle"]) == (5e-11, 9e-11)


@pytest.mark.parametrize("name", ["delay", "settle", "end", "final.Y"])
def test_missing_measurement_fails_naming_deck_and_log(name):
    cell, point = _point()
    with pytest.raises(study.StudyError, match=rf"{point.key}\.{name} is missing; see deck.sp and deck.log"):
        study.measure(point, _printed(point, **{name: None}), cell, _corner(), "deck.sp", "deck.log")


@pytest.mark.parametrize("text", ["", "abc", "nan", "inf", "5e-11e"])
def test_garbled_measurement_fails(text):
    cell, point = _point()
    with pytest.raises(study.StudyError, match="reads"):
        study.measure(point, _printed(point, delay=text), cell, _corner(), "deck.sp", "deck.log")


def test_value_printed_twice_fails():
    with pytest.raises(study.StudyError, match="p0.delay twice"):
        study.read_printed("p0.delay = 1e-10\np0.delay = 2e-10\n", "deck.sp", "deck.log")


def test_garbled_lines_give_no_value():
    printed = study.read_printed("p0.delay = 1e-10\np0.settle 2e-10\np0.end =\n", "deck.sp", "deck.log")
    assert printed == {"p0.delay": "1e-10"}


def test_settling_before_the_delay_fails():
    cell, point = _point()
    with pytest.raises(study.StudyError, match="before its delay"):
        study.measure(point, _printed(point, settle="4e-11"), cell, _corner(), "deck.sp", "deck.log")


def test_settling_with_the_delay_passes_and_a_delay_of_zero_fails():
    cell, point = _point()
    found = study.measure(point, _printed(point, settle="5e-11"), cell, _corner(), "deck.sp", "deck.log")
    assert found["settle"] == found["delay"]
    study.measure(point, _printed(point, delay="1e-15"), cell, _corner(), "deck.sp", "deck.log")
    with pytest.raises(study.StudyError, match="delay reads 0"):
        study.measure(point, _printed(point, delay="0"), cell, _corner(), "deck.sp", "deck.log")


def test_output_off_its_rail_fails():
    cell, point = _point()
    # A rises, so Y must end within 0.2% of the supply from 0 V
    study.measure(point, _printed(point, **{"final.Y": "0.0036"}), cell, _corner(), "deck.sp", "deck.log")
    with pytest.raises(study.StudyError, match="ends at 0.0037 V"):
        study.measure(point, _printed(point, **{"final.Y": "0.0037"}), cell, _corner(), "deck.sp", "deck.log")


def test_run_that_lasts_its_window_fails():
    cell, point = _point()
    window = study.characterise.window_s(point)
    study.measure(point, _printed(point, end=f"{window * 0.999:.9g}"), cell, _corner(), "deck.sp", "deck.log")
    with pytest.raises(study.StudyError, match="has not settled"):
        study.measure(point, _printed(point, end=f"{window:.9g}"), cell, _corner(), "deck.sp", "deck.log")


# cells, arcs and the deck

def test_adder_arcs_run_every_side_state_that_switches():
    cell = study.make_cell("ADDER", ["SUM=A^B^CIN", "COUT=(A&B)|(A&CIN)|(B&CIN)"])
    arcs = study.parse_arcs(["A:SUM", "A:COUT", "CIN:SUM", "CIN:COUT"], cell)
    points = study.study_points(cell, arcs)
    counts = {arc: sum((point.pin, point.output) == arc for point in points) for arc in arcs}
    assert counts == {("A", "SUM"): 8, ("A", "COUT"): 4, ("CIN", "SUM"): 8, ("CIN", "COUT"): 4}
    assert {(point.slew, point.load) for point in points} == {(study.SLEW_INDEX, study.LOAD_INDEX)}


def test_deck_loads_every_output(pdk_root):
    cell = study.make_cell("ADDER", ["SUM=A^B^CIN", "COUT=(A&B)|(A&CIN)|(B&CIN)"])
    points = study.study_points(cell, [("A", "SUM")])
    text = study.deck(cell, _corner(), "ADDER.spice", ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"],
                      OPTIONS, points)
    assert "\ncCOUT COUT 0 0.004p\n" in text and "\ncSUM SUM 0 0.004p\n" in text
    assert text.count("\ntran ") == len(points) == 8
    assert ".option gmin=1e-15" in text


@pytest.mark.parametrize("arc, words", [("A-SUM", "expected PIN:OUTPUT"), ("D:SUM", "no input D"),
                                        ("A:Y", "no output Y")])
def test_bad_arc_fails(arc, words):
    cell = study.make_cell("ADDER", ["SUM=A^B^CIN"])
    with pytest.raises(study.StudyError, match=words):
        study.parse_arcs([arc], cell)


def test_arc_that_never_switches_fails():
    cell = study.make_cell("HALF", ["S=A^B", "C=A&B", "K=A|!A"])
    with pytest.raises(study.StudyError, match="A never switches K"):
        study.study_points(cell, [("A", "K")])


@pytest.mark.parametrize("text, words", [("X", "expected OUTPUT=EXPRESSION"), ("X=A^", "ends too early"),
                                         ("A=A^B", "both input and output")])
def test_bad_function_fails(text, words):
    with pytest.raises(study.StudyError, match=words):
        study.make_cell("CELL", [text])


def test_ports_that_differ_from_the_function_fail(tmp_path):
    netlist = tmp_path / "SWITCH.spice"
    netlist.write_text(SWITCH)
    with pytest.raises(study.StudyError, match="missing B"):
        study.ports_of(netlist, study.make_cell("SWITCH", ["Y=A^B"]))


# width

def test_width_in_sites_from_a_lef(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO ONE\n  SIZE 1.380 BY 2.380 ;\nEND ONE\nMACRO TWO\n  SIZE 5.060 BY 2.380 ;\nEND TWO\n")
    assert study.sites("ONE", [path]) == 3
    assert study.sites("TWO", [tmp_path / "nothing.lef", path]) == 11
    with pytest.raises(study.StudyError, match="no LEF of THREE"):
        study.sites("THREE", [path])


def test_width_off_the_site_grid_fails(tmp_path):
    path = tmp_path / "ODD.lef"
    path.write_text("MACRO ODD\n  SIZE 1.400 BY 2.380 ;\nEND ODD\n")
    with pytest.raises(study.StudyError, match="not a whole number"):
        study.sites("ODD", [tmp_path])


def test_garbled_size_fails(tmp_path):
    path = tmp_path / "BAD.lef"
    path.write_text("MACRO BAD\n  SIZE 1.38 2.38 ;\nEND BAD\n")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.sites("BAD", [path])


# the sizing rule

class Leak:
    def __init__(self, mean):
        self.mean = mean


def row(name, delay, mean, sites=11, refused=False):
    corner = study.RULE_CORNER
    return study.Row(name, sites, {corner: entry(delay, delay)}, {corner: entry(delay, delay)},
                     {corner: Leak(mean)}, refused)


def test_rule_takes_the_fastest_admissible_in_either_order():
    kit = row("KIT", 0.2e-9, 15e-12)
    slow = row("SLOW", 1.4e-9, 14e-12)
    fast = row("FAST", 1.1e-9, 14.5e-12)
    leaky = row("LEAKY", 0.9e-9, 15.1e-12)
    for order in ([slow, fast, leaky], [leaky, fast, slow]):
        assert study.choose(order, kit)[0] is fast


def test_rule_takes_the_narrower_of_equally_fast_in_either_order():
    kit = row("KIT", 0.2e-9, 15e-12)
    wide = row("WIDE", 1.00e-9, 10e-12, sites=14)
    narrow = row("NARROW", 1.04e-9, 12e-12, sites=11)
    outside = row("OUTSIDE", 1.06e-9, 9e-12, sites=10)
    for order in ([wide, narrow, outside], [outside, narrow, wide]):
        assert study.choose(order, kit)[0] is narrow


def test_rule_without_an_admissible_sizing_takes_the_least_leakage():
    kit = row("KIT", 0.2e-9, 10e-12)
    first = row("FIRST", 1.0e-9, 12e-12)
    second = row("SECOND", 2.0e-9, 11e-12)
    for order in ([first, second], [second, first]):
        chosen, reason = study.choose(order, kit)
        assert chosen is second
        assert "no sizing" in reason


def test_rule_leaves_out_a_refused_sizing():
    kit = row("KIT", 0.2e-9, 15e-12)
    refused = study.Row("REFUSED", refused=True)
    kept = row("KEPT", 1.0e-9, 14e-12)
    assert study.choose([refused, kept], kit)[0] is kept
    with pytest.raises(study.StudyError, match="no measured sizing"):
        study.choose([refused], kit)


def test_rule_without_figures_at_its_corner_fails():
    kit = row("KIT", 0.2e-9, 15e-12)
    with pytest.raises(study.StudyError, match="BARE has no figures"):
        study.choose([study.Row("BARE", 11)], kit)


# the commands

def test_sizing_command_on_the_inverters(tmp_path, pdk_root, capsys):
    status = study.main(["sizing", "INV_1", "--kit", "sky130_fd_sc_hd__inv_1", "--function", "Y=!A",
                         "--extracted", str(FIXTURES), "--run", str(tmp_path), "--jobs", "2",
                         "--lef", str(ROOT / "lef"), "--lef", study.LEF_PATHS[-1],
                         "--library", str(ROOT / "cells/library.toml"),
                         "--limits", str(ROOT / "signoff/valley.limits.toml"),
                         "--config", str(ROOT / "signoff/valley.toml")])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "| INV_1 | 3 |" in printed and "| sky130_fd_sc_hd__inv_1 | 3 |" in printed
    assert "study: chosen INV_1" in printed


def test_delays_command_without_a_netlist_fails(tmp_path, capsys):
    status = study.main(["delays", "--cell", "NOCELL", "--function", "Y=!A", "--extracted", str(tmp_path),
                         "--limits", str(ROOT / "signoff/valley.limits.toml"),
                         "--config", str(ROOT / "signoff/valley.toml")])
    assert status == 1
    assert "study: error: NOCELL: no netlist" in capsys.readouterr().err
