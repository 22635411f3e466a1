# Implant margins and tap spacing of flat shapes

import math

import gdstk

from valley.check import covered
from valley.shapes import Rect
from valley.tech import GRID, LAYERS, TEMPLATE, rule

NAMES = {number: name for name, number in LAYERS.items()}
MEASURED = ("diff", "tap", "nsdm", "psdm")
LARGEST = 1.0


def read_rects(path):
    """(name, width, {layer: [Rect]}) of the one cell in a GDS file; every measured shape must be a rectangle."""
    gds = gdstk.read_gds(str(path))
    if len(gds.top_level()) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(gds.top_level())}")
    cell = gds.top_level()[0]
    shapes = {layer: [] for layer in MEASURED + ("areaid.sc",)}
    for polygon in cell.polygons:
        layer = NAMES.get((polygon.layer, polygon.datatype))
        if layer not in shapes:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        rect = Rect.of(x0, y0, x1, y1)
        if len(polygon.points) != 4 or abs(polygon.area() - rect.area) > 1e-6:
            raise ValueError(f"{path}: {layer} polygon at ({x0:.3f}, {y0:.3f}) is not a rectangle")
        shapes[layer].append(rect)
    if len(shapes["areaid.sc"]) != 1:
        raise ValueError(f"{path}: expected one areaid.sc boundary, found {len(shapes['areaid.sc'])}")
    return cell.name, shapes.pop("areaid.sc")[0].x1, shapes


def _placed(rect, x, y, width, flip_x, mirrored):
    x0, x1 = (x + width - rect.x1, x + width - rect.x0) if flip_x else (x + rect.x0, x + rect.x1)
    y0, y1 = (y + TEMPLATE.height - rect.y1, y + TEMPLATE.height - rect.y0) if mirrored else (y + rect.y0, y + rect.y1)
    return Rect.of(x0, y0, x1, y1)


def arrange(rows):
    """Flat shapes of rows of (name, width, shapes, flip_x) cells, every odd row mirrored about the rail it shares
    with the row below, and the owner of each tap rectangle."""
    flat = {layer: [] for layer in MEASURED}
    owners = {}
    for index, row in enumerate(rows):
        x = 0.0
        for name, width, shapes, flip_x in row:
            for layer in MEASURED:
                for rect in shapes[layer]:
                    placed = _placed(rect, x, index * TEMPLATE.height, width, flip_x, index % 2 == 1)
                    flat[layer].append(placed)
                    if layer == "tap":
                        owners[placed] = f"{name} in row {index} at x = {x:.2f}"
            x = round(x + width, 3)
    return flat, owners


def _enclosure(rect, holders):
    # The largest margin on the grid that the union of holders keeps around rect. Growing rect with square
    # corners reads no more than the Euclidean margin at an inner corner of the implant.
    near = [other for other in holders if other.spacing(rect) < LARGEST + GRID]
    low, high = 0, round(LARGEST / GRID)
    if not covered(rect, near):
        raise ValueError(f"{rect} is not inside its implant")
    while low < high:
        middle = (low + high + 1) // 2
        if covered(rect.grown(middle * GRID), near):
            low = middle
        else:
            high = middle - 1
    return round(low * GRID, 3)


def row_margins(flat):
    """(layer, rect, implant, enclosure, spacing to the opposite implant, spacing to other diffusion) in um; the
    last is measured for taps only, and is None for diffusion."""
    margins = []
    for layer in ("diff", "tap"):
        for rect in flat[layer]:
            implants = [name for name in ("nsdm", "psdm") if any(rect.overlaps(other) for other in flat[name])]
            if len(implants) != 1:
                raise ValueError(f"{layer} {rect} lies under {' and '.join(implants) or 'no implant'}")
            (own,) = implants
            opposite = "psdm" if own == "nsdm" else "nsdm"
            enclosure = _enclosure(rect, flat[own])
            spacing = min((rect.spacing(other) for other in flat[opposite]), default=math.inf)
            diffusion = None
            if layer == "tap":
                others = [other for name in ("diff", "tap") for other in flat[name] if other is not rect]
                diffusion = round(min((rect.spacing(other) for other in others), default=math.inf), 3)
            margins.append((layer, rect, own, enclosure, round(spacing, 3), diffusion))
    return margins


def row_misses(margins, owners):
    """Each rule that a tap or diffusion misses, with the worst figure and where it lies, worst first."""
    worst = {}
    for layer, rect, own, enclosure, spacing, diffusion in margins:
        where = owners.get(rect, f"{layer} at ({rect.x0:.3f}, {rect.y0:.3f})")
        figures = [(f"{own[0]}sd.5{'a' if layer == 'diff' else 'b'}", enclosure),
                   (f"{'p' if own == 'nsdm' else 'n'}sd.7", spacing)]
        if diffusion is not None:
            figures.append(("difftap.3", diffusion))
        for name, value in figures:
            if value < rule(name) - 1e-9 and (name not in worst or value < worst[name][0]):
                worst[name] = (value, where)
    return [f"{name} {value:.3f} ({where})" for name, (value, where) in sorted(worst.items(), key=lambda item: item[1][0])]


def cell_shapes(layout):
    """Flat shapes of one laid-out cell alone, and no owners."""
    return arrange([[(layout.name, layout.width, {layer: layout.on(layer) for layer in MEASURED}, False)]])

