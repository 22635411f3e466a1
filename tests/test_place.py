# Networks and column placement

import itertools
import math
import time
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from valley import check, fold, graph
from valley.netlist import read
from valley.place import (VERTICAL_SITES, PlaceError, Placement, Slot, State, _advance, best_first, candidates,
                          context_of, crossing_nets, cut_budget, layout_rows, openings, pick_device, place, rank_key,
                          search, least_sites, sites_of, widened, wiring)
from valley.tech import TEMPLATE, rule, snap


def networks_of(path, name):
    return graph.build(read(path, name))


def describe(placement):
    return [(column.kind, column.x, column.gate, column.p_net, column.n_net) for column in placement.columns]


def gate_columns(placement):
    return sorted((column for column in placement.columns if column.kind == "gate"), key=lambda column: column.x)


def gaps(placement, row):
    # stretches of a row between diffusions that do not touch
    spans = sorted((diffusion.left, diffusion.right) for diffusion in placement.diffusions if diffusion.row == row)
    found = []
    reach = spans[0][1]
    for left, right in spans[1:]:
        if left > reach + 1e-9:
            found.append((reach, left))
        reach = max(reach, right)
    return found


def walks(network, order):
    # whether one trail takes every device of the network in this gate order
    ends = {data["gate"]: (a, b) for a, b, data in network.edges(data=True)}
    for start in ends[order[0]]:
        here = start
        for gate in order:
            a, b = ends[gate]
            if here not in (a, b):
                break
            here = b if here == a else a
        else:
            return True
    return False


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


@pytest.mark.parametrize("name", ["NAND2", "NAND2_ALIGNED"])
def test_common_euler_path_shares_diffusion(cases, name):
    placement = place(networks_of(cases / f"{name}.spice", name))
    print(name, describe(placement))
    assert gaps(placement, "p") == [] and gaps(placement, "n") == []
    assert [column.kind for column in placement.columns].count("contact") == 3
    assert placement.sites == 3


def test_no_common_euler_path_breaks_a_row(cases):
    networks = networks_of(cases / "PLACE_NO_EULER.spice", "PLACE_NO_EULER")

    # confirm that each network walks alone but no order walks both
    gates = sorted({device.g for device in networks.cell.devices})
    orders = list(itertools.permutations(gates))
    assert any(walks(networks.p, order) for order in orders)
    assert any(walks(networks.n, order) for order in orders)
    assert not any(walks(networks.p, order) and walks(networks.n, order) for order in orders)

    placement = place(networks)
    found = {row: gaps(placement, row) for row in ("p", "n")}
    print(f"PLACE_NO_EULER: {placement.sites} sites, p breaks {found['p']}, n breaks {found['n']}")
    assert found["p"] or found["n"]
    assert placement.breaks >= 1
    check.check_devices(placement)


def test_row_heights():
    assert snap(TEMPLATE.n_row[1] - TEMPLATE.n_row[0]) == pytest.approx(0.52)
    assert snap(TEMPLATE.p_row[1] - TEMPLATE.p_row[0]) == pytest.approx(0.795)


def test_devices_at_the_row_height(cases):
    placement = place(networks_of(cases / "INV_WIDE.spice", "INV_WIDE"))
    widths = sorted(diffusion.device.w for diffusion in placement.diffusions)
    print(f"INV_WIDE placed on {placement.sites} sites with widths {widths}")
    assert widths == pytest.approx([0.52, 0.795])


@pytest.mark.parametrize("n_width, p_width, message", [
    (0.525, 0.79, "BAD: device XMN is 0.525 um wide, over the 0.520 um n row; fold it first"),
    (0.52, 0.8, "BAD: device XMP is 0.8 um wide, over the 0.795 um p row; fold it first"),
])
def test_device_over_the_row_height(write_cell, inverter, n_width, p_width, message):
    path = write_cell("BAD", inverter("BAD", n_width=n_width, p_width=p_width))
    with pytest.raises(PlaceError) as caught:
        place(networks_of(path, "BAD"))
    print(caught.value)
    assert str(caught.value) == message


@pytest.mark.parametrize("path, name", [("tests/cases/NAND2.spice", "NAND2"), ("cells/XOR2_1.spice", "XOR2_1")])
def test_search_either_device_order(root, path, name):
    cell = read(root / path, name)
    context = context_of(cell)
    rankings = []
    for devices in (list(cell.devices), list(reversed(cell.devices))):
        print(f"{name}: devices given as {[device.name for device in devices]}")
        rankings.append([state.order for state in search(devices, context)])
    assert rankings[0][0] == rankings[1][0]
    assert rankings[0] == rankings[1]


def position(ranking, slots):
    # first rank whose devices and flips are these slots, on a track or not
    wanted = tuple((slot.p.name, slot.n.name, slot.p_flip, slot.n_flip) for slot in slots)
    for index, state in enumerate(ranking):
        if tuple(step[:4] for step in state.order) == wanted:
            return index
    return len(ranking)


def test_ranking_prefers_the_narrower_order(cases):
    cell = read(cases / "INV_PAIR.spice", "INV_PAIR")
    devices = {device.name: device for device in cell.devices}
    context = context_of(cell)

    # share the supply contact between the inverters, or break the diffusion between them
    first = (devices["XP1"], devices["XN1"])
    second = (devices["XP2"], devices["XN2"])
    shared = [Slot("A1", *first, True, True), Slot("A2", *second, False, False)]
    broken = [Slot("A1", *first, False, False), Slot("A2", *second, False, False)]
    sites = {}
    for label, slots in (("shared", shared), ("broken", broken)):
        placement = layout_rows(Placement(cell, "logic"), slots, context)
        sites[label] = placement.sites
        print(f"{label} order: {placement.sites} sites, {placement.breaks} breaks")
    assert sites["shared"] < sites["broken"]

    for given in (list(cell.devices), list(reversed(cell.devices))):
        ranking = search(given, context)
        places = (position(ranking, shared), position(ranking, broken))
        print(f"devices {[device.name for device in given]}: shared ranks {places[0]}, broken ranks {places[1]}")
        assert places[0] < places[1]


@pytest.mark.parametrize("name", ["NAND2", "PLACE_NO_EULER"])
def test_wiring_of_a_mirrored_order(cases, name):
    cell = read(cases / f"{name}.spice", name)
    context = context_of(cell)
    best = search(cell.devices, context)[0]
    mirrored = [Slot(slot.gate, slot.p, slot.n, not slot.p_flip, not slot.n_flip) for slot in reversed(best.slots)]
    found = wiring(best)
    print(f"{name}: {found[0]} verticals, span {found[1]} slots, either way round")
    assert wiring(SimpleNamespace(slots=tuple(mirrored))) == found


def test_fourteen_gate_pairs(cases):
    networks = fold.fold(networks_of(cases / "PLACE_CHAIN14.spice", "PLACE_CHAIN14"))
    start = time.perf_counter()
    placement = place(networks)
    seconds = time.perf_counter() - start
    columns = gate_columns(placement)
    print(f"PLACE_CHAIN14: {len(columns)} gate columns on {placement.sites} sites in {seconds:.2f} s")
    assert len(columns) == 14
    assert all(column.p.g == column.n.g == column.gate for column in columns)
    check.check_devices(placement)


@pytest.mark.parametrize("name", ["CASE_MUX2", "GRAPH_MUX2"])
def test_transmission_gate_on_neighbouring_columns(cases, name):
    networks = fold.fold(networks_of(cases / f"{name}.spice", name))
    placement = place(networks)
    where = {}
    for index, column in enumerate(gate_columns(placement)):
        for device in (column.p, column.n):
            if device is not None:
                assert device.g == column.gate
                where[device.name] = index
    devices = {device.name: device for device in networks.cell.devices}
    groups = [group for group in networks.groups if group.kind == "transmission"]
    assert len(groups) == 2
    for group in groups:
        (p_name,), (n_name,) = group.p, group.n
        print(f"{name}: {p_name} (gate {devices[p_name].g}) in column {where[p_name]}, "
              f"{n_name} (gate {devices[n_name].g}) in column {where[n_name]}")
        assert devices[p_name].g != devices[n_name].g
        assert abs(where[p_name] - where[n_name]) == 1


# pitches on the 0.46 um site from licon.1 = 0.17, licon.11 = 0.055, licon.5a = 0.04, L = 0.15, difftap.3 = 0.27
# and poly.2 = 0.21
SITE = 0.46
POLY_SPACE = 0.21
TO_GATE = 0.17 / 2 + 0.055 + 0.15 / 2
REACH = 0.17 / 2 + 0.04
MARGIN = 0.27 / 2
FIRST_GATE = MARGIN + REACH + TO_GATE
CONTACTED_PITCH = 2 * TO_GATE
BROKEN_PITCH = CONTACTED_PITCH + 2 * REACH + 0.27

# NAND2 in the order A, B as (p flip, n flip) per gate, with the pitch between the gates. The two with an n break
# tie on sites, and the one with Y's contacts apart has the shorter span, so only its vertical net ranks it last.
NAND2_ORDERS = {
    "both rows shared": (((False, True), (True, True)), CONTACTED_PITCH),
    "n breaks, Y aligned": (((True, True), (False, False)), BROKEN_PITCH),
    "n breaks, Y apart": (((False, True), (True, False)), BROKEN_PITCH),
}


def vertical_nets(slots):
    # count signal nets whose p and n contacts share no column, a contact between slots i and i + 1 at i + 0.5
    found = {}
    for index, slot in enumerate(slots):
        for row, device, flip in (("p", slot.p, slot.p_flip), ("n", slot.n, slot.n_flip)):
            left, right = (device.d, device.s) if flip else (device.s, device.d)
            for net, where in ((left, index - 0.5), (right, index + 0.5)):
                found.setdefault(net, {"p": set(), "n": set()})[row].add(where)

    # leave out the supplies and the private series net
    signal = [net for net in found if net not in ("VPWR", "VGND", "n1")]
    return sum(1 for net in signal if found[net]["p"] and found[net]["n"] and not found[net]["p"] & found[net]["n"])


def test_best_first_ranks_by_cost(cases):
    cell = read(cases / "NAND2.spice", "NAND2")
    context = context_of(cell)
    devices = {device.name: device for device in cell.devices}
    states = {}
    costs = {}
    for label, (flips, pitch) in NAND2_ORDERS.items():
        slots = [Slot(gate, devices[p_name], devices[n_name], p_flip, n_flip)
                 for gate, p_name, n_name, (p_flip, n_flip) in zip("AB", ("XP1", "XP2"), ("XN1", "XN2"), flips)]
        state = State(frozenset(), frozenset(), None, None, 0.0, 0.0, (), (), 0)
        for slot in slots:
            state = _advance(state, slot, context)

        # take the width from the last gate, which sets it where the pads end short of its diffusion
        last_gate = FIRST_GATE + pitch
        width = last_gate + TO_GATE + REACH + MARGIN
        assert state.x == pytest.approx(last_gate)
        assert state.pad_right + POLY_SPACE / 2 < width
        assert state.off_track == 2
        sites = math.ceil(width / SITE - 1e-9)
        verticals = vertical_nets(slots)
        costs[label] = sites + VERTICAL_SITES * verticals
        states[label] = state
        print(f"{label}: last gate at {last_gate:.3f} um, {width:.3f} um is {sites} sites, "
              f"{verticals} vertical nets, cost {costs[label]}")
    assert len(set(costs.values())) == len(costs)
    expected = sorted(costs, key=costs.get)

    # feed the states in every order, with one of them twice
    labels = {state.order: label for label, state in states.items()}
    for given in itertools.permutations(states):
        ranked = best_first([states[label] for label in given] + [states[given[0]]], context)
        found = [labels[state.order] for state in ranked]
        print(f"given {list(given)}: ranked {found}")
        assert found == expected


def test_candidates_limit(cases):
    networks = networks_of(cases / "NAND2.spice", "NAND2")
    found = list(candidates(networks, limit=3))
    print(f"NAND2: {len(found)} candidates, sites {[placement.sites for placement in found]}")
    assert len(found) == 3
    assert len(list(candidates(networks, limit=1))) == 1
    for placement in found:
        check.check_devices(placement)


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


def test_unpaired_devices_take_neighbouring_columns(write_cell, inverter):
    text = inverter("INV_U").replace("XMN Y A ", "XMN Y B ").replace("A VGND", "A B VGND", 1)
    networks = networks_of(write_cell("INV_U", text), "INV_U")
    assert [device.name for device in networks.unpaired] == ["XMP", "XMN"]
    placement = place(networks)
    columns = gate_columns(placement)
    print("INV_U", describe(placement))
    assert len(columns) == 2
    assert sorted((column.gate, column.p is None, column.n is None) for column in columns) == [
        ("A", False, True), ("B", True, False)]


def test_no_devices(write_cell):
    path = write_cell("EMPTY", "* EMPTY\n.subckt EMPTY A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(PlaceError, match="EMPTY: a logic cell needs at least one device"):
        place(networks_of(path, "EMPTY"))


def test_tap(root):
    placement = place(networks_of(root / "cells" / "TAP_1.spice", "TAP_1"), role="tap")
    assert placement.role == "tap" and placement.columns == []
    with pytest.raises(PlaceError, match="INV_1: a well-tie cell has no devices"):
        place(networks_of(root / "cells" / "INV_1.spice", "INV_1"), role="tap")


def test_fill(root):
    placement = place(networks_of(root / "cells" / "FILL_1.spice", "FILL_1"), role="fill")
    assert placement.role == "fill" and placement.columns == []
    with pytest.raises(PlaceError, match="INV_1: a filler cell has no devices"):
        place(networks_of(root / "cells" / "INV_1.spice", "INV_1"), role="fill")


# small netlists laid out in a given slot order

POLY_HALF = 0.15 / 2
DIFF_TO_POLY = 0.075


def small_cell(write_cell, name, title, ports, lines):
    """A cell from lines of 'name d g s kind W'."""
    text = f"* {name} {title}\n.subckt {name} {ports}\n"
    for line in lines:
        device, d, g, s, kind, w = line.split()
        model, body = ("pfet_01v8_hvt", "VPB") if kind == "p" else ("nfet_01v8", "VNB")
        text += f"{device} {d} {g} {s} {body} sky130_fd_pr__{model} w={w} l=0.15\n"
    return read(write_cell(name, text + ".ends\n"), name)


def devices_of(cell):
    return {device.name: device for device in cell.devices}


def laid_out(cell, slots):
    return layout_rows(Placement(cell, "logic"), slots, context_of(cell))


@pytest.mark.parametrize("left_w, right_w", [(0.52, 0.42), (0.42, 0.52)])
def test_wider_diffusion_clears_the_narrower_gate(write_cell, left_w, right_w):
    cell = small_cell(write_cell, "POLY4", "two n devices on one VGND contact", "A1 A2 VGND VNB VPB VPWR Y1 Y2",
                      [f"XN1 Y1 A1 VGND n {left_w}", f"XN2 Y2 A2 VGND n {right_w}"])
    devices = devices_of(cell)
    placement = laid_out(cell, [Slot("A1", None, devices["XN1"], False, True),
                                Slot("A2", None, devices["XN2"], False, False)])
    left_gate, right_gate = (column.x for column in gate_columns(placement))
    (contact,) = [column.x for column in placement.columns if column.kind == "contact" and column.n_net == "VGND"]
    left, right = sorted(placement.diffusions, key=lambda diffusion: diffusion.left)
    print(f"W {left_w} then {right_w}: gates at {left_gate} and {right_gate}, VGND contact at {contact}, "
          f"diffusions {left.left}-{left.right} and {right.left}-{right.right}")
    assert contact == pytest.approx(snap((left_gate + right_gate) / 2))

    # wider diffusion stops poly.4 short of the narrower gate, where the licon reach alone would come nearer
    if left_w > right_w:
        wide, narrow = left, right
        assert (right_gate - POLY_HALF) - (contact + REACH) < DIFF_TO_POLY - 1e-9, "the pitch no longer tests poly.4"
        assert (right_gate - POLY_HALF) - left.right == pytest.approx(DIFF_TO_POLY)
        overhang = left.right - (left_gate + POLY_HALF)
    else:
        wide, narrow = right, left
        assert (contact - REACH) - (left_gate + POLY_HALF) < DIFF_TO_POLY - 1e-9, "the pitch no longer tests poly.4"
        assert right.left - (left_gate + POLY_HALF) == pytest.approx(DIFF_TO_POLY)
        overhang = (right_gate - POLY_HALF) - right.left
    print(f"wider diffusion overhangs its own gate by {overhang:.3f} um")
    assert wide.device.w == pytest.approx(0.52)
    assert overhang >= rule("poly.7") - 1e-9

    # narrower diffusion still encloses the licon
    assert narrow.device.w == pytest.approx(0.42)
    assert narrow.left <= contact - REACH + 1e-9 and narrow.right >= contact + REACH - 1e-9


# cut budget of each gate boundary

def budget_cell(write_cell, count):
    # n devices on the left drive the gates Z1 to Zcount of n devices on the right
    lines = [f"XL{i} Z{i} A{i} VGND n 0.42" for i in range(1, count + 1)]
    lines += [f"XR{i} Y Z{i} VGND n 0.42" for i in range(1, count + 1)]
    ports = " ".join(f"A{i}" for i in range(1, count + 1)) + " VGND VNB VPB VPWR Y"
    return small_cell(write_cell, f"BUDGET_{count}", "n devices whose outputs cross the cell", ports, lines)


def nested_slots(cell):
    # left devices in order, right devices in reverse, each sharing VGND with one neighbour
    devices = devices_of(cell)
    count = len(devices) // 2
    left = [Slot(f"A{i}", None, devices[f"XL{i}"], False, i % 2 == 1) for i in range(1, count + 1)]
    right = [Slot(f"Z{i}", None, devices[f"XR{i}"], False, j % 2 == 1)
             for j, i in enumerate(range(count, 0, -1))]
    return left + right


def interleaved_slots(cell):
    # each right device beside the left device that drives its gate
    devices = devices_of(cell)
    count = len(devices) // 2
    return [slot for i in range(1, count + 1)
            for slot in (Slot(f"A{i}", None, devices[f"XL{i}"], False, True),
                         Slot(f"Z{i}", None, devices[f"XR{i}"], False, i % 2 == 0))]


def boundary_room():
    # met1 tracks clear of both rails, and one li1 track above the pads
    half = TEMPLATE.rail_met1 / 2
    clear = [y for y in TEMPLATE.met1_tracks()
             if y - rule("m1.1") / 2 >= half + rule("m1.2") - 1e-9
             and y + rule("m1.1") / 2 <= TEMPLATE.height - half - rule("m1.2") + 1e-9]
    return len(clear) + 1


# The nested order reads Z1 |A1| VGND |A2| Z2 / Z3 |A3| VGND |A4| Z4 / Z5 ... on the left, each Zi running to
# its gate column on the right, where the Y contacts sit shared between every other pair of gates. Zi passes
# every boundary from its contact to its gate, and Y every boundary between its outer contacts, but not the
# two boundaries whose middle holds its outer shared contacts. The n row alone is used, so every net counts once.
@pytest.mark.parametrize("count, demand", [
    (6, [1, 2, 3, 4, 5, 6, 5, 5, 4, 3, 1]),
    (7, [1, 2, 3, 4, 5, 6, 7, 6, 6, 5, 4, 3, 2]),
])
def test_cut_budget(write_cell, count, demand):
    cell = budget_cell(write_cell, count)
    assert context_of(cell).private == frozenset()
    placement = laid_out(cell, nested_slots(cell))
    budget = cut_budget(placement)
    room = boundary_room()
    print(f"BUDGET_{count}: {placement.sites} sites, {room} tracks a boundary, demand {[d for d, _ in budget]}")
    assert room == 6
    assert budget == [(nets, room) for nets in demand]

    # every Z net crosses the middle boundary, so seven are over the budget and six are not
    assert max(nets for nets, _ in budget) == count
    assert any(nets > room for nets, _ in budget) == (count > room)


def aoi_beside_inverter(write_cell):
    # an AOI21, Y = !((A1 & A2) | B1), and an inverter from C to Z
    return small_cell(write_cell, "BUDGET_AOI", "an AOI21 beside an inverter", "A1 A2 B1 C VGND VNB VPB VPWR Y Z",
                      ["XP1 p1 A1 VPWR p 0.79", "XP2 p1 A2 VPWR p 0.79", "XP3 Y B1 p1 p 0.79",
                       "XN1 Y A1 n1 n 0.52", "XN2 n1 A2 VGND n 0.52", "XN3 Y B1 VGND n 0.52",
                       "XP4 Z C VPWR p 0.79", "XN4 Z C VGND n 0.52"])


# In the order A1, A2, B1, C with these flips the rows read as follows (a bar is a gate, a slash a diffusion break):
#   p   p1 |A1| VPWR |A2| p1 / Y |B1| p1 / VPWR |C| Z
#   n   Y  |A1| n1   |A2| VGND   |B1| Y  / VGND |C| Z
# n1 is the series net inside the n stack and takes no contact. Y has n contacts left of A1 and right of B1 and
# its p contact left of B1, in no common column, so it crosses the contact row and counts twice at A1|A2 and
# A2|B1 unless a boundary at one of its contacts is opened. p1 has contacts in the p row only, from left of A1 to
# right of B1, and counts once at both. Z stays in its own column, and only supply contacts sit between B1 and C.
# Every boundary has five met1 tracks and one li1 track, so the budget is
#   none opened, or A1|A2 where Y has no contact:     3 (Y 2, p1 1), 3 (Y 2, p1 1), 0
#   A2|B1 beside Y's p contact, or B1|C beside its
#   right n contact, opened:                          2 (Y 1, p1 1), 2 (Y 1, p1 1), 0
AOI_COLUMNS = [("contact", None, "p1", "Y"), ("gate", "A1", None, None), ("contact", None, "VPWR", None),
               ("gate", "A2", None, None), ("contact", None, "p1", None), ("contact", None, None, "VGND"),
               ("contact", None, "Y", None), ("gate", "B1", None, None), ("contact", None, "p1", "Y"),
               ("contact", None, "VPWR", "VGND"), ("gate", "C", None, None), ("contact", None, "Z", "Z")]


# opened boundaries are given as the number of gates to their left
@pytest.mark.parametrize("opened, expected", [
    ((), [(3, 6), (3, 6), (0, 6)]),
    ((1,), [(3, 6), (3, 6), (0, 6)]),
    ((2,), [(2, 6), (2, 6), (0, 6)]),
    ((3,), [(2, 6), (2, 6), (0, 6)]),
], ids=["none opened", "A1-A2 opened, no Y contact", "A2-B1 opened at Y", "B1-C opened at Y"])
def test_cut_budget_counts_a_met1_crossing_twice(write_cell, opened, expected):
    cell = aoi_beside_inverter(write_cell)
    devices = devices_of(cell)
    slots = [Slot("A1", devices["XP1"], devices["XN1"], True, True),
             Slot("A2", devices["XP2"], devices["XN2"], False, True),
             Slot("B1", devices["XP3"], devices["XN3"], True, False),
             Slot("C", devices["XP4"], devices["XN4"], False, False)]

    # lay the columns out as candidates does, widened at the opened boundaries
    context = context_of(cell)
    if opened:
        context = replace(context, opened=frozenset(opened), count=len(slots))
    placement = layout_rows(Placement(cell, "logic"), slots, context)
    placement.opened = frozenset(opened)

    budget = cut_budget(placement, context.private)
    print(f"BUDGET_AOI opened {list(opened)}: crossing {sorted(crossing_nets(placement, context.private))}, "
          f"budget {budget}")
    assert [(column.kind, column.gate, column.p_net, column.n_net) for column in placement.columns] == AOI_COLUMNS
    assert budget == expected


# NAND2 with both rows shared reads p VPWR |A| Y |B| VPWR and n Y |A| n1 |B| VGND. Y's p contact sits in the A|B
# boundary itself and its n contact left of A, so Y reaches that boundary but never passes it, at any pitch.
# The boundary's middle is snapped to the grid as the shared contact is: at 0.015 um the contact is snapped to
# 0.700 um past an unsnapped middle of 0.6975 um, and at 0.15 um the middle comes out at 0.7649999 um against
# the contact at 0.765 um.
@pytest.mark.parametrize("extra", [0.0, 0.015, 0.15])
def test_cut_budget_of_a_net_that_ends_in_the_boundary(cases, extra):
    cell = read(cases / "NAND2.spice", "NAND2")
    devices = devices_of(cell)
    slots = [Slot("A", devices["XP1"], devices["XN1"], False, True),
             Slot("B", devices["XP2"], devices["XN2"], True, True)]
    placement = widened(laid_out(cell, slots), [extra])
    gates = [column.x for column in gate_columns(placement)]
    print(f"NAND2 pitch raised {extra} um: gates at {gates}, Y contacts at "
          f"{[column.x for column in placement.columns if 'Y' in (column.p_net, column.n_net)]}, "
          f"budget {placement.budget}")
    assert placement.budget == [(0, 6)]


# ranking of the candidates

def ranked(monkeypatch, cell, orders, given):
    """Labels and (sites, over, demand) of the candidates when the search finds the orders as given."""
    found = [SimpleNamespace(slots=tuple(orders[label])) for label in given]
    monkeypatch.setattr("valley.place.search", lambda devices, context: list(found))
    labels = {tuple(slots): label for label, slots in orders.items()}
    result = []
    for placement in candidates(graph.build(cell)):
        over = sum(1 for demand, room in placement.budget if demand > room)
        key = (placement.sites, over, sum(demand for demand, _ in placement.budget))
        label = labels[tuple(placement.slots)] + (" opened" if placement.opened else "")
        result.append((label, key))
    return result


def test_ranking_puts_the_narrower_placement_first(monkeypatch, write_cell):
    cell = budget_cell(write_cell, 7)
    orders = {"nested": nested_slots(cell), "interleaved": interleaved_slots(cell)}
    for given in itertools.permutations(orders):
        found = ranked(monkeypatch, cell, orders, given)
        print(f"BUDGET_7 given {list(given)}: ranked {found}")
        assert [label for label, _ in found] == ["nested", "interleaved"]

    # the narrower placement wins although one of its boundaries is over budget
    keys = dict(found)
    assert keys["nested"][0] < keys["interleaved"][0]
    assert keys["nested"][1] > keys["interleaved"][1]


def test_ranking_by_sites_then_budget_then_demand():
    # rank_key alone, on placements that tie in turn on sites and on boundaries over budget
    def placement(sites, budget):
        return SimpleNamespace(sites=sites, budget=budget)

    narrow = placement(4, [(7, 6), (2, 6)])
    within = placement(5, [(6, 6), (5, 6)])
    over = placement(5, [(7, 6), (1, 6)])
    light = placement(5, [(6, 6), (4, 6)])
    given = {"narrow": narrow, "within": within, "over": over, "light": light}
    for order in itertools.permutations(given):
        found = sorted(order, key=lambda label: rank_key(given[label], order.index(label)))
        print(f"given {list(order)}: ranked {found}")
        assert found == ["narrow", "light", "within", "over"]


def test_ranking_of_nand2_orders(monkeypatch, cases):
    cell = read(cases / "NAND2.spice", "NAND2")
    devices = devices_of(cell)
    orders = {label: [Slot(gate, devices[p_name], devices[n_name], p_flip, n_flip)
                      for gate, p_name, n_name, (p_flip, n_flip) in zip("AB", ("XP1", "XP2"), ("XN1", "XN2"), flips)]
              for label, (flips, _) in NAND2_ORDERS.items()}
    for given in itertools.permutations(orders):
        found = ranked(monkeypatch, cell, orders, given)
        print(f"NAND2 given {list(given)}: ranked {found}")
        assert found[0][0] == "both rows shared"
        keys = [key for _, key in found]
        assert keys == sorted(keys)


# boundaries opened for li1 across the contact row

def contact_boundaries(placement, net):
    # each contact column of a net as the number of gates to its left
    gates = [column.x for column in gate_columns(placement)]
    return {sum(1 for gate in gates if gate < column.x) for column in placement.columns
            if column.kind == "contact" and net in (column.n_net, column.p_net)}


@pytest.mark.parametrize("n_flip, crossing", [(False, False), (True, True)])
def test_openings_of_one_net(write_cell, inverter, n_flip, crossing):
    cell = read(write_cell("OPEN_INV", inverter("OPEN_INV")), "OPEN_INV")
    devices = devices_of(cell)
    placement = laid_out(cell, [Slot("A", devices["XMP"], devices["XMN"], False, n_flip)])
    opened = openings(placement)
    print(f"n row flipped {n_flip}: crossing {crossing_nets(placement)}, opened {sorted(opened)}, "
          f"Y contacts at boundaries {sorted(contact_boundaries(placement, 'Y'))}")
    if not crossing:
        assert crossing_nets(placement) == {}
        assert opened == frozenset()
        return
    assert set(crossing_nets(placement)) == {"Y"}
    (boundary,) = opened
    assert boundary in contact_boundaries(placement, "Y")


@pytest.mark.parametrize("rigid, flexible", [
    ("Y1", "Y2"),
    ("Y2", "Y1"),
])
def test_openings_of_two_nets(write_cell, rigid, flexible):
    # the rigid net has contacts at boundary 1 only, the flexible one at boundaries 1 and 2
    cell = small_cell(write_cell, "OPEN_TWO", "two nets that cross the contact row", "A B VGND VNB VPB VPWR Y1 Y2",
                      [f"XP1 {flexible} A VPWR p 0.79", f"XN1 {rigid} A VGND n 0.52",
                       f"XP2 {flexible} B {rigid} p 0.79", f"XN2 VGND B {flexible} n 0.52"])
    devices = devices_of(cell)
    placement = laid_out(cell, [Slot("A", devices["XP1"], devices["XN1"], False, False),
                                Slot("B", devices["XP2"], devices["XN2"], False, False)])
    options = {net: contact_boundaries(placement, net) for net in (rigid, flexible)}
    opened = openings(placement)
    print(f"rigid {rigid}, flexible {flexible}: boundaries {options}, opened {sorted(opened)}")
    assert set(crossing_nets(placement)) == {rigid, flexible}
    assert options == {rigid: {1}, flexible: {1, 2}}
    assert len(opened) == 2
    assert any(first in options[rigid] and second in options[flexible]
               for first, second in itertools.permutations(opened))


# the fewest sites that a netlist allows

@pytest.mark.parametrize("name, folder, nets, columns, sites", [
    ("INV_1", "cells", 1, 1, 3),
    ("XOR2_1", "cells", 6, 9, 10),
    ("CASE_INV_3", "tests/cases", 1, 3, 4),
])
def test_least_sites(name, folder, nets, columns, sites):
    cell = fold.fold(graph.build(read(Path(__file__).resolve().parents[1] / folder / f"{name}.spice", name))).cell
    # edges 0.135 + 0.125 + 0.215 on each side, 0.48 between nets, 0.36 within one
    width = 2 * 0.475 + (nets - 1) * 0.48 + (columns - nets) * 0.36
    print(f"{name}: {nets} gate nets in {columns} columns, at least {width:.2f} um")
    assert least_sites(cell) == sites == math.ceil(round(width / 0.46, 6))


@pytest.mark.parametrize("width, sites", [(1.38, 3), (1.385, 4), (0.46, 1), (0.465, 2)])
def test_sites_of_a_width(width, sites):
    assert sites_of(width) == sites
