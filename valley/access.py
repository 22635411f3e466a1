# Pin access points on the met1 tracks

from valley.shapes import Rect
from valley.tech import TEMPLATE, rule, snap


def rails(width, template=TEMPLATE):
    half = template.rail_met1 / 2
    return [Rect.of(0, -half, width, half), Rect.of(0, template.height - half, width, template.height + half)]


def landing(x, y):
    # met1 pad over one mcon, long enough in x for m1.6
    half = rule("ct.1") / 2
    tall = half + rule("m1.4")
    wide = max(half + rule("m1.5"), snap(rule("m1.6") / (2 * tall) / 2 + 0.0025))
    return Rect.of(x - wide, y - tall, x + wide, y + tall)


def escapes(x, y, template=TEMPLATE):
    """The landing run on along its met1 track to the next li1 track, east and west.

    The block router takes a landing only where met1 can leave it along the track in one direction, so
    a landing walled in by met1 on both sides is no access."""
    pad = landing(x, y)
    reach = template.site_width + rule("m1.1") / 2
    return [Rect.of(pad.x0, pad.y0, x + reach, pad.y1), Rect.of(x - reach, pad.y0, pad.x1, pad.y1)]


def access_points(pin, met1, template=TEMPLATE):
    half = rule("ct.1") / 2
    x = snap((pin.x0 + pin.x1) / 2)
    points = []
    for y in template.met1_tracks():
        mcon = Rect.of(x - half, y - half, x + half, y + half)
        if not pin.contains(mcon):
            continue
        if any(all(run.spacing(other) >= rule("m1.2") - 1e-9 and not run.overlaps(other) for other in met1)
               for run in escapes(x, y, template)):
            points.append((x, y))
    return points
