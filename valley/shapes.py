# Rectangles and the layout that stages hand on

from dataclasses import dataclass, field

from valley.tech import snap


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @staticmethod
    def of(x0, y0, x1, y1):
        return Rect(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))

    @property
    def width(self):
        return snap(self.x1 - self.x0)

    @property
    def height(self):
        return snap(self.y1 - self.y0)

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)

    def grown(self, margin):
        return Rect.of(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def overlaps(self, other):
        return self.x0 < other.x1 - 1e-9 and other.x0 < self.x1 - 1e-9 and self.y0 < other.y1 - 1e-9 and other.y0 < self.y1 - 1e-9

    def contains(self, other):
        return (self.x0 <= other.x0 + 1e-9 and self.y0 <= other.y0 + 1e-9
                and other.x1 <= self.x1 + 1e-9 and other.y1 <= self.y1 + 1e-9)

    def intersection(self, other):
        if not self.overlaps(other):
            return None
        return Rect.of(max(self.x0, other.x0), max(self.y0, other.y0), min(self.x1, other.x1), min(self.y1, other.y1))

    def spacing(self, other):
        dx = max(0.0, max(self.x0, other.x0) - min(self.x1, other.x1))
        dy = max(0.0, max(self.y0, other.y0) - min(self.y1, other.y1))
        return (dx * dx + dy * dy) ** 0.5


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass
class Layout:
    name: str
    width: float
    height: float
    role: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    picks: dict = field(default_factory=dict)
    least: int = None

    def add(self, layer, rect, net=None):
        self.shapes.append((layer, rect))
        if net is not None:
            self.nets.setdefault(net, []).append((layer, rect))

    def on(self, layer):
        return [rect for name, rect in self.shapes if name == layer]
