# Netlist reader

import re

import pytest

from valley import library
from valley.netlist import NetlistError, check_convention, read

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

def cell_of(write_cell, name, ports, devices):
    text = f"* {name} convention case\n.subckt {name} {ports}\n"
    for line in devices:
        device, d, g, s, kind = line.split()
        model, body = ("pfet_01v8_hvt", "VPB") if kind == "p" else ("nfet_01v8", "VNB")
        text += f"{device} {d} {g} {s} {body} sky130_fd_pr__{model} w=0.42 l=0.15\n"
    return read(write_cell(name, text + ".ends\n"), name)


INVERTER = ["XP Y A VPWR p", "XN Y A VGND n"]


@pytest.mark.parametrize("name", ["INV_1", "XOR2_1"])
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


def test_convention_bare_core_without_pin_lists(cases):
    # A and B touch sources, so the default pin lists make them outputs
    cell = read(cases / "XOR2_BARE.spice", "XOR2_BARE")
    with pytest.raises(NetlistError, match=re.escape(
            "XOR2_BARE: output A reaches net X through device XP1; X is a port")):
        check_convention(cell)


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
