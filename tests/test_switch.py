# Switch-level evaluation with strengths

import dataclasses
import re

import pytest

from conftest import cell_of
from valley import switch
from valley.netlist import Cell, Device, NetlistError, check_convention, default_pins, read
from valley.switch import Evaluator, SwitchError, findings


def case(cases, name):
    return read(cases / f"{name}.spice", name)


def messages(cell, inputs, outputs):
    found = [finding.message() for finding in findings(cell, inputs, outputs)]
    for message in found:
        print(cell.name, "->", message)
    return found


# accepted cells

@pytest.mark.parametrize("folder, name, inputs, outputs", [
    ("cells", "INV_1", ["A"], ["Y"]),
    ("cells", "XOR2_1", ["A", "B"], ["X"]),
    ("tests/cases", "CASE_NAND2", ["A", "B"], ["Y"]),
    ("tests/cases", "CASE_NOR2", ["A", "B"], ["Y"]),
    ("tests/cases", "CASE_NAND3", ["A", "B", "C"], ["Y"]),
    ("tests/cases", "CASE_AOI21", ["A1", "A2", "B1"], ["Y"]),
    ("tests/cases", "CASE_OAI21", ["A1", "A2", "B1"], ["Y"]),
    ("tests/cases", "CASE_AOI22", ["A1", "A2", "B1", "B2"], ["Y"]),
    ("tests/cases", "CASE_MUX2", ["A0", "A1", "S"], ["X"]),
    ("tests/cases", "FOLD_NOR2", ["A", "B"], ["Y"]),
    ("tests/cases", "PLACE_CHAIN14", ["A"], ["Y"]),
    ("tests/cases", "INV_PAIR", ["A1", "A2"], ["Y1", "Y2"]),
    ("tests/cases", "SWITCH_LATCH", ["D", "G"], ["Q"]),
])
def test_accepted(root, folder, name, inputs, outputs):
    cell = read(root / folder / f"{name}.spice", name)
    assert messages(cell, inputs, outputs) == []
    switch.check(cell, inputs, outputs)


def test_xor2_levels(root):
    cell = read(root / "cells" / "XOR2_1.spice", "XOR2_1")
    evaluator = Evaluator(cell, ["A", "B"], ["X"])
    for a in (0, 1):
        for b in (0, 1):
            (levels,), problems = evaluator.evaluate((a, b))
            print(f"XOR2_1 A={a} B={b}: X={levels['X']} XOR={levels['XOR']} XNOR={levels['XNOR']}")
            assert problems == []
            assert (levels["X"], levels["XOR"], levels["XNOR"]) == (a ^ b, a ^ b, 1 - (a ^ b))


def test_latch_holds_both_levels(cases):
    evaluator = Evaluator(case(cases, "SWITCH_LATCH"), ["D", "G"], ["Q"])
    for d in (0, 1):
        held, _ = evaluator.evaluate((d, 0))
        passed, _ = evaluator.evaluate((d, 1))
        print(f"SWITCH_LATCH D={d}: holds Q in {sorted(levels['Q'] for levels in held)}, "
              f"passes Q={[levels['Q'] for levels in passed]}")
        assert sorted(levels["Q"] for levels in held) == [0, 1]
        assert [levels["Q"] for levels in passed] == [d]


# refused cells

@pytest.mark.parametrize("name, inputs, outputs, first", [
    ("SWITCH_NOT_DUAL", ["A", "B"], ["Y"],
     "FLOATS: net Y floats when A=0 B=1 (every device on it is off, for example XP2)"),
    ("SWITCH_FIGHT", ["A", "B"], ["Y"],
     "FIGHTS: net Y joins VPWR to VGND when A=0 B=1 (through devices XP and XN)"),
    ("SWITCH_TG_HALF", ["A", "S"], ["Y"],
     "FLOATS: net M floats when A=0 S=0 (every device on it is off, for example XT)"),
    ("SWITCH_XOR2_NO_XP3", ["A", "B"], ["X"],
     "WEAK: net XNOR settles only to a weak 1 when A=0 B=0 (passed by n device XN1)"),
    ("SWITCH_RING", [], ["Y"],
     "UNSETTLED: net R1 holds neither level in the cell's only state (gate of device XBP)"),
    ("SWITCH_HELD_FLOAT", ["D", "G"], ["Q", "Z"],
     "FLOATS: net Y floats when D=0 G=0 while the feedback holds M=1 (every device on it is off, for example XYP)"),
    ("SWITCH_HELD_FIGHT", ["D", "G"], ["Q", "Z"],
     "FIGHTS: net Y joins VPWR to VGND when D=0 G=0 while the feedback holds M=0 (through devices XYP1 and XYE)"),
    ("SWITCH_STORE_FIGHT", ["D", "G"], ["Q"],
     "FIGHTS: net M joins VPWR to VGND when D=0 G=0 while the feedback holds M=1 (through devices XFP and XE)"),
    ("SWITCH_HELD_FLOAT_LOOP", ["D", "G"], ["Q"],
     "FLOATS: net Y floats when D=0 G=0 while the feedback holds M=1 (every device on it is off, for example XYP)"),
    pytest.param("SWITCH_WEAK_STORE_FIGHT", ["D", "G"], ["Q"],
                 "FIGHTS: net M joins VPWR to VGND when D=0 G=0 while the feedback holds M=1 (through devices XFN and XE)",
                 marks=pytest.mark.xfail(strict=True, reason=(
                     "a held level that arrives weakly against a strong fight is taken as no held state, as a pass "
                     "network's assumed level is in XOR2_1, so the state is dropped and the cell is accepted"))),
])
def test_refused(cases, name, inputs, outputs, first):
    cell = case(cases, name)
    assert messages(cell, inputs, outputs)[0] == first
    with pytest.raises(SwitchError, match=re.escape(f"{name}: {first}")):
        switch.check(cell, inputs, outputs)


def test_flipflop_accepted(root):
    cell = read(root / "cells" / "DFSR_1.spice", "DFSR_1")
    assert messages(cell, ["CLK", "D", "RESET_B", "SET_B"], ["Q"]) == []


def test_keeper_device_missing_is_found_after_the_clock_edge(cases):
    # XM = 1 is no held state without XMKP2, so only the rise of CLK after XM took 1 finds it
    name = "SWITCH_DFSR_NO_XMKP2"
    first = ("FLOATS: net XM floats when CLK=1 D=0 RESET_B=1 SET_B=1 after CLK=0, keeping its last level only "
             "as charge (every device on it is off, for example XMIP2)")
    cell = case(cases, name)
    evaluator = Evaluator(cell, ["CLK", "D", "RESET_B", "SET_B"], ["Q"])
    steady = [problem for values in ((0, 0, 1, 1), (1, 0, 1, 1)) for problem in evaluator.evaluate(values)[1]]
    assert steady == []
    assert messages(cell, ["CLK", "D", "RESET_B", "SET_B"], ["Q"])[0] == first
    with pytest.raises(NetlistError, match=re.escape(f"{name}: {first}")):
        check_convention(cell, ["CLK", "D", "RESET_B", "SET_B"], ["Q"])


def test_a_change_that_does_not_settle_within_the_passes_is_named(root, monkeypatch):
    # one round is too few for the rise of CLK to move CLKN and then the nets behind it, so the change is named
    cell = read(root / "cells" / "DFSR_1.spice", "DFSR_1")
    evaluator = Evaluator(cell, ["CLK", "D", "RESET_B", "SET_B"], ["Q"])
    levels = evaluator.evaluate((0, 0, 1, 1))[0][0]
    assert evaluator.transition(levels, (1, 0, 1, 1), ("CLK", 0)) == []
    evaluator.changes = 1
    found = evaluator.transition(levels, (1, 0, 1, 1), ("CLK", 0))
    print([finding.message() for finding in found])
    assert [finding.kind for finding in found] == ["UNSETTLED"]
    assert found[0].message().startswith("UNSETTLED: net ")
    assert "when CLK=1 D=0 RESET_B=1 SET_B=1 after CLK=0" in found[0].message()


def test_every_device_of_the_flipflop_is_needed(root, write_cell):
    # DFSR_1 less any one device is refused, by the steady states or by one input change
    lines = (root / "cells" / "DFSR_1.spice").read_text().splitlines()
    devices = [index for index, line in enumerate(lines) if line.startswith("X")]
    accepted = []
    for index in devices:
        path = write_cell("DFSR_1", "\n".join(lines[:index] + lines[index + 1:]) + "\n")
        cell = read(path, "DFSR_1")
        try:
            check_convention(cell, ["CLK", "D", "RESET_B", "SET_B"], ["Q"])
            accepted.append(lines[index].split()[0])
        except NetlistError as error:
            print(lines[index].split()[0], "->", error)
    assert len(devices) == 32 and accepted == []


def test_fight_state_by_state(cases):
    evaluator = Evaluator(case(cases, "SWITCH_FIGHT"), ["A", "B"], ["Y"])
    kinds = {}
    for values in ((0, 0), (0, 1), (1, 0), (1, 1)):
        kinds[values] = [problem.kind for problem in evaluator.evaluate(values)[1]]
    print("SWITCH_FIGHT", kinds)
    assert kinds == {(0, 0): [], (0, 1): ["FIGHTS"], (1, 0): ["FLOATS"], (1, 1): []}


@pytest.mark.parametrize("name, outputs, held", [
    ("SWITCH_HELD_FLOAT", ["Q", "Z"], 1),
    ("SWITCH_HELD_FIGHT", ["Q", "Z"], 0),
    ("SWITCH_STORE_FIGHT", ["Q"], 1),
])
def test_held_state_faults_only_at_one_level(cases, name, outputs, held):
    # each fault shows only while G is low and M holds one level; the other level and G high are clean
    evaluator = Evaluator(case(cases, name), ["D", "G"], outputs)
    for d in (0, 1):
        leaves, problems = evaluator.evaluate((d, 0))
        print(name, f"D={d} G=0:", [problem.message() for problem in problems])
        assert problems and all(problem.held == (("M", held),) for problem in problems)
        assert sorted({levels["M"] for levels in leaves}) == [0, 1]
        assert evaluator.evaluate((d, 1))[1] == []


def test_held_state_is_named_in_the_netlist_refusal(cases):
    cell = case(cases, "SWITCH_HELD_FLOAT")
    with pytest.raises(NetlistError, match=re.escape("SWITCH_HELD_FLOAT: FLOATS: net Y floats when D=0 G=0 "
                                                     "while the feedback holds M=1")):
        check_convention(cell)


def test_levels_that_a_static_stage_drives_are_not_named_as_held(cases):
    # XOR2_1 without XP3 assumes AN and BN, which the input inverters drive whatever level is assumed
    problems = Evaluator(case(cases, "SWITCH_XOR2_NO_XP3"), ["A", "B"], ["X"]).evaluate((0, 0))[1]
    assert [problem.held for problem in problems] == [()]


def test_half_transmission_gate_floats_and_is_weak(cases):
    found = messages(case(cases, "SWITCH_TG_HALF"), ["A", "S"], ["Y"])
    assert found == [
        "FLOATS: net M floats when A=0 S=0 (every device on it is off, for example XT)",
        "WEAK: net M settles only to a weak 1 when A=0 S=1 (passed by n device XT)",
        "FLOATS: net M floats when A=1 S=0 (every device on it is off, for example XT)",
    ]


def test_xor2_without_restoring_device(root, cases):
    # the file case against XOR2_1 with XP3 taken out of the parsed cell
    cell = read(root / "cells" / "XOR2_1.spice", "XOR2_1")
    cut = dataclasses.replace(cell, devices=[device for device in cell.devices if device.name != "XP3"])
    assert messages(cut, ["A", "B"], ["X"]) == messages(case(cases, "SWITCH_XOR2_NO_XP3"), ["A", "B"], ["X"])


# strengths

TG_PORTS = "A S SN VGND VNB VPB VPWR Y"
TG_STAGES = ["XAP AN A VPWR p", "XAN AN A VGND n", "XOP Y M VPWR p", "XON Y M VGND n"]


@pytest.mark.parametrize("gate", [["XTN M S AN n", "XTP M SN AN p"], ["XTP M SN AN p", "XTN M S AN n"]])
def test_full_transmission_gate_is_strong_in_either_order(write_cell, gate):
    cell = cell_of(write_cell, "TG", TG_PORTS, TG_STAGES + gate)
    evaluator = Evaluator(cell, ["A", "S", "SN"], ["Y"])
    for a in (0, 1):
        (levels,), problems = evaluator.evaluate((a, 1, 0))
        assert problems == [] and levels["M"] == 1 - a
    print("TG order", [line.split()[0] for line in gate], "strong both ways")


@pytest.mark.parametrize("kept, a, message", [
    ("XTN M S AN n", 0, "WEAK: net M settles only to a weak 1 when A=0 S=1 SN=0 (passed by n device XTN)"),
    ("XTP M SN AN p", 1, "WEAK: net M settles only to a weak 0 when A=1 S=1 SN=0 (passed by p device XTP)"),
])
def test_one_half_passes_one_level_weakly(write_cell, kept, a, message):
    cell = cell_of(write_cell, "TG", TG_PORTS, TG_STAGES + [kept])
    evaluator = Evaluator(cell, ["A", "S", "SN"], ["Y"])
    _, problems = evaluator.evaluate((a, 1, 0))
    _, good = evaluator.evaluate((1 - a, 1, 0))
    print(kept, "->", [problem.message() for problem in problems])
    assert [problem.message() for problem in problems] == [message]
    assert good == []


def test_weak_level_stays_weak_through_a_p_device(write_cell):
    # a one weakened by an n device is not restored by a p device after it
    devices = ["XAP AN A VPWR p", "XAN AN A VGND n", "XT1 M1 S AN n", "XT2 M2 SN M1 p",
               "XOP Y M2 VPWR p", "XON Y M2 VGND n", "XMP Z M1 VPWR p", "XMN Z M1 VGND n"]
    cell = cell_of(write_cell, "CHAIN", "A S SN VGND VNB VPB VPWR Y Z", devices)
    _, problems = Evaluator(cell, ["A", "S", "SN"], ["Y", "Z"]).evaluate((0, 1, 0))
    print([problem.message() for problem in problems])
    assert [(problem.kind, problem.net, problem.devices) for problem in problems] == [
        ("WEAK", "M1", ("XT1", "n")), ("WEAK", "M2", ("XT1", "n"))]


@pytest.mark.parametrize("devices", [
    ["XP Y A VPWR p", "XN Y B VGND n", "XQ Z A VPWR p"],
    ["XQ Z A VPWR p", "XN Y B VGND n", "XP Y A VPWR p"],
])
def test_fight_reported_before_float(write_cell, devices):
    # Z floats and Y fights when A=0 B=1; the fight comes first whatever the order of nets
    cell = cell_of(write_cell, "TWO", "A B VGND VNB VPB VPWR Y Z", devices)
    (first, second) = findings(cell, ["A", "B"], ["Y", "Z"])[:2]
    print(first.message(), "|", second.message())
    assert (first.kind, first.net, second.kind) == ("FIGHTS", "Y", "FLOATS")


# limits and bad input

def spare_inputs(write_cell, count):
    ports = " ".join(f"I{index}" for index in range(count))
    return cell_of(write_cell, "WIDE", f"A {ports} VGND VNB VPB VPWR Y", ["XP Y A VPWR p", "XN Y A VGND n"])


def test_input_limit(write_cell):
    cell = spare_inputs(write_cell, 11)
    inputs = ["A"] + [f"I{index}" for index in range(11)]
    assert findings(cell, inputs, ["Y"]) == []
    print(f"{len(inputs)} inputs evaluated")
    cell = spare_inputs(write_cell, 12)
    with pytest.raises(SwitchError, match="13 inputs, more than the 12"):
        findings(cell, ["A"] + [f"I{index}" for index in range(12)], ["Y"])


def test_pass_limit(cases):
    cell = case(cases, "PLACE_CHAIN14")
    evaluator = Evaluator(cell, ["A"], ["Y"])
    needed = next(limit for limit in range(1, 40) if _settles(evaluator, limit))
    print(f"PLACE_CHAIN14 settles in {needed} passes, the limit is {evaluator.limit}")
    assert needed <= len(evaluator.nets) + 2
    evaluator.limit = needed - 1
    with pytest.raises(SwitchError, match=f"did not settle within {needed - 1} passes when A=0"):
        evaluator.evaluate((0,))


def _settles(evaluator, limit):
    evaluator.limit = limit
    try:
        evaluator.evaluate((0,))
    except SwitchError:
        return False
    return True


def test_fixpoint_limit(cases, monkeypatch):
    # the latch holding state takes three fixpoints: none assumed, then M at 0 and at 1
    evaluator = Evaluator(case(cases, "SWITCH_LATCH"), ["D", "G"], ["Q"])
    monkeypatch.setattr(switch, "FIXPOINT_LIMIT", 3)
    assert len(evaluator.evaluate((0, 0))[0]) == 2
    monkeypatch.setattr(switch, "FIXPOINT_LIMIT", 2)
    with pytest.raises(SwitchError, match="needed more than 2 fixpoints when D=0 G=0"):
        evaluator.evaluate((0, 0))


@pytest.mark.parametrize("inputs, outputs, message", [
    (["A", "Q"], ["Y"], "Q is not a signal port"),
    (["A"], ["VPWR"], "VPWR is not a signal port"),
])
def test_unknown_pins(root, inputs, outputs, message):
    cell = read(root / "cells" / "INV_1.spice", "INV_1")
    with pytest.raises(SwitchError, match=re.escape(f"INV_1: {message}")):
        findings(cell, inputs, outputs)


# cells of the kit's hd library, read from its SPICE netlists where they lie

def kit_cell(pdk_root, name):
    path = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    assert path.is_file(), f"{path} is missing"
    cell = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            cell = Cell(name, words[2:])
        elif cell is not None and words[:1] == [".ends"]:
            return cell
        elif cell is not None and words:
            # take every transistor by its kind only, since W and L do not matter at switch level
            positional = [word for word in words[1:] if "=" not in word]
            d, g, s, b, model = positional
            kind = "pfet_01v8_hvt" if "pfet" in model else "nfet_01v8"
            assert "fet" in model, f"{name}: {line}"
            cell.devices.append(Device(words[0], kind, d, g, s, b, 0.42, 0.15))
    raise AssertionError(f"{path} has no complete subcircuit {name}")


@pytest.mark.parametrize("name", [
    "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor3_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__maj3_1",
    "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfxtp_1",
    "sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__sdfxtp_1",
])
def test_kit_cells_accepted(pdk_root, name):
    cell = kit_cell(pdk_root, name)
    inputs, outputs = default_pins(cell)
    print(name, "inputs", inputs, "outputs", outputs)
    assert messages(cell, inputs, outputs) == []


@pytest.mark.parametrize("name, first", [
    ("sky130_fd_sc_hd__einvp_1", "FLOATS: net Z floats when A=0 TE=0"),
    ("sky130_fd_sc_hd__lpflow_bleeder_1", "FIGHTS: net a_291_105# joins VPWR to VGND when SHORT=1"),
])
def test_kit_cells_refused(pdk_root, name, first):
    # a tristate inverter and the bleeder, which shorts the rails while SHORT is high, by design
    cell = kit_cell(pdk_root, name)
    assert messages(cell, *default_pins(cell))[0].startswith(first)
