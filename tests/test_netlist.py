# Netlist reader

import dataclasses
import re

import pytest

from conftest import cell_of
from valley import library
from valley.build import main
from valley.netlist import NetlistError, check_convention, default_pins, read
from valley.tech import TEMPLATE, TemplateError

HEADER = "* ONE single device\n.subckt ONE A VGND VNB VPB VPWR Y\n"


def one_device(model, width, length=0.15):
    body = "VPB" if model.startswith("p") else "VNB"
    return HEADER + f"XM1 Y A VGND {body} sky130_fd_pr__{model} w={width} l={length}\n.ends\n"


@pytest.mark.parametrize("model, width", [
    ("special_nfet_01v8", 0.36),
    ("special_nfet_01v8", 0.41),
    ("nfet_01v8", 0.42),
    ("pfet_01v8_hvt", 0.42),
])
def test_width_reads(write_cell, model, width):
    cell = read(write_cell("ONE", one_device(model, width)), "ONE")
    (device,) = cell.devices
    assert (device.name, device.model, device.w, device.l) == ("XM1", model, width, 0.15)


@pytest.mark.parametrize("model, width, message", [
    ("special_nfet_01v8", 0.35, "device XM1: W = 0.35 um is under the 0.36 um minimum of special_nfet_01v8"),
    ("special_nfet_01v8", 0.355, "device XM1: W = 0.355 um is under the 0.36 um minimum of special_nfet_01v8"),
    ("nfet_01v8", 0.41, "device XM1: W = 0.41 um is under the 0.42 um minimum of nfet_01v8; "
                        "from 0.36 to 0.42 um the kit's device is special_nfet_01v8"),
    ("nfet_01v8", 0.415, "device XM1: W = 0.415 um is under the 0.42 um minimum of nfet_01v8"),
    ("special_nfet_01v8", 0.42, "device XM1: W = 0.42 um is nfet_01v8 from 0.42 um up"),
    ("pfet_01v8_hvt", 0.415, "device XM1: W = 0.415 um is under the 0.42 um minimum of pfet_01v8_hvt"),
])
def test_width_fails(write_cell, model, width, message):
    path = write_cell("ONE", one_device(model, width))
    with pytest.raises(NetlistError, match=re.escape(f"{path}:3: {message}")):
        read(path, "ONE")


@pytest.mark.parametrize("length", [0.145, 0.155, 0.18])
def test_length_fails(write_cell, length):
    path = write_cell("ONE", one_device("nfet_01v8", 0.52, length))
    with pytest.raises(NetlistError, match=re.escape(f"device XM1: L = {length} um, every device has L = 0.15 um")):
        read(path, "ONE")


@pytest.mark.parametrize("model, width, length, message", [
    ("nfet_01v8", 0.00099, 0.15,
     "w=0.00099 reads as 0.00099 um; widths and lengths are given in um (W from 0.42 um)"),
    ("special_nfet_01v8", 0.00099, 0.15,
     "w=0.00099 reads as 0.00099 um; widths and lengths are given in um (W from 0.36 um)"),
    ("pfet_01v8_hvt", 4.2e-07, 0.15,
     "w=4.2e-07 reads as 4.2e-07 um; widths and lengths are given in um (W from 0.42 um)"),
    ("nfet_01v8", 0.001, 0.15, "W = 0.001 um is under the 0.42 um minimum of nfet_01v8"),
    ("nfet_01v8", 0.52, 0.00099,
     "l=0.00099 reads as 0.00099 um; widths and lengths are given in um (L = 0.15 um)"),
    ("nfet_01v8", 0.52, 1.5e-07,
     "l=1.5e-07 reads as 1.5e-07 um; widths and lengths are given in um (L = 0.15 um)"),
    ("nfet_01v8", 0.52, 0.001, "L = 0.001 um, every device has L = 0.15 um"),
])
def test_dimension_in_metres(write_cell, model, width, length, message):
    path = write_cell("ONE", one_device(model, width, length))
    with pytest.raises(NetlistError) as caught:
        read(path, "ONE")
    print(f"w={width} l={length} ->", caught.value)
    assert str(caught.value) == f"{path}:3: device XM1: {message}"


def test_length_in_metres_case(cases):
    path = cases / "READ_METRES.spice"
    with pytest.raises(NetlistError) as caught:
        read(path, "READ_METRES")
    print(caught.value)
    assert str(caught.value) == (f"{path}:7: device XMN: l=1.5e-07 reads as 1.5e-07 um; "
                                 "widths and lengths are given in um (L = 0.15 um)")


def test_inverter_reads(root):
    cell = read(root / "cells" / "INV_1.spice", "INV_1")
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.signal_ports == ["A", "Y"]
    assert [(d.name, d.model, d.d, d.g, d.s, d.b, d.w) for d in cell.devices] == [
        ("XMN", "nfet_01v8", "Y", "A", "VGND", "VNB", 0.52),
        ("XMP", "pfet_01v8_hvt", "Y", "A", "VPWR", "VPB", 0.79),
    ]


def test_continuation_joins(write_cell):
    text = HEADER + "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8\n* widths\n+ w=0.52\n+ l=0.15 $ gate\n.ends\n"
    (device,) = read(write_cell("ONE", text), "ONE").devices
    assert (device.w, device.l) == (0.52, 0.15)


GOOD_DEVICE = "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n"

BAD = {
    "garbled": (HEADER + "this line is not a device\n.ends\n", ":3: cannot read 'this line is not a device'"),
    "short device": (HEADER + "XMN Y A VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n.ends\n",
                     ":3: device XMN: expected d g s b model"),
    "unknown model": (HEADER + "XMN Y A VGND VNB sky130_fd_pr__nokit_fet w=0.52 l=0.15\n.ends\n",
                      ":3: device XMN: unknown model sky130_fd_pr__nokit_fet"),
    "width with unit": (HEADER + "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52u l=0.15\n.ends\n",
                        ":3: device XMN: w=0.52u is not a plain number in um"),
    "no width": (HEADER + "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n", ":3: device XMN has no w="),
    "extra parameter": (HEADER + "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=2\n.ends\n",
                        ":3: device XMN: unsupported parameter m=2"),
    "lone continuation": ("* ONE\n+ w=0.52\n", ":2: continuation line with nothing to continue"),
    "wrong body": (HEADER + "XMN Y A VGND VPB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n.ends\n",
                   ":3: device XMN: body is VPB, a n device has body VNB"),
    "missing supply": ("* ONE\n.subckt ONE A VGND VPB VPWR Y\n" + GOOD_DEVICE + ".ends\n",
                       ": ONE lacks the supply ports VNB"),
    "no ends": (HEADER + GOOD_DEVICE, ": .subckt ONE has no .ends"),
    "device outside": ("* ONE\n" + GOOD_DEVICE, ":2: device outside a .subckt"),
    "device twice": (HEADER + GOOD_DEVICE + "* again\n" + GOOD_DEVICE + ".ends\n",
                     ":5: ONE names device XMN twice (lines 3 and 5)"),
    "source on drain": (HEADER + "X0 Y A Y VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n.ends\n",
                        ":3: device X0: source and drain are both on net Y"),
    "supply on both ends": (HEADER + "X0 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n.ends\n",
                            ":3: device X0: source and drain are both on net VGND"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_bad_input(write_cell, case):
    text, message = BAD[case]
    path = write_cell("ONE", text)
    with pytest.raises(NetlistError, match=re.escape(f"{path}{message}")):
        read(path, "ONE")


def test_missing_file(tmp_path):
    path = tmp_path / "NONE.spice"
    with pytest.raises(NetlistError, match=re.escape(f"{path}: no such file")):
        read(path, "NONE")


def test_subcircuit_not_there(write_cell):
    path = write_cell("ONE", HEADER + GOOD_DEVICE + ".ends\n.subckt TWO VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(NetlistError, match=re.escape(f"{path}: no subcircuit named THREE (found: ONE, TWO)")):
        read(path, "THREE")


def test_empty_file(write_cell):
    path = write_cell("ONE", "")
    with pytest.raises(NetlistError, match=re.escape(f"{path}: no subcircuit named ONE (found: none)")):
        read(path, "ONE")


def test_not_utf8(write_cell):
    path = write_cell("ONE", b"* ONE inverter, W in \xb5m\n" + (HEADER + GOOD_DEVICE + ".ends\n").encode())
    with pytest.raises(NetlistError, match=re.escape(str(path))):
        read(path, "ONE")


def test_device_name_in_two_subcircuits(write_cell):
    text = HEADER + GOOD_DEVICE + ".ends\n.subckt TWO A VGND VNB VPB VPWR Y\n" + GOOD_DEVICE + ".ends\n"
    path = write_cell("ONE", text)
    assert [device.name for device in read(path, "TWO").devices] == ["XMN"]


# library convention

INVERTER = ["XP Y A VPWR p", "XN Y A VGND n"]


@pytest.mark.parametrize("name", ["INV_1", "XOR2_1", "FA_1"])
def test_convention_accepts_library_cells(root, name):
    table = library.load(root / "cells" / "library.toml")
    cell = read(root / "cells" / f"{name}.spice", name)
    print(name, "inputs", table[name].inputs, "outputs", table[name].outputs)
    assert check_convention(cell, table[name].inputs, table[name].outputs) is None
    assert check_convention(cell) is None


@pytest.mark.parametrize("name, inputs, message", [
    ("XOR2_BARE", ["A", "B"], "input pin A is on the source or drain of device XP1"),
    ("XOR2_BARE", ["B", "A"], "input pin B is on the source or drain of device XP2"),
    ("XOR2_OUTINV", ["A", "B"], "input pin A is on the source or drain of device XP1"),
    ("XOR2_OUTINV", ["B", "A"], "input pin B is on the source or drain of device XP2"),
])
def test_convention_refuses_pass_inputs(cases, name, inputs, message):
    cell = read(cases / f"{name}.spice", name)
    with pytest.raises(NetlistError) as caught:
        check_convention(cell, inputs, ["X"])
    print(caught.value)
    assert str(caught.value) == f"{name}: {message}; input pins drive gates only"


@pytest.mark.parametrize("inputs, message", [
    (["A", "B", "CIN"], "input pin A is on the source or drain of device XP1"),
    (["CIN", "A", "B"], "input pin CIN is on the source or drain of device XTP"),
])
def test_convention_refuses_the_adder_without_input_inverters(cases, inputs, message):
    cell = read(cases / "FA_OUTINV.spice", "FA_OUTINV")
    with pytest.raises(NetlistError) as caught:
        check_convention(cell, inputs, ["COUT", "SUM"])
    print(caught.value)
    assert str(caught.value) == f"FA_OUTINV: {message}; input pins drive gates only"


def refused_without_pin_lists(cases, name):
    cell = read(cases / f"{name}.spice", name)
    print(name, "default inputs and outputs", default_pins(cell))
    assert default_pins(cell) == (["A", "B"], ["X"])
    with pytest.raises(NetlistError) as caught:
        check_convention(cell)
    print(caught.value)
    return str(caught.value)


def test_convention_bare_core_without_pin_lists(cases):
    # no static stage drives A or B, so the default pin lists make them inputs
    assert refused_without_pin_lists(cases, "XOR2_BARE") == (
        "XOR2_BARE: input pin A is on the source or drain of device XP1; input pins drive gates only "
        "(a port that no static stage drives is taken as an input)")


def test_convention_output_inverter_without_pin_lists(cases):
    assert refused_without_pin_lists(cases, "XOR2_OUTINV") == (
        "XOR2_OUTINV: input pin A is on the source or drain of device XP1; input pins drive gates only "
        "(a port that no static stage drives is taken as an input)")


def test_convention_input_on_last_drain(write_cell):
    cell = cell_of(write_cell, "KEEP", "A VGND VNB VPB VPWR Y", INVERTER + ["XK A Y VGND n"])
    with pytest.raises(NetlistError, match=re.escape(
            "KEEP: input pin A is on the source or drain of device XK; input pins drive gates only")):
        check_convention(cell, ["A"], ["Y"])


def test_convention_private_inner_net(write_cell):
    nand = ["XP1 Y A VPWR p", "XP2 Y B VPWR p", "XN1 Y A n1 n", "XN2 n1 B VGND n"]
    cell = cell_of(write_cell, "NAND", "A B VGND VNB VPB VPWR Y", nand)
    assert check_convention(cell, ["A", "B"], ["Y"]) is None


STAGES = {
    "only VPWR": (["XP Y A VPWR p"],
                  "output Y reaches VPWR through device XP and VGND through no n device"),
    "only VGND": (["XN Y A VGND n"],
                  "output Y reaches VGND through device XN and VPWR through no p device"),
    "p device to VGND": (["XP Y A VPWR p", "XN Y A VGND n", "XQ Y A VGND p"],
                         "output Y reaches VGND through p device XQ"),
    "n device to VPWR": (["XM Y A VPWR n", "XP Y A VPWR p", "XN Y A VGND n"],
                         "output Y reaches VPWR through n device XM"),
    "inner net is a gate": (["XP1 Y A VPWR p", "XP2 Y B VPWR p", "XN1 Y A n1 n", "XN2 n1 B VGND n",
                             "XP3 Z n1 VPWR p", "XN3 Z n1 VGND n"],
                            "output Y reaches net n1 through device XN1; n1 is the gate of device XP3"),
    "inner net is a port": (["XP1 Y A VPWR p", "XP2 Y B VPWR p", "XN1 Y A Z n", "XN2 Z B VGND n"],
                            "output Y reaches net Z through device XN1; Z is a port"),
    "inner net through a pass device": (INVERTER + ["XT Y B m n", "XU m B Z n", "XV Z A VGND n", "XW Z A VPWR p"],
                                        "output Y reaches net Z through device XU; Z is a port"),
    "no device": (INVERTER,
                  "output Z is on the source or drain of no device that reaches VPWR or VGND"),
}


@pytest.mark.parametrize("case", list(STAGES))
def test_convention_output_stage(write_cell, case):
    devices, message = STAGES[case]
    cell = cell_of(write_cell, "STAGE", "A B VGND VNB VPB VPWR Y Z", devices)
    with pytest.raises(NetlistError) as caught:
        check_convention(cell, ["A", "B"], ["Y", "Z"])
    print(case, "->", caught.value)
    assert str(caught.value).startswith(f"STAGE: {message}")


@pytest.mark.parametrize("inputs, outputs, message", [
    ("AB", ["Y"], "input pins must be a list of pin names, not 'AB'"),
    (5, ["Y"], "input pins must be a list of pin names, not 5"),
    (["A", None], ["Y"], "input pins must be a list of pin names, not ['A', None]"),
    (["A", "Q"], ["Y"], "input pin Q is not a signal port (signal ports: A, Y)"),
    (["A", "VPWR"], ["Y"], "input pin VPWR is not a signal port"),
    (["A", "A"], ["Y"], "input pin A is listed twice"),
    (["A"], ["Y", "Y"], "output pin Y is listed twice"),
    (["A"], ["A", "Y"], "pin A is listed as an input and as an output"),
    (["A"], [], "signal port Y is neither an input nor an output"),
    ([], ["Y"], "signal port A is neither an input nor an output"),
])
def test_convention_bad_pin_lists(write_cell, inputs, outputs, message):
    cell = cell_of(write_cell, "PINS", "A VGND VNB VPB VPWR Y", INVERTER)
    with pytest.raises(NetlistError, match=re.escape(f"PINS: {message}")):
        check_convention(cell, inputs, outputs)


def test_line_of_only_a_dollar_comment(write_cell, inverter):
    # a line that holds only an inline comment is skipped, not read as an empty device line
    text = inverter("INV_D").replace(".ends", "$ nothing but a comment\n.ends")
    cell = read(write_cell("INV_D", text), "INV_D")
    print("devices", [device.name for device in cell.devices])
    assert [device.name for device in cell.devices] == ["XMN", "XMP"]


# dot lines

@pytest.mark.parametrize("name, line, word", [
    ("READ_INCLUDE", 7, ".include"),
    ("READ_PARAM", 6, ".param"),
])
def test_dot_line_case(cases, name, line, word):
    path = cases / f"{name}.spice"
    with pytest.raises(NetlistError) as caught:
        read(path, name)
    print(caught.value)
    assert str(caught.value) == (f"{path}:{line}: {word} is not read; "
                                 "a cell netlist holds only .subckt, device lines and .ends")


@pytest.mark.parametrize("text, line, word", [
    (HEADER + GOOD_DEVICE + ".ends\n.end\n", 5, ".end"),
    (HEADER + GOOD_DEVICE + ".ends\n.END\n", 5, ".END"),
    (HEADER + ".option scale=1e-6\n" + GOOD_DEVICE + ".ends\n", 3, ".option"),
    (".global VPWR\n" + HEADER + GOOD_DEVICE + ".ends\n", 1, ".global"),
])
def test_dot_line_refused(write_cell, text, line, word):
    path = write_cell("ONE", text)
    with pytest.raises(NetlistError) as caught:
        read(path, "ONE")
    print(caught.value)
    assert str(caught.value) == (f"{path}:{line}: {word} is not read; "
                                 "a cell netlist holds only .subckt, device lines and .ends")


def test_no_dot_lines_in_netlists(root):
    # only the two cases written to be refused hold a dot line other than .subckt and .ends
    expected = {"READ_INCLUDE.spice": [".include"], "READ_PARAM.spice": [".param"]}
    found = {}
    for path in sorted([*(root / "cells").glob("*.spice"), *(root / "tests" / "cases").glob("*.spice")]):
        words = [line.split()[0] for line in path.read_text().splitlines() if line.strip().startswith(".")]
        others = [word for word in words if word.lower() not in (".subckt", ".ends")]
        if others:
            found[path.name] = others
    print("dot lines other than .subckt and .ends:", found)
    assert found == expected


# case folding

def test_nets_fold_to_port_spelling(root, cases):
    cell = read(cases / "READ_CASE_NETS.spice", "READ_CASE_NETS")
    inverter = read(root / "cells" / "INV_1.spice", "INV_1")
    print("READ_CASE_NETS", [(d.name, d.d, d.g, d.s, d.b) for d in cell.devices])
    assert dataclasses.replace(cell, name="INV_1", source=inverter.source) == inverter


def test_supplies_and_models_in_any_case(cases):
    path = cases / "READ_CASE_SUPPLIES.spice"
    cell = read(path, "READ_CASE_SUPPLIES")
    twin = read(path, "READ_CASE_SUPPLIES_UPPER")
    print("ports", cell.ports, "devices", [(d.name, d.model, d.d, d.g, d.s, d.b) for d in cell.devices])
    assert dataclasses.replace(cell, name=twin.name) == twin


@pytest.mark.parametrize("first, second", [("n1", "N1"), ("N1", "n1")])
def test_inner_net_takes_first_spelling(write_cell, first, second):
    text = (HEADER + f"XN1 Y A {first} VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            f"XN2 {second} A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    cell = read(write_cell("ONE", text), "ONE")
    print(first, second, "->", [(d.name, d.d, d.s) for d in cell.devices])
    assert [(d.s, d.d) for d in cell.devices] == [(first, "Y"), ("VGND", first)]


def test_ports_keep_subckt_spelling(write_cell):
    text = ("* ONE inverter with lower-case signal ports\n.subckt ONE a vgnd VNB vpb VPWR y\n"
            "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n"
            "Xmp Y A VPWR vpb sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15\n.ends\n")
    cell = read(write_cell("ONE", text), "ONE")
    print("ports", cell.ports, "devices", [(d.name, d.d, d.g, d.s, d.b) for d in cell.devices])
    assert cell.ports == ["a", "VGND", "VNB", "VPB", "VPWR", "y"]
    assert [(d.name, d.d, d.g, d.s, d.b) for d in cell.devices] == [
        ("XMN", "y", "a", "VGND", "VNB"), ("Xmp", "y", "a", "VPWR", "VPB")]
    assert check_convention(cell) is None


def test_output_keeps_subckt_spelling(write_cell):
    text = ("* ONE pull-up only\n.subckt ONE a VGND VNB VPB VPWR y\n"
            "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n")
    cell = read(write_cell("ONE", text), "ONE")
    with pytest.raises(NetlistError) as caught:
        check_convention(cell)
    print(caught.value)
    assert str(caught.value) == ("ONE: output y reaches VPWR through device XP and VGND through no n device; "
                                 "an output is driven by a static stage")


def test_source_on_drain_in_two_cases(write_cell):
    path = write_cell("ONE", HEADER + "X0 Y A y VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n.ends\n")
    with pytest.raises(NetlistError, match=re.escape(f"{path}:3: device X0: source and drain are both on net Y")):
        read(path, "ONE")


def test_device_twice_in_two_cases(cases):
    path = cases / "READ_CASE_DEVICE.spice"
    with pytest.raises(NetlistError) as caught:
        read(path, "READ_CASE_DEVICE")
    print(caught.value)
    assert str(caught.value) == f"{path}:8: READ_CASE_DEVICE names device XMN twice (lines 6 and 8, as XMN and Xmn)"


def test_port_twice_in_two_cases(cases):
    path = cases / "READ_CASE_PORT.spice"
    with pytest.raises(NetlistError) as caught:
        read(path, "READ_CASE_PORT")
    print(caught.value)
    assert str(caught.value) == f"{path}:6: READ_CASE_PORT names port A twice (as A and a)"


@pytest.mark.parametrize("ports, message", [
    ("A A VGND VNB VPB VPWR Y", "names port A twice"),
    ("A VGND vgnd VNB VPB VPWR Y", "names port VGND twice (as VGND and vgnd)"),
    ("A vpwr VGND VNB VPB VPWR Y", "names port vpwr twice (as vpwr and VPWR)"),
])
def test_port_twice(write_cell, ports, message):
    path = write_cell("ONE", f"* ONE\n.subckt ONE {ports}\n" + GOOD_DEVICE + ".ends\n")
    with pytest.raises(NetlistError) as caught:
        read(path, "ONE")
    print(caught.value)
    assert str(caught.value) == f"{path}:2: ONE {message}"


def test_unknown_model_keeps_its_spelling(write_cell):
    path = write_cell("ONE", HEADER + "XMN Y A VGND VNB SKY130_FD_PR__NFET_03V3 w=0.52 l=0.15\n.ends\n")
    with pytest.raises(NetlistError, match=re.escape(f"{path}:3: device XMN: unknown model SKY130_FD_PR__NFET_03V3")):
        read(path, "ONE")


@pytest.mark.parametrize("name", ["INV_1", "XOR2_1"])
def test_library_cells_read_as_written(root, name):
    # split the file's own lines, which are written in one case, and compare with the reader
    path = root / "cells" / f"{name}.spice"
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("*")]
    ports = [words[2:] for words in lines if words[0] == ".subckt"][0]
    devices = [(words[0], words[5].removeprefix("sky130_fd_pr__"), *words[1:5],
                float(words[6].removeprefix("w=")), float(words[7].removeprefix("l=")))
               for words in lines if words[0].startswith("X")]
    cell = read(path, name)
    print(name, "ports", cell.ports, "devices", len(cell.devices))
    assert cell.ports == ports
    assert [(d.name, d.model, d.d, d.g, d.s, d.b, d.w, d.l) for d in cell.devices] == devices


# gate drivers

def test_floating_gate_case(cases):
    path = cases / "READ_FLOATING_GATE.spice"
    with pytest.raises(NetlistError) as caught:
        read(path, "READ_FLOATING_GATE")
    print(caught.value)
    assert str(caught.value) == (f"{path}:11: READ_FLOATING_GATE: net G drives the gate of device XN2 "
                                 "but no port, supply, source or drain drives it")


@pytest.mark.parametrize("devices, line, message", [
    (["XP Y G VPWR p", "XN Y H VGND n"], 3, "net G drives the gate of device XP"),
    (["XN Y H VGND n", "XP Y G VPWR p"], 3, "net H drives the gate of device XN"),
    (["XP Y A VPWR p", "XN Y G VGND n", "XQ Y G VGND n"], 4, "net G drives the gate of device XN"),
    (["XP Y A VPWR p", "XQ Y G VGND n", "XN Y G VGND n"], 4, "net G drives the gate of device XQ"),
])
def test_floating_gate(write_cell, devices, line, message):
    with pytest.raises(NetlistError) as caught:
        cell_of(write_cell, "FLOAT", "A VGND VNB VPB VPWR Y", devices)
    print(caught.value)
    assert str(caught.value).endswith(f"FLOAT.spice:{line}: FLOAT: {message} "
                                      "but no port, supply, source or drain drives it")


@pytest.mark.parametrize("devices", [
    INVERTER + ["XQ Z Y VGND n", "XR Z Y VPWR p"],
    INVERTER + ["XQ VGND Y Z n", "XR Z Y VPWR p"],
    INVERTER + ["XT Y VPWR VGND n"],
])
def test_driven_gate(write_cell, devices):
    # a gate on an inner drain, on an inner source or on a supply is driven
    cell = cell_of(write_cell, "DRIVEN", "A VGND VNB VPB VPWR Y", devices)
    print("gates", [device.g for device in cell.devices])
    assert len(cell.devices) == len(devices)


# default pin directions

DEFAULT_PINS = {
    "INV_1": (["A"], ["Y"]),
    "XOR2_1": (["A", "B"], ["X"]),
    "CASE_AOI21": (["A1", "A2", "B1"], ["Y"]),
    "CASE_AOI22": (["A1", "A2", "B1", "B2"], ["Y"]),
    "CASE_NAND2": (["A", "B"], ["Y"]),
    "CASE_NAND3": (["A", "B", "C"], ["Y"]),
    "CASE_NOR2": (["A", "B"], ["Y"]),
    "CASE_OAI21": (["A1", "A2", "B1"], ["Y"]),
    "CASE_MUX2": (["A0", "A1", "S"], ["X"]),
    "FOLD_NOR2": (["A", "B"], ["Y"]),
    "GRAPH_AOI21": (["A1", "A2", "B1"], ["Y"]),
    "GRAPH_NOR2": (["A", "B"], ["Y"]),
    "GRAPH_NOT_DUAL": (["A", "B"], ["Y"]),
    "INV_PAIR": (["A1", "A2"], ["Y1", "Y2"]),
    "INV_WIDE": (["A"], ["Y"]),
    "NAND2": (["A", "B"], ["Y"]),
    "NAND2_ALIGNED": (["A", "B"], ["Y"]),
    "PLACE_CHAIN14": (["A"], ["Y"]),
    "PLACE_NO_EULER": (["A", "B", "C", "D", "E"], ["Y"]),
}


@pytest.mark.parametrize("name", list(DEFAULT_PINS))
def test_default_pins_unchanged(root, name):
    # the pin directions that the earlier default, a port on no source or drain is an input, gave
    folder = root / "cells" if name in ("INV_1", "XOR2_1") else root / "tests" / "cases"
    cell = read(folder / f"{name}.spice", name)
    inputs, outputs = default_pins(cell)
    print(name, "inputs", inputs, "outputs", outputs)
    assert (inputs, outputs) == DEFAULT_PINS[name]
    if name in REFUSED_STAGES:
        with pytest.raises(NetlistError, match=re.escape(REFUSED_STAGES[name])):
            check_convention(cell)
    else:
        assert check_convention(cell) is None


# a graph case whose sides conduct together when A and B differ, which the switch-level check refuses
REFUSED_STAGES = {
    "GRAPH_NOT_DUAL": "GRAPH_NOT_DUAL: FIGHTS: net Y joins VPWR to VGND when A=0 B=1 (through devices XP1 and XN2)",
}


@pytest.mark.parametrize("devices, outputs", [
    (["XP1 Y A VPWR p", "XP2 Y B VPWR p", "XN1 Y A n1 n", "XN2 n1 B VGND n"], ["Y"]),
    (["XP Y A VPWR p"], ["Y"]),
    (["XN Y A VGND n"], ["Y"]),
    (["XP1 Y A n1 p", "XP2 n1 B VPWR p", "XQ Z n1 VGND n"], ["Z"]),
    (["XP1 Y A B p", "XN1 B A VGND n"], ["B"]),
    (["XP1 Y A VPB p", "XN1 Y A VNB n"], []),
    ([], []),
])
def test_default_outputs(write_cell, devices, outputs):
    # an output reaches VPWR or VGND through private nets only, never through a gate net or another port
    cell = cell_of(write_cell, "PINS", "A B VGND VNB VPB VPWR Y Z", devices)
    print(devices, "->", default_pins(cell))
    assert default_pins(cell) == ([pin for pin in ["A", "B", "Y", "Z"] if pin not in outputs], outputs)


def test_default_pins_pass_gate_output(cases):
    # Y of the transmission-gate multiplexer reaches only A0 and A1, so it is taken as an input
    cell = read(cases / "GRAPH_MUX2.spice", "GRAPH_MUX2")
    print("GRAPH_MUX2", default_pins(cell))
    assert default_pins(cell) == (["A0", "A1", "S", "Y"], [])
    with pytest.raises(NetlistError, match=re.escape(
            "GRAPH_MUX2: input pin A0 is on the source or drain of device XP0; input pins drive gates only "
            "(a port that no static stage drives is taken as an input)")):
        check_convention(cell)


# widths that the rows can draw

def inverter_of(write_cell, n_width, p_width=0.79, n_model="nfet_01v8"):
    text = (f"* WIDTH_ONE inverter with W = {n_width} and {p_width} um\n"
            ".subckt WIDTH_ONE A VGND VNB VPB VPWR Y\n"
            f"XN1 Y A VGND VNB sky130_fd_pr__{n_model} w={n_width} l=0.15\n"
            f"XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={p_width} l=0.15\n"
            ".ends\n")
    return read(write_cell("WIDTH_ONE", text), "WIDTH_ONE")


def inverter_given(write_cell, n_width, p_width=0.79):
    # give XN1 its W after reading, so that a width that the reader refuses reaches the width check
    cell = inverter_of(write_cell, 0.52, p_width)
    cell.devices[0] = dataclasses.replace(cell.devices[0], w=n_width)
    return cell


def refusal(cell, template=TEMPLATE):
    with pytest.raises(NetlistError) as caught:
        check_convention(cell, template=template)
    print(caught.value)
    return str(caught.value)


def test_inverter_with_undrawable_n_device(cases):
    cell = read(cases / "WIDTH_INV.spice", "WIDTH_INV")
    assert refusal(cell) == (
        "WIDTH_INV: device XN1 (nfet_01v8, W = 0.64 um) cannot be drawn in the 0.52 um n row, whole or in fingers "
        "of at least 0.42 um; the nearest drawable widths are 0.52 and 0.84 um")


@pytest.mark.parametrize("n_width, p_width", [
    (0.52, 0.79), (0.84, 0.79), (1.04, 0.79), (1.26, 0.79), (4.16, 0.79), (0.52, 0.795), (0.52, 0.84),
])
def test_drawable_widths_accepted(write_cell, n_width, p_width):
    cell = inverter_of(write_cell, n_width, p_width)
    print("accepted", n_width, p_width)
    assert check_convention(cell) is None


@pytest.mark.parametrize("n_width, p_width, device, message", [
    (0.525, 0.79, "XN1 (nfet_01v8, W = 0.525 um)", "cannot be drawn in the 0.52 um n row, whole or in fingers "
     "of at least 0.42 um; the nearest drawable widths are 0.52 and 0.84 um"),
    (0.835, 0.79, "XN1 (nfet_01v8, W = 0.835 um)", "cannot be drawn in the 0.52 um n row, whole or in fingers "
     "of at least 0.42 um; the nearest drawable widths are 0.52 and 0.84 um"),
    (1.045, 0.79, "XN1 (nfet_01v8, W = 1.045 um)", "cannot be drawn in the 0.52 um n row, whole or in fingers "
     "of at least 0.42 um; the nearest drawable widths are 1.04 and 1.26 um"),
    (1.255, 0.79, "XN1 (nfet_01v8, W = 1.255 um)", "cannot be drawn in the 0.52 um n row, whole or in fingers "
     "of at least 0.42 um; the nearest drawable widths are 1.04 and 1.26 um"),
    (0.52, 0.8, "XP1 (pfet_01v8_hvt, W = 0.8 um)", "cannot be drawn in the 0.795 um p row, whole or in fingers "
     "of at least 0.42 um; the nearest drawable widths are 0.795 and 0.84 um"),
    (0.52, 0.835, "XP1 (pfet_01v8_hvt, W = 0.835 um)", "cannot be drawn in the 0.795 um p row, whole or in "
     "fingers of at least 0.42 um; the nearest drawable widths are 0.795 and 0.84 um"),
    (4.165, 0.79, "XN1 (nfet_01v8, W = 4.165 um)", "cannot be drawn in the 0.52 um n row, whole or in at most "
     "8 fingers of at least 0.42 um; the nearest drawable width is 4.16 um"),
    (0.8401, 0.79, "XN1 (nfet_01v8, W = 0.8401 um)", "is wider than the 0.52 um n row and off the 0.005 um grid, "
     "so it cannot be split into fingers; the nearest drawable widths are 0.84 and 0.845 um"),
    (0.6401, 0.79, "XN1 (nfet_01v8, W = 0.6401 um)", "cannot be drawn in the 0.52 um n row, whole or in fingers "
     "of at least 0.42 um; the nearest drawable widths are 0.52 and 0.84 um"),
])
def test_undrawable_widths_refused(write_cell, n_width, p_width, device, message):
    cell = inverter_given(write_cell, n_width, p_width)
    assert refusal(cell) == f"WIDTH_ONE: device {device} {message}"


@pytest.mark.parametrize("order", [("XN1", "XP1"), ("XP1", "XN1")])
def test_first_undrawable_device_named(write_cell, order):
    cell = inverter_of(write_cell, 0.64, 0.8)
    cell.devices.sort(key=lambda device: order.index(device.name))
    assert refusal(cell).startswith(f"WIDTH_ONE: device {order[0]} ")


def test_short_row_refuses_special_nfet(write_cell):
    # the checked template cannot hold a row this short, so only a test reaches it
    short = dataclasses.replace(TEMPLATE, n_row_height=0.38)
    cell = inverter_of(write_cell, 0.4, n_model="special_nfet_01v8")
    assert refusal(cell, short) == (
        "WIDTH_ONE: device XN1 (special_nfet_01v8, W = 0.4 um) cannot be drawn in the 0.38 um n row, "
        "and special_nfet_01v8 is never folded; the nearest drawable width is 0.38 um")
    cell = inverter_of(write_cell, 0.5)
    assert refusal(cell, short) == (
        "WIDTH_ONE: device XN1 (nfet_01v8, W = 0.5 um) cannot be drawn in the 0.38 um n row, whole or in fingers "
        "of at least 0.42 um; no width can be drawn in it")


def test_special_nfet_accepted(write_cell):
    cell = inverter_of(write_cell, 0.36, n_model="special_nfet_01v8")
    assert check_convention(cell) is None


def test_garbled_width_fails(write_cell):
    cell = inverter_of(write_cell, 0.52)
    cell.devices[0] = dataclasses.replace(cell.devices[0], w=float("nan"))
    with pytest.raises(TemplateError, match="W = nan is not a width in um"):
        check_convention(cell)


# refusals through the build command

def test_build_refuses_cases(root, cases, tmp_path, capsys):
    refused = {
        "READ_FLOATING_GATE": f"{cases}/READ_FLOATING_GATE.spice:11: READ_FLOATING_GATE: net G drives the gate "
                              "of device XN2 but no port, supply, source or drain drives it",
        "READ_CASE_DEVICE": f"{cases}/READ_CASE_DEVICE.spice:8: READ_CASE_DEVICE names device XMN twice "
                            "(lines 6 and 8, as XMN and Xmn)",
        "READ_INCLUDE": f"{cases}/READ_INCLUDE.spice:7: .include is not read; "
                        "a cell netlist holds only .subckt, device lines and .ends",
        "READ_METRES": f"{cases}/READ_METRES.spice:7: device XMN: l=1.5e-07 reads as 1.5e-07 um; "
                       "widths and lengths are given in um (L = 0.15 um)",
        "XOR2_BARE": "XOR2_BARE: input pin A is on the source or drain of device XP1; input pins drive gates only "
                     "(a port that no static stage drives is taken as an input)",
        "SWITCH_NOT_DUAL": "SWITCH_NOT_DUAL: FLOATS: net Y floats when A=0 B=1 "
                           "(every device on it is off, for example XP2)",
        "SWITCH_FIGHT": "SWITCH_FIGHT: FIGHTS: net Y joins VPWR to VGND when A=0 B=1 (through devices XP and XN)",
        "SWITCH_TG_HALF": "SWITCH_TG_HALF: FLOATS: net M floats when A=0 S=0 "
                          "(every device on it is off, for example XT)",
        "SWITCH_XOR2_NO_XP3": "SWITCH_XOR2_NO_XP3: WEAK: net XNOR settles only to a weak 1 when A=0 B=0 "
                              "(passed by n device XN1)",
        "SWITCH_RING": "SWITCH_RING: UNSETTLED: net R1 holds neither level in the cell's only state "
                       "(gate of device XBP)",
        "WIDTH_INV": "WIDTH_INV: device XN1 (nfet_01v8, W = 0.64 um) cannot be drawn in the 0.52 um n row, "
                     "whole or in fingers of at least 0.42 um; the nearest drawable widths are 0.52 and 0.84 um",
    }
    out = tmp_path / "out"
    status = main([*refused, "--cells-dir", str(cases), "--role", "logic", "--out", str(out),
                   "--library", str(root / "cells" / "library.toml")])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    errors = [line for line in printed.err.splitlines() if line.startswith("valley: error: ")]
    assert errors == [f"valley: error: {message}" for message in refused.values()]
    for name in refused:
        for view in (out / "gds" / f"{name}.gds", out / "mag" / f"{name}.mag", out / "lef" / f"{name}.lef"):
            assert not view.exists(), view


# parameters given twice

def test_parameter_twice_case(cases):
    path = cases / "READ_PARAM_TWICE.spice"
    with pytest.raises(NetlistError) as caught:
        read(path, "READ_PARAM_TWICE")
    print(caught.value)
    assert str(caught.value) == (f"{path}:8: device XMN gives w twice (w=0.52 and W=0.42); "
                                 "ngspice takes the last, so give each parameter once")


@pytest.mark.parametrize("words, message", [
    ("w=0.52 l=0.15 w=0.64", "gives w twice (w=0.52 and w=0.64)"),
    ("w=0.64 l=0.15 w=0.52", "gives w twice (w=0.64 and w=0.52)"),
    ("W=0.52 w=0.52 l=0.15", "gives w twice (W=0.52 and w=0.52)"),
    ("l=0.15 w=0.52 L=0.18", "gives l twice (l=0.15 and L=0.18)"),
])
def test_parameter_twice(write_cell, words, message):
    path = write_cell("ONE", HEADER + f"XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 {words}\n.ends\n")
    with pytest.raises(NetlistError) as caught:
        read(path, "ONE")
    print(words, "->", caught.value)
    assert str(caught.value) == f"{path}:3: device XMN {message}; ngspice takes the last, so give each parameter once"


# widths and lengths off the grid

def test_width_off_grid_case(cases):
    path = cases / "READ_OFF_GRID.spice"
    with pytest.raises(NetlistError) as caught:
        read(path, "READ_OFF_GRID")
    print(caught.value)
    assert str(caught.value) == (f"{path}:8: device XMN: W = 0.4213 um is off the 0.005 um grid of the layout; "
                                 "give one of the nearest widths on it, 0.42 or 0.425 um")


@pytest.mark.parametrize("model, width, below, above", [
    ("nfet_01v8", 0.4213, 0.42, 0.425),
    ("nfet_01v8", 0.4249, 0.42, 0.425),
    ("nfet_01v8", 0.420002, 0.42, 0.425),
    ("nfet_01v8", 0.5201, 0.52, 0.525),
    ("nfet_01v8", 0.8401, 0.84, 0.845),
    ("nfet_01v8", 0.6401, 0.64, 0.645),
    ("special_nfet_01v8", 0.3613, 0.36, 0.365),
    ("pfet_01v8_hvt", 0.7949, 0.79, 0.795),
    ("pfet_01v8_hvt", 1.0401, 1.04, 1.045),
])
def test_width_off_grid(write_cell, model, width, below, above):
    path = write_cell("ONE", one_device(model, width))
    with pytest.raises(NetlistError) as caught:
        read(path, "ONE")
    print(model, width, "->", caught.value)
    assert str(caught.value) == (f"{path}:3: device XM1: W = {width} um is off the 0.005 um grid of the layout; "
                                 f"give one of the nearest widths on it, {below} or {above} um")


@pytest.mark.parametrize("width", [0.42, 0.4200000005, 0.425, 0.52])
def test_width_on_grid_reads(write_cell, width):
    # a difference under 1e-9 um is taken as the float's own rounding
    (device,) = read(write_cell("ONE", one_device("nfet_01v8", width)), "ONE").devices
    print("read", width, "as", device.w)
    assert device.w == width


@pytest.mark.parametrize("length", [0.1513, 0.1499, 0.150002])
def test_length_off_grid(write_cell, length):
    path = write_cell("ONE", one_device("nfet_01v8", 0.52, length))
    with pytest.raises(NetlistError) as caught:
        read(path, "ONE")
    print(length, "->", caught.value)
    assert str(caught.value) == f"{path}:3: device XM1: L = {length} um, every device has L = 0.15 um"


def test_width_off_grid_built_directly(write_cell):
    # a cell that bypasses the reader meets the same grid rule in the width check
    cell = inverter_given(write_cell, 0.4213)
    assert refusal(cell) == ("WIDTH_ONE: device XN1 (nfet_01v8, W = 0.4213 um) is off the 0.005 um grid; "
                             "the nearest drawable widths are 0.42 and 0.425 um")
    cell = inverter_given(write_cell, 0.3613)
    cell.devices[0] = dataclasses.replace(cell.devices[0], model="special_nfet_01v8")
    assert refusal(cell) == ("WIDTH_ONE: device XN1 (special_nfet_01v8, W = 0.3613 um) is off the 0.005 um grid; "
                             "the nearest drawable widths are 0.36 and 0.365 um")


# subcircuit names, definitions and instances

def test_subcircuit_twice_case(cases):
    path = cases / "READ_SUBCKT_TWICE.spice"
    with pytest.raises(NetlistError) as caught:
        read(path, "READ_SUBCKT_TWICE")
    print(caught.value)
    assert str(caught.value) == (f"{path}:12: subcircuit READ_SUBCKT_TWICE is defined twice (lines 7 and 12, "
                                 "as READ_SUBCKT_TWICE and read_subckt_twice); ngspice keeps the first and "
                                 "ignores the second, so remove one")


@pytest.mark.parametrize("first, second, spelt", [
    ("ONE", "ONE", ""),
    ("ONE", "one", ", as ONE and one"),
    ("one", "ONE", ", as one and ONE"),
])
def test_subcircuit_twice(write_cell, first, second, spelt):
    body = "A VGND VNB VPB VPWR Y\n" + GOOD_DEVICE + ".ends\n"
    text = f"* ONE twice\n.subckt {first} {body}.subckt TWO {body}.subckt {second} {body}"
    path = write_cell("ONE", text)
    for name in ("ONE", "TWO"):
        with pytest.raises(NetlistError) as caught:
            read(path, name)
        print(name, "->", caught.value)
        assert str(caught.value) == (f"{path}:8: subcircuit {first} is defined twice (lines 2 and 8{spelt}); "
                                     "ngspice keeps the first and ignores the second, so remove one")


@pytest.mark.parametrize("name", ["READ_CASE_NAME", "read_case_name", "Read_Case_Name"])
def test_subcircuit_found_in_any_case(root, cases, name):
    cell = read(cases / "READ_CASE_NAME.spice", name)
    inverter = read(root / "cells" / "INV_1.spice", "INV_1")
    print(name, "->", cell.name)
    assert cell.name == "Read_Case_Name"
    assert dataclasses.replace(cell, name="INV_1", source=inverter.source) == inverter


def test_subcircuit_not_there_named_as_written(write_cell):
    path = write_cell("ONE", HEADER.replace("ONE A", "One A") + GOOD_DEVICE + ".ends\n")
    with pytest.raises(NetlistError) as caught:
        read(path, "ONE_1")
    assert str(caught.value) == f"{path}: no subcircuit named ONE_1 (found: One)"


def test_supplies_missing_named_as_written(write_cell):
    path = write_cell("ONE", "* ONE\n.subckt One A VGND VPB VPWR Y\n" + GOOD_DEVICE + ".ends\n")
    with pytest.raises(NetlistError) as caught:
        read(path, "ONE")
    assert str(caught.value) == f"{path}: One lacks the supply ports VNB"


FLAT = ("write the cell flat, in transistors of the known models (sky130_fd_pr__nfet_01v8, "
        "sky130_fd_pr__special_nfet_01v8, sky130_fd_pr__pfet_01v8_hvt)")


def test_instance_in_file_case(cases):
    path = cases / "READ_INSTANCE.spice"
    for name in ("READ_INSTANCE", "READ_INSTANCE_INV"):
        with pytest.raises(NetlistError) as caught:
            read(path, name)
        print(name, "->", caught.value)
        assert str(caught.value) == (f"{path}:12: X1 is an instance of subcircuit READ_INSTANCE_INV (line 6), "
                                     f"and hierarchy is not read; {FLAT}")


def test_instance_outside_case(cases):
    path = cases / "READ_INSTANCE_OUTSIDE.spice"
    with pytest.raises(NetlistError) as caught:
        read(path, "READ_INSTANCE_OUTSIDE")
    print(caught.value)
    assert str(caught.value) == (f"{path}:7: X1 reads as an instance of subcircuit INV_1, which is no transistor "
                                 f"model and is not defined in this file, and hierarchy is not read; {FLAT}")


INVERTER_CELL = "* INV\n.subckt INV A VGND VNB VPB VPWR Y\n" + GOOD_DEVICE + ".ends\n"


@pytest.mark.parametrize("text, line, message", [
    (HEADER + "X1 A Y VGND VNB VPB VPWR INV_1\n.ends\n", 3,
     "X1 reads as an instance of subcircuit INV_1, which is no transistor model and is not defined in this file"),
    (HEADER + "X1 A Y INV_1\n.ends\n", 3,
     "X1 reads as an instance of subcircuit INV_1, which is no transistor model and is not defined in this file"),
    (HEADER + "X1 Y A VGND VNB nfet_01v8 w=0.52 l=0.15\n.ends\n", 3,
     "X1 reads as an instance of subcircuit nfet_01v8, which is no transistor model and is not defined in this file"),
    (HEADER + "X1 A VGND VNB VPB VPWR Y inv m=2\n.ends\n" + INVERTER_CELL, 3,
     "X1 is an instance of subcircuit INV (line 6)"),
    (INVERTER_CELL + HEADER + "X1 A VGND VNB Y INV\n.ends\n", 7, "X1 is an instance of subcircuit INV (line 2)"),
    (HEADER.replace("ONE A", "sky130_fd_pr__nfet_01v8 D G S B") + ".ends\n" + HEADER + GOOD_DEVICE + ".ends\n", 6,
     "XMN is an instance of subcircuit sky130_fd_pr__nfet_01v8 (line 2)"),
])
def test_instance_refused(write_cell, text, line, message):
    path = write_cell("ONE", text)
    with pytest.raises(NetlistError) as caught:
        read(path, "ONE")
    print(caught.value)
    assert str(caught.value) == f"{path}:{line}: {message}, and hierarchy is not read; {FLAT}"


@pytest.mark.parametrize("line, message", [
    ("XMN Y A VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15", "device XMN: expected d g s b model"),
    ("XMN Y A VGND VNB VPB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15", "device XMN: expected d g s b model"),
    ("XMN Y A VGND VNB sky130_fd_pr__nokit_fet w=0.52 l=0.15", "device XMN: unknown model sky130_fd_pr__nokit_fet"),
])
def test_transistor_lines_keep_their_messages(write_cell, line, message):
    # a line with a sky130_fd_pr__ model is a transistor, however many nets it has
    path = write_cell("ONE", HEADER + line + "\n.ends\n")
    with pytest.raises(NetlistError, match=re.escape(f"{path}:3: {message}")):
        read(path, "ONE")


# comments

def test_comments_cut_as_ngspice_does_case(root, cases):
    cell = read(cases / "READ_SEMICOLON.spice", "READ_SEMICOLON")
    inverter = read(root / "cells" / "INV_1.spice", "INV_1")
    print("READ_SEMICOLON", [(d.name, d.w, d.l) for d in cell.devices])
    assert dataclasses.replace(cell, name="INV_1", source=inverter.source) == inverter


@pytest.mark.parametrize("tail", [" ; w=0.64", ";w=0.64", " $ w=0.64", "\t$w=0.64", " ;", " $"])
def test_comment_after_device(write_cell, tail):
    text = HEADER + GOOD_DEVICE.rstrip("\n") + tail + "\n.ends\n"
    (device,) = read(write_cell("ONE", text), "ONE").devices
    print(repr(tail), "->", device.w, device.l)
    assert (device.w, device.l) == (0.52, 0.15)


@pytest.mark.parametrize("line, line_number", [
    ("; XMQ Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15", 4),
    ("$ XMQ Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15", 4),
])
def test_comment_line(write_cell, line, line_number):
    text = HEADER + GOOD_DEVICE + line + "\n.ends\n"
    cell = read(write_cell("ONE", text), "ONE")
    print(line_number, repr(line), "->", [device.name for device in cell.devices])
    assert [device.name for device in cell.devices] == ["XMN"]


def test_dollar_inside_a_word(write_cell):
    # ngspice-45 fails on this line, so the reader does not read the '$' as a comment either
    path = write_cell("ONE", HEADER + "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15$w=0.64\n.ends\n")
    with pytest.raises(NetlistError) as caught:
        read(path, "ONE")
    print(caught.value)
    assert str(caught.value) == (f"{path}:3: device XMN: l=0.15$w=0.64 is not a plain number in um; "
                                 "a '$' starts a comment only at the start of a line or after a blank")


# refusals of the reader through the build command

def test_build_refuses_reader_cases(root, cases, tmp_path, capsys):
    refused = {
        "READ_PARAM_TWICE": f"{cases}/READ_PARAM_TWICE.spice:8: device XMN gives w twice",
        "READ_OFF_GRID": f"{cases}/READ_OFF_GRID.spice:8: device XMN: W = 0.4213 um is off the 0.005 um grid",
        "READ_SUBCKT_TWICE": f"{cases}/READ_SUBCKT_TWICE.spice:12: subcircuit READ_SUBCKT_TWICE is defined twice",
        "READ_INSTANCE": f"{cases}/READ_INSTANCE.spice:12: X1 is an instance of subcircuit READ_INSTANCE_INV",
        "READ_INSTANCE_OUTSIDE": f"{cases}/READ_INSTANCE_OUTSIDE.spice:7: X1 reads as an instance of subcircuit INV_1",
    }
    out = tmp_path / "out"
    status = main([*refused, "--cells-dir", str(cases), "--role", "logic", "--out", str(out),
                   "--library", str(root / "cells" / "library.toml")])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    errors = [line for line in printed.err.splitlines() if line.startswith("valley: error: ")]
    assert len(errors) == len(refused)
    for line, start in zip(errors, refused.values()):
        assert line.startswith(f"valley: error: {start}"), line
    for name in refused:
        for view in (out / "gds" / f"{name}.gds", out / "mag" / f"{name}.mag", out / "lef" / f"{name}.lef"):
            assert not view.exists(), view
