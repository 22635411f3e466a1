# Invariants that a cell meets before it is written

from valley.access import access_points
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


def check_devices(placement):
    """Series stacks stay series: the placed device graph against the netlist's."""
    cell = placement.cell
    name = cell.name
    invariant = "series stacks stay series"
    placed = {}
    for column in placement.columns:
        if column.kind != "gate":
            continue
        for row in ("p", "n"):
            device = getattr(column, row)
            if device is None:
                continue
            placed[device.name] = placed.get(device.name, 0) + 1
            if device.g != column.gate:
                raise InvariantError(name, invariant, f"device {device.name} has gate {device.g} in the netlist "
                                                      f"but sits under the {column.gate} gate at x = {column.x}")
            if device.kind != row:
                raise InvariantError(name, invariant, f"device {device.name} sits in the {row} row")
    for device in cell.devices:
        if placed.get(device.name, 0) != 1:
            raise InvariantError(name, invariant, f"device {device.name} is placed {placed.get(device.name, 0)} times")

    # every contact on a device's diffusion carries one of its source and drain nets
    for diffusion in placement.diffusions:
        ends = {diffusion.device.d, diffusion.device.s}
        for column in placement.columns:
            net = getattr(column, f"{diffusion.row}_net", None)
            if column.kind == "contact" and net is not None and diffusion.left < column.x < diffusion.right:
                if net not in ends:
                    raise InvariantError(name, invariant, f"device {diffusion.device.name} joins {net} at "
                                                          f"x = {column.x}, which is neither its source nor drain")
