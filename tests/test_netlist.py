# Netlist reader

import re

import pytest

from valley.netlist import NetlistError, read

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
    "device twice": (HEADER + GOOD_DEVICE + GOOD_DEVICE + ".ends\n", ": ONE names a device twice"),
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
