# Leakage bench

import math
import shutil
from pathlib import Path

import pytest

from valley import leakage, library, ngspice

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "leakage"
ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130_fd_sc_hd__inv_1"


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
    for name in ("INV_1", KIT):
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


@pytest.mark.xfail(strict=True, reason="under the default abstol of 1 pA ngspice accepts an operating point at "
                   "which the on pfet prints a channel current 0.3% below the VPWR current at tt_025C_1v80 and up "
                   "to 1.8% below it at ss_100C_1v60, while with abstol 1e-18 the two agree within 1e-5")
def test_on_transistor_carries_the_supply_current(inverter_run):
    state = _state(inverter_run, "A=0")
    pfet = _device(inverter_run, state, "pfet_01v8_hvt")
    print(f"A=0: on pfet {pfet['id'] * 1e15:.4f} fA, VPWR delivers {-state.currents['VPWR'] * 1e15:.4f} fA")
    assert pfet["id"] == pytest.approx(-state.currents["VPWR"], rel=1e-3, abs=0)
