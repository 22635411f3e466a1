# Magic layout view

from bisect import bisect_left

from valley.tech import TEMPLATE, rule
from valley.write import LEF_CLASSES, write_text

UNIT = 0.005
CONTACTS = {"ndiff": "ndiffc", "pdiff": "pdiffc", "psubdiff": "psubdiffcont",
            "nsubdiff": "nsubdiffcont", "poly": "polycont"}

# Magic makes nsdm, psdm and hvtp from the diffusion and device types, and npc from
# polycont, and it has no type for areaid.sc. These go in mask hints, which Magic
# adds to the layers it makes, so that the drawn bands survive.
HINTS = {"nsdm": "NSDM", "psdm": "PSDM", "hvtp": "HVTP", "npc": "NPC", "areaid.sc": "STDCELL"}
PAINT = ("nwell", "pwell.pin", "diff", "tap", "poly", "licon", "li1", "mcon", "met1")
CLASSES = ("nsdm", "psdm", "hvtp")
PINS = {"li1.pin": "locali", "met1.pin": "metal1", "nwell.pin": "nwell", "pwell.pin": "pwell"}
LABELS = {"li1.label": "locali", "met1.label": "metal1", "nwell.label": "nwell", "pwell.label": "pwell"}

# section order as Magic writes them
ORDER = ("nwell", "pwell", "nmos", "scnmos", "pmos", "pmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc",
         "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont", "poly", "polycont",
         "locali", "viali", "metal1")
SUPPLIES = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
LABEL_SIZE = 100


class MagError(ValueError):
    def __init__(self, cell, layer, where, problem):
        super().__init__(f"{cell}: {layer} {where}: {problem}")
        self.cell = cell
        self.layer = layer


def _where(rect):
    return f"rect ({rect.x0:.3f}, {rect.y0:.3f}) ({rect.x1:.3f}, {rect.y1:.3f})"


def _unit(value):
    units = value / UNIT
    whole = round(units)
    return whole if abs(units - whole) < 1e-6 else None


def _units(cell, layer, rect):
    corners = [_unit(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1)]
    if None in corners:
        raise MagError(cell, layer, _where(rect), f"is off Magic's {UNIT} um grid")
    if corners[2] <= corners[0] or corners[3] <= corners[1]:
        raise MagError(cell, layer, _where(rect), "is empty")
    return tuple(corners)


class _Grid:
    def __init__(self, boxes):
        self.xs = sorted({x for box in boxes for x in (box[0], box[2])})
        self.ys = sorted({y for box in boxes for y in (box[1], box[3])})

    def cells(self, box):
        columns = range(bisect_left(self.xs, box[0]), bisect_left(self.xs, box[2]))
        rows = range(bisect_left(self.ys, box[1]), bisect_left(self.ys, box[3]))
        return [(i, j) for i in columns for j in rows]


def _merge(cells, grid):
    # join runs along x, then stack equal runs along y
    runs = {}
    for i, j in sorted(cells, key=lambda cell: (cell[1], cell[0])):
        row = runs.setdefault(j, [])
        if row and row[-1][1] == i:
            row[-1][1] = i + 1
        else:
            row.append([i, i + 1])
    open_boxes = {}
    done = []
    for j in sorted(runs):
        next_open = {}
        for low, high in runs[j]:
            box = open_boxes.pop((low, high), None)
            if box is not None and box[3] == grid.ys[j]:
                box[3] = grid.ys[j + 1]
            else:
                if box is not None:
                    done.append(box)
                box = [grid.xs[low], grid.ys[j], grid.xs[high], grid.ys[j + 1]]
            next_open[(low, high)] = box
        done.extend(open_boxes.values())
        open_boxes = next_open
    done.extend(open_boxes.values())
    return sorted(tuple(box) for box in done)


def _paint(layout, shapes):
    cell = layout.name
    grid = _Grid([box for layer in PAINT + CLASSES for _, box in shapes[layer]])
    cover = {}
    for layer in PAINT + CLASSES:
        for rect, box in shapes[layer]:
            for point in grid.cells(box):
                cover.setdefault(point, {}).setdefault(layer, rect)

    types = {}
    contacts = {}

    def fail(point, layer, problem):
        raise MagError(cell, layer, _where(cover[point][layer]), problem)

    for point in sorted(cover):
        here = cover[point]

        # well plane, with pwell under the VNB pin as Magic reads it from GDS
        if "nwell" in here and "pwell.pin" in here:
            fail(point, "pwell.pin", "lies in nwell")
        if "nwell" in here:
            types.setdefault("nwell", []).append(point)
        if "pwell.pin" in here:
            types.setdefault("pwell", []).append(point)

        # active plane, typed by implant
        active = None
        if "diff" in here and "tap" in here:
            fail(point, "tap", "overlaps diff")
        layer = "diff" if "diff" in here else "tap" if "tap" in here else None
        if layer is not None:
            implants = [name for name in ("nsdm", "psdm") if name in here]
            if len(implants) != 1:
                fail(point, layer, "needs exactly one of nsdm and psdm")
            n_type = implants == ["nsdm"]
            if layer == "tap" and "poly" in here:
                fail(point, "poly", "crosses tap")
            if layer == "tap":
                active = "nsubdiff" if n_type else "psubdiff"
            elif "poly" not in here:
                active = "ndiff" if n_type else "pdiff"
            elif "licon" in here:
                fail(point, "licon", "lies on a gate")
            elif n_type:
                # Magic extracts a standard-cell nfet under 0.42 um as special_nfet_01v8
                special = here["diff"].height < rule("device.w") - 1e-9
                active = "scnmos" if special else "nmos"
            else:
                active = "pmoshvt" if "hvtp" in here else "pmos"
        elif "poly" in here:
            active = "poly"
        if "licon" in here:
            if active not in CONTACTS:
                fail(point, "licon", "lies on no diff, tap or poly")
            if "li1" not in here:
                fail(point, "licon", "is not covered by li1")
            active = CONTACTS[active]
            contacts.setdefault(here["licon"], set()).add(active)
        if active is not None:
            types.setdefault(active, []).append(point)

        # locali and metal1 planes
        if "mcon" in here:
            if "li1" not in here or "met1" not in here:
                fail(point, "mcon", "is not covered by both li1 and met1")
            types.setdefault("viali", []).append(point)
        elif "li1" in here and "licon" not in here:
            types.setdefault("locali", []).append(point)
        if "met1" in here and "mcon" not in here:
            types.setdefault("metal1", []).append(point)

    # one contact type under each cut
    for rect, kinds in contacts.items():
        if len(kinds) > 1:
            raise MagError(cell, "licon", _where(rect), f"lies on more than one of {', '.join(sorted(kinds))}")
    return {name: _merge(points, grid) for name, points in types.items()}


def _check_cuts(layout, shapes):
    # keep cuts apart and square, because Magic lays its own cuts into each contact area
    for layer, size in (("licon", rule("licon.1")), ("mcon", rule("ct.1"))):
        side = _unit(size)
        boxes = shapes[layer]
        for index, (rect, box) in enumerate(boxes):
            if box[2] - box[0] != side or box[3] - box[1] != side:
                raise MagError(layout.name, layer, _where(rect), f"is not a {size} um square cut")
            for other, other_box in boxes[:index]:
                touching = (box[0] <= other_box[2] and other_box[0] <= box[2]
                            and box[1] <= other_box[3] and other_box[1] <= box[3])
                if touching and box != other_box:
                    raise MagError(layout.name, layer, _where(rect), f"touches {layer} {_where(other)}")


def _drivers(layout):
    nets = set()
    for pick in layout.picks.values():
        nets.update((pick.device.d, pick.device.s))
    return nets


def _port(name, index, drivers):
    if name in SUPPLIES:
        line = f"port {index} nsew {SUPPLIES[name]} bidirectional"
        return line + " abutment" if name in ("VPWR", "VGND") else line
    return f"port {index} nsew signal {'output' if name in drivers else 'input'}"


def _labels(layout):
    cell = layout.name
    marks = []
    for label in layout.labels:
        where = f"label {label.text} at ({label.x:.3f}, {label.y:.3f})"
        if label.layer not in LABELS:
            raise MagError(cell, label.layer, where, "is on a layer that has no Magic label type")
        x, y = _unit(label.x), _unit(label.y)
        if x is None or y is None:
            raise MagError(cell, label.layer, where, f"is off Magic's {UNIT} um grid")
        marks.append((LABELS[label.layer], label.text, x, y))

    # a pin centred on its label becomes the label's area; any other pin is a second label
    areas = {}
    extra = []
    for layer, rect in layout.shapes:
        if layer not in PINS:
            continue
        box = _units(cell, layer, rect)
        inside = [mark for mark in marks if mark[0] == PINS[layer]
                  and box[0] <= mark[2] <= box[2] and box[1] <= mark[3] <= box[3]]
        if not inside:
            raise MagError(cell, layer, _where(rect), "has no label on it")
        centred = [mark for mark in inside if 2 * mark[2] == box[0] + box[2] and 2 * mark[3] == box[1] + box[3]]
        if centred and centred[0] not in areas:
            areas[centred[0]] = box
        else:
            extra.append((PINS[layer], inside[0][1], box))

    names = sorted({mark[1] for mark in marks})
    index = {name: number for number, name in enumerate(names, 1)}
    drivers = _drivers(layout)
    lines = []
    for mark in marks:
        kind, text, x, y = mark
        box = areas.get(mark, (x, y, x, y))
        lines.append(f"flabel {kind} s {box[0]} {box[1]} {box[2]} {box[3]} 0 FreeSans {LABEL_SIZE} 0 0 0 {text}")
        lines.append(_port(text, index[text], drivers))
    for kind, text, box in extra:
        lines.append(f"rlabel {kind} s {box[0]} {box[1]} {box[2]} {box[3]} 0 {text}")
        lines.append(_port(text, index[text], drivers))
    return lines


def _properties(layout):
    width, height = _unit(layout.width), _unit(layout.height)
    if width is None or height is None:
        size = f"{layout.width} x {layout.height} um"
        raise MagError(layout.name, "boundary", size, f"is off Magic's {UNIT} um grid")
    lines = [
        f"string FIXED_BBOX 0 0 {width} {height}",
        f"string LEFclass {LEF_CLASSES[layout.role]}",
        f"string LEFsite {TEMPLATE.site_name}",
        "string LEFsymmetry X Y",
    ]
    for layer, hint in HINTS.items():
        boxes = [_units(layout.name, layer, rect) for rect in layout.on(layer)]
        if boxes:
            values = " ".join(str(value) for box in boxes for value in box)
            lines.append(f"string MASKHINTS_{hint} {values}")
    return lines


def mag_text(layout):
    cell = layout.name
    known = set(PAINT) | set(CLASSES) | set(HINTS) | set(PINS)
    shapes = {layer: [] for layer in PAINT + CLASSES}
    for layer, rect in layout.shapes:
        if layer not in known:
            raise MagError(cell, layer, _where(rect), "is on a layer that the Magic writer does not know")
        box = _units(cell, layer, rect)
        if layer in shapes:
            shapes[layer].append((rect, box))
    _check_cuts(layout, shapes)
    sections = _paint(layout, shapes)

    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for name in ORDER:
        if name in sections:
            lines.append(f"<< {name} >>")
            lines.extend(f"rect {x0} {y0} {x1} {y1}" for x0, y0, x1, y1 in sections[name])
    lines.append("<< labels >>")
    lines.extend(_labels(layout))
    lines.append("<< properties >>")
    lines.extend(_properties(layout))
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write_mag(layout, path):
    write_text(path, mag_text(layout))
