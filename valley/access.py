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


def access_points(pin, met1, template=TEMPLATE):
    half = rule("ct.1") / 2
    x = snap((pin.x0 + pin.x1) / 2)
    points = []
    for y in template.met1_tracks():
        mcon = Rect.of(x - half, y - half, x + half, y + half)
        if not pin.contains(mcon):
            continue
        pad = landing(x, y)
        if all(pad.spacing(other) >= rule("m1.2") - 1e-9 and not pad.overlaps(other) for other in met1):
            points.append((x, y))
    return points
