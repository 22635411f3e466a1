# Invariants that a cell meets before it is written

from dataclasses import dataclass

from valley.access import access_points
from valley.netlist import series_nets
from valley.shapes import Rect
from valley.tech import TAP_PROFILE, TEMPLATE, rule, snap


class InvariantError(Exception):
    def __init__(self, cell, invariant, detail):
        super().__init__(f"{cell}: invariant '{invariant}' failed: {detail}")
        self.cell = cell
        self.invariant = invariant


PROFILE_LAYERS = ("nwell", "nsdm", "psdm", "met1", "li1")


def _cross_section(rects, x):
    spans = sorted((r.y0, r.y1) for r in rects if r.x0 <= x + 1e-9 and r.x1 >= x - 1e-9)
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1] + 1e-9:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return [(snap(low), snap(high)) for low, high in merged]


def covered(target, rects):
    """Whether the union of rects covers target, cut into bands at every edge."""
    xs = sorted({target.x0, target.x1} | {r.x0 for r in rects if target.x0 < r.x0 < target.x1}
                | {r.x1 for r in rects if target.x0 < r.x1 < target.x1})
    ys = sorted({target.y0, target.y1} | {r.y0 for r in rects if target.y0 < r.y0 < target.y1}
                | {r.y1 for r in rects if target.y0 < r.y1 < target.y1})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1 for r in rects):
                return False
    return True


def edge_profiles(template=TEMPLATE, tap=TAP_PROFILE):
    rail_met1 = template.rail_met1 / 2
    rail_li1 = template.rail_li1 / 2
    height = template.height
    common = {
        "nwell": [template.nwell],
        "met1": [(-rail_met1, rail_met1), (snap(height - rail_met1), snap(height + rail_met1))],
        "li1": [(-rail_li1, rail_li1), (snap(height - rail_li1), snap(height + rail_li1))],
    }
    logic = dict(common, nsdm=[template.nsdm], psdm=[template.psdm])
    well_tie = dict(common, nsdm=list(tap.nsdm), psdm=list(tap.psdm))
    return {"logic": logic, "tap": well_tie}


def _edges(layout):
    sides = {}
    for side, x in (("left", 0.0), ("right", layout.width)):
        sides[side] = {layer: _cross_section(layout.on(layer), x) for layer in PROFILE_LAYERS}
    return sides


def check(layout, template=TEMPLATE):
    name = layout.name

    # width is whole sites
    sites = layout.width / template.site_width
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        raise InvariantError(name, "width is whole sites", f"{layout.width} um is {sites:.3f} sites")
    if abs(layout.height - template.height) > 1e-9:
        raise InvariantError(name, "width is whole sites", f"height {layout.height} um is not the row height")

    # marker present
    boundary = Rect.of(0, 0, layout.width, layout.height)
    markers = layout.on("areaid.sc")
    if markers != [boundary]:
        raise InvariantError(name, "marker present", f"areaid.sc is {markers}, not the boundary {boundary}")

    # rails and wells abut in any order
    profiles = edge_profiles(template)
    sides = _edges(layout)
    matched = [role for role, profile in profiles.items()
               if all(sides[side] == profile for side in sides)]
    if not matched:
        detail = "; ".join(f"{side} {layer} {sides[side][layer]}" for side in sides for layer in PROFILE_LAYERS)
        raise InvariantError(name, "rails and wells abut in any order", f"edges match no profile: {detail}")
    keep = {"diff": template.edge_margin, "tap": template.edge_margin, "poly": rule("poly.2") / 2}
    for layer, margin in keep.items():
        for rect in layout.on(layer):
            if rect.x0 < margin - 1e-9 or rect.x1 > layout.width - margin + 1e-9:
                raise InvariantError(name, "rails and wells abut in any order",
                                     f"{layer} {rect} is within {margin} um of a side")
            if layer == "poly" and (rect.y0 < margin - 1e-9 or rect.y1 > layout.height - margin + 1e-9):
                raise InvariantError(name, "gate margin", f"poly {rect} is within {margin} um of a rail edge")
    hvtp = layout.on("hvtp")
    if hvtp and hvtp != [Rect.of(0, template.hvtp[0], layout.width, template.hvtp[1])]:
        raise InvariantError(name, "rails and wells abut in any order", f"hvtp {hvtp} is not the band")

    # gate margin
    for diff in layout.on("diff"):
        if any(diff.overlaps(poly) for poly in layout.on("poly")):
            if diff.y0 < template.gate_margin - 1e-9 or diff.y1 > layout.height - template.gate_margin + 1e-9:
                raise InvariantError(name, "gate margin",
                                     f"diffusion {diff} is within {template.gate_margin} um of a rail edge")

    # every pin reachable on its track
    met1 = layout.on("met1")
    tracks = template.li1_tracks(round(sites))
    for net, pin in layout.pins.items():
        if net in ("VPWR", "VGND"):
            continue
        centre = snap((pin.x0 + pin.x1) / 2)
        if not any(abs(centre - track) < 1e-9 for track in tracks):
            raise InvariantError(name, "every pin reachable on its track", f"pin {net} at x = {centre} is off the tracks")
        own = [rect for layer, rect in layout.nets.get(net, []) if layer == "li1"]
        if not covered(pin, own):
            raise InvariantError(name, "every pin reachable on its track", f"pin {net} is not on its own li1")
        if not access_points(pin, met1, template):
            raise InvariantError(name, "every pin reachable on its track", f"pin {net} has no mcon and met1 landing on a met1 track")
    return matched[0]


@dataclass
class Side:
    device: object
    row: str
    name: str
    low: float
    high: float
    edge: float
    contacts: list

    @property
    def where(self):
        return f"{self.name} side (x = {self.low} to {self.high})"


def _ends(device):
    return f"drain {device.d} and source {device.s}"


def _placed(placement):
    # each device under a gate column, with its column and row
    for column in placement.columns:
        if column.kind != "gate":
            continue
        for row in ("p", "n"):
            device = getattr(column, row)
            if device is not None:
                yield column, row, device


def _sides(placement, invariant, netlist):
    # split each placed device's diffusion at its gate into a left and a right side
    name = placement.cell.name
    placed = set()
    sides = []
    for column, row, device in _placed(placement):
        if device.name not in netlist:
            raise InvariantError(name, invariant, f"device {device.name} is placed but is not in the netlist")
        placed.add((row, device.name))
        found = [diffusion for diffusion in placement.diffusions
                 if diffusion.row == row and diffusion.device.name == device.name]
        if len(found) != 1:
            raise InvariantError(name, invariant, f"device {device.name} has {len(found)} diffusions "
                                                  f"in the {row} row, not one")
        (diffusion,) = found
        left, right = diffusion.left, diffusion.right
        if left is None or right is None or not left + 1e-9 < column.x < right - 1e-9:
            raise InvariantError(name, invariant, f"device {device.name} has diffusion from {left} to "
                                                  f"{right}, which does not hold its gate at x = {column.x}")

        # count a contact on a diffusion end, where two abutting sides meet, on both of them
        for side, low, high, edge in (("left", left, column.x, left), ("right", column.x, right, right)):
            contacts = [(contact.x, getattr(contact, f"{row}_net")) for contact in placement.columns
                        if contact.kind == "contact" and getattr(contact, f"{row}_net") is not None
                        and low - 1e-9 <= contact.x <= high + 1e-9 and abs(contact.x - column.x) > 1e-9]
            sides.append(Side(netlist[device.name], row, side, low, high, edge, contacts))
    for diffusion in placement.diffusions:
        if (diffusion.row, diffusion.device.name) not in placed:
            raise InvariantError(name, invariant, f"a {diffusion.row} diffusion of device {diffusion.device.name} "
                                                  f"lies under no gate column of that row")
    return sides


def _series_node(cell, side, sides, series, invariant):
    # take an uncontacted side's net from the one device side that it abuts
    name = cell.name
    device = side.device
    other_side = "right" if side.name == "left" else "left"
    partners = [other for other in sides if other.row == side.row and other.name == other_side
                and other.device.name != device.name and abs(other.edge - side.edge) < 1e-9]
    if len(partners) != 1:
        names = ", ".join(other.device.name for other in partners) or "no other device"
        raise InvariantError(name, invariant, f"device {device.name} has no contact on its {side.where} and "
                                              f"abuts {names} at x = {side.edge}, where the netlist gives "
                                              f"{_ends(device)}")
    (partner,) = partners
    if partner.contacts:
        nets = ", ".join(net for _, net in partner.contacts)
        raise InvariantError(name, invariant, f"device {device.name} has no contact on its {side.where}, but the "
                                              f"{partner.where} of {partner.device.name} that it abuts "
                                              f"carries {nets}")

    # accept only a private series net of exactly these two devices
    meeting = {device.name, partner.device.name}
    shared = {device.d, device.s} & {partner.device.d, partner.device.s}
    nodes = sorted(net for net in shared if net in series
                   and all(other.name in meeting for other in cell.devices if net in (other.d, other.s)))
    if len(nodes) != 1:
        raise InvariantError(name, invariant, f"device {device.name} has no contact on its {side.where}, where "
                                              f"it abuts {partner.device.name}, but the two share "
                                              f"{', '.join(sorted(shared)) or 'no net'} and the netlist gives "
                                              f"{', '.join(nodes) or 'no private series net'} between them")
    return nodes[0]


def check_devices(placement):
    """Series stacks stay series: the placed device graph against the netlist's."""
    cell = placement.cell
    name = cell.name
    invariant = "series stacks stay series"
    placed = {}
    for column, row, device in _placed(placement):
        placed[device.name] = placed.get(device.name, 0) + 1
        if device.g != column.gate:
            raise InvariantError(name, invariant, f"device {device.name} has gate {device.g} in the netlist "
                                                  f"but sits under the {column.gate} gate at x = {column.x}")
        if device.kind != row:
            raise InvariantError(name, invariant, f"device {device.name} sits in the {row} row")
    for device in cell.devices:
        if placed.get(device.name, 0) != 1:
            raise InvariantError(name, invariant, f"device {device.name} is placed {placed.get(device.name, 0)} times")

    # every contact on a device's side carries one of its source and drain nets
    netlist = {device.name: device for device in cell.devices}
    sides = _sides(placement, invariant, netlist)
    for side in sides:
        device = side.device
        for x, net in side.contacts:
            if net not in (device.d, device.s):
                raise InvariantError(name, invariant, f"device {device.name} joins {net} at x = {x} on its "
                                                      f"{side.name} side, which is neither its source nor drain "
                                                      f"({_ends(device)})")
        nets = sorted({net for _, net in side.contacts})
        if len(nets) > 1:
            raise InvariantError(name, invariant, f"device {device.name} has contacts of {' and '.join(nets)} on "
                                                  f"its {side.where}, where the netlist gives {_ends(device)}")

    # the two sides of each device carry exactly its drain and source
    series = series_nets(cell)
    for left, right in zip(sides[::2], sides[1::2]):
        device = left.device
        found = [side.contacts[0][1] if side.contacts else _series_node(cell, side, sides, series, invariant)
                 for side in (left, right)]
        if set(found) != {device.d, device.s}:
            raise InvariantError(name, invariant, f"device {device.name} has {found[0]} on its {left.where} and "
                                                  f"{found[1]} on its {right.where}, but the netlist gives "
                                                  f"{_ends(device)}")
