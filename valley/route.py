# In-cell routing on li1 and met1 by negotiated congestion

import bisect
import heapq
import random
from dataclasses import dataclass, field

from valley.access import escapes, landing as landing_of, rails
from valley.netlist import SUPPLIES
from valley.shapes import Rect
from valley.tech import TEMPLATE, rule, snap

ITERATIONS = 60
VIA_COST = 0.6
MET1_FACTOR = 1.2
PRESENT_START = 0.5
PRESENT_GROWTH = 1.3
HISTORY_STEP = 0.6
CLASH = 1.0
NODE_COST = 0.01
STALL = 20
SEED = 1
PRESENT_LIMIT = 1000.0
SECOND_PASSES = 10


class RouteError(Exception):
    pass


class Passes:
    """Router passes that every negotiation of one cell draws from."""

    def __init__(self, count):
        self.count = count
        self.spent = 0

    @property
    def left(self):
        return self.count - self.spent


@dataclass
class Routing:
    width: float
    li1: list = field(default_factory=list)
    met1: list = field(default_factory=list)
    mcon: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    poly_licon: list = field(default_factory=list)
    diff_licon: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    iterations: int = 0


def diffusion_span(row, w, template=TEMPLATE):
    # align each device to the outer edge of its row
    if row == "n":
        low = template.n_row[0]
        return (low, snap(low + w))
    high = template.p_row[1]
    return (snap(high - w), high)


def contact_stack(span, row, template=TEMPLATE):
    # licons as far from the contact row as the access tracks beside it need
    size = rule("licon.1")
    half = size / 2
    over = rule("li.5")
    low = span[0] + rule("licon.5c") + half
    high = span[1] - rule("licon.5c") - half
    span_low, span_high = template.li1_span
    low = max(low, span_low + over + half)
    high = min(high, span_high - over - half)
    below, above = access_rows(template)
    if row == "n":
        high = min(high, below - rule("li.1") / 2 - rule("li.3") - over - half)
    else:
        low = max(low, above + rule("li.1") / 2 + rule("li.3") + over + half)
    low, high = snap(low), snap(high)
    if low > high + 1e-9:
        raise RouteError(f"a {row} contact in {span} has no room for a licon")
    # one licon at the outer edge of each row, covering the met1 track there for a via
    tracks = template.met1_tracks()
    if row == "n":
        track = min(y for y in tracks if y - half >= span_low - 1e-9)
        return [snap(min(high, max(low, track - over)))]
    track = max(y for y in tracks if y + half <= span_high + 1e-9)
    return [snap(max(low, min(high, track + over)))]


def access_rows(template=TEMPLATE):
    """The met1 tracks just below and above the contact row, where input pins are reached."""
    low, high = template.contact_row
    middle = (low + high) / 2
    tracks = template.met1_tracks()
    below = max(y for y in tracks if y < middle)
    above = min(y for y in tracks if y > middle)
    return below, above


def contact_width(placement, x, row):
    # the narrowest diffusion that reaches a contact sets its stack
    widths = [d.device.w for d in placement.diffusions
              if d.row == row and d.left - 1e-9 <= x <= d.right + 1e-9]
    if not widths:
        raise RouteError(f"{placement.cell.name}: no {row} diffusion under the contact at x = {x}")
    return min(widths)


@dataclass
class Terminal:
    net: str
    rect: Rect
    kind: str


# the routing grid

LI1, MET1, VIA, ACCESS, PAD = range(5)
SPACING = (("li1", "li.3"), ("met1", "m1.2"), ("mcon", "ct.2"), ("poly", "poly.2"), ("licon", "licon.2"))
SPACING_VALUES = tuple(rule(name) for _, name in SPACING)
LAYER = {name: index for index, (name, _) in enumerate(SPACING)}

# how one net's own shapes meet the rule of each layer: wires merge and leave notches to fill,
# cuts never merge, and poly merges only where it overlaps
WITHIN = {"li1": "notch", "met1": "notch", "mcon": "cut", "licon": "cut", "poly": "merge"}


@dataclass(frozen=True)
class Shape:
    li1: Rect = None
    met1: Rect = None
    mcon: Rect = None
    poly: Rect = None
    licon: Rect = None


class Grid:
    def __init__(self):
        self.kind = []
        self.where = []
        self.shape = []
        self.slot = []
        self.index = {}
        self.edges = []

    def add(self, key, kind, x, y, shape, slot=None):
        self.index[key] = len(self.kind)
        self.kind.append(kind)
        self.where.append((x, y))
        self.shape.append(shape)
        self.slot.append(slot)
        self.edges.append([])
        return self.index[key]

    def join(self, a, b, cost):
        self.edges[a].append((b, cost))
        self.edges[b].append((a, cost))


def node_shape(kind, x, y):
    half_li = rule("li.1") / 2
    half_m1 = rule("m1.1") / 2
    half_ct = rule("ct.1") / 2
    if kind == LI1:
        return Shape(li1=Rect.of(x - half_li, y - half_li, x + half_li, y + half_li))
    if kind == MET1:
        return Shape(met1=Rect.of(x - half_m1, y - half_m1, x + half_m1, y + half_m1))
    tall = half_ct + rule("m1.4")
    wide = half_ct + rule("m1.5")
    return Shape(met1=Rect.of(x - wide, y - tall, x + wide, y + tall),
                 mcon=Rect.of(x - half_ct, y - half_ct, x + half_ct, y + half_ct))


def pad_shape(gate_xs, pad_x, template=TEMPLATE):
    """A poly contact at pad_x joined to every gate of its run by a strap in the contact row."""
    if isinstance(gate_xs, (int, float)):
        gate_xs = (gate_xs,)
    half = rule("licon.1") / 2
    pad_half = half + rule("licon.8")
    half_l = rule("device.l") / 2
    pad_low, pad_high = template.poly_pad
    contact_low, contact_high = template.contact_row
    over = rule("li.5")
    return Shape(li1=Rect.of(pad_x - half, contact_low - over, pad_x + half, contact_high + over),
                 poly=Rect.of(min(min(gate_xs) - half_l, pad_x - pad_half), pad_low,
                              max(max(gate_xs) + half_l, pad_x + pad_half), pad_high),
                 licon=Rect.of(pad_x - half, contact_low, pad_x + half, contact_high))


def _boxes(shape):
    # each layer's rectangle as a plain tuple, or None
    found = []
    for layer, _ in SPACING:
        rect = getattr(shape, layer)
        found.append(None if rect is None else (rect.x0, rect.y0, rect.x1, rect.y1))
    return tuple(found)


def _box_near(a, b, space):
    dx = max(a[0], b[0]) - min(a[2], b[2])
    dy = max(a[1], b[1]) - min(a[3], b[3])
    if dx < -1e-9 and dy < -1e-9:
        return True
    dx, dy = max(dx, 0.0), max(dy, 0.0)
    return dx * dx + dy * dy < (space - 1e-9) ** 2


def _box_overlap(a, b):
    return max(a[0], b[0]) < min(a[2], b[2]) - 1e-9 and max(a[1], b[1]) < min(a[3], b[3]) - 1e-9


def _box_merge(a, b):
    # two shapes of one net that overlap, or share an edge over some length
    dx = max(a[0], b[0]) - min(a[2], b[2])
    dy = max(a[1], b[1]) - min(a[3], b[3])
    return (dx < -1e-9 and dy <= 1e-9) or (dy < -1e-9 and dx <= 1e-9)


def _near(a, b):
    for layer, space in enumerate(SPACING_VALUES):
        if a[layer] and b[layer] and _box_near(a[layer], b[layer], space):
            return True
    return False


def _inside(shape, width):
    # keep half of each spacing to the cell sides
    for layer, name in SPACING:
        rect = getattr(shape, layer)
        if rect is not None and (rect.x0 < rule(name) / 2 - 1e-9 or rect.x1 > width - rule(name) / 2 + 1e-9):
            return False
    return True


def _gap_box(a, b):
    # the rectangle that joins two boxes of one net across their gap
    x0, x1 = max(a[0], b[0]), min(a[2], b[2])
    y0, y1 = max(a[1], b[1]), min(a[3], b[3])
    if x0 > x1:
        x0, x1 = min(a[2], b[2]), max(a[0], b[0])
    if y0 > y1:
        y0, y1 = min(a[3], b[3]), max(a[1], b[1])
    if abs(x1 - x0) < 1e-9 or abs(y1 - y0) < 1e-9:
        return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
    return (x0, y0, x1, y1)


@dataclass
class Problem:
    """Everything that the negotiation needs for one placement."""
    grid: Grid
    groups: dict
    forbidden: list
    conflicts: list
    within: list
    notches: list
    fixed_notches: list
    fixed: list
    boxes: list = None

    def fill_near(self, node, other, layer, fill):
        """Nodes near the fill between two corners that may be near neither corner; found once, when asked."""
        key = (node, other, layer)
        if key in self._fill_cache:
            return self._fill_cache[key]
        a, b = self.boxes[node][layer], self.boxes[other][layer]
        found = ()
        if max(a[0], b[0]) - min(a[2], b[2]) > 1e-9 and max(a[1], b[1]) - min(a[3], b[3]) > 1e-9:
            if layer not in self._members:
                members = sorted((box[layer][0], index) for index, box in enumerate(self.boxes) if box[layer])
                widest = max(box[layer][2] - box[layer][0] for box in self.boxes if box[layer])
                self._members[layer] = ([left for left, _ in members], [index for _, index in members], widest)
            lefts, indices, widest = self._members[layer]
            space = SPACING_VALUES[layer]
            start = bisect.bisect_left(lefts, fill[0] - space - widest - 1e-9)
            stop = bisect.bisect_right(lefts, fill[2] + space + 1e-9)
            found = tuple(index for index in indices[start:stop]
                          if index not in (node, other) and _box_near(fill, self.boxes[index][layer], space))
        self._fill_cache[key] = found
        return found

    def fill_clear(self, net, layer, fill):
        """Whether a fill of one net keeps its spacing to every fixed shape of the other nets."""
        key = (net, layer, fill)
        if key not in self._clear_cache:
            space = SPACING_VALUES[layer]
            self._clear_cache[key] = not any(other != net and _box_near(fill, box, space)
                                             for other, box in self.fixed_by_layer[layer])
        return self._clear_cache[key]

    def __post_init__(self):
        if self.boxes is None:
            self.boxes = [_boxes(shape) for shape in self.grid.shape]
        self._fill_cache = {}
        self._clear_cache = {}
        self._members = {}
        self.fixed_by_layer = [[(net, boxes[layer]) for net, boxes in self.fixed if boxes[layer]]
                               for layer in range(len(SPACING))]


# steps of the route

def _frame(routing, width, sites, template):
    # rails as fixed shapes
    half = rule("licon.1") / 2
    fixed = []
    rail_li = template.rail_li1 / 2
    for net, y in (("VGND", 0.0), ("VPWR", template.height)):
        fixed.append((net, Shape(li1=Rect.of(0, y - rail_li, width, y + rail_li))))
    for net, rect in zip(("VGND", "VPWR"), rails(width, template)):
        fixed.append((net, Shape(met1=rect)))
    for x in template.li1_tracks(sites):
        for net, y in (("VGND", 0.0), ("VPWR", template.height)):
            fixed.append((net, Shape(mcon=Rect.of(x - half, y - half, x + half, y + half))))
    return fixed


def _contacts(placement, routing, fixed, template):
    """Diffusion contacts: supply straps to the rails, and the terminals of signal nets."""
    cell = placement.cell
    half = rule("licon.1") / 2
    li_over = rule("li.5")
    supply = {"n": "VGND", "p": "VPWR"}
    rail_edge = {"n": 0.0, "p": template.height}
    terminals = []
    contact_ys = set()
    for column in placement.columns:
        if column.kind != "contact":
            continue
        for row in ("n", "p"):
            net = getattr(column, f"{row}_net")
            if net is None:
                continue
            span = diffusion_span(row, contact_width(placement, column.x, row), template)
            centres = contact_stack(span, row, template)
            for y in centres:
                routing.diff_licon.append((net, Rect.of(column.x - half, y - half, column.x + half, y + half)))
            low, high = snap(centres[0] - half - li_over), snap(centres[-1] + half + li_over)
            if net == supply[row]:
                edge = rail_edge[row]
                strip = Rect.of(column.x - half, min(low, edge), column.x + half, max(high, edge))
                routing.li1.append((net, strip))
                fixed.append((net, Shape(li1=strip)))
                continue
            if net in SUPPLIES:
                raise RouteError(f"{cell.name}: {net} reaches the {row} row, which has no {net} rail")
            contact_ys.update(centres)
            strip = Rect.of(column.x - half, low, column.x + half, high)
            terminals.append(Terminal(net, strip, "contact"))
            fixed.append((net, Shape(li1=strip)))
    return terminals, contact_ys


def gate_runs(placement):
    """Neighbouring gate columns of one net, joined by a poly strap, in x order."""
    gates = sorted((column for column in placement.columns if column.kind == "gate"), key=lambda c: c.x)
    runs = []
    for gate in gates:
        if runs and runs[-1][-1].gate == gate.gate:
            runs[-1].append(gate)
        else:
            runs.append([gate])
    return runs


def _pad_windows(placement, runs, width, xs, tracks):
    """Where each run's poly contact may sit, and the x positions offered to it."""
    cell = placement.cell
    half = rule("licon.1") / 2
    pad_half = half + rule("licon.8")
    reach = snap(rule("device.l") / 2 + rule("poly.2") + pad_half)
    edge = snap(rule("poly.2") / 2 + pad_half)
    choices = []
    for index, run in enumerate(runs):
        low = snap(runs[index - 1][-1].x + reach) if index else edge
        high = snap(runs[index + 1][0].x - reach) if index + 1 < len(runs) else snap(width - edge)
        pads = [gate.pad for gate in run if gate.pad is not None]
        if low > high + 1e-9 or any(not low - 1e-9 <= pad <= high + 1e-9 for pad in pads):
            raise RouteError(f"{cell.name}: the pad of the {run[0].gate} gate at x = {run[0].x} has no room; "
                             f"unrouted nets: {run[0].gate}")
        found = {low, high, *pads} | {x for x in xs | set(tracks) if low - 1e-9 <= x <= high + 1e-9}
        choices.append(sorted(snap(x) for x in found))
    return choices


def _build_grid(xs, contact_ys, width, runs, choices, tracks, template):
    span_low, span_high = template.li1_span
    landing = node_shape(VIA, 0.0, 0.0).met1
    met1_ys = [y for y in template.met1_tracks()
               if all(abs(y - rect.y0) >= landing.height / 2 + rule("m1.2") - 1e-9 and
                      abs(y - rect.y1) >= landing.height / 2 + rule("m1.2") - 1e-9 and
                      not (rect.y0 < y < rect.y1) for rect in rails(width, template))]
    pad_y = snap(sum(template.contact_row) / 2)
    li1_ys = {snap(span_low + rule("li.1") / 2), snap(span_high - rule("li.1") / 2), pad_y}
    li1_ys |= contact_ys | set(met1_ys)
    li1_ys = sorted(y for y in li1_ys
                    if span_low + rule("li.1") / 2 - 1e-9 <= y <= span_high - rule("li.1") / 2 + 1e-9)
    grid = Grid()
    for x in xs:
        for y in li1_ys:
            grid.add((LI1, x, y), LI1, x, y, node_shape(LI1, x, y))
        for y in met1_ys:
            grid.add((MET1, x, y), MET1, x, y, node_shape(MET1, x, y))
            grid.add((VIA, x, y), VIA, x, y, node_shape(VIA, x, y))
            if x not in tracks:
                continue
            for side, run in zip(("east", "west"), escapes(x, y, template)):
                grid.add((ACCESS, x, y, side), ACCESS, x, y, Shape(met1=run, mcon=node_shape(VIA, x, y).mcon))

    # wires along each track, vias between the layers
    for i, x in enumerate(xs):
        for j, y in enumerate(li1_ys):
            node = grid.index[(LI1, x, y)]
            if i + 1 < len(xs):
                grid.join(node, grid.index[(LI1, xs[i + 1], y)], xs[i + 1] - x)
            if j + 1 < len(li1_ys):
                grid.join(node, grid.index[(LI1, x, li1_ys[j + 1])], li1_ys[j + 1] - y)
        for j, y in enumerate(met1_ys):
            node = grid.index[(MET1, x, y)]
            if i + 1 < len(xs):
                grid.join(node, grid.index[(MET1, xs[i + 1], y)], MET1_FACTOR * (xs[i + 1] - x))
            if j + 1 < len(met1_ys):
                grid.join(node, grid.index[(MET1, x, met1_ys[j + 1])], MET1_FACTOR * (met1_ys[j + 1] - y))
            via = grid.index[(VIA, x, y)]
            grid.join(grid.index[(LI1, x, y)], via, VIA_COST / 2)
            grid.join(via, node, VIA_COST / 2)
            for side in ("east", "west") if x in tracks else ():
                grid.join(grid.index[(LI1, x, y)], grid.index[(ACCESS, x, y, side)], 0.0)

    # one poly contact for each run of gates
    pad_groups = []
    for index, (run, found) in enumerate(zip(runs, choices)):
        gate_xs = tuple(gate.x for gate in run)
        group = []
        for x in found:
            if (LI1, x, pad_y) not in grid.index:
                continue
            node = grid.add((PAD, index, x), PAD, x, pad_y, pad_shape(gate_xs, x, template), slot=index)
            grid.join(node, grid.index[(LI1, x, pad_y)], 0.0)
            group.append(node)
        pad_groups.append((run, group))
    return grid, li1_ys, met1_ys, pad_groups


def _forbidden(grid, boxes, fixed_boxes, width):
    # nodes that other nets' fixed shapes forbid, and own fixed shapes that a node leaves a notch beside
    forbidden = []
    fixed_notches = []
    for node, (shape, mine) in enumerate(zip(grid.shape, boxes)):
        blocked = set()
        notches = []

        # a landing's run along its track may leave the cell
        if grid.kind[node] == ACCESS:
            shape = Shape(met1=landing_of(*grid.where[node]), mcon=shape.mcon)
        if not _inside(shape, width):
            blocked.add("cell side")
        for net, other in fixed_boxes:
            if net in blocked or not _near(mine, other):
                continue
            blocked.add(net)
            for layer in (LAYER["li1"], LAYER["met1"]):
                if mine[layer] and other[layer] and _box_near(mine[layer], other[layer], SPACING_VALUES[layer]) \
                        and not _box_merge(mine[layer], other[layer]):
                    notches.append((net, layer, other[layer]))
        forbidden.append(blocked)
        fixed_notches.append(notches)
    return forbidden, fixed_notches


def _conflicts(grid, boxes):
    """Node pairs close enough to clash between nets, and the pairs that a rule forbids within a net."""
    count = len(grid.kind)
    conflicts = [[node] for node in range(count)]
    within = [[] for _ in range(count)]
    notches = [[] for _ in range(count)]
    for layer, (name, _) in enumerate(SPACING):
        space = SPACING_VALUES[layer]
        kind = WITHIN[name]
        members = sorted((boxes[node][layer][0], node) for node in range(count) if boxes[node][layer])
        for position, (left, a) in enumerate(members):
            a_box = boxes[a][layer]
            reach = a_box[2] + space
            for left_b, b in members[position + 1:]:
                if left_b >= reach - 1e-9:
                    break
                b_box = boxes[b][layer]
                if grid.kind[a] == PAD and grid.kind[b] == PAD and grid.slot[a] == grid.slot[b]:
                    continue
                if not _box_near(a_box, b_box, space):
                    continue
                conflicts[a].append(b)
                conflicts[b].append(a)
                if kind == "cut" or (kind == "merge" and not _box_overlap(a_box, b_box)):
                    within[a].append(b)
                    within[b].append(a)
                elif kind == "notch" and not _box_merge(a_box, b_box):
                    fill = _gap_box(a_box, b_box)
                    notches[a].append((b, layer, fill))
                    notches[b].append((a, layer, fill))
    conflicts = [list(dict.fromkeys(found)) for found in conflicts]
    within = [list(dict.fromkeys(found)) for found in within]
    return conflicts, within, notches


def _groups(cell, grid, terminals, pad_groups, xs, li1_ys, met1_ys, forbidden, tracks):
    # terminals of each net
    groups = {}
    for terminal in terminals:
        held = [grid.index[(LI1, x, y)] for x in xs for y in li1_ys
                if terminal.rect.contains(grid.shape[grid.index[(LI1, x, y)]].li1)]
        if not held:
            raise RouteError(f"{cell.name}: the contact of {terminal.net} at {terminal.rect} "
                             f"is off the routing grid; unrouted nets: {terminal.net}")
        groups.setdefault(terminal.net, []).append(("fixed", held))
    for run, group in pad_groups:
        if not group:
            raise RouteError(f"{cell.name}: the pad of the {run[0].gate} gate at x = {run[0].x} has no room; "
                             f"unrouted nets: {run[0].gate}")
        groups.setdefault(run[0].gate, []).append(("choice", group))

    # one access point on a met1 track over each pin's li1 track
    track_set = set(tracks)
    for port in sorted(set(cell.signal_ports)):
        if port not in groups:
            raise RouteError(f"{cell.name}: ports with no connection in the cell: {port}")
        found = [grid.index[(ACCESS, x, y, side)] for x in xs if x in track_set for y in met1_ys
                 for side in ("east", "west")
                 if not (forbidden[grid.index[(LI1, x, y)]] - {port})
                 and not (forbidden[grid.index[(ACCESS, x, y, side)]] - {port})]
        if not found:
            raise RouteError(f"{cell.name}: pin {port} has no free li1 track; unrouted nets: {port}")
        groups[port].append(("choice", found))
    return groups


def problem_of(placement, routing, sites, template=TEMPLATE):
    """The routing grid of a placement, its terminals and the clashes that its nodes can make."""
    width = routing.width
    fixed = _frame(routing, width, sites, template)
    terminals, contact_ys = _contacts(placement, routing, fixed, template)
    runs = gate_runs(placement)
    tracks = template.li1_tracks(sites)
    xs = {column.x for column in placement.columns} | set(tracks)
    choices = _pad_windows(placement, runs, width, xs, tracks)
    for found in choices:
        xs |= set(found)
    keep = snap(rule("li.3") / 2 + rule("li.1") / 2)
    xs = sorted(snap(x) for x in xs if keep - 1e-9 <= x <= width - keep + 1e-9)
    grid, li1_ys, met1_ys, pad_groups = _build_grid(xs, contact_ys, width, runs, choices, set(tracks), template)
    boxes = [_boxes(shape) for shape in grid.shape]
    fixed_boxes = [(net, _boxes(shape)) for net, shape in fixed]
    forbidden, fixed_notches = _forbidden(grid, boxes, fixed_boxes, width)
    conflicts, within, notches = _conflicts(grid, boxes)
    groups = _groups(placement.cell, grid, terminals, pad_groups, xs, li1_ys, met1_ys, forbidden, tracks)
    return Problem(grid, groups, forbidden, conflicts, within, notches, fixed_notches, fixed_boxes, boxes), terminals


def route(placement, sites=None, template=TEMPLATE, passes=None):
    cell = placement.cell
    sites = placement.sites if sites is None else sites
    routing = Routing(snap(sites * template.site_width))
    problem, terminals = problem_of(placement, routing, sites, template)
    trees, clashes = negotiate(problem, cell.name, routing, passes=passes)
    names = sorted(problem.groups)

    # try the nets in the other order for a few passes, and keep the shorter wiring
    if not clashes:
        other, missed = negotiate(problem, cell.name, Routing(routing.width), fewest_first, SECOND_PASSES, passes)
        if not missed and _wiring(problem.grid, other) < _wiring(problem.grid, trees) - 1e-9:
            trees = other
    if clashes:
        crowded = sorted({owner.split("/")[0] for node in clashes for owner in _owners_at(trees, node)})
        error = RouteError(f"{cell.name}: routing did not settle in {routing.iterations} iterations; "
                           f"unrouted nets: {' '.join(crowded)}")
        error.clash_xs = sorted({problem.grid.where[node][0] for node in clashes})

        # keep the last attempt for a drawing of the clash
        for net in names:
            _draw_net(routing, problem.grid, net, *trees[net], template)
        error.routing = routing
        raise error

    # shapes of each net
    for terminal in terminals:
        routing.li1.append((terminal.net, terminal.rect))
    for net in names:
        _draw_net(routing, problem.grid, net, *trees[net], template)
    _fill_notches(routing, cell.name)
    for net, square in list(routing.pins.items()):
        routing.pins[net] = _pin(routing, net, square)
    return routing


def _owners_at(trees, node):
    return {owner for nodes, _ in trees.values() for here, owner in nodes.items() if here == node}


def most_first(names, groups):
    # nets with the most terminal nodes first
    return sorted(names, key=lambda net: -sum(len(group) for _, group in groups[net]))


def fewest_first(names, groups):
    return sorted(names, key=lambda net: sum(len(group) for _, group in groups[net]))


def negotiate(problem, cell, routing, first_order=most_first, limit=None, passes=None):
    """Route every net, raising the cost of shared nodes until no two nets clash."""
    grid, groups = problem.grid, problem.groups
    names = sorted(groups)
    owners = [set() for _ in grid.kind]
    near = [{} for _ in grid.kind]
    history = [0.0] * len(grid.kind)
    present = PRESENT_START
    trees = {}
    best = None
    shuffle = random.Random(SEED)
    order = first_order(names, groups)
    again = set(names)
    clashes = set()

    # stop where the passes run out, short of the negotiation's own limit
    limit = limit or ITERATIONS
    allowed = limit if passes is None else min(limit, passes.left)
    if allowed < 1:
        raise RouteError(f"{cell}: all {passes.count} router passes are spent; unrouted nets: {' '.join(names)}")
    for iteration in range(1, allowed + 1):
        done = set()
        stuck = []
        for net in order:
            if net in trees and net not in again:
                done.add(net)
                done.add(f"{net}/pin")
                continue
            if net in trees:
                _occupy(owners, trees[net], problem.conflicts, near, remove=True)

            # keep clear of the nets already routed in this pass where a path allows
            try:
                trees[net] = _steiner(problem, net, near, history, present, cell, hard=done)
            except RouteError:
                stuck.append(net)
                trees[net] = _steiner(problem, net, near, history, present, cell)
            _occupy(owners, trees[net], problem.conflicts, near)
            done.add(net)
            done.add(f"{net}/pin")
        clashes = _clashes(problem, owners)
        routing.iterations = iteration
        if passes is not None:
            passes.spent += 1
        if not clashes:
            break
        if best is None or len(clashes) < best[0]:
            best = (len(clashes), iteration)
        elif iteration - best[1] >= STALL:
            break
        for node in clashes:
            history[node] += HISTORY_STEP
        again = {owner.split("/")[0] for node in clashes for owner in owners[node]}

        # route the stuck nets first next time, the rest in an order drawn from a fixed seed
        rest = [net for net in order if net not in stuck]
        shuffle.shuffle(rest)
        order = stuck + rest
        present = min(PRESENT_LIMIT, present * PRESENT_GROWTH)
    else:
        if allowed < limit:
            crowded = sorted({owner.split("/")[0] for node in clashes for owner in owners[node]})
            raise RouteError(f"{cell}: the {passes.count} router passes ran out before the routing settled; "
                             f"unrouted nets: {' '.join(crowded)}")
    if not clashes:
        _tidy(problem, trees, owners, near, cell)
    return trees, clashes


def _tidy(problem, trees, owners, near, cell):
    """Route each net again alone, clear of every other, and keep the shorter tree while nothing clashes."""
    calm = [0.0] * len(problem.grid.kind)
    for net in sorted(trees):
        old = trees[net]
        _occupy(owners, old, problem.conflicts, near, remove=True)
        others = {owner for here in owners for owner in here}
        try:
            new = _steiner(problem, net, near, calm, PRESENT_LIMIT, cell, hard=others)
        except RouteError:
            new = None
        if new is not None and _length(problem.grid, new) < _length(problem.grid, old) - 1e-9:
            _occupy(owners, new, problem.conflicts, near)
            if not _clashes(problem, owners):
                trees[net] = new
                continue
            _occupy(owners, new, problem.conflicts, near, remove=True)
        _occupy(owners, old, problem.conflicts, near)


def _wiring(grid, trees):
    return sum(_length(grid, tree) for tree in trees.values())


def _length(grid, tree):
    # the wiring that a tree draws, weighted as the search weighs it
    nodes, links = tree
    total = 0.0
    for a, b in links:
        kinds = {grid.kind[a], grid.kind[b]}
        (ax, ay), (bx, by) = grid.where[a], grid.where[b]
        span = abs(ax - bx) + abs(ay - by)
        total += MET1_FACTOR * span if kinds == {MET1} else span
    return total + VIA_COST * sum(1 for node in nodes if grid.kind[node] == VIA)


def _occupy(owners, tree, conflicts, near, remove=False):
    # keep each node's owners and the count of each owner on the nodes near it
    nodes, _ = tree
    step = -1 if remove else 1
    for node, owner in nodes.items():
        if remove:
            owners[node].discard(owner)
        else:
            owners[node].add(owner)
        for other in conflicts[node]:
            count = near[other].get(owner, 0) + step
            if count:
                near[other][owner] = count
            else:
                del near[other][owner]


def _clashes(problem, owners):
    """Nodes where two owners come too close, or where one net breaks a rule with itself."""
    found = set()
    boxes = problem.boxes
    for node, here in enumerate(owners):
        if not here:
            continue
        for other in problem.conflicts[node]:
            there = owners[other]
            if there and len(here | there) > 1:
                found.add(node)
                found.add(other)
        for other in problem.within[node]:
            if here & owners[other]:
                found.add(node)
                found.add(other)

        # a notch between two shapes of one net must take a fill that no other owner comes near
        for other, layer, fill in problem.notches[node]:
            shared = here & owners[other]
            if not shared or other < node:
                continue
            neighbours = set(problem.conflicts[node]) | set(problem.conflicts[other])
            neighbours.update(problem.fill_near(node, other, layer, fill))
            for near in neighbours:
                strangers = owners[near] - shared
                box = boxes[near][layer]
                if strangers and box and _box_near(fill, box, SPACING_VALUES[layer]):
                    found.update((node, other, near))
            if not all(problem.fill_clear(owner.split("/")[0], layer, fill) for owner in shared):
                found.update((node, other))
        for net, layer, box in problem.fixed_notches[node]:
            if net in {owner.split("/")[0] for owner in here}:
                fill = _gap_box(boxes[node][layer], box)
                if not all(problem.fill_clear(owner.split("/")[0], layer, fill) for owner in here):
                    found.add(node)
    return found


def _steiner(problem, net, near, history, present, cell, hard=frozenset()):
    # grow a tree over the net's groups, taking one node from each choice group
    grid, groups = problem.grid, problem.groups[net]
    conflicts, within, forbidden = problem.conflicts, problem.within, problem.forbidden
    pin = f"{net}/pin"

    def owner_of(node):
        return pin if grid.kind[node] == ACCESS else net

    memo = {}
    tree = {}
    tree_near = {}
    tree_within = set()

    def grow(node, owner):
        tree[node] = owner
        for other in conflicts[node]:
            if other != node:
                tree_near.setdefault(other, set()).add(owner)
        tree_within.update(within[node])

    def cost(node):
        if node in memo:
            return memo[node]
        if forbidden[node] and forbidden[node] - {net}:
            memo[node] = None
            return None
        mine = owner_of(node)

        # a net keeps clear of its own pin landing and of its own cuts
        if node in tree_within or (node in tree_near and tree_near[node] - {mine}):
            memo[node] = None
            return None
        others = set(near[node])
        others.discard(mine)
        if others & hard:
            memo[node] = None
            return None
        weight = 1.0 + history[node]
        memo[node] = (weight, CLASH * present * len(others) * weight)
        return memo[node]

    pending = list(range(len(groups)))
    links = []
    fixed = [index for index in pending if groups[index][0] == "fixed"]
    if fixed:
        first = fixed[0]
        for node in groups[first][1]:
            grow(node, net)
        pending.remove(first)
    elif len(groups) == 1:
        node = groups[0][1][0]
        grow(node, owner_of(node))
        return tree, links
    while pending:
        memo.clear()
        targets = {}
        for index in pending:
            for node in groups[index][1]:
                targets.setdefault(node, index)
        heap = []
        distance = {}
        if tree:
            for node in tree:
                distance[node] = 0.0
                heap.append((0.0, node))
        else:
            source = pending[0]
            for node in groups[source][1]:
                step = cost(node)
                if step is not None:
                    distance[node] = step[1]
                    heap.append((step[1], node))
        heapq.heapify(heap)
        previous = {}
        reached = None
        while heap:
            here_cost, node = heapq.heappop(heap)
            if here_cost > distance.get(node, float("inf")) + 1e-12:
                continue
            if node in targets and node not in tree and (tree or targets[node] != pending[0]):
                reached = node
                break
            for neighbour, length in grid.edges[node]:
                kind = grid.kind[neighbour]
                if kind in (ACCESS, PAD) and neighbour not in targets:
                    continue
                step = cost(neighbour)
                if step is None:
                    continue
                total = here_cost + length * step[0] + NODE_COST + step[1]
                if total < distance.get(neighbour, float("inf")) - 1e-12:
                    distance[neighbour] = total
                    previous[neighbour] = node
                    heapq.heappush(heap, (total, neighbour))
        if reached is None:
            raise RouteError(f"{cell}: no path joins every terminal of {net}; unrouted nets: {net}")
        if not tree:
            start = reached
            while start in previous:
                start = previous[start]
            pending.remove(pending[0])
            grow(start, owner_of(start))
        pending.remove(targets[reached])
        node = reached
        while node not in tree:
            grow(node, owner_of(node))
            links.append((previous[node], node))
            node = previous[node]
        kind, members = groups[targets[reached]]
        if kind == "fixed":
            for member in members:
                if member not in tree:
                    grow(member, net)
    return tree, links


def _draw_net(routing, grid, net, nodes, links, template):
    half_li = rule("li.1") / 2
    half_m1 = rule("m1.1") / 2
    for a, b in links:
        kinds = {grid.kind[a], grid.kind[b]}
        (ax, ay), (bx, by) = grid.where[a], grid.where[b]
        if kinds == {LI1}:
            routing.li1.append((net, Rect.of(min(ax, bx) - half_li, min(ay, by) - half_li,
                                             max(ax, bx) + half_li, max(ay, by) + half_li)))
        elif kinds == {MET1}:
            routing.met1.append((net, Rect.of(min(ax, bx) - half_m1, min(ay, by) - half_m1,
                                              max(ax, bx) + half_m1, max(ay, by) + half_m1)))
    for node in nodes:
        kind = grid.kind[node]
        shape = grid.shape[node]
        x, y = grid.where[node]
        if kind == LI1:
            routing.li1.append((net, shape.li1))
        elif kind == MET1:
            routing.met1.append((net, shape.met1))
        elif kind == VIA:
            routing.met1.append((net, shape.met1))
            routing.mcon.append((net, shape.mcon))
        elif kind == ACCESS:
            routing.pins[net] = Rect.of(x - half_li, y - half_li, x + half_li, y + half_li)
        elif kind == PAD:
            routing.li1.append((net, shape.li1))
            routing.poly.append((net, shape.poly))
            routing.poly_licon.append((net, shape.licon))
def _pin(routing, net, square):
    # the pin runs along its track over the net's own li1
    pin = square
    grown = True
    while grown:
        grown = False
        for other, rect in routing.li1:
            if other != net or abs(rect.x0 - pin.x0) > 1e-9 or abs(rect.x1 - pin.x1) > 1e-9:
                continue
            if rect.y0 <= pin.y1 + 1e-9 and rect.y1 >= pin.y0 - 1e-9 and not pin.contains(rect):
                pin = Rect.of(pin.x0, min(pin.y0, rect.y0), pin.x1, max(pin.y1, rect.y1))
                grown = True
    return pin


def _fill_notches(routing, cell):
    # join same-net li1 and met1 shapes that sit closer than their spacing
    for attribute, space in (("li1", rule("li.3")), ("met1", rule("m1.2"))):
        shapes = _pruned(getattr(routing, attribute))
        seen = set(shapes)
        i = 0
        while i < len(shapes):
            net_a, a = shapes[i]
            for j in range(i):
                net_b, b = shapes[j]
                if net_a != net_b or a.overlaps(b) or _touch(a, b) or a.spacing(b) >= space - 1e-9:
                    continue
                fill = _gap(a, b)
                if (net_a, fill) in seen or any(other == net_a and rect.contains(fill) for other, rect in shapes):
                    continue
                if any(other != net_a and (fill.overlaps(rect) or fill.spacing(rect) < space - 1e-9)
                       for other, rect in shapes):
                    error = RouteError(f"{cell}: a gap in {net_a} on {attribute} cannot be filled; "
                                       f"unrouted nets: {net_a}")
                    error.clash_xs = [snap((fill.x0 + fill.x1) / 2)]
                    raise error
                seen.add((net_a, fill))
                shapes.append((net_a, fill))
            i += 1
        setattr(routing, attribute, _pruned(shapes))


def _pruned(shapes):
    # drop repeats and shapes that another of the same net covers
    unique = list(dict.fromkeys(shapes))
    kept = []
    for index, (net, rect) in enumerate(unique):
        covered = any(other == net and other_rect.contains(rect) and (other_rect != rect or other_index < index)
                      for other_index, (other, other_rect) in enumerate(unique) if other_index != index)
        if not covered:
            kept.append((net, rect))
    return kept


def _gap(a, b):
    # the rectangle between two shapes, over the span that both share
    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    if x0 > x1:
        x0, x1 = min(a.x1, b.x1), max(a.x0, b.x0)
    if y0 > y1:
        y0, y1 = min(a.y1, b.y1), max(a.y0, b.y0)
    if x0 == x1 or y0 == y1:
        return Rect.of(min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))
    return Rect.of(x0, y0, x1, y1)


def _touch(a, b):
    return a.spacing(b) < 1e-9
