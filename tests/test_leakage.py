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
