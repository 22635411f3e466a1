# In-cell routing on li1 and the poly contact row

from dataclasses import dataclass, field

from valley.access import access_points, rails
from valley.shapes import Rect
from valley.tech import TEMPLATE, rule, snap


class RouteError(Exception):
    pass


@dataclass
class Routing:
    width: float
    li1: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    poly_licon: list = field(default_factory=list)
    diff_licon: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)


def diffusion_span(row, w, template=TEMPLATE):
    # align each device to the outer edge of its row
    if row == "n":
        low = template.n_row[0]
        return (low, snap(low + w))
    high = template.p_row[1]
    return (snap(high - w), high)


def contact_stack(span):
    size = rule("licon.1")
    pitch = size + rule("licon.2")
    room = span[1] - span[0] - 2 * rule("licon.5c")
    count = max(1, int((room - size) / pitch + 1e-9) + 1)
    middle = (span[0] + span[1]) / 2
    first = middle - (count - 1) * pitch / 2
    return [snap(first + k * pitch) for k in range(count)]


def _column_width(columns, index, row):
    # the narrowest device beside a contact column sets its diffusion
    widths = []
    for neighbour in (index - 1, index + 1):
        if 0 <= neighbour < len(columns) and columns[neighbour].kind == "gate":
            widths.append(getattr(columns[neighbour], row).w)
    return min(widths)


def _clear(rect, obstacles, spacing):
    return all(rect.spacing(other) >= spacing - 1e-9 for other in obstacles)


def route(placement, sites=None, template=TEMPLATE):
    cell = placement.cell
    sites = placement.sites if sites is None else sites
    width = snap(sites * template.site_width)
    routing = Routing(width)
    half = rule("licon.1") / 2
    li_over = rule("li.5")
    li_space = rule("li.3")
    supply = {"n": "VGND", "p": "VPWR"}
    rail_edge = {"n": 0.0, "p": template.height}

    # diffusion contacts and their li1
    strips = {}
    for index, column in enumerate(placement.columns):
        if column.kind != "contact":
            continue
        for row in ("n", "p"):
            net = getattr(column, f"{row}_net")
            span = diffusion_span(row, _column_width(placement.columns, index, row), template)
            centres = contact_stack(span)
            for y in centres:
                routing.diff_licon.append((net, Rect.of(column.x - half, y - half, column.x + half, y + half)))
            low, high = snap(centres[0] - half - li_over), snap(centres[-1] + half + li_over)
            if net == supply[row]:
                edge = rail_edge[row]
                routing.li1.append((net, Rect.of(column.x - half, min(low, edge), column.x + half, max(high, edge))))
            elif net in supply.values():
                raise RouteError(f"{cell.name}: {net} reaches the {row} row, which has no {net} rail")
            else:
                strips.setdefault((net, column.x), []).append((low, high))

    # one strip for each signal column, widened onto a pin track
    tracks = template.li1_tracks(sites)
    signal_ports = set(cell.signal_ports)
    columns_of = {}
    for net, x in strips:
        columns_of.setdefault(net, []).append(x)
    for net, xs in columns_of.items():
        if len(xs) > 1:
            raise RouteError(f"{cell.name}: net {net} joins {len(xs)} contact columns; unrouted nets: {net}")
        x = xs[0]
        spans = strips[(net, x)]
        low, high = min(s[0] for s in spans), max(s[1] for s in spans)
        strip = Rect.of(x - half, low, x + half, high)
        if net in signal_ports:
            others = [rect for other, rect in routing.li1 if other != net]
            for track in sorted(tracks, key=lambda t: (abs(t - x), t)):
                candidate = Rect.of(min(x, track) - half, low, max(x, track) + half, high)
                pin = Rect.of(track - half, low, track + half, high)
                if (_clear(candidate, others, li_space) and candidate.x0 >= 0 and candidate.x1 <= width
                        and access_points(pin, rails(width, template), template)):
                    strip = candidate
                    routing.pins[net] = pin
                    break
            else:
                raise RouteError(f"{cell.name}: pin {net} cannot reach a free li1 track")
        elif not _clear(strip, [rect for other, rect in routing.li1 if other != net], li_space):
            raise RouteError(f"{cell.name}: the contact strip of {net} crowds another net; unrouted nets: {net}")
        routing.li1.append((net, strip))

    # gate nets through the contact row to a pin track
    pad_half = half + rule("licon.8")
    pad_low, pad_high = template.poly_pad
    contact_low, contact_high = template.contact_row
    edge_keep = rule("poly.2") / 2
    span_low, span_high = template.li1_span
    gate_columns = [column for column in placement.columns if column.kind == "gate"]
    for column in gate_columns:
        net = column.gate
        if net not in signal_ports:
            raise RouteError(f"{cell.name}: inner gate net {net} needs the maze router; unrouted nets: {net}")
        if net in routing.pins:
            continue
        others = [rect for other, rect in routing.li1 if other != net]
        other_gates = [g for g in gate_columns if g.gate != net]
        placed = False
        for track in sorted(tracks, key=lambda t: (abs(t - column.x), t)):
            pad_x = min(max(track, edge_keep + pad_half), width - edge_keep - pad_half)
            pad_x = snap(pad_x)
            half_l = rule("device.l") / 2
            poly = Rect.of(min(column.x - half_l, pad_x - pad_half), pad_low,
                           max(column.x + half_l, pad_x + pad_half), pad_high)
            gates = [Rect.of(g.x - half_l, pad_low, g.x + half_l, pad_high) for g in other_gates]
            if any(poly.spacing(gate) < rule("poly.2") - 1e-9 for gate in gates):
                continue
            licon = Rect.of(pad_x - half, contact_low, pad_x + half, contact_high)
            x0, x1 = min(track, pad_x) - half, max(track, pad_x) + half
            core = Rect.of(x0, contact_low - li_over, x1, contact_high + li_over)
            if not _clear(core, others, li_space):
                continue
            low = _grow(x0, x1, core.y0, span_low, others, li_space, down=True)
            high = _grow(x0, x1, core.y1, span_high, others, li_space, down=False)
            strip = Rect.of(x0, low, x1, high)
            pin = Rect.of(track - half, low, track + half, high)
            if not access_points(pin, rails(width, template), template):
                continue
            routing.poly.append(poly)
            routing.poly_licon.append((net, licon))
            routing.li1.append((net, strip))
            routing.pins[net] = pin
            placed = True
            break
        if not placed:
            raise RouteError(f"{cell.name}: pin {net} cannot reach a free li1 track")

    missing = [port for port in cell.signal_ports if port not in routing.pins]
    if missing:
        raise RouteError(f"{cell.name}: ports with no connection in the cell: {' '.join(missing)}")
    return routing


def _grow(x0, x1, start, limit, obstacles, spacing, down):
    # stretch a pin strip along its track until it meets another net
    edge = limit
    for other in obstacles:
        if other.x1 + spacing <= x0 + 1e-9 or other.x0 - spacing >= x1 - 1e-9:
            continue
        if down and other.y1 <= start + 1e-9:
            edge = max(edge, snap(other.y1 + spacing))
        if not down and other.y0 >= start - 1e-9:
            edge = min(edge, snap(other.y0 - spacing))
    return edge
