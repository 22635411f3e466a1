# SKY130 rules and the cell template

from dataclasses import dataclass


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    text: str


# GDS layer and datatype of every layer that the cells draw
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "areaid.sc": (81, 4),
}

# names as the kit's KLayout deck or Magic's sky130A.tech write them
_RULES = [
    Rule("difftap.1", 0.15, "diff and tap width"),
    Rule("difftap.3", 0.27, "diff and tap spacing"),
    Rule("difftap.8", 0.18, "n-well enclosure of p diffusion"),
    Rule("difftap.9", 0.34, "n-well spacing to n diffusion"),
    Rule("difftap.10", 0.18, "n-well enclosure of n tap"),
    Rule("difftap.11", 0.13, "n-well spacing to p tap"),
    Rule("poly.1a", 0.15, "poly width"),
    Rule("poly.2", 0.21, "poly spacing"),
    Rule("poly.4", 0.075, "poly spacing to diffusion"),
    Rule("poly.7", 0.25, "diffusion overhang of a gate"),
    Rule("poly.8", 0.13, "poly overhang of a gate"),
    Rule("npc.1", 0.27, "npc width"),
    Rule("npc.2", 0.27, "npc spacing"),
    Rule("licon.1", 0.17, "licon size"),
    Rule("licon.2", 0.17, "licon spacing"),
    Rule("licon.5a", 0.04, "diffusion enclosure of licon"),
    Rule("licon.5c", 0.06, "diffusion enclosure of licon in one direction"),
    Rule("licon.6", 0.1, "npc enclosure of a poly licon, as Magic grows NPC; the KLayout deck asks 0.045 um in the core"),
    Rule("licon.7", 0.12, "tap enclosure of licon in one direction"),
    Rule("licon.8", 0.05, "poly enclosure of a poly licon"),
    Rule("licon.8a", 0.08, "poly enclosure of a poly licon in one direction"),
    Rule("licon.11", 0.055, "diffusion licon spacing to a gate"),
    Rule("licon.14", 0.19, "poly licon spacing to diffusion"),
    Rule("licon.9 + psdm.5a", 0.235, "poly licon spacing to p diffusion"),
    Rule("li.1", 0.17, "li1 width"),
    Rule("li.3", 0.17, "li1 spacing"),
    Rule("li.5", 0.08, "li1 enclosure of licon in one direction"),
    Rule("li.6", 0.0561, "li1 area"),
    Rule("ct.1", 0.17, "mcon size"),
    Rule("ct.2", 0.19, "mcon spacing"),
    Rule("m1.1", 0.14, "met1 width"),
    Rule("m1.2", 0.14, "met1 spacing"),
    Rule("m1.4", 0.03, "met1 enclosure of mcon"),
    Rule("m1.5", 0.06, "met1 enclosure of mcon in one direction"),
    Rule("m1.6", 0.083, "met1 area"),
    Rule("nwell.1", 0.84, "n-well width"),
    Rule("nwell.2a", 1.27, "n-well spacing"),
    Rule("nsd.1", 0.38, "nsdm spacing"),
    Rule("nsd.2", 0.38, "nsdm width"),
    Rule("nsd.5a", 0.125, "nsdm enclosure of n diffusion"),
    Rule("nsd.5b", 0.125, "nsdm enclosure of n tap, from the kit's rule manual; neither deck checks it"),
    Rule("nsd.7", 0.13, "nsdm spacing to p diffusion or p tap, from the kit's rule manual; neither deck checks it"),
    Rule("nsd.10b", 0.07011, "n tap area"),
    Rule("psd.1", 0.38, "psdm spacing"),
    Rule("psd.2", 0.38, "psdm width"),
    Rule("psd.5a", 0.125, "psdm enclosure of p diffusion"),
    Rule("psd.5b", 0.125, "psdm enclosure of p tap, from the kit's rule manual; neither deck checks it"),
    Rule("psd.7", 0.13, "psdm spacing to n diffusion or n tap, from the kit's rule manual; neither deck checks it"),
    Rule("psd.10b", 0.07011, "p tap area"),
    Rule("hvtp.1", 0.38, "hvtp width"),
    Rule("hvtp.2", 0.38, "hvtp spacing"),
    Rule("hvtp.3", 0.18, "hvtp enclosure of a p gate, from the kit's rule manual; neither deck checks it"),
    Rule("device.w", 0.42, "least W of nfet_01v8 and pfet_01v8_hvt (model bins)"),
    Rule("device.w_special", 0.36, "least W of special_nfet_01v8 (model bins)"),
    Rule("device.l", 0.15, "gate length of every device"),
]

RULES = {rule.name: rule for rule in _RULES}


def rule(name):
    return RULES[name].value


GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Template:
    pitch: float
    tracks: int
    site_width: float
    site_name: str
    rail_met1: float
    rail_li1: float
    n_row_height: float
    nwell_bottom: float
    nwell_overhang: float
    implant_overhang: float

    @property
    def height(self):
        return snap(self.pitch * self.tracks)

    @property
    def gate_margin(self):
        return snap(rule("poly.8") + rule("poly.2") / 2)

    @property
    def edge_margin(self):
        return snap(rule("difftap.3") / 2)

    @property
    def n_row(self):
        bottom = self.gate_margin
        return (bottom, snap(bottom + self.n_row_height))

    @property
    def contact_row(self):
        bottom = snap(self.n_row[1] + rule("licon.14"))
        return (bottom, snap(bottom + rule("licon.1")))

    @property
    def p_row(self):
        bottom = snap(self.contact_row[1] + rule("licon.9 + psdm.5a"))
        return (bottom, snap(self.height - self.gate_margin))

    @property
    def poly_pad(self):
        low, high = self.contact_row
        return (snap(low - rule("licon.8a")), snap(high + rule("licon.8a")))

    @property
    def npc(self):
        low, high = self.contact_row
        return (snap(low - rule("licon.6")), snap(high + rule("licon.6")))

    @property
    def nsdm(self):
        return (-self.implant_overhang, snap(self.n_row[1] + rule("nsd.5a")))

    @property
    def psdm(self):
        return (snap(self.p_row[0] - rule("psd.5a")), snap(self.height + self.implant_overhang))

    @property
    def hvtp(self):
        return (snap(self.p_row[0] - rule("hvtp.3")), self.height)

    @property
    def nwell(self):
        return (self.nwell_bottom, snap(self.height + self.nwell_overhang))

    @property
    def li1_span(self):
        half = self.rail_li1 / 2
        return (snap(half + rule("li.3")), snap(self.height - half - rule("li.3")))

    def track_x(self, index):
        return snap(self.site_width / 2 + self.site_width * index)

    def track_y(self, index):
        return snap(self.pitch / 2 + self.pitch * index)

    def li1_tracks(self, sites):
        return [self.track_x(k) for k in range(sites)]

    def met1_tracks(self):
        return [self.track_y(j) for j in range(self.tracks)]

    def check(self):
        # derive the row budget and fail where it does not fit
        problems = []
        n_low, n_high = self.n_row
        p_low, p_high = self.p_row
        least = rule("device.w")
        if n_high - n_low < least - 1e-9:
            problems.append(f"n row {n_high - n_low:.3f} um is under device.w {least}")
        if p_high - p_low < least - 1e-9:
            problems.append(f"p row {p_high - p_low:.3f} um is under device.w {least}")
        if self.nwell_bottom < n_high + rule("difftap.9") - 1e-9:
            problems.append("n-well edge is too close to the n row (difftap.9)")
        if self.nwell_bottom > p_low - rule("difftap.8") + 1e-9:
            problems.append("n-well edge does not enclose the p row (difftap.8)")
        if self.nsdm[1] > self.psdm[0] + 1e-9:
            problems.append("nsdm and psdm overlap in the logic profile")
        if self.hvtp[1] - self.hvtp[0] < rule("hvtp.1") - 1e-9:
            problems.append("hvtp band is under hvtp.1")
        if self.npc[0] - n_high < 0.09 - 1e-9:
            problems.append("npc strip is too close to the n gates")
        if self.rail_li1 < rule("li.1") - 1e-9:
            problems.append("li1 rail is under li.1")
        if problems:
            raise TemplateError("template does not fit: " + "; ".join(problems))
        return self


TEMPLATE = Template(
    pitch=0.34,
    tracks=7,
    site_width=0.46,
    site_name="unitvs",
    rail_met1=0.48,
    rail_li1=0.17,
    n_row_height=0.52,
    nwell_bottom=1.135,
    nwell_overhang=0.19,
    implant_overhang=0.19,
).check()


# TAP_1 profile, with nsdm and psdm swapped about the well edge
# The taps sit in the middle of two sites. One site cannot hold a p tap: its psdm spans only 0.19 to 0.845 um
# beside a logic cell's psdm, so licon.7 along the row's height leaves the tap short of psd.5b and nsd.7, and
# licon.7 across the row needs 0.41 um of tap where one site leaves 0.19 um inside difftap.3.
@dataclass(frozen=True)
class TapProfile:
    sites: int = 2
    p_tap: tuple = (0.32, 0.72)
    n_tap: tuple = (1.40, 2.06)
    p_width: float = 0.42
    n_width: float = 0.17
    nsdm: tuple = ((-0.19, 0.19), (1.265, 2.19))
    psdm: tuple = ((0.19, 0.845), (2.19, 2.57))


TAP_PROFILE = TapProfile()


def _implant_margins(span, side, own, opposite):
    # least enclosure by its own implant band and least spacing to the opposite one, taking a neighbour's
    # opposite implant to reach the cell side
    holders = [band for band in own if band[0] <= span[0] + 1e-9 and span[1] <= band[1] + 1e-9]
    if not holders:
        return None, None
    enclosure = min(side, span[0] - holders[0][0], holders[0][1] - span[1])
    spacing = min([side] + [max(band[0], span[0]) - min(band[1], span[1]) for band in opposite])
    return snap(enclosure), snap(spacing)


def check_tap_profile(template=TEMPLATE, profile=TAP_PROFILE):
    problems = []
    cell_width = profile.sites * template.site_width
    taps = (("p", profile.p_tap, profile.p_width, profile.psdm, profile.nsdm, "psd.5b", "nsd.7", "psd.10b"),
            ("n", profile.n_tap, profile.n_width, profile.nsdm, profile.psdm, "nsd.5b", "psd.7", "nsd.10b"))
    for kind, span, width, own, opposite, enclose, space, area in taps:
        side = snap((cell_width - width) / 2)
        if (span[1] - span[0]) * width < rule(area) - 1e-9:
            problems.append(f"{kind} tap area {(span[1] - span[0]) * width:.4f} um2 is under {area}")

        # half of difftap.3 to each side, and to the tap mirrored across its rail
        rail = span[0] if kind == "p" else template.height - span[1]
        if side < template.edge_margin - 1e-9:
            problems.append(f"{kind} tap is {side:.3f} um from the cell side, under half of difftap.3")
        if 2 * rail < rule("difftap.3") - 1e-9:
            problems.append(f"{kind} tap is {rail:.3f} um from its rail, under half of difftap.3")

        # a neighbour's opposite implant may reach the cell side
        enclosure, spacing = _implant_margins(span, side, own, opposite)
        if enclosure is None:
            problems.append(f"{kind} tap lies in no single {'psdm' if kind == 'p' else 'nsdm'} band")
        elif enclosure < rule(enclose) - 1e-9:
            problems.append(f"{kind} tap has {enclosure:.3f} um of its implant, under {enclose}")
        if spacing is not None and spacing < rule(space) - 1e-9:
            problems.append(f"{kind} tap is {spacing:.3f} um from the opposite implant, under {space}")

        # licon.7 along one axis, with the licon in the middle
        along = (span[1] - span[0] - rule("licon.1")) / 2
        across = (width - rule("licon.1")) / 2
        if max(along, across) < rule("licon.7") - 1e-9:
            problems.append(f"{kind} tap encloses its licon by {max(along, across):.3f} um, under licon.7")

    if profile.p_tap[1] > template.nwell_bottom - rule("difftap.11") + 1e-9:
        problems.append("p tap is too close to the n-well (difftap.11)")
    if profile.n_tap[0] < template.nwell_bottom + rule("difftap.10") - 1e-9:
        problems.append("n tap is not enclosed by the n-well (difftap.10)")
    for layer, spans, logic, least in (("nsdm", profile.nsdm, template.nsdm, rule("nsd.1")),
                                        ("psdm", profile.psdm, template.psdm, rule("psd.1"))):
        for span in spans:
            gap = max(span[0], logic[0]) - min(span[1], logic[1])
            if 1e-9 < gap < least - 1e-9:
                problems.append(f"tap {layer} {span} is {gap:.3f} um from the logic {layer} beside it")
    if problems:
        raise TemplateError("tap profile does not fit: " + "; ".join(problems))
    return profile


check_tap_profile()


# drawable widths of each row

# Cap the fingers so that the drawable ranges end, and refuse a wider device.
MOST_FINGERS = 8


def grid_units(value):
    return round(value / GRID)


def row_units(kind, template=TEMPLATE):
    if kind not in ("n", "p"):
        raise TemplateError(f"no {kind!r} row; the rows are n and p")
    low, high = template.n_row if kind == "n" else template.p_row
    return grid_units(high - low)


def split_units(units, count, least, most):
    """Finger widths in grid units that add up to units, each from least to most, or None."""
    # where equal fingers miss the grid, the last ones take one more unit each
    base, rest = divmod(units, count)
    fingers = [base] * (count - rest) + [base + 1] * rest
    if least <= fingers[0] and fingers[-1] <= most:
        return fingers
    return None


def _least_width(kind, special):
    if special and kind != "n":
        raise TemplateError("special_nfet_01v8 is drawn only in the n row")
    return rule("device.w_special") if special else rule("device.w")


def finger_count(kind, w, template=TEMPLATE, special=False):
    """The fewest fingers in which the folder draws a device of W um, or None where it cannot."""
    row = row_units(kind, template)
    least = _least_width(kind, special)
    if not isinstance(w, (int, float)) or w != w:
        raise TemplateError(f"W = {w!r} is not a width in um")

    # draw only on the grid, whole or folded
    units = grid_units(w)
    if abs(units * GRID - w) > 1e-9:
        return None
    if least - 1e-9 <= w <= row * GRID + 1e-9:
        return 1

    # never split special_nfet_01v8
    if special or w < least:
        return None
    for count in range(2, MOST_FINGERS + 1):
        if split_units(units, count, grid_units(least), row):
            return count
    return None


def drawable(kind, template=TEMPLATE, special=False):
    """Ranges of W in um on the grid as (least, most, fingers), each drawn in its fewest fingers."""
    ranges = []
    first = grid_units(_least_width(kind, special))
    for units in range(first, MOST_FINGERS * row_units(kind, template) + 1):
        w = round(units * GRID, 3)
        count = finger_count(kind, w, template, special)
        if count is None:
            continue
        if ranges and ranges[-1][2] == count and grid_units(ranges[-1][1]) == units - 1:
            ranges[-1] = (ranges[-1][0], w, count)
        else:
            ranges.append((w, w, count))
    return ranges


def nearest_drawable(kind, w, template=TEMPLATE, special=False):
    """The nearest drawable widths at or below and at or above W um, either None where there is none."""
    if finger_count(kind, w, template, special) is not None:
        return w, w
    below = above = None
    for least, most, _ in drawable(kind, template, special):
        if most < w - 1e-9:
            below = most
        elif least > w + 1e-9:
            above = least
            break
        else:
            # step to the grid from an off-grid W inside a range of fingers
            units = int(w / GRID)
            return round(units * GRID, 3), round((units + 1) * GRID, 3)
    return below, above
