# Leakage bench

import math
import re
import shutil
from pathlib import Path

import pytest

from valley import leakage, library, ngspice

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "leakage"
ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130_fd_sc_hd__inv_1"
XOR = "sky130_fd_sc_hd__xor2_1"
GIDL = "gate-induced drain and source"


def _corner(name="tt_025C_1v80"):
    return ngspice.corners(ROOT / "signoff/valley.limits.toml")[name]


def _options():
    return ngspice.options(ROOT / "signoff/valley.toml")


def _cells():
    return library.load(ROOT / "cells/library.toml")


@pytest.fixture(scope="module")
def inverter_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leakage")
    corner = _corner()
    circuit = leakage.read_subcircuit(FIXTURES / "INV_1.spice", "INV_1")
    leakage.drive(circuit, ["A"], "INV_1")
    print(f"running INV_1 at {corner.name} in {folder}")
    run = leakage.simulate("INV_1", circuit, ["A"], corner, _options(), folder)
    for state in run.states:
        print(f"INV_1 {state.label}: {state.total * 1e12:.4f} pW")
    return run


def _state(run, label):
    return next(state for state in run.states if state.label == label)


def _device(run, state, kind):
    (index,) = [i for i, device in enumerate(run.circuit.devices) if device.kind == kind]
    return state.devices[index]


# worst state and mean

def test_worst_and_mean_in_either_order():
    for figures in ([("A=0", 1e-12), ("A=1", 3e-12)], [("A=1", 3e-12), ("A=0", 1e-12)]):
        label, value, mean = leakage.summary(figures)
        assert label == "A=1"
        assert value == 3e-12
        assert mean == pytest.approx(2e-12, rel=1e-12, abs=0)


def test_worst_and_mean_of_four_states():
    figures = [("A=0 B=0", 2e-12), ("A=0 B=1", 5e-12), ("A=1 B=0", 1e-12), ("A=1 B=1", 4e-12)]
    for order in (figures, list(reversed(figures))):
        assert leakage.summary(order) == ("A=0 B=1", 5e-12, pytest.approx(3e-12, rel=1e-12, abs=0))


def test_no_states_fails():
    with pytest.raises(leakage.LeakageError, match="no states"):
        leakage.summary([])


def test_power_counts_delivered_current():
    currents = {"VPWR": -1e-12, "VPB": -2e-12, "VGND": 3e-12, "VNB": 0.0, "A": -1e-15}
    total, inputs = ngspice.delivered({"A": 1}, currents, 1.8)
    assert total == pytest.approx(1.8 * (3e-12 + 1e-15), rel=1e-12, abs=0)
    assert inputs == pytest.approx(1.8e-15, rel=1e-12, abs=0)
    total, inputs = ngspice.delivered({"A": 0}, currents, 1.8)
    assert total == pytest.approx(1.8 * 3e-12, rel=1e-12, abs=0)
    assert inputs == 0


# printed values

def test_missing_value_fails():
    text = "s0_i_vpwr = -1.0e-12\n"
    with pytest.raises(leakage.LeakageError, match=r"deck\.sp: ngspice printed no s0_i_vpb; see deck\.log"):
        leakage.read_values(text, ["s0_i_vpwr", "s0_i_vpb"], "deck.sp", "deck.log")


@pytest.mark.parametrize("value", ["1.0e-1x2", "nan", "-inf", "1,5e-12"])
def test_garbled_value_fails(value):
    text = f"s0_i_vpwr = {value}\ns0_i_vpb = 2e-12\n"
    with pytest.raises(leakage.LeakageError, match=r"cannot read s0_i_vpwr .*see deck\.log"):
        leakage.read_values(text, ["s0_i_vpwr", "s0_i_vpb"], "deck.sp", "deck.log")


def test_value_with_unit_is_missing():
    with pytest.raises(leakage.LeakageError, match="printed no s0_i_vpwr"):
        leakage.read_values("s0_i_vpwr = -1.0e-12 A\n", ["s0_i_vpwr"], "deck.sp", "deck.log")


def test_value_printed_twice_fails():
    with pytest.raises(leakage.LeakageError, match="twice"):
        leakage.read_values("s0_i_vpwr = 1e-12\ns0_i_vpwr = 2e-12\n", ["s0_i_vpwr"], "deck.sp", "deck.log")


# netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match=r"INV_1: no netlist .*INV_1\.spice; extract it with `signoff extract"):
        leakage.read_subcircuit(tmp_path / "INV_1.spice", "INV_1")


def test_missing_netlist_stops_the_bench(tmp_path):
    shutil.copy(FIXTURES / "INV_1.spice", tmp_path)
    with pytest.raises(leakage.LeakageError, match=f"{KIT}: no netlist"):
        leakage.bench([("INV_1", KIT)], tmp_path, tmp_path / "run", _cells(), [_corner()], _options())
    assert not (tmp_path / "run").exists()


def test_kit_cell_lacking_an_input_fails(tmp_path):
    shutil.copy(FIXTURES / "INV_1.spice", tmp_path)
    text = (FIXTURES / f"{KIT}.spice").read_text()
    (tmp_path / f"{KIT}.spice").write_text(text.replace(f".subckt {KIT} A ", f".subckt {KIT} B ")
                                           .replace(" A ", " B "))
    with pytest.raises(leakage.LeakageError, match=f"{KIT} lacks the input pins A of INV_1"):
        leakage.bench([("INV_1", KIT)], tmp_path, tmp_path / "run", _cells(), [_corner()], _options())
    assert not (tmp_path / "run").exists()


def test_kit_cell_with_an_extra_input_fails(tmp_path):
    text = (FIXTURES / f"{KIT}.spice").read_text()
    (tmp_path / f"{KIT}.spice").write_text(
        text.replace(f".subckt {KIT} A ", f".subckt {KIT} A B ")
        .replace(".ends", "X9 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    circuit = leakage.read_subcircuit(tmp_path / f"{KIT}.spice", KIT)
    with pytest.raises(leakage.LeakageError, match="an input B that INV_1 lacks"):
        leakage.drive(circuit, ["A"], "INV_1")


def test_unknown_element_fails(tmp_path):
    text = (FIXTURES / "INV_1.spice").read_text().replace(".ends", "R1 A Y 1k\n.ends")
    (tmp_path / "INV_1.spice").write_text(text)
    with pytest.raises(leakage.LeakageError, match="not 'R1 A Y 1k'"):
        leakage.read_subcircuit(tmp_path / "INV_1.spice", "INV_1")


def test_fixtures_keep_their_first_line():
    for name in ("INV_1", KIT, XOR):
        title = (FIXTURES / f"{name}.spice").read_text().splitlines()[0]
        assert title == f"* {name}, extracted by Magic"


def test_deck_starts_with_its_title():
    circuit = leakage.read_subcircuit(FIXTURES / "INV_1.spice", "INV_1")
    leakage.drive(circuit, ["A"], "INV_1")
    deck = leakage.deck_text(circuit, ["A"], _corner(), _options())
    lines = deck.splitlines()
    assert lines[0] == "* leakage of INV_1 at tt_025C_1v80"
    assert "set num_threads=1" in lines
    assert lines.count("op") == 2
    assert [line for line in lines if line.startswith("V")] == ["VA A 0 0", "VVGND VGND 0 0", "VVNB VNB 0 0",
                                                                "VVPB VPB 0 1.8", "VVPWR VPWR 0 1.8"]


def test_failed_ngspice_run_fails(tmp_path):
    text = (FIXTURES / "INV_1.spice").read_text().replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_none ")
    (tmp_path / "INV_1.spice").write_text(text)
    circuit = leakage.read_subcircuit(tmp_path / "INV_1.spice", "INV_1")
    leakage.drive(circuit, ["A"], "INV_1")
    print("running a deck with an unknown device model")
    with pytest.raises(ngspice.SpiceError, match=r"ngspice failed on .*leakage\.sp .*see .*leakage\.log"):
        leakage.simulate("INV_1", circuit, ["A"], _corner(), _options(), tmp_path / "run")


# ngspice run of INV_1

def test_device_sum_matches_terminal_total(inverter_run):
    # With A high the pfet is off: its channel draws from VPWR, its GIDL, drain junction and impact
    # ionisation from VPB, all into Y, and the on nfet carries the sum from Y to VGND.
    vdd = inverter_run.corner.vdd
    state = _state(inverter_run, "A=1")
    pfet = _device(inverter_run, state, "pfet_01v8_hvt")
    nfet = _device(inverter_run, state, "nfet_01v8")
    assert pfet["vds"] > 0 and nfet["vds"] >= 0
    from_supplies = pfet["id"] + pfet["igidl"] - pfet["ibd"] + pfet["isub"]
    by_hand = vdd * from_supplies
    print(f"A=1: hand sum {by_hand * 1e12:.4f} pW, terminal total {state.total * 1e12:.4f} pW")
    assert by_hand == pytest.approx(state.total, rel=0.02, abs=0)
    assert nfet["id"] == pytest.approx(from_supplies, rel=0.02, abs=0)


def test_every_state_sums_to_its_terminal_total(inverter_run):
    largest = leakage.check_sums([inverter_run])
    print(f"largest gap between hand sum and terminal total {largest * 100:.4f}%")
    assert largest < 0.001


def test_swapped_drain_and_source(inverter_run, tmp_path):
    # Swap each transistor's drain and source, so the off pfet runs with negative vds and the
    # channel and GIDL parts must follow the effective drain.
    text = (FIXTURES / "INV_1.spice").read_text()
    text = text.replace("X0 Y A VGND VNB", "X0 VGND A Y VNB").replace("X1 Y A VPWR VPB", "X1 VPWR A Y VPB")
    (tmp_path / "INV_1.spice").write_text(text)
    circuit = leakage.read_subcircuit(tmp_path / "INV_1.spice", "INV_1")
    leakage.drive(circuit, ["A"], "INV_1")
    print("running INV_1 with drain and source swapped")
    swapped = leakage.simulate("INV_1", circuit, ["A"], inverter_run.corner, _options(), tmp_path / "run")
    pfet = _device(swapped, _state(swapped, "A=1"), "pfet_01v8_hvt")
    assert pfet["vds"] < 0
    assert leakage.check_sums([swapped]) < 0.001
    for state, original in zip(swapped.states, inverter_run.states):
        print(f"{state.label}: {state.total * 1e12:.4f} pW swapped, {original.total * 1e12:.4f} pW as drawn")
        assert state.total == pytest.approx(original.total, rel=1e-3, abs=0)


def test_gidl_by_hand(inverter_run):
    # BSIM4.5 GIDL of the pfet_01v8_hvt bin phighvt_model.40 (L 0.15 to 0.18 um, W 0.55 to 1 um) at tt,
    # with binunit 2, dwj 0 (so the junction width is the drawn 0.79 um), Vgs 0 and Vds = Vdb = -vdd.
    vdd = inverter_run.corner.vdd
    length = 0.15e-6 + 2 * 1.176e-8
    width = 0.79e-6 - 2 * 9.364e-9
    agidl = (-1.166706454647709e-8 + 2.052319497502329e-15 / length + 7.131173116300136e-15 / width
             - 1.090339884077058e-21 / (length * width))
    field = (vdd - 0.1) / (3 * 4.23e-9)
    gidl = agidl * 0.79e-6 * field * math.exp(-1e9 / field) * vdd ** 3 / (300 + vdd ** 3)
    state = _state(inverter_run, "A=1")
    pfet = _device(inverter_run, state, "pfet_01v8_hvt")
    print(f"GIDL by hand {gidl * 1e15:.4f} fA, printed {pfet['igidl'] * 1e15:.4f} fA, "
          f"vdd times GIDL {vdd * gidl * 1e12:.4f} pW of {state.total * 1e12:.4f} pW")
    assert pfet["igidl"] == pytest.approx(gidl, rel=1e-4, abs=0)
    assert vdd * gidl == pytest.approx(state.total, rel=0.01, abs=0)
    assert leakage.split(inverter_run, state).mechanisms[GIDL] == pytest.approx(vdd * gidl, rel=1e-4, abs=0)


@pytest.mark.xfail(strict=True, reason="under the default abstol of 1 pA ngspice accepts an operating point at "
                   "which the on pfet prints a channel current 0.3% below the VPWR current at tt_025C_1v80 and up "
                   "to 1.8% below it at ss_100C_1v60, while with abstol 1e-18 the two agree within 1e-5")
def test_on_transistor_carries_the_supply_current(inverter_run):
    state = _state(inverter_run, "A=0")
    pfet = _device(inverter_run, state, "pfet_01v8_hvt")
    print(f"A=0: on pfet {pfet['id'] * 1e15:.4f} fA, VPWR delivers {-state.currents['VPWR'] * 1e15:.4f} fA")
    assert pfet["id"] == pytest.approx(-state.currents["VPWR"], rel=1e-3, abs=0)


# mechanisms on synthetic states

NFET = leakage.Device("X0", "sky130_fd_pr__nfet_01v8", {"d": "Y", "g": "A", "s": "VGND", "b": "VNB"}, {"w": "0.52"})
PFET = leakage.Device("X1", "sky130_fd_pr__pfet_01v8_hvt", {"d": "Y", "g": "A", "s": "VPWR", "b": "VPB"},
                      {"w": "0.79"})
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
HIGH = {"A": 1.8, "Y": 0.0, "VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
LOW = {"A": 0.0, "Y": 1.8, "VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}


def _printed(**values):
    quantities = dict.fromkeys(leakage.QUANTITIES, 0.0)
    quantities.update(values)
    return quantities


def _run(states, devices=(NFET, PFET), cell="INV_1"):
    """A run built by hand from (levels, voltages, printed quantities per device, terminal total)."""
    circuit = leakage.Subcircuit(cell, Path(f"{cell}.spice"), f"* {cell}", PORTS, list(devices), list(PORTS))
    run = leakage.Run(cell, _corner(), circuit, Path("deck.sp"), Path("deck.log"))
    for levels, voltages, printed, total in states:
        run.states.append(leakage.State(levels, {}, voltages, printed, total=total))
    return run


def _high_state(total=1818.0018e-15):
    # Off pfet with A high, in the n-type sense that ngspice prints: vds = -(Vd - Vs), and a junction
    # current that flows from the body into the drain reads negative. The on nfet carries 1007.001 fA
    # across 0 V and takes 3 fA of gate current from A.
    pfet = _printed(vds=1.8, id=5e-15, igidl=1000e-15, ibd=-2e-15, isub=1e-18)
    nfet = _printed(vds=0.0, id=1007.001e-15, igs=3e-15)
    return {"A": 1}, HIGH, [nfet, pfet], total


def _low_state(total=18e-15):
    # Off nfet with A low: 10 fA of channel current from Y to VGND across 1.8 V
    nfet = _printed(vds=1.8, id=10e-15)
    pfet = _printed(vds=0.0, id=10e-15)
    return {"A": 0}, LOW, [nfet, pfet], total


def test_every_quantity_has_one_mechanism():
    grouped = [quantity for _, quantities in leakage.MECHANISMS for quantity in quantities]
    assert sorted(grouped) == sorted(quantity for quantity, *_ in leakage.PARTS)
    assert len(grouped) == len(set(grouped))


def test_mechanisms_by_hand():
    # Every part sits across 1.8 V except the on nfet's channel, which sits across 0 V:
    #   channel          5 fA     x 1.8 V =    9.0 fW
    #   gate-induced  1000 fA     x 1.8 V = 1800.0 fW
    #   junction         2 fA     x 1.8 V =    3.6 fW
    #   gate             3 fA     x 1.8 V =    5.4 fW
    #   impact           0.001 fA x 1.8 V =    0.0018 fW
    # 1818.0018 fW in all, which is also 1.8 V times the 1010.001 fA that VPWR, VPB and A deliver.
    run = _run([_high_state()])
    result = leakage.check_split(run, run.states[0])
    expected = {"channel": 9.0e-15, GIDL: 1800.0e-15, "junction": 3.6e-15, "gate": 5.4e-15,
                "impact ionisation": 0.0018e-15}
    print({name: f"{watts * 1e15:.6g} fW" for name, watts in result.mechanisms.items()})
    assert result.mechanisms == pytest.approx(expected, rel=1e-9, abs=0)
    assert result.power == pytest.approx(1818.0018e-15, rel=1e-9, abs=0)
    assert result.devices[0] == pytest.approx({**dict.fromkeys(expected, 0.0), "gate": 5.4e-15}, rel=1e-9, abs=0)
    assert result.devices[1] == pytest.approx({**expected, "gate": 0.0}, rel=1e-9, abs=0)


def test_mechanisms_with_drain_and_source_swapped():
    # The pfet drawn with drain on VPWR runs in reverse: vds reads negative, id still reads for the
    # channel's own direction, and the gate-induced and junction currents move to the source side.
    swapped = leakage.Device("X1", PFET.model, {"d": "VPWR", "g": "A", "s": "Y", "b": "VPB"}, PFET.parameters)
    pfet = _printed(vds=-1.8, id=5e-15, igisl=1000e-15, ibs=-2e-15, isub=1e-18)
    nfet = _printed(vds=0.0, id=1007.001e-15, igs=3e-15)
    run = _run([({"A": 1}, HIGH, [nfet, pfet], 1818.0018e-15)], devices=(NFET, swapped))
    result = leakage.check_split(run, run.states[0])
    assert result.mechanisms == pytest.approx({"channel": 9.0e-15, GIDL: 1800.0e-15, "junction": 3.6e-15,
                                               "gate": 5.4e-15, "impact ionisation": 0.0018e-15},
                                              rel=1e-9, abs=0)


@pytest.mark.parametrize("ratio", [1.0199, 0.9801])
def test_sum_just_inside_the_tolerance_passes(ratio):
    run = _run([_high_state(total=1818.0018e-15 / ratio)])
    assert leakage.check_sums([run]) == pytest.approx(abs(ratio - 1), rel=1e-6, abs=0)


@pytest.mark.parametrize("ratio", [1.0201, 0.9799])
def test_sum_just_past_the_tolerance_fails(ratio):
    run = _run([_low_state(), _high_state(total=1818.0018e-15 / ratio)])
    with pytest.raises(leakage.LeakageError, match=r"^deck\.sp: INV_1 at tt_025C_1v80 in state A=1: the mechanisms "
                       r"add up to 1\.8180 pW but the sources deliver .* pW; see deck\.log$"):
        leakage.check_sums([run])


def test_missing_quantity_fails():
    levels, voltages, devices, total = _high_state()
    del devices[1]["igidl"]
    run = _run([(levels, voltages, devices, total)])
    with pytest.raises(leakage.LeakageError, match=r"deck\.sp: INV_1 at tt_025C_1v80 in state A=1: X1 has no igidl; "
                       r"see deck\.log"):
        leakage.check_sums([run])


@pytest.mark.parametrize("value", ["1.0e-1x2", math.nan, None])
def test_garbled_quantity_fails(value):
    levels, voltages, devices, total = _high_state()
    devices[1]["ibd"] = value
    run = _run([(levels, voltages, devices, total)])
    with pytest.raises(leakage.LeakageError, match=r"state A=1: X1 has ibd = .*, not a number; see deck\.log"):
        leakage.check_sums([run])


def test_missing_voltage_fails():
    levels, voltages, devices, total = _high_state()
    run = _run([(levels, {net: value for net, value in voltages.items() if net != "Y"}, devices, total)])
    with pytest.raises(leakage.LeakageError, match=r"state A=1: no voltage of Y; see deck\.log"):
        leakage.check_sums([run])


@pytest.mark.parametrize("line", ["s0_d1_igidl = 1.0e-1x2", "s0_d1_igidl 1.0e-12", "s0_d1_igidl =",
                                  "s0_d1_igidl = 1.0e-12 = 2"])
def test_garbled_quantity_line_fails(line):
    text = f"s0_d1_id = 5e-15\n{line}\n"
    with pytest.raises(leakage.LeakageError, match=r"deck\.sp: (cannot read|ngspice printed no) s0_d1_igidl"):
        leakage.read_values(text, ["s0_d1_id", "s0_d1_igidl"], "deck.sp", "deck.log")


# largest mechanism and worst state

def test_largest_in_either_order():
    for figures in ([("channel", 1e-12), ("junction", 3e-12)], [("junction", 3e-12), ("channel", 1e-12)]):
        assert leakage.largest(figures) == ("junction", 3e-12)
    three = [("channel", 2e-12), (GIDL, 5e-12), ("junction", 4e-12)]
    for order in (three, list(reversed(three))):
        assert leakage.largest(order) == (GIDL, 5e-12)


def test_largest_of_nothing_fails():
    with pytest.raises(leakage.LeakageError, match="nothing to compare"):
        leakage.largest([])


def test_leading_mechanism_in_either_order():
    # A=1 gives 1800 fW of gate-induced current, A=0 18 fW of channel current (10 fA at 1.8 V).
    for states in ([_low_state(), _high_state()], [_high_state(), _low_state()]):
        name, share = leakage.leading(_run(states))
        assert name == GIDL
        assert share == pytest.approx(1800.0 / (1818.0018 + 18.0), rel=1e-9, abs=0)
    for states in ([_low_state()], [_low_state(), _low_state()]):
        assert leakage.leading(_run(states)) == ("channel", pytest.approx(1.0, rel=1e-12, abs=0))


def test_hand_state_defaults_to_the_worst_in_either_order():
    for states in ([_low_state(), _high_state()], [_high_state(), _low_state()]):
        run = _run(states)
        shown, state = leakage.hand_state([run], [("INV_1", KIT)], _corner())
        assert shown is run
        assert state.label == "A=1"
        shown, state = leakage.hand_state([run], [("INV_1", KIT)], _corner(), ("INV_1", {"A": 0}))
        assert state.label == "A=0"


def test_hand_state_missing_from_the_run_fails():
    run = _run([_high_state()])
    with pytest.raises(leakage.LeakageError, match=r"INV_1 at tt_025C_1v80 has no state A=0; see deck\.log"):
        leakage.hand_state([run], [("INV_1", KIT)], _corner(), ("INV_1", {"A": 0}))


def test_leading_sentence_follows_the_figures():
    figures = [("tt_025C_1v80", (GIDL, 0.95), (GIDL, 0.92)), ("ss_100C_1v60", ("junction", 0.6), ("channel", 0.5))]
    assert leakage.leading_sentence("INV_1", KIT, figures) == (
        "At tt_025C_1v80 the largest part of the mean leakage is gate-induced drain and source current in both "
        f"cells (95% in INV_1 and 92% in {KIT}), and at ss_100C_1v60 it is junction current in INV_1 (60%) "
        f"and channel current in {KIT} (50%).")
    swapped = [("tt_025C_1v80", ("channel", 0.7), (GIDL, 0.8))]
    assert leakage.leading_sentence("INV_1", KIT, swapped) == (
        f"At tt_025C_1v80 the largest part of the mean leakage is channel current in INV_1 (70%) and "
        f"gate-induced drain and source current in {KIT} (80%).")


def test_report_tables_name_cell_and_corner():
    own = _run([_low_state(), _high_state()])
    kit = _run([_low_state(), _high_state()], cell=KIT)
    context = {"command": "python -m valley.leakage", "version": "ngspice", "options": "gmin=1e-15",
               "corners": [_corner()], "netlists": {"INV_1": "INV_1.spice", KIT: f"{KIT}.spice"}, "largest": 0.0}
    state = own.states[0]
    text = leakage.report_text([("INV_1", KIT)], [own, kit], (own, state, leakage.hand_sum(own, state), True),
                               context)
    headers = [line for line in text.splitlines() if line.startswith("| ") and "(pW)" in line]
    print("\n".join(headers))
    assert "| INV_1 at tt_025C_1v80 | Channel (pW) |" in text
    assert f"| {KIT} at tt_025C_1v80, A=1 | Channel (pW) |" in text
    assert "| Transistor (INV_1 at tt_025C_1v80, A=0) |" in text
    assert "chosen with `--hand` (the cell's worst state at this corner is A=1)" in text
    assert "the largest part of the mean leakage is gate-induced drain and source current in both cells" in text
    for line in headers:
        assert "tt_025C_1v80" in line or line.startswith("| Corner | Cell |")


# choosing the hand-sum state

INPUTS = {"INV_1": ["A"], KIT: ["A"], "XOR2_1": ["A", "B"], XOR: ["A", "B"]}


@pytest.mark.parametrize("text", ["XOR2_1:A=1,B=0", "XOR2_1:B=0,A=1", "XOR2_1:A=1 B=0", "XOR2_1: A=1, B=0 "])
def test_hand_reads_a_state(text):
    assert leakage.parse_hand(text, INPUTS) == ("XOR2_1", {"A": 1, "B": 0})


def test_hand_reads_a_kit_cell():
    assert leakage.parse_hand(f"{XOR}:A=0,B=1", INPUTS) == (XOR, {"A": 0, "B": 1})


def test_hand_unknown_cell_fails():
    with pytest.raises(leakage.LeakageError, match=r"--hand NAND9_1:A=1: NAND9_1 is not a cell of the pairs"):
        leakage.parse_hand("NAND9_1:A=1", INPUTS)


@pytest.mark.parametrize("text, message", [
    ("INV_1:B=1", "INV_1 has no state B=1; its states are A=0 and A=1"),
    ("XOR2_1:A=1", "XOR2_1 has no state A=1; its states are A=0,B=0, A=0,B=1, A=1,B=0 and A=1,B=1"),
    ("INV_1:A=1,B=0", "INV_1 has no state A=1,B=0"),
    ("INV_1:A=2", "cannot read 'A=2' as PIN=0 or PIN=1"),
    ("INV_1:A=1,A=0", "A is given twice"),
    ("INV_1:A", "cannot read 'A' as PIN=0 or PIN=1"),
    ("INV_1:", "expected CELL:STATE"),
    ("INV_1", "expected CELL:STATE"),
    (":A=1", "expected CELL:STATE"),
])
def test_hand_unknown_state_fails(text, message):
    with pytest.raises(leakage.LeakageError, match=re.escape(f"--hand {text}: {message}")):
        leakage.parse_hand(text, INPUTS)


@pytest.mark.parametrize("hand, message", [("NAND9_1:A=1", "NAND9_1 is not a cell of the pairs"),
                                           ("INV_1:A=1,B=1", "INV_1 has no state A=1,B=1")])
def test_hand_fails_before_any_run(tmp_path, capsys, hand, message):
    out = tmp_path / "leakage.md"
    status = leakage.main(["--pair", f"INV_1:{KIT}", "--extracted", str(FIXTURES), "--run", str(tmp_path / "run"),
                           "--library", str(ROOT / "cells/library.toml"), "--hand", hand, "--out", str(out)])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
    assert not (tmp_path / "run").exists()


# ngspice run of the kit's xor2_1

def test_two_input_cell_mechanisms_add_up(tmp_path):
    corner = _corner()
    circuit = leakage.read_subcircuit(FIXTURES / f"{XOR}.spice", XOR)
    leakage.drive(circuit, ["A", "B"], "XOR2_1")
    print(f"running {XOR} at {corner.name}")
    run = leakage.simulate(XOR, circuit, ["A", "B"], corner, _options(), tmp_path)
    assert [state.label for state in run.states] == ["A=0 B=0", "A=0 B=1", "A=1 B=0", "A=1 B=1"]
    assert leakage.check_sums([run]) < 0.001
    for state in run.states:
        result = leakage.split(run, state)
        by_device = sum(sum(figures.values()) for figures in result.devices)
        print(f"{state.label}: {result.power * 1e12:.4f} pW, terminal {state.total * 1e12:.4f} pW, "
              + ", ".join(f"{name} {watts * 1e12:.4f}" for name, watts in result.mechanisms.items()))
        assert by_device == pytest.approx(result.power, rel=1e-12, abs=0)


# isolation stages

def _xor(tmp_path, old, new):
    """The XOR2_1 fixture with one line changed, as a netlist of its own."""
    text = (FIXTURES / "XOR2_1.spice").read_text()
    assert old in text
    (tmp_path / "XOR2_1.spice").write_text(text.replace(old, new))
    return leakage.read_subcircuit(tmp_path / "XOR2_1.spice", "XOR2_1")


def test_isolation_stages_of_xor2_1():
    circuit = leakage.read_subcircuit(FIXTURES / "XOR2_1.spice", "XOR2_1")
    stages = leakage.isolation_stages(circuit, ["A", "B"])
    found = {pin: sorted(device.name for device in group) for pin, group in stages.removed.items()}
    print(f"inputs {stages.inputs}, outputs {stages.outputs}, removed {found}")
    assert stages.inputs == {"A": "an", "B": "bn"}
    assert stages.outputs == {"X": "xnor"}
    assert found == {"A": ["X1", "X2"], "B": ["X13", "X8"], "X": ["X11", "X4"]}
    core = leakage.bare_core(circuit, stages)
    assert sorted(device.name for device in core.devices) == ["X0", "X10", "X12", "X3", "X5", "X6", "X7", "X9"]
    assert core.ports == ["an", "bn", "VGND", "VNB", "VPB", "VPWR", "xnor"]


@pytest.mark.parametrize("old, new, message", [
    # A also drives the series pull-up X12, a second stage on net pu
    ("X12 pu an VPWR VPB", "X12 pu A VPWR VPB", "input pin A drives stages on the nets an and pu"),
    # A drives the gate of the pass device X3
    ("X3 xnor bn an VNB", "X3 xnor A an VNB", "input pin A drives the gate of X3 (nfet_01v8 from xnor to an), "
                                              "which is not an inverter leg from VPWR or VGND"),
])
def test_input_driving_two_stages_fails(tmp_path, old, new, message):
    circuit = _xor(tmp_path, old, new)
    with pytest.raises(leakage.LeakageError) as caught:
        leakage.isolation_stages(circuit, ["A", "B"])
    print(caught.value)
    assert message in str(caught.value)
    assert str(caught.value).endswith("the bare core needs each input pin to drive exactly one inverter")


def test_output_driven_by_a_pass_device_fails(tmp_path):
    circuit = _xor(tmp_path, ".ends XOR2_1", "X14 X an bn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends XOR2_1")
    with pytest.raises(leakage.LeakageError) as caught:
        leakage.isolation_stages(circuit, ["A", "B"])
    print(caught.value)
    assert ("output pin X is driven through X14 (nfet_01v8 from X to bn), which is not an inverter leg from "
            "VPWR or VGND; the bare core needs each output pin driven by exactly one inverter") in str(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("X2 an A VGND VNB", "X2 an A VPWR VNB", "input pin A drives the gate of X2 (nfet_01v8 from an to VPWR), "
                                            "which is not an inverter leg"),
    ("X1 VPWR A an VPB", "X1 VPWR A an VNB", "input pin A drives the gate of X1 (pfet_01v8_hvt from VPWR to an), "
                                            "which is not an inverter leg"),
    ("X1 VPWR A an VPB", "X1 VPWR B an VPB", "the inverter on input pin A has only nfet devices (X2)"),
    ("X3 xnor bn an VNB", "X3 xnor bn A VNB", "input pin A is on the source of X3"),
    ("X7 VGND xnor xor VNB", "X7 VGND X xor VNB", "output pin X is on the gate of X7"),
    ("X4 X xnor VGND VNB", "X4 X xor VGND VNB", "output pin X is driven by stages with gates on xor and xnor"),
])
def test_cells_of_other_forms_fail(tmp_path, old, new, message):
    circuit = _xor(tmp_path, old, new)
    with pytest.raises(leakage.LeakageError, match=re.escape(message)):
        leakage.isolation_stages(circuit, ["A", "B"])


def test_inverter_leaves_no_core():
    circuit = leakage.read_subcircuit(FIXTURES / "INV_1.spice", "INV_1")
    with pytest.raises(leakage.LeakageError, match="the inverter on input pin A drives the port Y, so no core is left"):
        leakage.isolation_stages(circuit, ["A"])


# driver

def test_missing_driver_netlist_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match=r"INV_1: no netlist .*INV_1\.spice; extract it with `signoff "
                       r"extract signoff/valley\.toml INV_1`"):
        leakage.load_driver("INV_1", tmp_path, _cells())


def test_missing_driver_netlist_stops_before_any_run(tmp_path, capsys):
    shutil.copy(FIXTURES / "XOR2_1.spice", tmp_path)
    shutil.copy(FIXTURES / f"{XOR}.spice", tmp_path)
    out = tmp_path / "leakage.md"
    status = leakage.main(["--pair", f"XOR2_1:{XOR}", "--bare", "XOR2_1", "--driver", "INV_1",
                           "--extracted", str(tmp_path), "--run", str(tmp_path / "run"),
                           "--library", str(ROOT / "cells/library.toml"), "--out", str(out)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "INV_1: no netlist" in error
    assert not out.exists()
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--bare", "XOR2_1"], "--bare needs --driver"),
    (["--bare", "XOR2_1", "--driver", "XOR2_1"], "--driver XOR2_1: a driver has one input and one output"),
    (["--bare", "TAP_1", "--driver", "INV_1"], "--bare TAP_1: TAP_1 is not a logic cell of the library"),
    (["--bare", "INV_1", "--driver", "INV_1"], "the inverter on input pin A drives the port Y"),
    (["--bare", "XOR2_1", "--bare", "XOR2_1", "--driver", "INV_1"], "--bare names a cell twice"),
])
def test_bare_options_fail_before_any_run(tmp_path, capsys, arguments, message):
    out = tmp_path / "leakage.md"
    status = leakage.main(["--pair", f"INV_1:{KIT}", "--extracted", str(FIXTURES), "--run", str(tmp_path / "run"),
                           "--library", str(ROOT / "cells/library.toml"), "--out", str(out), *arguments])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
    assert not (tmp_path / "run").exists()


def test_driven_benches_of_xor2_1():
    driver = leakage.load_driver("INV_1", FIXTURES, _cells())
    entry = leakage.prepare_bare("XOR2_1", FIXTURES, _cells(), driver)
    benches = {kind: (label, circuit, feeds) for kind, label, circuit, feeds in entry.benches}
    _, cell, feeds = benches["cell"]
    assert feeds == {"A": ("A_in", True), "B": ("B_in", True)}
    assert len(cell.devices) == 14 + 4
    assert "XDRV_A_X0 A A_in VGND VNB sky130_fd_pr__nfet_01v8" in cell.text
    _, core, feeds = benches["core"]
    assert feeds == {"A": ("A_in", False), "B": ("B_in", False)}
    assert len(core.devices) == 8 + 4
    assert "XDRV_B_X1 bn B_in VPWR VPB sky130_fd_pr__pfet_01v8_hvt" in core.text
    assert not {"X1", "X2", "X4", "X8", "X11", "X13"} & {device.name for device in core.devices}
    assert [len(benches[kind][1].devices) for kind in ("drivers of the cell", "drivers of the core")] == [4, 4]
    assert core.sources == ["A_in", "B_in", "VGND", "VNB", "VPB", "VPWR"]
    # In A=1 B=0 the cell's drivers take 0 and 1 so that its pins get 1 and 0, and the core's take 1 and 0.
    levels = {"A": 1, "B": 0}
    assert leakage.source_levels(levels, benches["cell"][2]) == {"A_in": 0, "B_in": 1}
    assert leakage.source_levels(levels, benches["core"][2]) == {"A_in": 1, "B_in": 0}


def test_driver_net_clashing_with_the_cell_fails(tmp_path):
    # The series node pu renamed A_IN, which the source of A's driver takes in any case.
    shutil.copy(FIXTURES / "INV_1.spice", tmp_path)
    text = (FIXTURES / "XOR2_1.spice").read_text()
    text = re.sub(r"\bpu\b", "A_IN", text)
    (tmp_path / "XOR2_1.spice").write_text(text)
    driver = leakage.load_driver("INV_1", tmp_path, _cells())
    with pytest.raises(leakage.LeakageError, match="has a net or device named like the driver's A_in"):
        leakage.prepare_bare("XOR2_1", tmp_path, _cells(), driver)


# ngspice runs of XOR2_1 with and without isolation

@pytest.fixture(scope="module")
def bare_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bare")
    corner = _corner()
    driver = leakage.load_driver("INV_1", FIXTURES, _cells())
    entry = leakage.prepare_bare("XOR2_1", FIXTURES, _cells(), driver)
    print(f"running the benches of XOR2_1 without isolation at {corner.name} in {folder}")
    runs = leakage.bench([], FIXTURES, folder, _cells(), [corner], _options(), jobs=2, bare=[entry])
    by_kind = {run.kind: run for run in runs}

    # the core and the whole cell on ideal sources, a second simulation of each
    core = entry.core
    core.sources = [*entry.stages.inputs.values(), "VGND", "VNB", "VPB", "VPWR"]
    by_kind["core alone"] = leakage.simulate("core", core, list(entry.stages.inputs.values()), corner, _options(),
                                             folder / "core_alone")
    cell = leakage.read_subcircuit(FIXTURES / "XOR2_1.spice", "XOR2_1")
    leakage.drive(cell, ["A", "B"], "XOR2_1")
    by_kind["cell alone"] = leakage.simulate("XOR2_1", cell, ["A", "B"], corner, _options(), folder / "cell_alone")
    return entry, by_kind


def test_drivers_alone_match_the_inverter(bare_runs, inverter_run):
    # In A=1 B=1 the core's drivers both take 1, as INV_1 with A=1, and the cell's drivers both take 0. The
    # bound is that of ngspice's operating point, which puts the two runs of INV_1 with A=0 0.03% apart.
    _, runs = bare_runs
    high = _state(inverter_run, "A=1").total
    low = _state(inverter_run, "A=0").total
    core = _state(runs["drivers of the core"], "A=1 B=1").total
    cell = _state(runs["drivers of the cell"], "A=1 B=1").total
    print(f"A=1 B=1: drivers as for the core {core * 1e12:.4f} pW against 2 x {high * 1e12:.4f} pW, "
          f"as for the cell {cell * 1e12:.4f} pW against 2 x {low * 1e12:.4f} pW")
    assert core == pytest.approx(2 * high, rel=1e-3, abs=0)
    assert cell == pytest.approx(2 * low, rel=1e-3, abs=0)
    mixed = _state(runs["drivers of the core"], "A=1 B=0").total
    assert mixed == pytest.approx(high + low, rel=1e-3, abs=0)


def test_driven_core_matches_a_second_simulation(bare_runs):
    # In A=1 B=0 the drivers hold an at 0 and bn at 1, so the driven core should draw what the core draws
    # on ideal sources with an=0 bn=1, plus what the same drivers draw alone.
    _, runs = bare_runs
    driven = _state(runs["core"], "A=1 B=0").total
    alone = _state(runs["core alone"], "an=0 bn=1").total
    drivers = _state(runs["drivers of the core"], "A=1 B=0").total
    print(f"A=1 B=0: core with drivers {driven * 1e12:.4f} pW, core alone {alone * 1e12:.4f} pW + drivers "
          f"{drivers * 1e12:.4f} pW = {(alone + drivers) * 1e12:.4f} pW")
    assert driven == pytest.approx(alone + drivers, rel=1e-3, abs=0)
    whole = _state(runs["cell"], "A=1 B=0").total
    cell = _state(runs["cell alone"], "A=1 B=0").total
    drivers = _state(runs["drivers of the cell"], "A=1 B=0").total
    print(f"A=1 B=0: cell with drivers {whole * 1e12:.4f} pW, cell alone {cell * 1e12:.4f} pW + drivers "
          f"{drivers * 1e12:.4f} pW = {(cell + drivers) * 1e12:.4f} pW")
    assert whole == pytest.approx(cell + drivers, rel=1e-3, abs=0)


def test_driven_benches_sum_to_their_terminal_totals(bare_runs):
    _, runs = bare_runs
    largest = leakage.check_sums([runs[kind] for kind in ("cell", "core", "drivers of the cell",
                                                          "drivers of the core")])
    print(f"largest gap between hand sum and terminal total {largest * 100:.4f}%")
    assert largest < 0.001


def test_bare_section_of_the_report(bare_runs):
    entry, runs = bare_runs
    kinds = [kind for kind, *_ in leakage.BENCHES]
    by_key = {(runs[kind].cell, runs[kind].corner.name): runs[kind] for kind in kinds}
    lines = leakage.bare_text(entry, by_key, [_corner()], {"INV_1": "INV_1.spice"})
    text = "\n".join(lines)
    print(text)
    assert "| input inverter | A | an | X1 pfet_01v8_hvt W = 0.55 um, X2 nfet_01v8 W = 0.42 um |" in text
    assert "| output stage | X | xnor | X4 nfet_01v8 W = 0.42 um, X11 pfet_01v8_hvt W = 0.79 um |" in text
    rows = [line for line in lines if line.startswith("| A=1 B=0 |")]
    assert len(rows) == 1
    whole, staged, core, cost, *_ = (float(cell) for cell in rows[0].strip("| ").split(" | ")[1:])
    assert cost == pytest.approx(whole - core, abs=0.0015)
    assert 0 < staged < whole


# isolation cost and driver gap on built runs

def _totals(cell, figures):
    return _run([({"A": level}, LOW, [], total) for level, total in figures], cell=cell)


def test_isolation_cost_worst_in_either_order():
    # A=0: 9 - 4 = 5 pW, A=1: 6 - 3 = 3 pW
    for order in ([(0, 9e-12), (1, 6e-12)], [(1, 6e-12), (0, 9e-12)]):
        core = [(level, {0: 4e-12, 1: 3e-12}[level]) for level, _ in order]
        costs = leakage.isolation_cost(_totals("cell", order), _totals("core", core))
        label, value, mean = leakage.summary(costs)
        print(costs)
        assert label == "A=0"
        assert value == pytest.approx(5e-12, rel=1e-12, abs=0)
        assert mean == pytest.approx(4e-12, rel=1e-12, abs=0)


def test_isolation_cost_of_unmatched_states_fails():
    cell = _totals("cell", [(0, 9e-12), (1, 6e-12)])
    core = _totals("core", [(1, 3e-12), (0, 4e-12)])
    with pytest.raises(leakage.LeakageError, match="do not have the same states"):
        leakage.isolation_cost(cell, core)


def test_driver_gap_in_either_order():
    # A=0: 5 against 1 pW, a gap of 4; A=1: 1 against 2 pW, a gap of 1
    for order in ([0, 1], [1, 0]):
        cell = _totals("cell", [(level, {0: 5e-12, 1: 1e-12}[level]) for level in order])
        core = _totals("core", [(level, {0: 1e-12, 1: 2e-12}[level]) for level in order])
        assert leakage.driver_gap(cell, core) == ("A=0", 5e-12, 1e-12)
    # a gap where the core's drivers draw more
    cell = _totals("cell", [(0, 1e-12), (1, 2e-12)])
    core = _totals("core", [(0, 2e-12), (1, 9e-12)])
    assert leakage.driver_gap(cell, core) == ("A=1", 2e-12, 9e-12)


# flip-flop states

DFSR = ROOT / "cells" / "DFSR_1.spice"
CASES = ROOT / "tests" / "cases"
DFBBP = "sky130_fd_sc_hd__dfbbp_1"
HELD = ["CLK=0 D=0 Q=0 SET_B=1 RESET_B=1", "CLK=0 D=0 Q=1 SET_B=1 RESET_B=1", "CLK=0 D=1 Q=0 SET_B=1 RESET_B=1",
        "CLK=0 D=1 Q=1 SET_B=1 RESET_B=1", "CLK=1 D=0 Q=0 SET_B=1 RESET_B=1", "CLK=1 D=0 Q=1 SET_B=1 RESET_B=1",
        "CLK=1 D=1 Q=0 SET_B=1 RESET_B=1", "CLK=1 D=1 Q=1 SET_B=1 RESET_B=1"]


def _flipflop_state(label, table=None):
    return next(state for state in leakage.flipflop_states(leakage.flipflop_table(table)) if state.label == label)


def test_flipflop_states_of_dfsr_1():
    states = leakage.flipflop_states(leakage.flipflop_table())
    print("\n".join(f"{state.label}: Q={state.expected}" for state in states))
    assert [state.label for state in states if not state.asserted] == HELD
    asserted = [state for state in states if state.asserted]
    assert len(asserted) == 12
    assert asserted[0].label == "CLK=0 D=0 SET_B=0 RESET_B=1"
    expected = {"SET_B=0 RESET_B=1": 1, "SET_B=1 RESET_B=0": 0, "SET_B=0 RESET_B=0": 0}
    for state in asserted:
        assert state.expected == expected[state.label.split(" ", 2)[2]]

    # Q is stored on the rising edge of phase 1 with D at the stored value, then D and CLK move
    state = _flipflop_state("CLK=0 D=1 Q=0 SET_B=1 RESET_B=1")
    assert [(phase["CLK"], phase["D"]) for phase in state.phases] == [(0, 0), (1, 0), (1, 1), (0, 1), (0, 1)]
    assert state.expected == 0
    assert state.drive == {"CLK": 0, "D": 1, "SET_B": 1, "RESET_B": 1}

    # an asserted state first stores the level that its pins do not force
    state = _flipflop_state("CLK=1 D=0 SET_B=0 RESET_B=1")
    assert [phase["D"] for phase in state.phases[:2]] == [0, 0]
    assert [phase["SET_B"] for phase in state.phases] == [1, 1, 1, 1, 0]
    assert state.drive == {"CLK": 1, "D": 0, "SET_B": 0, "RESET_B": 1}


def test_both_asserted_follows_the_table():
    for both, level in (("reset", 0), ("set", 1)):
        table = dict(leakage.FLIPFLOP_DEFAULT, both=both)
        state = _flipflop_state("CLK=0 D=0 SET_B=0 RESET_B=0", table)
        assert state.expected == level
        assert [phase["D"] for phase in state.phases[:2]] == [1 - level] * 2


def test_states_of_a_flipflop_without_set_or_reset():
    reset_only = {"clock": "CLK", "data": "D", "reset": "RESET_B", "output": "Q"}
    states = leakage.flipflop_states(leakage.flipflop_table(reset_only))
    assert [state.label for state in states[:2]] == ["CLK=0 D=0 Q=0 RESET_B=1", "CLK=0 D=0 Q=1 RESET_B=1"]
    assert [state.label for state in states if state.asserted] == [
        "CLK=0 D=0 RESET_B=0", "CLK=0 D=1 RESET_B=0", "CLK=1 D=0 RESET_B=0", "CLK=1 D=1 RESET_B=0"]
    plain = leakage.flipflop_table({"clock": "CK", "data": "D", "output": "Q", "set": None, "reset": None})
    states = leakage.flipflop_states(plain)
    assert len(states) == 8 and not any(state.asserted for state in states)
    assert states[0].label == "CK=0 D=0 Q=0"


@pytest.mark.parametrize("table, message", [
    ({**leakage.FLIPFLOP_DEFAULT, "scan": "SE"}, "unknown keys scan"),
    ({**leakage.FLIPFLOP_DEFAULT, "both": None}, "must say which wins"),
    ({**leakage.FLIPFLOP_DEFAULT, "both": "race"}, "must say which wins"),
    ({**leakage.FLIPFLOP_DEFAULT, "data": "CLK"}, "names a pin twice"),
    ({**leakage.FLIPFLOP_DEFAULT, "clock": None}, "clock = None, which is not a pin name"),
    ({**leakage.FLIPFLOP_DEFAULT, "reset": "RESET B"}, "reset = 'RESET B', which is not a pin name"),
    ("CLK D Q", "maps clock"),
])
def test_garbled_flipflop_table_fails(table, message):
    with pytest.raises(leakage.LeakageError, match=re.escape(message)):
        leakage.flipflop_table(table)


def test_kit_cell_takes_its_own_winner():
    table = leakage.flipflop_table()
    ports = ["CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]
    kit = leakage.cell_table(table, leakage.Subcircuit(DFBBP, Path("kit.spice"), "* kit", ports, []))
    assert (kit["both"], kit["inverted"]) == ("set", "Q_N")
    own = leakage.cell_table(table, leakage.Subcircuit("DFSR_1", Path("own.spice"), "* own", ports[:-1], []))
    assert (own["both"], own["inverted"]) == ("reset", None)
    assert table["both"] == "reset"


# rail check on numbers

VOLTAGES = {"Q": 0.0, "XM": 1.8, "YM": 0.0}


@pytest.mark.parametrize("net, value, passes", [
    ("XM", 1.8 - 0.0899, True), ("XM", 1.8 - 0.0901, False), ("XM", 1.8 + 0.0899, True), ("XM", 1.8 + 0.0901, False),
    ("YM", 0.0899, True), ("YM", 0.0901, False), ("YM", -0.0899, True), ("YM", -0.0901, False),
    ("Q", 0.0899, True), ("Q", 0.0901, False), ("Q", 1.8, False),
])
def test_rail_band(net, value, passes):
    voltages = dict(VOLTAGES, **{net: value})
    faults = leakage.rail_faults(voltages, 1.8, {"Q": 0}, ["XM", "YM"])
    print(faults)
    assert (faults == []) is passes
    if not passes:
        assert faults[0][0] == net
        assert f"{net} is at {value:.4f} V, not within 0.090 V of" in faults[0][1]


def test_output_checked_against_its_expected_rail():
    # Q_N at the rail of Q fails, and at the other rail passes
    voltages = {"Q": 1.6, "Q_N": 1.6}
    faults = leakage.rail_faults(voltages, 1.6, {"Q": 1, "Q_N": 0}, [])
    assert faults == [("Q_N", "output Q_N is at 1.6000 V, not within 0.080 V of 0 V")]
    assert leakage.rail_faults({"Q": 1.6, "Q_N": 0.0}, 1.6, {"Q": 1, "Q_N": 0}, []) == []


def test_gate_net_that_changed_rail_fails():
    ended = {"Q": 0.0, "XM": 0.0, "YM": 0.0}
    faults = leakage.rail_faults(VOLTAGES, 1.8, {"Q": 0}, ["XM", "YM"], ended)
    assert faults == [("XM", "gate net XM is at 1.8000 V but ended the writing transient at 0.0000 V, so the state "
                             "did not hold")]
    assert leakage.rail_faults(VOLTAGES, 1.8, {"Q": 0}, ["XM", "YM"], dict(VOLTAGES)) == []


def test_every_net_off_its_rail_is_named():
    faults = leakage.rail_faults({"Q": 1.8, "XM": 0.9, "YM": 0.9}, 1.8, {"Q": 0}, ["XM", "YM"])
    assert leakage._faults(faults) == ("output Q is at 1.8000 V, not within 0.090 V of 0 V (XM and YM also off their "
                                       "rails)")


# held mean and worst on built runs

def _flipflop_run(figures, cell="DFSR_1"):
    """A flip-flop run built by hand from (label, asserted, total)."""
    run = _run([], cell=cell)
    run.kind = leakage.FLIPFLOP
    run.table = leakage.flipflop_table()
    for label, asserted, total in figures:
        # the off nfet carries the whole total from Y to VGND across 1.8 V
        levels = dict(word.split("=") for word in label.split())
        devices = [_printed(vds=1.8, id=total / 1.8), _printed()]
        state = leakage.State({pin: int(level) for pin, level in levels.items()}, {}, LOW, devices, total=total,
                              asserted=asserted)
        run.states.append(state)
    return run


FIGURES = [(HELD[0], False, 2e-12), (HELD[1], False, 6e-12), ("CLK=0 D=0 SET_B=0 RESET_B=1", True, 9e-12),
           ("CLK=0 D=0 SET_B=1 RESET_B=0", True, 7e-12)]


def test_held_worst_and_mean_in_either_order():
    for order in (FIGURES, list(reversed(FIGURES))):
        label, worst, mean, top, value = leakage.held_summary(_flipflop_run(order))
        assert (label, worst) == (HELD[1], 6e-12)
        assert mean == pytest.approx(4e-12, rel=1e-12, abs=0)
        assert (top, value) == ("CLK=0 D=0 SET_B=0 RESET_B=1", 9e-12)


def test_flipflop_without_held_states_fails():
    with pytest.raises(leakage.LeakageError, match="DFSR_1 at tt_025C_1v80 has no held states"):
        leakage.held_summary(_flipflop_run(FIGURES[2:]))


@pytest.mark.parametrize("ratio, goal, met", [(0.4999, 0.5, True), (0.5, 0.5, True), (0.5001, 0.5, False),
                                              (1.0001, 1.0, False), (0.9999, 1.0, True)])
def test_goal_just_either_side(ratio, goal, met):
    assert leakage.goal_met(ratio, goal) is met


def test_flipflop_section_of_the_report():
    # DFSR_1 at 4 pW against 10 pW is 0.4 of the kit cell's mean at tt_025C_1v80, under its goal of 1.0,
    # and the asserted states at 9 and 7 pW stay out of both means.
    own = _flipflop_run(FIGURES)
    kit = _flipflop_run([(label, asserted, total * 2.5) for label, asserted, total in FIGURES], cell=DFBBP)
    kit.table = dict(kit.table, both="set", inverted="Q_N")
    lines = leakage.flipflop_text("DFSR_1", DFBBP, {("DFSR_1", "tt_025C_1v80"): own, (DFBBP, "tt_025C_1v80"): kit},
                                  [_corner()], "Lead.")
    text = "\n".join(lines)
    print(text)
    assert f"| tt_025C_1v80 | 4.000 | 10.000 | 0.400 | at most 1.0 | met |" in text
    assert "the goal is met" in text
    assert f"| tt_025C_1v80 | DFSR_1 | 4.000 | {HELD[1]} | 6.000 | CLK=0 D=0 SET_B=0 RESET_B=1 | 9.000 |" in text
    assert "| CLK=0 D=0 SET_B=1 RESET_B=0 (asserted) | 7.000 | 0.000 | 17.500 | 0.000 |" in text
    assert "| mean of the held states | 4.000 | 0.000 | 10.000 | 0.000 |" in text
    assert "Q of DFSR_1 is expected at 0 (reset wins) and Q of sky130_fd_sc_hd__dfbbp_1 is expected at 1" in text


def test_flipflop_section_states_a_missed_goal():
    # at ss_100C_1v60 DFSR_1 at 0.6 of the kit cell's mean misses the goal of 0.5
    corner = _corner("ss_100C_1v60")
    own = _flipflop_run(FIGURES)
    own.corner = corner
    kit = _flipflop_run([(label, asserted, total / 0.6) for label, asserted, total in FIGURES], cell=DFBBP)
    kit.corner = corner
    lines = leakage.flipflop_text("DFSR_1", DFBBP, {("DFSR_1", corner.name): own, (DFBBP, corner.name): kit},
                                  [corner], "Lead.")
    text = "\n".join(lines)
    assert "| ss_100C_1v60 | 4.000 | 6.667 | 0.600 | at most 0.5 | not met |" in text
    assert "the ratio is 0.600 against a goal of at most 0.5, so the goal is not met" in text


# refused flip-flop netlists and output

def test_missing_flipflop_netlist_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match=r"DFSR_1: no netlist .*DFSR_1\.spice; extract it"):
        leakage.flipflop_leakage("DFSR_1", tmp_path / "DFSR_1.spice", [_corner()], _options(), tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("old, new, missing", [(" SET_B VGND", " SETB VGND", "SET_B"),
                                               (" VPWR Q\n", " VPWR QQ\n", "Q")])
def test_netlist_without_flipflop_pins_fails(tmp_path, old, new, missing):
    text = DFSR.read_text()
    line = next(line for line in text.splitlines() if line.startswith(".subckt"))
    (tmp_path / "DFSR_1.spice").write_text(text.replace(line + "\n", (line + "\n").replace(old, new)))
    with pytest.raises(leakage.LeakageError, match=f"DFSR_1 lacks the flip-flop pins {missing} of DFSR_1$"):
        leakage.flipflop_leakage("DFSR_1", tmp_path / "DFSR_1.spice", [_corner()], _options(), tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_kit_cell_without_flipflop_pins_stops_the_bench(tmp_path):
    shutil.copy(DFSR, tmp_path)
    (tmp_path / f"{DFBBP}.spice").write_text(DFSR.read_text().replace("DFSR_1", DFBBP).replace("RESET_B", "CLR"))
    with pytest.raises(leakage.LeakageError, match=f"{DFBBP} lacks the flip-flop pins RESET_B of DFSR_1"):
        leakage.bench([("DFSR_1", DFBBP)], tmp_path, tmp_path / "run", _cells(), [_corner()], _options())
    assert not (tmp_path / "run").exists()


def _dfsr_circuit():
    circuit = leakage.read_subcircuit(DFSR, "DFSR_1")
    leakage.prepare_flipflop(circuit, leakage.flipflop_table(), "DFSR_1")
    return circuit


@pytest.mark.parametrize("change", ["garble", "drop", "unit"])
def test_garbled_transient_output_fails(change):
    circuit = _dfsr_circuit()
    names = leakage._ended_names(0, circuit)
    lines = [f"{name} = 1.800000000000e+00" for name in names.values()]
    target = names["XM"]
    index = lines.index(f"{target} = 1.800000000000e+00")
    lines[index] = {"garble": f"{target} = 1.8e+0x", "drop": "", "unit": f"{target} = 1.8 V"}[change]
    with pytest.raises(leakage.LeakageError, match=re.escape(target) + r".*; see write\.log"):
        leakage.read_ended("\n".join(lines), circuit, 1, "write.sp", "write.log")
    lines[index] = f"{target} = 1.800000000000e+00"
    assert leakage.read_ended("\n".join(lines), circuit, 1, "write.sp", "write.log")[0]["XM"] == 1.8


def test_hold_deck_starts_every_net_at_its_written_voltage():
    circuit = _dfsr_circuit()
    state = _flipflop_state(HELD[1])
    ended = {net: 0.25 for net in circuit.nets}
    deck = leakage.hold_deck_text(circuit, [state], _corner(), _options(), [ended])
    lines = deck.splitlines()
    assert lines[0] == "* leakage of DFSR_1 at tt_025C_1v80 in its written flip-flop states"
    assert ".nodeset v(xdut0.XM)=0.25" in lines and ".nodeset v(p0_Q)=0.25" in lines
    assert not any(line.startswith(".nodeset v(p0_CLK)") for line in lines)
    assert "V0_CLK p0_CLK 0 0" in lines and "V0_D p0_D 0 0" in lines and "V0_VPWR p0_VPWR 0 1.8" in lines
    assert lines.count("op") == 1


def test_write_deck_stores_then_moves():
    circuit = _dfsr_circuit()
    deck = leakage.write_deck_text(circuit, [_flipflop_state(HELD[2])], _corner(), _options())
    assert "V0_CLK p0_CLK 0 pwl(0 0 2e-09 0 2.05e-09 1.8 6e-09 1.8 6.05e-09 0)" in deck
    assert "V0_D p0_D 0 pwl(0 0 4e-09 0 4.05e-09 1.8)" in deck
    assert "V0_SET_B p0_SET_B 0 1.8" in deck
    assert "tran 5e-11 1e-08" in deck


# ngspice runs of flip-flops

def test_lost_state_fails_its_rail_check(tmp_path):
    # Without its slave's p keeper the flip-flop keeps Q = 0 with CLK low only on the charge of XS, which the
    # transient keeps and the operating point loses.
    name = "LEAK_DFSR_NO_KEEPER"
    circuit = leakage.read_subcircuit(CASES / f"{name}.spice", name)
    table = leakage.flipflop_table()
    leakage.prepare_flipflop(circuit, table, name)
    state = _flipflop_state(HELD[0])
    print(f"running {name} in state {state.label}")
    with pytest.raises(leakage.LeakageError) as caught:
        leakage.simulate_flipflop(name, circuit, table, _corner(), _options(), tmp_path, [state])
    message = str(caught.value)
    print(message)
    assert f"{name} at tt_025C_1v80 in state {HELD[0]}: at the operating point output Q is at " in message
    assert "not within 0.090 V of 0 V (XS and YS also off their rails)" in message
    assert message.endswith("batch0/leakage.log")
    assert not (tmp_path / "currents.md").exists()


def _long_transient(tmp_path, state, corner):
    """Q and the power that DFSR_1 draws after a transient that writes one state and holds it for 100 ms."""
    vdd = corner.vdd
    ports = ["CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    header = [f"{line} method=gear" if line.startswith(".option") else line
              for line in ngspice.header(corner, _options())]
    lines = ["* DFSR_1 held for 100 ms", *header, f".include {DFSR}", f"XDUT {' '.join(ports)} DFSR_1",
             f"VVPWR VPWR 0 {vdd}", f"VVPB VPB 0 {vdd}", "VVGND VGND 0 0", "VVNB VNB 0 0"]

    # step each input 50 ps after the start of each 2 ns phase in which it changes
    for pin in state.drive:
        levels = [phase[pin] for phase in state.phases]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                points += [(2e-9 * index, levels[index - 1]), (2e-9 * index + 5e-11, levels[index])]
        lines.append(f"V{pin} {pin} 0 pwl({' '.join(f'{time:g} {level * vdd:g}' for time, level in points)})")
    lines += [".control", "set num_threads=1", "set numdgt=12", "tran 10p 100m 0 10m", "let last = length(time) - 1",
              "print v(Q)[last] " + " ".join(f"i(V{pin})[last]" for pin in ("VPWR", "VPB", *state.drive)), ".endc",
              ".end", ""]
    printed = dict(ngspice.values(ngspice.run("\n".join(lines), tmp_path, "long")))
    current = {pin: float(printed[f"i(v{pin.lower()})[last]"]) for pin in ("VPWR", "VPB", *state.drive)}
    power = -vdd * (current["VPWR"] + current["VPB"])
    power -= sum(vdd * level * current[pin] for pin, level in state.drive.items())
    return float(printed["v(q)[last]"]), power


def test_hand_sum_of_one_dfsr_1_state(tmp_path):
    # CLK=0 D=0 Q=1 at tt_025C_1v80 by the bench, by its own power sum, and by a second simulation that holds
    # the written state for 100 ms with no operating point at all
    corner = _corner()
    circuit = _dfsr_circuit()
    table = leakage.flipflop_table()
    state = _flipflop_state(HELD[1])
    print(f"running DFSR_1 in state {state.label}")
    run = leakage.simulate_flipflop("DFSR_1", circuit, table, corner, _options(), tmp_path / "bench", [state])
    (found,) = run.states
    result = leakage.hand_sum(run, found)
    print(f"bench {found.total * 1e12:.4f} pW, hand sum {result.power * 1e12:.4f} pW, Q {found.voltages['Q']:.4f} V")
    assert found.voltages["Q"] == pytest.approx(1.8, abs=0.09)
    assert result.power == pytest.approx(found.total, rel=1e-3, abs=0)
    print("running DFSR_1 held for 100 ms")
    q, power = _long_transient(tmp_path / "long", state, corner)
    print(f"held for 100 ms: Q {q:.4f} V, {power * 1e12:.4f} pW")
    assert q == pytest.approx(1.8, abs=0.09)
    assert power == pytest.approx(found.total, rel=1e-3, abs=0)


def test_batches_of_dfsr_1_keep_their_states(tmp_path):
    # six states make a batch of five and a batch of one
    corner = _corner()
    circuit = _dfsr_circuit()
    table = leakage.flipflop_table()
    states = leakage.flipflop_states(table)
    chosen = [states[0], states[7], *states[-4:]]
    print(f"running DFSR_1 in {len(chosen)} states")
    run = leakage.simulate_flipflop("DFSR_1", circuit, table, corner, _options(), tmp_path, chosen)
    assert [state.label for state in run.states] == [state.label for state in chosen]
    assert [state.deck.parent.name for state in run.states] == ["batch0"] * 5 + ["batch1"]
    assert leakage.check_sums([run]) < 0.001
    for state, written in zip(run.states, chosen):
        print(f"{state.label}: {state.total * 1e12:.4f} pW, Q {state.voltages['Q']:.4f} V")
        assert state.voltages["Q"] == pytest.approx(written.expected * 1.8, abs=0.09)
        assert state.asserted is written.asserted


# choosing a flip-flop's hand-sum state

FLOPS = {"DFSR_1": leakage.flipflop_table(), "XOR2_1": ["A", "B"]}


@pytest.mark.parametrize("text, levels", [
    ("DFSR_1:CLK=0,D=0,Q=1", {"CLK": 0, "D": 0, "Q": 1, "SET_B": 1, "RESET_B": 1}),
    ("DFSR_1:Q=1,D=0,CLK=0,RESET_B=1", {"CLK": 0, "D": 0, "Q": 1, "SET_B": 1, "RESET_B": 1}),
    ("DFSR_1:CLK=1,D=0,SET_B=0,RESET_B=0", {"CLK": 1, "D": 0, "SET_B": 0, "RESET_B": 0}),
    ("DFSR_1:CLK=1,D=1,RESET_B=0", {"CLK": 1, "D": 1, "SET_B": 1, "RESET_B": 0}),
])
def test_hand_reads_a_flipflop_state(text, levels):
    cell, found = leakage.parse_hand(text, FLOPS)
    assert cell == "DFSR_1"
    assert found == levels
    assert list(found) == list(levels)


@pytest.mark.parametrize("text", ["DFSR_1:CLK=0,D=0", "DFSR_1:CLK=0,D=0,Q=1,SET_B=0", "DFSR_1:CLK=0,D=0,Q=2"])
def test_hand_unknown_flipflop_state_fails(text):
    with pytest.raises(leakage.LeakageError, match=re.escape(f"--hand {text}: ")):
        leakage.parse_hand(text, FLOPS)


def test_hand_naming_a_cell_twice_fails(tmp_path, capsys):
    status = leakage.main(["--pair", f"INV_1:{KIT}", "--extracted", str(FIXTURES), "--run", str(tmp_path / "run"),
                           "--library", str(ROOT / "cells/library.toml"), "--hand", "INV_1:A=1", "INV_1:A=0",
                           "--out", str(tmp_path / "leakage.md")])
    assert status == 1
    assert "--hand names a cell twice" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_flipflop_input_outside_the_table_fails(tmp_path):
    reset_only = {"clock": "CLK", "data": "D", "reset": "RESET_B", "output": "Q"}
    with pytest.raises(leakage.LeakageError, match="DFSR_1 has an input SET_B that the flip-flop table of DFSR_1 "
                                                   "does not name, and the bench would leave it floating"):
        leakage.flipflop_leakage("DFSR_1", DFSR, [_corner()], _options(), tmp_path / "run", flipflop=reset_only)
    assert not (tmp_path / "run").exists()


def test_flipflop_leakage_gives_held_and_asserted_states(tmp_path, monkeypatch):
    # each corner's run built by hand: the held mean leaves out the asserted states at 9 and 7 pW
    def simulate(cell, circuit, table, corner, spice_options, folder, states=None):
        run = _flipflop_run(FIGURES)
        run.corner = corner
        run.table = table
        return run

    monkeypatch.setattr(leakage, "simulate_flipflop", simulate)
    corners = ngspice.corners(ROOT / "signoff/valley.limits.toml")
    messages = []
    for given in (corners, list(corners.values())):
        found = leakage.flipflop_leakage("DFSR_1", DFSR, given, _options(), tmp_path, jobs=2, progress=messages.append)
        assert sorted(found) == sorted(corners)
        for figures in found.values():
            assert figures["mean"] == pytest.approx(4e-12, rel=1e-12, abs=0)
            assert (figures["worst"], figures["worst_state"]) == (6e-12, HELD[1])
            assert figures["held"] == {HELD[0]: 2e-12, HELD[1]: 6e-12}
            assert figures["asserted"] == {"CLK=0 D=0 SET_B=0 RESET_B=1": 9e-12, "CLK=0 D=0 SET_B=1 RESET_B=0": 7e-12}
    print("\n".join(messages))
    assert "DFSR_1 at ss_100C_1v60: 20 states" in messages
