# Networks and column placement

import dataclasses

import pytest

from valley import graph
from valley.netlist import read
from valley.place import PlaceError, _order, pick_device, place


def networks_of(path, name):
    return graph.build(read(path, name))


def describe(placement):
    return [(column.kind, column.x, column.gate, column.p_net, column.n_net) for column in placement.columns]


def test_inverter_columns(root):
    networks = networks_of(root / "cells" / "INV_1.spice", "INV_1")
    assert [(p.name, n.name) for p, n in networks.pairs] == [("XMP", "XMN")]
    assert networks.unpaired == []
    assert [({a, b}, key) for a, b, key in networks.p.edges(keys=True)] == [({"Y", "VPWR"}, "XMP")]

    placement = place(networks)
    assert [column.kind for column in placement.columns] == ["contact", "gate", "contact"]
    assert [column.x for column in placement.columns] == pytest.approx([0.26, 0.475, 0.69])
    assert placement.diff_right == pytest.approx(0.815)
    assert placement.sites == 3


def test_order_either_way(cases):
    networks = networks_of(cases / "NAND2_ALIGNED.spice", "NAND2_ALIGNED")
    reversed_networks = dataclasses.replace(networks, pairs=list(reversed(networks.pairs)))
    results = []
    for given in (networks, reversed_networks):
        print("pairs given as", [(p.name, n.name) for p, n in given.pairs])
        placement = place(given)
        assert [column.kind for column in placement.columns].count("contact") == 3
        results.append(describe(placement))
    assert results[0] == results[1]


def test_order_flips_rows_apart(cases):
    placement = place(networks_of(cases / "NAND2.spice", "NAND2"))
    assert [column.kind for column in placement.columns].count("contact") == 3
    assert placement.sites == 3


def test_pick_device(root):
    cell = read(root / "cells" / "INV_1.spice", "INV_1")
    picks = {device.name: pick_device(device) for device in cell.devices}
    assert (picks["XMP"].model, picks["XMP"].hvt) == ("pfet_01v8_hvt", True)
    assert (picks["XMN"].model, picks["XMN"].hvt) == ("nfet_01v8", False)
    assert place(graph.build(cell)).picks == picks


def test_pick_special(write_cell, inverter):
    cell = read(write_cell("INV_S", inverter("INV_S", n_width=0.36, n_model="special_nfet_01v8")), "INV_S")
    picks = {device.name: pick_device(device) for device in cell.devices}
    assert (picks["XMN"].model, picks["XMN"].hvt) == ("special_nfet_01v8", False)


def test_unpaired_device(write_cell, inverter):
    text = inverter("INV_U").replace("XMN Y A ", "XMN Y B ").replace("A VGND", "A B VGND", 1)
    networks = networks_of(write_cell("INV_U", text), "INV_U")
    assert [device.name for device in networks.unpaired] == ["XMP", "XMN"]
    with pytest.raises(PlaceError, match="INV_U: devices XMP, XMN have no partner on the same gate net"):
        place(networks)


def test_no_pairs(write_cell):
    path = write_cell("EMPTY", "* EMPTY\n.subckt EMPTY A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(PlaceError, match="EMPTY: a logic cell needs at least one device pair"):
        place(networks_of(path, "EMPTY"))


def test_tap_with_devices(root):
    with pytest.raises(PlaceError, match="INV_1: a well-tie cell has no devices"):
        place(networks_of(root / "cells" / "INV_1.spice", "INV_1"), role="tap")


def test_pair_limit(write_cell):
    lines = ["* CHAIN seven inverters", ".subckt CHAIN VGND VNB VPB VPWR " + " ".join(f"A{k} Y{k}" for k in range(7))]
    for k in range(7):
        lines.append(f"XN{k} Y{k} A{k} VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15")
        lines.append(f"XP{k} Y{k} A{k} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15")
    networks = networks_of(write_cell("CHAIN", "\n".join(lines) + "\n.ends\n"), "CHAIN")
    with pytest.raises(PlaceError, match="7 gate pairs is more than the 6"):
        place(networks)

    # run the same limit at two pairs, where the search is quick
    assert len(_order(networks.pairs[:2], limit=2)) == 2
    with pytest.raises(PlaceError, match="3 gate pairs is more than the 2"):
        _order(networks.pairs[:3], limit=2)
