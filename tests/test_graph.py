# Pull-up and pull-down multigraphs

from valley import graph
from valley.netlist import read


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
