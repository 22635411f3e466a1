# Fold stage

import re
from dataclasses import replace

import pytest

from valley import graph
from valley.fold import FoldError, fold
from valley.netlist import Cell, Device, read
from valley.tech import GRID, TEMPLATE, drawable, finger_count, grid_units, nearest_drawable, row_units, rule

# nine tracks with rows near 1.0 um, for folds that the library rows cannot take
TALL = replace(TEMPLATE, tracks=9, n_row_height=1.0)


def folded(path, name, template=TEMPLATE):
    result = fold(graph.build(read(path, name)), template)
    for device in result.cell.devices:
        print(name, device.name, device.model, device.d, device.g, device.s, device.w, device.origin)
    return result


def fingers(networks, origin):
    return [device for device in networks.cell.devices if device.origin == origin]


def widths(networks, origin):
    return [device.w for device in fingers(networks, origin)]


def assert_exact(networks, origin, width):
    assert round(sum(widths(networks, origin)) / GRID) == round(width / GRID)
    assert abs(sum(widths(networks, origin)) - width) < 1e-9


def stack_text(name, first, second, kinds="nn", second_model=None):
    # a NAND2 with its n stack Y - n1 - VGND, or a NOR2 with its p stack VPWR - p1 - Y
    nand = kinds == "nn"
    model = "nfet_01v8" if nand else "pfet_01v8_hvt"
    second_model = second_model or model
    body = "VNB" if nand else "VPB"
    if nand:
        stack = (f"XN1 Y A n1 VNB sky130_fd_pr__{model} w={first} l=0.15\n"
                 f"XN2 n1 B VGND VNB sky130_fd_pr__{second_model} w={second} l=0.15\n"
                 "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                 "XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n")
    else:
        stack = (f"XP1 p1 A VPWR {body} sky130_fd_pr__{model} w={first} l=0.15\n"
                 f"XP2 Y B p1 {body} sky130_fd_pr__{second_model} w={second} l=0.15\n"
                 "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 "XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    return f"* {name} stack case\n.subckt {name} A B VGND VNB VPB VPWR Y\n{stack}.ends\n"


def test_nothing_to_fold(root):
    networks = graph.build(read(root / "cells" / "XOR2_1.spice", "XOR2_1"))
    result = fold(networks)
    assert result.cell.devices == networks.cell.devices
    assert all(device.origin is None for device in result.cell.devices)
    assert result.groups == networks.groups


@pytest.mark.parametrize("n_width, p_width", [(0.52, 0.795), (0.42, 0.42)])
def test_row_height_is_not_folded(write_cell, inverter, n_width, p_width):
    result = folded(write_cell("ONE", inverter("ONE", n_width, p_width)), "ONE")
    assert [(device.name, device.w, device.origin) for device in result.cell.devices] == [
        ("XMN", n_width, None), ("XMP", p_width, None)]


@pytest.mark.parametrize("kind, width, expected", [
    ("n", 0.84, [0.42, 0.42]),
    ("n", 0.845, [0.42, 0.425]),
    ("n", 1.04, [0.52, 0.52]),
    ("p", 0.84, [0.42, 0.42]),
    ("p", 1.005, [0.5, 0.505]),
    ("p", 1.59, [0.795, 0.795]),
    ("p", 1.595, [0.53, 0.53, 0.535]),
    ("p", 1.6, [0.53, 0.535, 0.535]),
    ("p", 2.38, [0.79, 0.795, 0.795]),
])
def test_fingers(write_cell, inverter, kind, width, expected):
    n_width, p_width = (width, 0.42) if kind == "n" else (0.42, width)
    result = folded(write_cell("ONE", inverter("ONE", n_width, p_width)), "ONE")
    origin = "XMN" if kind == "n" else "XMP"
    assert widths(result, origin) == expected
    assert [device.name for device in fingers(result, origin)] == [f"{origin}.{i}" for i in range(len(expected))]
    assert_exact(result, origin, width)
    for device in fingers(result, origin):
        assert (device.d, device.g, device.s, device.l) == ("Y", "A", "VGND" if kind == "n" else "VPWR", 0.15)
        assert device.model == ("nfet_01v8" if kind == "n" else "pfet_01v8_hvt")


@pytest.mark.parametrize("kind, width", [
    ("n", 0.525),
    ("n", 0.835),
    ("n", 1.045),
    ("p", 0.8),
    ("p", 0.835),
])
def test_fingers_under_least_width(write_cell, inverter, kind, width):
    # just over a row, two fingers would be under 0.42 um
    n_width, p_width = (width, 0.42) if kind == "n" else (0.42, width)
    path = write_cell("ONE", inverter("ONE", n_width, p_width))
    device, model, row = ("XMN", "nfet_01v8", "0.52 um n") if kind == "n" else ("XMP", "pfet_01v8_hvt", "0.795 um p")
    with pytest.raises(FoldError, match=re.escape(
            f"ONE: device {device} ({model}, W = {width} um) does not fit the {row} row "
            "whole or in at most 8 fingers of at least 0.42 um")):
        folded(path, "ONE")


@pytest.mark.parametrize("kind, width", [("n", 4.16), ("p", 6.36)])
def test_most_fingers(write_cell, inverter, kind, width):
    n_width, p_width = (width, 0.42) if kind == "n" else (0.42, width)
    result = folded(write_cell("ONE", inverter("ONE", n_width, p_width)), "ONE")
    origin = "XMN" if kind == "n" else "XMP"
    assert len(fingers(result, origin)) == 8
    assert_exact(result, origin, width)


@pytest.mark.parametrize("kind, width", [("n", 4.165), ("p", 6.365)])
def test_past_most_fingers(write_cell, inverter, kind, width):
    n_width, p_width = (width, 0.42) if kind == "n" else (0.42, width)
    path = write_cell("ONE", inverter("ONE", n_width, p_width))
    device, model, row = ("XMN", "nfet_01v8", "0.52 um n") if kind == "n" else ("XMP", "pfet_01v8_hvt", "0.795 um p")
    with pytest.raises(FoldError, match=re.escape(
            f"ONE: device {device} ({model}, W = {width} um) does not fit the {row} row "
            "whole or in at most 8 fingers of at least 0.42 um")):
        folded(path, "ONE")


def test_special_nfet_over_short_row(write_cell, inverter):
    # the checked template cannot hold a row this short, so only a test reaches it
    short = replace(TEMPLATE, n_row_height=0.38)
    path = write_cell("ONE", inverter("ONE", 0.4, 0.42, n_model="special_nfet_01v8"))
    with pytest.raises(FoldError, match=re.escape(
            "ONE: device XMN (special_nfet_01v8, W = 0.4 um) does not fit the 0.38 um n row, "
            "and special_nfet_01v8 is never folded")):
        folded(path, "ONE", short)


@pytest.mark.parametrize("width, expected", [(1.0, [1.0]), (1.005, [0.5, 0.505]), (2.005, [0.665, 0.67, 0.67])])
def test_tall_row(write_cell, inverter, width, expected):
    result = folded(write_cell("ONE", inverter("ONE", width, 0.42)), "ONE", TALL)
    found = widths(result, "XMN") or [device.w for device in result.cell.devices if device.name == "XMN"]
    assert found == expected
    assert abs(sum(found) - width) < 1e-9


@pytest.mark.parametrize("width", [0.36, 0.415])
def test_special_nfet_is_not_folded(write_cell, inverter, width):
    text = inverter("ONE", width, 0.42, n_model="special_nfet_01v8")
    result = folded(write_cell("ONE", text), "ONE")
    assert [(device.name, device.w, device.origin) for device in result.cell.devices] == [
        ("XMN", width, None), ("XMP", 0.42, None)]


@pytest.mark.parametrize("first, second", [(1.2, 0.9), (0.9, 1.2)])
def test_stack_one_member_too_wide(write_cell, first, second):
    result = folded(write_cell("STACK", stack_text("STACK", first, second)), "STACK", TALL)
    assert widths(result, "XN1") == [first / 2] * 2
    assert widths(result, "XN2") == [second / 2] * 2
    assert [(device.name, device.d, device.s) for device in result.cell.devices if device.origin] == [
        ("XN1.0", "Y", "n1"), ("XN1.1", "Y", "n1"), ("XN2.0", "n1", "VGND"), ("XN2.1", "n1", "VGND")]
    assert [(group.kind, group.p, group.n) for group in result.groups] == [
        ("dual", ["XP1", "XP2"], ["XN1.0", "XN1.1", "XN2.0", "XN2.1"])]


def test_stack_takes_largest_count(cases):
    result = folded(cases / "FOLD_NOR2.spice", "FOLD_NOR2")
    assert widths(result, "XP1") == [0.465, 0.465, 0.47]
    assert widths(result, "XP2") == [0.53, 0.535, 0.535]
    assert {device.s for device in fingers(result, "XP2")} == {"p1"}
    assert {device.d for device in fingers(result, "XP1")} == {"p1"}


def test_stack_takes_largest_count_second(write_cell):
    result = folded(write_cell("STACK", stack_text("STACK", 1.6, 1.4, "pp")), "STACK")
    assert widths(result, "XP1") == [0.53, 0.535, 0.535]
    assert widths(result, "XP2") == [0.465, 0.465, 0.47]


@pytest.mark.parametrize("first, second, device", [(1.04, 0.52, "XN2"), (0.52, 1.04, "XN1")])
def test_stack_member_under_least_width(write_cell, first, second, device):
    path = write_cell("STACK", stack_text("STACK", first, second))
    with pytest.raises(FoldError, match=re.escape(
            f"STACK: device {device} (W = 0.52 um) cannot take the 2 fingers of its series stack XN1, XN2 "
            "in fingers from 0.42 to 0.52 um")):
        folded(path, "STACK")


def test_stack_with_special_nfet(write_cell):
    path = write_cell("STACK", stack_text("STACK", 1.04, 0.4, second_model="special_nfet_01v8"))
    with pytest.raises(FoldError, match=re.escape(
            "STACK: device XN2 is special_nfet_01v8, which is never folded, but its series stack XN1, XN2 "
            "takes 2 fingers")):
        folded(path, "STACK")


@pytest.mark.parametrize("extra, ports", [
    ("XP3 Z n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
     "XN3 Z n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "Z"),
    ("", "n1"),
])
def test_not_a_stack(write_cell, extra, ports):
    # an inner net that is a gate or a port joins no stack
    text = stack_text("STACK", 1.04, 0.52).replace(".ends\n", extra + ".ends\n")
    text = text.replace("VPWR Y\n", f"VPWR Y {ports}\n")
    result = folded(write_cell("STACK", text), "STACK")
    assert widths(result, "XN1") == [0.52, 0.52]
    assert [device.w for device in result.cell.devices if device.name == "XN2"] == [0.52]


def off_grid_inverter(write_cell, inverter, n_width=0.52, p_width=0.42):
    # give the widths after reading, since the reader refuses a width off the grid
    cell = read(write_cell("ONE", inverter("ONE", 0.52, 0.42)), "ONE")
    cell.devices[0] = replace(cell.devices[0], w=n_width)
    cell.devices[1] = replace(cell.devices[1], w=p_width)
    return graph.build(cell)


def test_width_off_grid(write_cell, inverter):
    networks = off_grid_inverter(write_cell, inverter, 1.0401)
    with pytest.raises(FoldError, match=re.escape(
            "ONE: device XMN: W = 1.0401 um is not on the 0.005 um grid, so it cannot be split into fingers")):
        fold(networks)


@pytest.mark.parametrize("n_width, p_width, message", [
    (0.4213, 0.42, "device XMN: W = 0.4213 um"),
    (0.52, 0.7949, "device XMP: W = 0.7949 um"),
    (0.420002, 0.42, "device XMN: W = 0.420002 um"),
])
def test_whole_width_off_grid(write_cell, inverter, n_width, p_width, message):
    networks = off_grid_inverter(write_cell, inverter, n_width, p_width)
    with pytest.raises(FoldError) as caught:
        fold(networks)
    print(caught.value)
    assert str(caught.value) == f"ONE: {message} is not on the 0.005 um grid, so it cannot be drawn"


def test_folded_inverter_groups(write_cell, inverter):
    result = folded(write_cell("ONE", inverter("ONE", 1.04, 1.59)), "ONE")
    assert [(group.kind, group.output, group.p, group.n) for group in result.groups] == [
        ("dual", "Y", ["XMP.0", "XMP.1"], ["XMN.0", "XMN.1"])]


# the split rule

def test_unequal_fingers_case(cases):
    result = folded(cases / "READ_FOLD_UNEQUAL.spice", "READ_FOLD_UNEQUAL")
    assert widths(result, "XMN") == [0.42, 0.425]
    assert widths(result, "XMP") == [0.53, 0.535, 0.535]
    assert_exact(result, "XMN", 0.845)
    assert_exact(result, "XMP", 1.6)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_split_rule_over_every_width(kind):
    # the fingers differ by at most one grid step, the wider ones last
    model, body, supply = ("nfet_01v8", "VNB", "VGND") if kind == "n" else ("pfet_01v8_hvt", "VPB", "VPWR")
    split = 0
    for low, high, count in drawable(kind):
        for units in range(grid_units(low), grid_units(high) + 1):
            device = Device("XM1", model, "Y", "A", supply, body, round(units * GRID, 3), 0.15)
            cell = Cell("ONE", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], [device])
            found = [grid_units(finger.w) for finger in fold(graph.build(cell)).cell.devices]
            assert len(found) == count and sum(found) == units, (kind, units, found)
            assert found == sorted(found) and found[-1] - found[0] <= 1, (kind, units, found)
            split += found[-1] > found[0]
    print(kind, "row:", split, "widths fold into fingers one grid step apart")
    assert split > 0


@pytest.mark.parametrize("kind, w, count, nearest", [
    ("n", 0.4213, None, (0.42, 0.425)),
    ("n", 0.42, 1, (0.42, 0.42)),
    ("n", 0.420002, None, (0.42, 0.425)),
    ("p", 0.7949, None, (0.79, 0.795)),
    ("p", 0.79, 1, (0.79, 0.79)),
])
def test_finger_count_off_grid(kind, w, count, nearest):
    # a width off the grid is drawn neither whole nor in fingers
    print(kind, w, finger_count(kind, w), nearest_drawable(kind, w))
    assert finger_count(kind, w) == count
    assert nearest_drawable(kind, w) == nearest


def test_finger_count_off_grid_special_nfet():
    assert finger_count("n", 0.3613, special=True) is None
    assert finger_count("n", 0.36, special=True) == 1
    assert nearest_drawable("n", 0.3613, special=True) == (0.36, 0.365)
