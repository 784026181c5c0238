from dataclasses import dataclass

from .base import Primitive
from .geometry import Layout, Rect, centred, fmt, on_grid, snap
from .mos import ParameterError, tag

FLAVOURS = {
    "cap_mim_m3_1": {"wmin": 2.0, "lmin": 2.0, "wmax": 30.0, "lmax": 30.0},
}

# KIT GENERATOR RULES (um), from sky130::sky130_fd_pr__cap_mim_m3_1_draw
BOT_SURROUND = 0.2
CAP_SURROUND = 0.2
TOP_SURROUND = 0.005
END_SPACING = 1.2
END_SURROUND = 0.1
CONTACT = 0.32
METAL_SURROUND = 0.08
CAP_SPACING = 1.2

# WIRING (um)
BUS_WIDTH = 0.6
TAB_WIDTH = 2.0
SPINE_WIDTH = 1.0
SPINE_GAP = 0.3
PIN_HEIGHT = 1.0
OVERLAP = 0.1        # a dummy's bridge into its plate and its strip


@dataclass(frozen=True)
class Capacitor:
    """One schematic MiM unit, top plate first as in the kit's subcircuit."""
    name: str
    top: str
    bottom: str
    model: str
    w: float
    l: float

    @property
    def line(self):
        return f"X{self.name} {self.top} {self.bottom} {self.model} w={fmt(self.w)} l={fmt(self.l)}"


@dataclass(frozen=True)
class MimUnit:
    """One MiM unit drawn by the kit's generator, as its own Magic cell.

    The generator centres its bounding box, which reaches further to the right
    (over the bottom-plate contact), so the capacitor sits left of the cell origin
    by device_x. Every rectangle below is taken from the capacitor's centre.
    """
    flavour: str
    w: float
    l: float

    @property
    def model(self):
        return "sky130_fd_pr__" + self.flavour

    @property
    def name(self):
        return f"sf_{self.flavour}_w{tag(self.w)}_l{tag(self.l)}"

    @property
    def parameters(self):
        return f"w {fmt(self.w)} l {fmt(self.l)} nx 1 ny 1"

    @property
    def reach(self):
        """Capacitor edge to the right edge of the bottom plate."""
        return BOT_SURROUND + END_SPACING + CONTACT / 2 + END_SURROUND

    @property
    def device_x(self):
        return snap(-(self.reach - BOT_SURROUND) / 2)

    @property
    def capacitor(self):
        return centred(0, 0, self.w, self.l)

    @property
    def top_plate(self):
        inset = CAP_SURROUND - TOP_SURROUND
        return centred(0, 0, self.w - 2 * inset, self.l - 2 * inset)

    @property
    def bottom_plate(self):
        return Rect(-self.w / 2 - BOT_SURROUND, -self.l / 2 - BOT_SURROUND,
                    self.w / 2 + self.reach, self.l / 2 + BOT_SURROUND)

    @property
    def contact(self):
        """The via3 column that brings the bottom plate up to metal4."""
        length = self.l + 2 * BOT_SURROUND - 2 * END_SURROUND - METAL_SURROUND
        return centred(self.w / 2 + BOT_SURROUND + END_SPACING, 0, CONTACT, length)

    @property
    def strip(self):
        return self.contact.grow(METAL_SURROUND)

    def bbox(self):
        """In the unit cell's own coordinates."""
        return self.bottom_plate.moved(self.device_x, 0)


class MimArray(Primitive):
    """cap_mim_m3_1 units in rows and columns inside a ring of dummy units.

    The bottom plates are one metal3 sheet. The top plates of the active units join
    metal4 buses in the gaps between rows, which leave through the left spine. Each
    dummy has its top plate bridged to its own bottom contact, so the whole ring is on BOT.
    """

    ports = ("TOP", "BOT")

    def __init__(self, rows, columns, w=10.0, l=10.0, flavour="cap_mim_m3_1", name=None):
        for label, count in (("rows", rows), ("columns", columns)):
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise ParameterError(f"{label} must be a whole number of at least 1, not {count!r}")
        if flavour not in FLAVOURS:
            raise ParameterError(f"unknown capacitor flavour '{flavour}'; known: {', '.join(sorted(FLAVOURS))}")
        limits = FLAVOURS[flavour]
        for label, value, low, high in (("width", w, limits["wmin"], limits["wmax"]),
                                        ("length", l, limits["lmin"], limits["lmax"])):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ParameterError(f"unit {label} must be a number of um, not {value!r}")
            if value < low - 1e-9:
                raise ParameterError(f"unit {label} {value} um is under the {low} um minimum of {flavour}")
            if value > high + 1e-9:
                raise ParameterError(f"unit {label} {value} um is over the {high} um maximum of {flavour}")
            if not on_grid(value):
                raise ParameterError(f"unit {label} {value} um is not on the 0.01 um grid")
        self.rows, self.columns = rows, columns
        self.w, self.l, self.flavour = float(w), float(l), flavour
        self.unit = MimUnit(flavour, self.w, self.l)
        self._name = name

    @property
    def name(self):
        return self._name or f"sf_mim_{self.columns}x{self.rows}_w{tag(self.w)}_l{tag(self.l)}"

    @property
    def pitch_x(self):
        return snap(self.unit.bottom_plate.width + END_SPACING)

    @property
    def pitch_y(self):
        return snap(self.unit.bottom_plate.height + CAP_SPACING)

    def unit_x(self, column):
        """Capacitor centre of column 0 to columns + 1, the ring's columns included."""
        return snap((column - (self.columns + 1) / 2) * self.pitch_x)

    def unit_y(self, row):
        return snap((row - (self.rows + 1) / 2) * self.pitch_y)

    def gap_y(self, gap):
        """Centre of the space between rows gap - 1 and gap."""
        return snap((gap - 1 - self.rows / 2) * self.pitch_y)

    def is_dummy(self, column, row):
        return column in (0, self.columns + 1) or row in (0, self.rows + 1)

    def sites(self):
        """(column, row, dummy) for every unit, active units first."""
        every = [(column, row) for row in range(self.rows + 2) for column in range(self.columns + 2)]
        active = [(column, row, False) for column, row in every if not self.is_dummy(column, row)]
        ring = [(column, row, True) for column, row in every if self.is_dummy(column, row)]
        return active + ring

    # SCHEMATIC
    def devices(self):
        devices, counts = [], {False: 0, True: 0}
        for _, _, dummy in self.sites():
            counts[dummy] += 1
            if dummy:
                devices.append(Capacitor(f"DUMMY{counts[dummy]}", "BOT", "BOT", self.unit.model, self.w, self.l))
            else:
                devices.append(Capacitor(f"C{counts[dummy]}", "TOP", "BOT", self.unit.model, self.w, self.l))
        return devices

    def fingers(self):
        return [self.unit]

    # LAYOUT
    def extent(self):
        """The bottom-plate sheet under every unit."""
        unit = self.unit.bottom_plate
        return Rect(self.unit_x(0) + unit.x0, self.unit_y(0) + unit.y0,
                    self.unit_x(self.columns + 1) + unit.x1, self.unit_y(self.rows + 1) + unit.y1)

    def spines(self):
        sheet = self.extent()
        left = sheet.x0 - SPINE_GAP
        top_spine = Rect(snap(left - SPINE_WIDTH), sheet.y0, snap(left), sheet.y1)
        strip_x0 = self.unit_x(self.columns + 1) + self.unit.strip.x0
        bottom_spine = Rect(snap(strip_x0), sheet.y0, snap(strip_x0 + SPINE_WIDTH), sheet.y1)
        return top_spine, bottom_spine

    def layout(self):
        cell = Layout(self.name)
        unit = self.unit
        sheet = self.extent()
        top_spine, bottom_spine = self.spines()

        # UNITS
        for column, row, dummy in self.sites():
            x, y = self.unit_x(column), self.unit_y(row)
            cell.place(unit.name, snap(x - unit.device_x), y, unit.bbox())
            plate = unit.top_plate.moved(x, y)
            if dummy:
                strip = unit.strip.moved(x, y)
                cell.paint("metal4", Rect(plate.x1 - OVERLAP, plate.y0, strip.x0 + OVERLAP, plate.y1))
                continue
            tab = min(TAB_WIDTH, plate.width)
            for gap in (row, row + 1):
                bus = self.gap_y(gap)
                cell.paint("metal4", Rect(snap(x - tab / 2), min(bus, plate.cy), snap(x + tab / 2), max(bus, plate.cy)))

        # BOTTOM PLATE
        cell.paint("metal3", sheet)
        cell.paint("metal4", bottom_spine)

        # TOP BUSES
        bus_end = self.unit_x(self.columns + 1) + unit.capacitor.x1
        for gap in range(1, self.rows + 2):
            y = self.gap_y(gap)
            cell.paint("metal4", Rect(top_spine.x0, y - BUS_WIDTH / 2, snap(bus_end), y + BUS_WIDTH / 2))
        cell.paint("metal4", top_spine)

        # PINS
        for net, spine in (("TOP", top_spine), ("BOT", bottom_spine)):
            cell.pin(net, "metal4", Rect(spine.x0, -PIN_HEIGHT / 2, spine.x1, PIN_HEIGHT / 2))
        return cell
