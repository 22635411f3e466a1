# Pull-up and pull-down multigraphs

import re

import pytest

from valley import graph
from valley.netlist import Cell, Device, read


def test_inverter(root):
    networks = graph.build(read(root / "cells" / "INV_1.spice", "INV_1"))
    print("p edges", list(networks.p.edges(keys=True)), "n edges", list(networks.n.edges(keys=True)))
    assert set(networks.p.nodes) == {"VPWR", "Y"}
    assert set(networks.n.nodes) == {"VGND", "Y"}
    assert networks.n.number_of_edges() == 1
    assert networks.n.get_edge_data("VGND", "Y")["XMN"]["gate"] == "A"


def test_nand_parallel_and_series(cases):
    networks = graph.build(read(cases / "NAND2.spice", "NAND2"))
    assert networks.p.number_of_edges("VPWR", "Y") == 2
    assert sorted(networks.p.get_edge_data("VPWR", "Y")) == ["XP1", "XP2"]
    assert networks.n.number_of_edges("Y", "n1") == 1
    assert networks.n.number_of_edges("n1", "VGND") == 1
    assert networks.n.degree("n1") == 2
    assert sorted((p.name, n.name) for p, n in networks.pairs) == [("XP1", "XN1"), ("XP2", "XN2")]


def test_pairs_take_each_n_device_once(write_cell):
    text = (
        "* TWIN two p devices on one gate\n"
        ".subckt TWIN A VGND VNB VPB VPWR Y\n"
        "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
        "XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
        "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        ".ends\n"
    )
    networks = graph.build(read(write_cell("TWIN", text), "TWIN"))
    assert [(p.name, n.name) for p, n in networks.pairs] == [("XP1", "XN1")]
    assert [device.name for device in networks.unpaired] == ["XP2"]


# stage and pass groups

def groups_of(cell):
    groups = [(group.kind, group.output, group.p, group.n) for group in graph.build(cell).groups]
    for group in groups:
        print(cell.name, *group)
    return groups


def cell_of(name, ports, lines):
    devices = []
    for line in lines:
        device, d, g, s, kind = line.split()
        model, body = ("pfet_01v8_hvt", "VPB") if kind == "p" else ("nfet_01v8", "VNB")
        devices.append(Device(device, model, d, g, s, body, 0.42, 0.15))
    return Cell(name, ports.split(), devices)


def test_xor_groups(root):
    assert groups_of(read(root / "cells" / "XOR2_1.spice", "XOR2_1")) == [
        ("dual", "AN", ["XAP"], ["XAN"]),
        ("dual", "BN", ["XBP"], ["XBN"]),
        ("pass", "XOR", ["XP1"], []),
        ("pass", "XOR", ["XP2"], []),
        ("pass", "XNOR", [], ["XN1"]),
        ("pass", "XNOR", [], ["XN2"]),
        ("pull-up", "XNOR", ["XP3", "XP4", "XP5"], []),
        ("pull-down", "XOR", [], ["XN3"]),
        ("dual", "X", ["XOP"], ["XON"]),
    ]


@pytest.mark.parametrize("name, p, n", [
    ("NAND2", ["XP1", "XP2"], ["XN1", "XN2"]),
    ("GRAPH_NOR2", ["XP1", "XP2"], ["XN1", "XN2"]),
    ("GRAPH_AOI21", ["XP1", "XP2", "XP3"], ["XN1", "XN2", "XN3"]),
])
def test_dual_stages(cases, name, p, n):
    assert groups_of(read(cases / f"{name}.spice", name)) == [("dual", "Y", p, n)]


def test_multiplexer_transmission_gates(cases):
    assert groups_of(read(cases / "GRAPH_MUX2.spice", "GRAPH_MUX2")) == [
        ("dual", "SN", ["XSP"], ["XSN"]),
        ("transmission", "Y", ["XP0"], ["XN0"]),
        ("transmission", "Y", ["XP1"], ["XN1"]),
    ]


def test_transmission_gate_from_an_inverter():
    # AN is on sources and drains only, yet it is a stage output, not an inner net
    lines = ["XSP SN S VPWR p", "XSN SN S VGND n", "XAP AN A VPWR p", "XAN AN A VGND n",
             "XTP M S AN p", "XTN M SN AN n", "XOP X M VPWR p", "XON X M VGND n"]
    assert groups_of(cell_of("TGATE", "A S VGND VNB VPB VPWR X", lines)) == [
        ("dual", "SN", ["XSP"], ["XSN"]),
        ("dual", "AN", ["XAP"], ["XAN"]),
        ("transmission", "M", ["XTP"], ["XTN"]),
        ("dual", "X", ["XOP"], ["XON"]),
    ]


def test_sides_that_both_conduct(cases):
    assert groups_of(read(cases / "GRAPH_NOT_DUAL.spice", "GRAPH_NOT_DUAL")) == [
        ("static", "Y", ["XP1", "XP2"], ["XN1", "XN2"]),
    ]


STAGES = {
    "both sides off": (["XP1 p1 A VPWR p", "XP2 Y B p1 p", "XN1 Y A n1 n", "XN2 n1 B VGND n"], "static"),
    "one assignment of eight floats": (["XP1 Y A VPWR p", "XP2 Y B VPWR p",
                                        "XN1 Y A n1 n", "XN2 n1 B n2 n", "XN3 n2 C VGND n"], "static"),
    "nand with a third input on both sides": (["XP1 Y A VPWR p", "XP2 Y B VPWR p", "XP3 Y C VPWR p",
                                               "XN1 Y A n1 n", "XN2 n1 B n2 n", "XN3 n2 C VGND n"], "dual"),
    "redundant series device": (["XP1 Y A VPWR p", "XP2 Y B VPWR p",
                                 "XN1 Y A n1 n", "XN2 n1 B VGND n", "XN3 Y B n2 n", "XN4 n2 A VGND n"], "dual"),
    "p device to VGND": (["XP1 Y A VPWR p", "XN1 Y A VGND n", "XP2 Y A VGND p"], "static"),
    "gate tied to a supply": (["XP1 Y A VPWR p", "XP2 Y VGND VPWR p", "XN1 Y A VGND n"], "static"),
    "n device always off": (["XP1 Y A VPWR p", "XN1 Y A VGND n", "XN2 Y VGND VGND n"], "dual"),
}


@pytest.mark.parametrize("case", list(STAGES))
def test_stage_kind(case):
    lines, kind = STAGES[case]
    print(case)
    ((found, output, _, _),) = groups_of(cell_of("STAGE", "A B C VGND VNB VPB VPWR Y", lines))
    assert (found, output) == (kind, "Y")


@pytest.mark.parametrize("chain", [["XT1 Y B m n", "XT2 m C Z n"], ["XT1 m B Y n", "XT2 Z C m n"]])
def test_series_pass_devices(chain):
    lines = ["XP Y A VPWR p", "XN Y A VGND n"] + chain
    assert groups_of(cell_of("PASS", "A B C VGND VNB VPB VPWR Y Z", lines)) == [
        ("dual", "Y", ["XP"], ["XN"]),
        ("pass", "m", [], ["XT1"]),
        ("pass", "Z", [], ["XT2"]),
    ]


def test_gate_limit():
    for count, fits in ((graph.GATE_LIMIT, True), (graph.GATE_LIMIT + 1, False)):
        lines = [f"XP{i} Y A{i} VPWR p" for i in range(count)]
        lines += [f"XN{i} {'Y' if i == 0 else f'n{i}'} A{i} {'VGND' if i == count - 1 else f'n{i + 1}'} n"
                  for i in range(count)]
        ports = " ".join(f"A{i}" for i in range(count)) + " VGND VNB VPB VPWR Y"
        print(count, "gate nets")
        if fits:
            assert [group.kind for group in graph.build(cell_of("NAND", ports, lines)).groups] == ["dual"]
        else:
            with pytest.raises(graph.GraphError, match=re.escape(
                    f"NAND: the stage of Y has {count} gate nets, more than the {graph.GATE_LIMIT}")):
                graph.build(cell_of("NAND", ports, lines))


def test_unused_inverter_output():
    lines = ["XP Y A VPWR p", "XN Y A VGND n", "XD m A VPWR p", "XE m A VGND n"]
    assert groups_of(cell_of("SPARE", "A VGND VNB VPB VPWR Y", lines)) == [
        ("dual", "Y", ["XP"], ["XN"]),
        ("dual", "m", ["XD"], ["XE"]),
    ]


PORTS = "A B VGND VNB VPB VPWR Y Z"
ONE = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
BAD = {
    "shared inner net": (cell_of("BAD", PORTS, ["XP1 Y A VPWR p", "XN1 Y A m n", "XP2 Z A VPWR p",
                                                "XN2 Z A m n", "XN3 m B VGND n"]),
                         "devices XN1, XN2, XN3 join the nets Y, Z to VGND through private nets"),
    "supplies only": (cell_of("BAD", PORTS, ["XP Y A VPWR p", "XN Y A VGND n", "XD m A VPWR p", "XE VGND A m p"]),
                      "devices XD, XE join only the supplies VGND, VPWR"),
    "unknown model": (Cell("BAD", ONE, [Device("XN", "nokit_fet", "Y", "A", "VGND", "VNB", 0.42, 0.15)]),
                      "device XN has unknown model nokit_fet"),
    "source on drain": (Cell("BAD", ONE, [Device("XN", "nfet_01v8", "Y", "A", "Y", "VNB", 0.42, 0.15)]),
                        "device XN has source and drain both on net Y"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_bad_networks(case):
    cell, message = BAD[case]
    with pytest.raises(graph.GraphError) as caught:
        graph.build(cell)
    print(case, "->", caught.value)
    assert str(caught.value).startswith(f"BAD: {message}")
