# Broken series nets, the open-net weight and the widening of crowded boundaries

import pytest

from valley import build, place, route
from valley.netlist import read
from valley.place import Slot, State, _advance, _open_span, context_of, cut_budget, layout_rows, wiring


def stack_cell(write_cell):
    # XN1 and XN2 in series through S, XN3 beside them on Y
    text = ("* STACK3 a series pair and a third n device\n"
            ".subckt STACK3 A B C VGND VNB VPB VPWR Y\n"
            "XN1 Y A S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XN2 S B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XN3 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            ".ends\n")
    return read(write_cell("STACK3", text), "STACK3")


def slots_of(cell, gates):
    # each device flipped so that its drain is on its left
    by_gate = {device.g: device for device in cell.devices}
    return [Slot(gate, None, by_gate[gate], False, True) for gate in gates]


def state_of(cell, slots, context):
    state = State(frozenset(), frozenset(), None, None, 0.0, 0.0, (), (), 0)
    for slot in slots:
        state = _advance(state, slot, context)
    return state


def test_series_net_is_private(write_cell):
    cell = stack_cell(write_cell)
    assert context_of(cell).private == frozenset({"S"})


def test_broken_series_net_counts_in_the_budget(write_cell):
    # order A, C, B: S runs from the contact right of the A gate to the contact left of the B gate,
    # across both boundaries, and Y from the left of A to the left of C, across the first
    cell = stack_cell(write_cell)
    context = context_of(cell)
    placement = layout_rows(place.Placement(cell, "logic"), slots_of(cell, "ACB"), context)
    contacts = sorted((column.x, column.n_net) for column in placement.columns if column.kind == "contact")
    print(f"STACK3 A C B: contacts {contacts}, budget {cut_budget(placement, context.private)}")
    assert [net for _, net in contacts] == ["Y", "S", "Y", "VGND", "S", "VGND"]
    assert cut_budget(placement, context.private) == [(2, 6), (1, 6)]


def test_unbroken_series_net_takes_no_contact(write_cell):
    # order A, B, C: XN1 and XN2 share S without a contact, and only Y crosses the boundary B|C
    cell = stack_cell(write_cell)
    context = context_of(cell)
    slots = [Slot("A", None, _device(cell, "XN1"), False, True), Slot("B", None, _device(cell, "XN2"), False, True),
             Slot("C", None, _device(cell, "XN3"), False, False)]
    placement = layout_rows(place.Placement(cell, "logic"), slots, context)
    nets = [column.n_net for column in sorted(placement.columns, key=lambda c: c.x) if column.kind == "contact"]
    print(f"STACK3 A B C: contacts {nets}, budget {cut_budget(placement, context.private)}")
    assert "S" not in nets
    assert cut_budget(placement, context.private) == [(1, 6), (1, 6)]


def _device(cell, name):
    return next(device for device in cell.devices if device.name == name)


def test_wiring_counts_a_broken_series_net(write_cell):
    # spans in slots: broken, Y from -0.5 to 0.5 and S from 0.5 to 1.5; shared, Y from -0.5 to 1.5 and S
    # from 0.5 to 0.5
    cell = stack_cell(write_cell)
    context = context_of(cell)
    broken = state_of(cell, slots_of(cell, "ACB"), context)
    shared = state_of(cell, [Slot("A", None, _device(cell, "XN1"), False, True),
                             Slot("B", None, _device(cell, "XN2"), False, True),
                             Slot("C", None, _device(cell, "XN3"), False, True)], context)
    print(f"wiring broken {wiring(broken)}, shared {wiring(shared)}")
    assert wiring(broken) == (0, 2.0)
    assert wiring(shared) == (0, 2.0)


@pytest.mark.parametrize("gates, span", [("A", 2), ("AB", 2), ("AC", 2), ("B", 1), ("C", 1), ("ABC", 0)])
def test_open_span(write_cell, gates, span):
    # columns from each unfinished net's first terminal to the frontier
    cell = stack_cell(write_cell)
    context = context_of(cell)
    state = state_of(cell, slots_of(cell, gates), context)
    print(f"open span after {gates}: {_open_span(state, context)}")
    assert _open_span(state, context) == span


def test_open_cost_weighs_the_rank(write_cell):
    cell = stack_cell(write_cell)
    plain = context_of(cell)
    weighted = context_of(cell, open_cost=0.05)
    state = state_of(cell, slots_of(cell, "A"), plain)
    devices = sorted(cell.devices, key=lambda d: d.name)
    low = place._rank(state, [], devices, plain)[0]
    high = place._rank(state, [], devices, weighted)[0]
    print(f"rank without and with the open-net weight: {low} and {high}")
    assert high == pytest.approx(low + 0.05 * 2)


# boundaries widened where the routing clashes

def _gates(placement):
    return [column.x for column in placement.columns if column.kind == "gate"]


@pytest.mark.parametrize("extra", [[0.15, 0.0], [0.0, 0.15], [0.6, 0.0]])
def test_widened_raises_the_least_pitch(write_cell, extra):
    # order A, B, C: A and B share S uncontacted and B and C a VGND contact, and each pair of poly contacts of
    # two gate nets holds the pitch at 0.43 um; a boundary widened by e is 0.43 + e um, and a gate moves every
    # gate after it
    cell = stack_cell(write_cell)
    slots = [Slot("A", None, _device(cell, "XN1"), False, True), Slot("B", None, _device(cell, "XN2"), False, True),
             Slot("C", None, _device(cell, "XN3"), False, False)]
    placement = layout_rows(place.Placement(cell, "logic"), slots, context_of(cell))
    before = _gates(placement)
    after = _gates(place.widened(placement, extra))
    print(f"gates {before}, widened by {extra}: {after}")
    assert [round(b - a, 3) for a, b in zip(before, before[1:])] == [0.43, 0.43]
    pitches = [0.43 + extra[0], 0.43 + extra[1]]
    assert after[0] == pytest.approx(before[0])
    assert [b - a for a, b in zip(after, after[1:])] == pytest.approx(pitches)


def test_widened_leaves_a_break_until_its_surplus_is_passed(write_cell):
    # order A, C, B breaks both rows' diffusion, so each pitch is 0.95 um; 0.15 um more leaves it, 0.6 um
    # more makes it 0.43 + 0.6 um
    cell = stack_cell(write_cell)
    placement = layout_rows(place.Placement(cell, "logic"), slots_of(cell, "ACB"), context_of(cell))
    before = _gates(placement)
    small = _gates(place.widened(placement, [0.15, 0.0]))
    large = _gates(place.widened(placement, [0.6, 0.0]))
    print(f"gates {before}, widened by 0.15: {small}, by 0.6: {large}")
    assert [round(b - a, 3) for a, b in zip(before, before[1:])] == [0.95, 0.95]
    assert small == pytest.approx(before)
    assert large == pytest.approx([before[0], before[0] + 1.03, before[0] + 1.03 + 0.95])


@pytest.mark.parametrize("extra", [[0.15], [0.0, 0.0, 0.0], []])
def test_widened_refuses_a_wrong_count(write_cell, extra):
    cell = stack_cell(write_cell)
    placement = layout_rows(place.Placement(cell, "logic"), slots_of(cell, "ACB"), context_of(cell))
    with pytest.raises(place.PlaceError, match="boundary widths for 3 gate columns"):
        place.widened(placement, extra)


def test_boundaries_at(write_cell):
    cell = stack_cell(write_cell)
    placement = layout_rows(place.Placement(cell, "logic"), slots_of(cell, "ACB"), context_of(cell))
    first, middle, last = (column.x for column in placement.columns if column.kind == "gate")
    print(f"gates at {first}, {middle} and {last}")
    assert place.boundaries_at(placement, [(first + middle) / 2]) == [0]
    assert place.boundaries_at(placement, [(middle + last) / 2]) == [1]

    # positions beyond the outer gates take the boundary beside them, in either order
    assert place.boundaries_at(placement, [0.0, last + 1.0]) == [0, 1]
    assert place.boundaries_at(placement, [last + 1.0, 0.0]) == [0, 1]
    assert place.boundaries_at(placement, []) == []


class Tried:
    """A router that fails with clashes at given boundaries until a round, and records each placement."""

    def __init__(self, clashes, settle=None):
        self.clashes = clashes
        self.settle = settle
        self.calls = []

    def __call__(self, placement, sites=None, passes=None):
        self.calls.append((placement.tag, tuple(placement.extra), sites))
        staged = sum(1 for tag, _, _ in self.calls if tag == "staged")
        if placement.tag == "staged" and self.settle is not None and staged > self.settle:
            return "routing"
        error = route.RouteError("no route")
        error.clash_xs = list(self.clashes)
        raise error


def fake_candidates(networks, role, spread=0.0, limit=place.CANDIDATES, open_cost=0.0):
    for index in range(limit):
        placement = place.Placement(None, role)
        placement.tag = "staged" if open_cost else f"spread {spread}"
        placement.slots = [None] * 4
        placement.extra = (0.0, 0.0, 0.0)
        placement.sites = 10
        yield placement


def fake_widened(placement, extra):
    trial = place.Placement(None, placement.role)
    trial.tag, trial.extra, trial.slots, trial.sites = placement.tag, tuple(extra), placement.slots, 10
    return trial


@pytest.fixture
def fake_build(monkeypatch):
    monkeypatch.setattr(build.place, "candidates", fake_candidates)
    monkeypatch.setattr(build.place, "widened", fake_widened)
    monkeypatch.setattr(build.place, "boundaries_at", lambda placement, xs: sorted(set(xs)))
    monkeypatch.setattr(build.check, "check_devices", lambda placement: None)
    monkeypatch.setattr(build, "SPREADS", ((0.0, 1), (0.25, 1)))
    monkeypatch.setattr(build, "WIDER", 1)
    monkeypatch.setattr(build, "WIDEN_ROUNDS", 3)
    monkeypatch.setattr(build, "WIDEN_STEP", 0.15)


def test_clashing_boundaries_are_widened_a_step_each_round(monkeypatch, fake_build):
    tried = Tried(clashes=[2, 0], settle=2)
    monkeypatch.setattr(build.route, "route", tried)
    placement, routing = build.arrange(None, "logic")
    print(f"calls: {tried.calls}")
    assert routing == "routing"
    assert tried.calls == [("spread 0.0", (0.0, 0.0, 0.0), None), ("spread 0.25", (0.0, 0.0, 0.0), None),
                           ("staged", (0.0, 0.0, 0.0), None), ("staged", (0.15, 0.0, 0.15), None),
                           ("staged", (0.3, 0.0, 0.3), None)]
    assert placement.extra == (0.3, 0.0, 0.3)


def test_a_cell_that_never_routes_stops_after_a_fixed_count(monkeypatch, fake_build):
    tried = Tried(clashes=[1])
    monkeypatch.setattr(build.route, "route", tried)
    with pytest.raises(route.RouteError, match="no route"):
        build.arrange(None, "logic")
    print(f"calls: {tried.calls}")

    # one placement at each spread, three widening rounds, then the first placement one site wider
    assert len(tried.calls) == 2 + 3 + 1
    assert [extra for tag, extra, _ in tried.calls if tag == "staged"] == [(0.0, 0.0, 0.0), (0.0, 0.15, 0.0),
                                                                            (0.0, 0.3, 0.0)]
    assert tried.calls[-1] == ("spread 0.0", (0.0, 0.0, 0.0), 11)


def test_a_failure_without_places_ends_the_widening(monkeypatch, fake_build):
    tried = Tried(clashes=[])
    monkeypatch.setattr(build.route, "route", tried)
    with pytest.raises(route.RouteError):
        build.arrange(None, "logic")
    print(f"calls: {tried.calls}")
    assert [tag for tag, _, _ in tried.calls] == ["spread 0.0", "spread 0.25", "staged", "spread 0.0"]
