from dataclasses import dataclass, field

GRID = 0.005

# LAYER RULES (um)
LI_SPACE = 0.17
M1_SPACE = 0.14
M2_SPACE = 0.14
M3_SPACE = 0.3
M1_MIN_AREA = 0.083
VIA1 = 0.26        # via1 tile as Magic draws it
VIA2 = 0.28
MCON = 0.17


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def fmt(value):
    text = f"{snap(value):.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def on_grid(value, step=0.01):
    return abs(value / step - round(value / step)) < 1e-6


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self):
        return Rect(-self.x1, self.y0, -self.x0, self.y1)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def tcl(self):
        return f"{fmt(self.x0)}um {fmt(self.y0)}um {fmt(self.x1)}um {fmt(self.y1)}um"


def centred(cx, cy, width, height):
    return Rect(cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)


@dataclass
class Pin:
    name: str
    layer: str
    rect: Rect


@dataclass(frozen=True)
class Access:
    """A horizontal conductor that a router may reach at either end."""
    name: str
    layer: str
    y: float
    x0: float
    x1: float

    def moved(self, dx, dy):
        return Access(self.name, self.layer, self.y + dy, self.x0 + dx, self.x1 + dx)

    def mirrored(self):
        """Flipped about x = 0, as Magic's orientation h places a cell."""
        return Access(self.name, self.layer, self.y, -self.x1, -self.x0)


@dataclass
class Layout:
    """Drawing operations for one Magic cell, rendered by the cell template."""
    name: str
    operations: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    accesses: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    subcells: list = field(default_factory=list)
    bbox: Rect = None

    def _extend(self, rect):
        self.bbox = rect if self.bbox is None else self.bbox.union(rect)

    def paint(self, layer, rect):
        self.operations.append(("paint", layer, rect))
        self._extend(rect)
        if layer == "nwell":
            self.wells.append(rect)

    def erase(self, layer, rect):
        self.operations.append(("erase", layer, rect))

    def via(self, kind, rect):
        """kind is mcon, via1 or via2; Magic's helpers add the metal enclosure."""
        self.operations.append(("via", kind, rect))
        self._extend(rect.grow(0.06))

    def place(self, cell, x, y, bbox, orientation="0"):
        """Place a cell's origin at (x, y); orientation h flips it about its own x = 0 first."""
        if orientation not in ("0", "h"):
            raise ValueError(f"orientation {orientation} is not placed here")
        self.operations.append(("place", cell, ((x, y), orientation)))
        self.subcells.append(cell)
        self._extend((bbox.mirrored() if orientation == "h" else bbox).moved(x, y))

    def tcl(self, text):
        self.operations.append(("tcl", text, None))

    def pin(self, name, layer, rect):
        self.pins.append(Pin(name, layer, rect))

    def label(self, name, layer, rect):
        """A net name that is not a port."""
        self.labels.append(Pin(name, layer, rect))

    def access(self, name, layer, y, x0, x1):
        self.accesses.append(Access(name, layer, y, x0, x1))

    def pins_named(self, name):
        return [pin for pin in self.pins if pin.name == name]
