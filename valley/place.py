# Column placement of the p and n rows

import math
from dataclasses import dataclass, field, replace

from valley.netlist import SUPPLIES, series_nets
from valley.tech import TEMPLATE, rule, snap

BEAM = 100
VERTICAL_COST = 0.2
SPAN_COST = 0.02
VERTICAL_SITES = 0.5
CANDIDATES = 6
# li1 tracks that pass a gate boundary above the poly contacts
ABOVE_PADS = 1


class PlaceError(Exception):
    pass


@dataclass(frozen=True)
class Pick:
    device: object
    model: str
    hvt: bool


@dataclass
class Column:
    kind: str
    x: float
    gate: str = None
    p: object = None
    n: object = None
    p_net: str = None
    n_net: str = None
    pad: float = None


@dataclass(frozen=True)
class Slot:
    gate: str
    p: object
    n: object
    p_flip: bool
    n_flip: bool
    on_track: bool = False


@dataclass
class Diffusion:
    row: str
    device: object
    left: float
    right: float


@dataclass
class Placement:
    cell: object
    role: str
    columns: list = field(default_factory=list)
    picks: dict = field(default_factory=dict)
    diffusions: list = field(default_factory=list)
    diff_right: float = 0.0
    sites: int = 1
    slots: list = field(default_factory=list)
    breaks: int = 0
    opened: frozenset = frozenset()
    budget: list = field(default_factory=list)


def pick_device(device):
    # choose the kit device that the layout draws for a netlist device
    if device.kind == "p":
        return Pick(device, "pfet_01v8_hvt", True)
    return Pick(device, device.model, False)


def _ends(device, flipped):
    return (device.d, device.s) if flipped else (device.s, device.d)


# pitches between neighbouring gates
CONTACT_HALF = rule("licon.1") / 2
TO_GATE = snap(CONTACT_HALF + rule("licon.11") + rule("device.l") / 2)
CONTACTED = snap(2 * TO_GATE)
UNCONTACTED = snap(rule("device.l") + rule("poly.2"))
REACH = snap(CONTACT_HALF + rule("licon.5a"))
ISLAND_GAP = snap(2 * REACH + rule("difftap.3"))
PAD_HALF = snap(CONTACT_HALF + rule("licon.8"))
POLY_HALF = snap(rule("device.l") / 2)
POLY_SPACE = rule("poly.2")
PAD_PITCH = snap(2 * PAD_HALF + POLY_SPACE)
DIFF_TO_POLY = rule("poly.4")
JOG = snap(rule("device.l") + DIFF_TO_POLY + rule("poly.7"))


@dataclass(frozen=True)
class RowState:
    gate_x: float
    net: str
    adjacent: bool
    width: float = 0.0


@dataclass(frozen=True)
class State:
    used_p: frozenset
    used_n: frozenset
    p: RowState
    n: RowState
    x: float
    pad_right: float
    slots: tuple
    pads: tuple
    breaks: int
    order: tuple = ()
    off_track: int = 0
    cross: float = None


def _row_step(row, device, flip, private, x_floor):
    # least gate x that this row allows, and whether the row breaks
    left = _ends(device, flip)[0]
    if row is None:
        first = snap(TEMPLATE.edge_margin + REACH + TO_GATE)
        return max(x_floor, first), 0
    if row.net == left:
        pitch = UNCONTACTED if left in private and row.adjacent else CONTACTED

        # leave the wider of two shared diffusions its overhang beyond the narrower one's gate
        if row.adjacent and abs(row.width - device.w) > 1e-9:
            pitch = max(pitch, JOG)
        return max(x_floor, snap(row.gate_x + pitch)), 0
    return max(x_floor, snap(row.gate_x + CONTACTED + ISLAND_GAP)), 1


@dataclass(frozen=True)
class Context:
    private: frozenset
    pins: frozenset
    tracks: tuple
    left_edge: float = POLY_SPACE / 2
    spread: float = 0.0
    opened: frozenset = frozenset()
    count: int = 0
    terminals: tuple = ()
    open_cost: float = 0.0
    widen: tuple = ()


PAD_REACH = 0.3


def context_of(cell, template=TEMPLATE, spread=0.0, open_cost=0.0):
    inputs = {device.g for device in cell.devices} & set(cell.signal_ports)
    tracks = tuple(template.track_x(k) for k in range(4 * len(cell.devices) + 8))
    private = frozenset(series_nets(cell))
    terminals = {}
    for device in cell.devices:
        for net in (device.g, device.d, device.s):
            if net not in SUPPLIES:
                terminals.setdefault(net, set()).add(device.name)
    terminals = tuple((net, frozenset(names)) for net, names in sorted(terminals.items()))
    return Context(private, frozenset(inputs), tracks, spread=spread, terminals=terminals, open_cost=open_cost)


CROSS = snap(rule("li.1") + rule("li.3"))


def _crossings(state, slot):
    # contacts whose n and p nets are one signal net, which li1 joins through the contact row
    left = right = None
    if slot.p is not None and slot.n is not None:
        p_left, p_right = _ends(slot.p, slot.p_flip)
        n_left, n_right = _ends(slot.n, slot.n_flip)
        if p_left == n_left and p_left not in SUPPLIES:
            fresh = state.p is None or state.p.net != p_left
            shared = (state.p is not None and state.n is not None and state.p.adjacent and state.n.adjacent
                      and state.p.net == p_left and state.n.net == n_left)
            n_fresh = state.n is None or state.n.net != n_left
            p_runs = state.p is not None and state.p.adjacent and not fresh
            n_runs = state.n is not None and state.n.adjacent and not n_fresh
            if shared:
                left = "shared"
            elif fresh and n_fresh:
                left = "edge"
            elif (p_runs and n_fresh) or (n_runs and fresh):
                left = "mixed"
        if p_right == n_right and p_right not in SUPPLIES:
            right = "edge"
    return left, right


def _advance(state, slot, context):
    private = context.private
    left_edge = context.left_edge
    x = snap(state.pad_right + POLY_SPACE + POLY_HALF) if state.slots else 0.0
    if state.slots:
        index = len(state.slots)
        extra = context.widen[index - 1] if index <= len(context.widen) else 0.0
        x = max(x, snap(state.x + CONTACTED + context.spread + extra))
    breaks = state.breaks
    rows = {"p": state.p, "n": state.n}
    for name, device, flip in (("p", slot.p, slot.p_flip), ("n", slot.n, slot.n_flip)):
        if device is None:
            continue
        x, broke = _row_step(rows[name], device, flip, private, x)
        breaks += broke

    # keep pads clear of a li1 crossing on either side of the gate
    low = snap(state.pad_right + POLY_SPACE + PAD_HALF) if state.slots else snap(left_edge + PAD_HALF)
    left, right = _crossings(state, slot)
    index = len(state.slots)
    if index in context.opened:
        left = left or ("shared" if index else "edge")
    if index + 1 == context.count and context.count in context.opened and left is None:
        right = right or "edge"
    if left in ("shared", "mixed"):
        x = max(x, snap(2 * (state.pads[-1] + CROSS) - state.x))
        low = max(low, snap((state.x + x) / 2 + CROSS))
    if left in ("mixed", "edge"):
        low = max(low, snap(x - TO_GATE + CROSS))
    elif state.cross is not None:
        low = max(low, snap(state.cross + CROSS))
    pad = snap(max(low, x - (PAD_HALF - POLY_HALF)))
    cross = None
    if right and left is None:
        x = max(x, snap(low + CROSS - TO_GATE))
        pad = snap(x + TO_GATE - CROSS)
        cross = snap(x + TO_GATE)

    # put the pad of an input pin on a li1 track where one is in reach, so that the pad is the pin
    off_track = state.off_track
    if slot.gate in context.pins:
        track = next((t for t in context.tracks if t >= max(low, x - PAD_REACH) - 1e-9
                      and t <= x + PAD_REACH + 1e-9), None)
        if slot.on_track and track is not None:
            pad = track
        else:
            off_track += 1

    new_rows = dict(rows)
    for name, device, flip in (("p", slot.p, slot.p_flip), ("n", slot.n, slot.n_flip)):
        if device is None:
            if rows[name] is not None:
                new_rows[name] = RowState(rows[name].gate_x, rows[name].net, False, rows[name].width)
            continue
        new_rows[name] = RowState(x, _ends(device, flip)[1], True, device.w)
    pad_right = snap(max(x + POLY_HALF, pad + PAD_HALF))
    used_p = state.used_p | ({slot.p.name} if slot.p else frozenset())
    used_n = state.used_n | ({slot.n.name} if slot.n else frozenset())
    name = (slot.p.name if slot.p else "", slot.n.name if slot.n else "", slot.p_flip, slot.n_flip, slot.on_track)
    return State(used_p, used_n, new_rows["p"], new_rows["n"], x, pad_right,
                 state.slots + (slot,), state.pads + (pad,), breaks, state.order + (name,), off_track, cross)


def _width(state):
    right = state.pad_right + POLY_SPACE / 2
    for row in (state.p, state.n):
        if row is not None:
            right = max(right, row.gate_x + TO_GATE + REACH + TEMPLATE.edge_margin)
    return snap(right)


def _flips(row, device):
    # keep only the orientation that shares diffusion, where one does
    joined = [flip for flip in (False, True) if row is not None and _ends(device, flip)[0] == row.net]
    return joined or [False, True]


def wiring(state):
    """Nets whose n and p contacts share no column, and the summed span of every net, in slots."""
    terminals = {}
    for index, slot in enumerate(state.slots):
        terminals.setdefault(slot.gate, []).append(("pad", index))
        for row, device, flip in (("p", slot.p, slot.p_flip), ("n", slot.n, slot.n_flip)):
            if device is None:
                continue
            left, right = _ends(device, flip)
            for net, where in ((left, index - 0.5), (right, index + 0.5)):
                if net not in SUPPLIES:
                    terminals.setdefault(net, []).append((row, where))
    verticals = 0
    span = 0.0
    for found in terminals.values():
        places = [where for _, where in found]
        span += max(places) - min(places)
        p_side = {where for row, where in found if row == "p"}
        n_side = {where for row, where in found if row == "n"}
        if p_side and n_side and not p_side & n_side:
            verticals += 1
    return verticals, span


def _moves(state, p_devices, n_devices):
    free_p = [d for d in p_devices if d.name not in state.used_p]
    free_n = [d for d in n_devices if d.name not in state.used_n]
    for p_device in free_p:
        for n_device in free_n:
            if p_device.g != n_device.g:
                continue
            for p_flip in _flips(state.p, p_device):
                for n_flip in _flips(state.n, n_device):
                    yield Slot(p_device.g, p_device, n_device, p_flip, n_flip)

    # a device alone in its column only where its gate has more devices in its row than in the other
    count_p = {}
    count_n = {}
    for device in free_p:
        count_p[device.g] = count_p.get(device.g, 0) + 1
    for device in free_n:
        count_n[device.g] = count_n.get(device.g, 0) + 1
    for p_device in free_p:
        if count_p[p_device.g] > count_n.get(p_device.g, 0):
            for p_flip in _flips(state.p, p_device):
                yield Slot(p_device.g, p_device, None, p_flip, False)
    for n_device in free_n:
        if count_n[n_device.g] > count_p.get(n_device.g, 0):
            for n_flip in _flips(state.n, n_device):
                yield Slot(n_device.g, None, n_device, False, n_flip)


def _tracked(moves, pins):
    # offer an input's pad both on a track and where it falls
    for slot in moves:
        yield slot
        if slot.gate in pins:
            yield Slot(slot.gate, slot.p, slot.n, slot.p_flip, slot.n_flip, True)


def _signature(state):
    return (state.used_p, state.used_n, state.p, state.n, state.off_track)


def search(devices, context, beam=BEAM):
    """Beam search over gate columns, least width first."""
    p_devices = sorted((d for d in devices if d.kind == "p"), key=lambda d: d.name)
    n_devices = sorted((d for d in devices if d.kind == "n"), key=lambda d: d.name)
    total = len(p_devices) + len(n_devices)
    states = [State(frozenset(), frozenset(), None, None, 0.0, 0.0, (), (), 0)]
    finished = []
    while states:
        grown = {}
        for state in states:
            for slot in _tracked(_moves(state, p_devices, n_devices), context.pins):
                child = _advance(state, slot, context)
                key = _signature(child)
                rank = _rank(child, p_devices, n_devices, context)
                if key not in grown or rank < grown[key][0]:
                    grown[key] = (rank, child)
        ranked = sorted(grown.values(), key=lambda item: item[0])
        states = []
        for rank, child in ranked:
            if len(child.used_p) + len(child.used_n) == total:
                finished.append(child)
            elif len(states) < beam:
                states.append(child)
    if not finished:
        raise PlaceError("the column search found no placement")
    return best_first(finished, context)


def best_first(finished, context):
    """Finished states once each, by sites, then by the wiring that the router will face."""
    site = TEMPLATE.site_width
    unique = {}
    for state in finished:
        unique.setdefault(state.order, state)

    def key(state):
        verticals, span = wiring(state)
        return (math.ceil(_width(state) / site - 1e-9) + VERTICAL_SITES * verticals, state.off_track, span,
                state.breaks, state.order)

    return sorted(unique.values(), key=key)


def _rank(state, p_devices, n_devices, context):
    # reach so far plus the least that the devices left still need, and the wiring so far
    left = max(len(p_devices) - len(state.used_p), len(n_devices) - len(state.used_n))
    verticals, span = wiring(state)
    reach = state.x + UNCONTACTED * left + VERTICAL_COST * verticals + SPAN_COST * span
    if context.open_cost:
        reach += context.open_cost * _open_span(state, context)
    return (round(reach, 3), state.breaks, state.order)


def _open_span(state, context):
    # columns from each unfinished net's first terminal to the frontier
    used = state.used_p | state.used_n
    first = {}
    for index, slot in enumerate(state.slots):
        for device in (slot.p, slot.n):
            if device is None:
                continue
            for net in (device.g, device.d, device.s):
                first.setdefault(net, index)
    frontier = len(state.slots)
    total = 0
    for net, names in context.terminals:
        if net in first and not names <= used:
            total += frontier - first[net]
    return total


def least_sites(cell, template=TEMPLATE):
    """The fewest sites that a netlist's gate columns can take, whatever their order.

    Every gate net takes as many columns as it has devices in its fuller row. Neighbouring columns of two
    nets are at least a poly contact pitch apart, columns of one net may share a strapped contact and sit
    an uncontacted gate pitch apart, and each outer gate keeps its contact and half a diffusion spacing
    to the cell side."""
    counts = {}
    for device in cell.devices:
        rows = counts.setdefault(device.g, {"p": 0, "n": 0})
        rows[device.kind] += 1
    nets = len(counts)
    columns = sum(max(rows.values()) for rows in counts.values())
    edge = template.edge_margin + REACH + TO_GATE
    width = 2 * edge + (nets - 1) * PAD_PITCH + (columns - nets) * UNCONTACTED
    return sites_of(width, template)


def sites_of(width, template=TEMPLATE):
    return math.ceil(snap(width) / template.site_width - 1e-9)


# roles drawn from a fixed profile, with no devices
EMPTY_ROLES = ("tap", "fill")


def place_tap(cell, role="tap"):
    if cell.devices or cell.signal_ports:
        kind = "well-tie" if role == "tap" else "filler"
        raise PlaceError(f"{cell.name}: a {kind} cell has no devices and no signal ports")
    return Placement(cell, role)


def _check_rows(cell, template):
    if not cell.devices:
        raise PlaceError(f"{cell.name}: a logic cell needs at least one device")

    # refuse devices wider than their row, which the folder splits first
    rows = {"n": template.n_row, "p": template.p_row}
    for device in cell.devices:
        low, high = rows[device.kind]
        if device.w > high - low + 1e-9:
            raise PlaceError(f"{cell.name}: device {device.name} is {device.w} um wide, "
                             f"over the {high - low:.3f} um {device.kind} row; fold it first")


def place(networks, role="logic", template=TEMPLATE, spread=0.0):
    """The best placement of a cell."""
    return next(candidates(networks, role, template, spread))


def candidates(networks, role="logic", template=TEMPLATE, spread=0.0, limit=CANDIDATES, open_cost=0.0):
    """Placements of a cell, with and without the boundaries that their crossing nets open, narrowest first."""
    cell = networks.cell
    if role in EMPTY_ROLES:
        yield place_tap(cell, role)
        return
    _check_rows(cell, template)
    context = context_of(cell, template, spread, open_cost)
    picks = {device.name: pick_device(device) for device in cell.devices}
    ranked = []
    for order, state in enumerate(search(cell.devices, context)[:limit]):
        plain = layout_rows(Placement(cell, role, picks=dict(picks)), state.slots, context, template)
        variants = [plain]
        opened = openings(plain, context.private)
        if opened:
            widened = replace(context, opened=opened, count=len(state.slots))
            placement = layout_rows(Placement(cell, role, picks=dict(picks)), state.slots, widened, template)
            placement.opened = opened
            variants.append(placement)
        for placement in variants:
            placement.budget = cut_budget(placement, context.private, template)
            ranked.append((rank_key(placement, order), placement))
    for _, placement in sorted(ranked, key=lambda item: item[0])[:limit]:
        yield placement


def widened(placement, extra, template=TEMPLATE):
    """The same columns, with the least pitch of each gate boundary raised by extra um above a contacted pitch.

    A boundary that the rows already hold wider, as at a diffusion break, moves only once its extra passes
    that surplus."""
    cell = placement.cell
    if len(extra) != len(placement.slots) - 1:
        raise PlaceError(f"{cell.name}: {len(extra)} boundary widths for {len(placement.slots)} gate columns")
    context = replace(context_of(cell, template), opened=placement.opened, count=len(placement.slots),
                      widen=tuple(extra))
    result = layout_rows(Placement(cell, placement.role, picks=dict(placement.picks)), placement.slots, context,
                         template)
    result.opened = placement.opened
    result.budget = cut_budget(result, context.private, template)
    return result


def boundaries_at(placement, xs):
    """The gate boundaries that hold the given x positions, a position beyond the outer gates taking the
    boundary beside it."""
    gates = sorted(column.x for column in placement.columns if column.kind == "gate")
    if len(gates) < 2:
        return []
    found = set()
    for x in xs:
        index = sum(1 for gate in gates if gate < x - 1e-9) - 1
        found.add(min(max(index, 0), len(gates) - 2))
    return sorted(found)


def rank_key(placement, order):
    """Sites, then boundaries over budget, then the nets summed over every boundary, then the search's order."""
    over = sum(1 for demand, room in placement.budget if demand > room)
    load = sum(demand for demand, _ in placement.budget)
    return (placement.sites, over, load, order)


def _contact_columns(placement):
    # the x of every contact of each signal net, row by row
    found = {"n": {}, "p": {}}
    for column in placement.columns:
        if column.kind != "contact":
            continue
        for row in ("n", "p"):
            net = getattr(column, f"{row}_net")
            if net is not None and net not in SUPPLIES:
                found[row].setdefault(net, set()).add(column.x)
    return found


def crossing_nets(placement, private=frozenset()):
    """Nets with contacts in both rows but in no common column, so they must cross the contact row."""
    found = _contact_columns(placement)
    needs = {}
    for net in sorted(found["n"].keys() & found["p"].keys()):
        if net in private or found["n"][net] & found["p"][net]:
            continue
        needs[net] = (found["n"][net], found["p"][net])
    return needs


def openings(placement, private=frozenset()):
    """Gate boundaries to widen so that li1 crosses the contact row there, one for each crossing net."""
    gates = sorted(column.x for column in placement.columns if column.kind == "gate")
    choices = {}
    for net, (n_side, p_side) in crossing_nets(placement, private).items():
        options = []
        for x in sorted(n_side | p_side):
            other = p_side if x in n_side else n_side
            options.append((min(abs(x - o) for o in other), sum(1 for gate in gates if gate < x)))
        choices[net] = sorted(set(options))

    # serve the nets with the fewest boundaries first
    chosen = set()
    for net in sorted(choices, key=lambda net: (len({b for _, b in choices[net]}), net)):
        fresh = [option for option in choices[net] if option[1] not in chosen]
        chosen.add(min(fresh or choices[net])[1])
    return frozenset(chosen)


def cut_budget(placement, private=frozenset(), template=TEMPLATE):
    """Nets that must pass each boundary between gates, beside the tracks that pass it.

    A net that crosses the contact row where no boundary is opened for it crosses on met1, so it
    counts twice at every boundary that it spans."""
    gates = sorted(column.x for column in placement.columns if column.kind == "gate")
    spans = {}
    for column in placement.columns:
        nets = [column.gate] if column.kind == "gate" else [column.n_net, column.p_net]
        for net in nets:
            if net is not None and net not in SUPPLIES:
                low, high = spans.get(net, (column.x, column.x))
                spans[net] = (min(low, column.x), max(high, column.x))
    served = _served(placement, private, gates)
    room = len(_met1_tracks(template)) + ABOVE_PADS
    budget = []
    for left, right in zip(gates, gates[1:]):
        middle = snap((left + right) / 2)
        demand = 0
        for net, (low, high) in spans.items():
            if low < middle < high:
                demand += 1 if net in served else 2
        budget.append((demand, room))
    return budget


def _served(placement, private, gates):
    # nets that need no met1 to cross the contact row: those that need no crossing, and those with
    # an opened boundary at one of their contacts
    needs = crossing_nets(placement, private)
    served = set()
    for net in {net for column in placement.columns for net in (column.gate, column.n_net, column.p_net)}:
        if net not in needs:
            served.add(net)
            continue
        n_side, p_side = needs[net]
        if any(sum(1 for gate in gates if gate < x) in placement.opened for x in n_side | p_side):
            served.add(net)
    return served


def _met1_tracks(template):
    # met1 tracks clear of both rails
    half = template.rail_met1 / 2
    return [y for y in template.met1_tracks()
            if y - rule("m1.1") / 2 >= half + rule("m1.2") - 1e-9
            and y + rule("m1.1") / 2 <= template.height - half - rule("m1.2") + 1e-9]


def layout_rows(placement, slots, context, template=TEMPLATE):
    """Gate x, pads, contacts and diffusion of an ordered list of slots."""
    p_row = [(slot.p, slot.p_flip) for slot in slots]
    n_row = [(slot.n, slot.n_flip) for slot in slots]
    state = State(frozenset(), frozenset(), None, None, 0.0, 0.0, (), (), 0)
    xs = []
    for slot, (p_device, p_flip), (n_device, n_flip) in zip(slots, p_row, n_row):
        slot = Slot(slot.gate, p_device, n_device, p_flip, n_flip, slot.on_track)
        state = _advance(state, slot, context)
        xs.append(state.x)
    placement.slots = list(state.slots)
    placement.breaks = state.breaks

    columns = []
    diffusions = []
    for row in ("p", "n"):
        previous = None
        for index, slot in enumerate(state.slots):
            device = getattr(slot, row)
            if device is None:
                continue
            left, right = _ends(device, getattr(slot, f"{row}_flip"))
            x = xs[index]
            if previous is not None and previous[1] == left:
                last_index, _, last_x, last_diff = previous
                if left in context.private and last_index == index - 1:
                    middle = snap((last_x + x) / 2)
                    last_diff.right = middle
                    start = middle

                    # run the wider diffusion on to poly.4 from the narrower device's gate
                    if device.w > last_diff.device.w + 1e-9:
                        start = snap(last_x + POLY_HALF + DIFF_TO_POLY)
                    elif last_diff.device.w > device.w + 1e-9:
                        last_diff.right = snap(x - POLY_HALF - DIFF_TO_POLY)
                else:
                    contact = snap((last_x + x) / 2)
                    columns.append((contact, row, left))
                    last_diff.right = snap(contact + REACH)
                    start = snap(contact - REACH)

                    # keep the wider diffusion of a shared contact clear of the narrower device's gate
                    if device.w > last_diff.device.w + 1e-9:
                        start = max(start, snap(last_x + POLY_HALF + DIFF_TO_POLY))
                    elif last_diff.device.w > device.w + 1e-9:
                        last_diff.right = min(last_diff.right, snap(x - POLY_HALF - DIFF_TO_POLY))
            else:
                if previous is not None:
                    last_index, last_net, last_x, last_diff = previous
                    contact = snap(last_x + TO_GATE)
                    columns.append((contact, row, last_net))
                    last_diff.right = snap(contact + REACH)
                contact = snap(x - TO_GATE)
                columns.append((contact, row, left))
                start = snap(contact - REACH)
            diffusion = Diffusion(row, device, start, None)
            diffusions.append(diffusion)
            previous = (index, right, x, diffusion)
        if previous is not None:
            last_index, last_net, last_x, last_diff = previous
            contact = snap(last_x + TO_GATE)
            columns.append((contact, row, last_net))
            last_diff.right = snap(contact + REACH)

    # gate columns, then contact columns merged by x
    result = []
    for index, slot in enumerate(state.slots):
        result.append(Column("gate", xs[index], gate=slot.gate, p=slot.p, n=slot.n, pad=state.pads[index]))
    merged = {}
    for x, row, net in columns:
        column = merged.setdefault(x, Column("contact", x))
        setattr(column, f"{row}_net", net)
    result.extend(merged.values())
    result.sort(key=lambda column: (column.x, column.kind))
    placement.columns = result
    placement.diffusions = diffusions
    placement.diff_right = max(d.right for d in diffusions)
    width = _width(state)
    placement.sites = math.ceil(width / template.site_width - 1e-9)
    return placement
