from dataclasses import dataclass

from .base import Primitive
from .geometry import Layout, Rect, centred, snap
from .mos import ParameterError

SIZES = ("W3p40L3p40",)
RATIOS = (8,)
GRIDS = (3, 5)

# KIT CELL (um), sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 from the unit centre
PITCH = 6.44           # the generator's xstep, where neighbouring collector rings abut
KIT_CENTRE = 3.35      # the generator places the kit cell with its lower left corner on the origin
BASE_RING = 2.225      # centre line of the n-tap ring, locali 2.045 to 2.405
COLLECTOR_RING = 2.97  # centre line of the p-tap ring, locali 2.725 to 3.22
COLLECTOR_EDGE = 3.22

# WIRING (um)
BASE_METAL_HALF = 0.145
COLLECTOR_METAL_HALF = 0.2
CONTACT_HALF = 0.085
CONTACT_REACH = 1.8    # half length of a contact strip along a ring side
BRIDGE_HALF = 0.5
LINE_HALF = 0.4
PIN_LENGTH = 0.4


@dataclass(frozen=True)
class Bipolar:
    """One schematic pnp of a primitive's subcircuit."""
    name: str
    collector: str
    base: str
    emitter: str
    model: str

    @property
    def line(self):
        return f"X{self.name} {self.collector} {self.base} {self.emitter} {self.model}"


@dataclass(frozen=True)
class FixedDevice:
    """A fixed-layout kit device, placed by its generator in a cell of its own."""
    name: str
    model: str
    parameters: str = "nx 1 ny 1"

    def bbox(self):
        return Rect(0, 0, 2 * KIT_CENTRE, 2 * KIT_CENTRE)


class PnpCentroid(Primitive):
    """A 1:8 pnp pair with the single unit in the middle of a 3 x 3 array, optionally in a ring of dummies.

    The collector is the substrate, so C is the same node as every p-tap around the cell.
    A dummy has its emitter and base on B.
    """

    ports = ("E1", "E8", "B", "C")

    def __init__(self, grid=3, ratio=8, size="W3p40L3p40", name=None):
        if size not in SIZES:
            raise ParameterError(f"unknown pnp size '{size}'; known: {', '.join(SIZES)}")
        if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio not in RATIOS:
            raise ParameterError(f"ratio 1:{ratio} is not supported; only 1:8, with the unit in the middle of 3 x 3")
        if not isinstance(grid, int) or isinstance(grid, bool) or grid not in GRIDS:
            raise ParameterError(f"grid {grid!r} is not supported; known: 3 (bare) and 5 (with a dummy ring)")
        self.grid, self.ratio, self.size = grid, ratio, size
        self._name = name
        self.unit = FixedDevice(f"sf_pnp_05v5_{size.lower()}", "sky130_fd_pr__pnp_05v5_" + size)

    @property
    def name(self):
        return self._name or f"sf_pnp_{self.size.split('L')[0].lower()}_1to{self.ratio}_{self.grid}x{self.grid}"

    @property
    def model(self):
        return self.unit.model

    def units(self):
        """Position and role (E1, E8 or dummy) of every unit, row by row from the bottom."""
        half = (self.grid - 1) // 2
        placed = []
        for row in range(-half, half + 1):
            for column in range(-half, half + 1):
                if row == 0 and column == 0:
                    role = "E1"
                elif abs(row) <= 1 and abs(column) <= 1:
                    role = "E8"
                else:
                    role = "dummy"
                placed.append((snap(column * PITCH), snap(row * PITCH), role))
        return placed

    # SCHEMATIC
    def devices(self):
        devices, counts = [], {"E1": 0, "E8": 0, "dummy": 0}
        for _, _, role in self.units():
            counts[role] += 1
        devices.append(Bipolar("Q1", "C", "B", "E1", self.model))
        devices += [Bipolar(f"Q{index + 2}", "C", "B", "E8", self.model) for index in range(counts["E8"])]
        devices += [Bipolar(f"DUMMY{index + 1}", "C", "B", "B", self.model) for index in range(counts["dummy"])]
        return devices

    def fingers(self):
        return [self.unit]

    # LAYOUT
    @property
    def span(self):
        """Distance from the array centre to the outer units' centres."""
        return snap((self.grid - 1) / 2 * PITCH)

    @property
    def edge(self):
        return snap(self.span + COLLECTOR_EDGE)

    def layout(self):
        cell = Layout(self.name)
        units = self.units()
        for x, y, _ in units:
            cell.place(self.unit.name, snap(x - KIT_CENTRE), snap(y - KIT_CENTRE), self.unit.bbox())

        # BASE RINGS AND BRIDGES
        plate = 2 * (BASE_RING + BASE_METAL_HALF)
        for x, y, role in units:
            self._ring(cell, x, y, BASE_RING, BASE_METAL_HALF, CONTACT_REACH)
            if role == "dummy":
                cell.paint("metal1", centred(x, y, plate, plate))
        inner, outer = BASE_RING - BASE_METAL_HALF, PITCH - BASE_RING + BASE_METAL_HALF
        for x, y, _ in units:
            if x < self.span:
                cell.paint("metal1", Rect(x + inner, y - BRIDGE_HALF, x + outer, y + BRIDGE_HALF))
            if y < self.span:
                cell.paint("metal1", Rect(x - BRIDGE_HALF, y + inner, x + BRIDGE_HALF, y + outer))

        # COLLECTOR RING
        reach = self.span + COLLECTOR_RING - 0.4
        self._ring(cell, 0, 0, self.span + COLLECTOR_RING, COLLECTOR_METAL_HALF, reach)

        # E8 LINES
        edge = self.edge
        for y in (-PITCH, PITCH):
            cell.paint("metal2", Rect(-edge, y - LINE_HALF, edge, y + LINE_HALF))
            cell.access("E8", "metal2", y, -edge, edge)
            for x in (-PITCH, 0, PITCH):
                cell.via("via1", centred(x, y, 2.4, 0.5))
        for x in (-PITCH, PITCH):
            cell.paint("metal2", Rect(x - LINE_HALF, -PITCH, x + LINE_HALF, PITCH))
            cell.via("via1", centred(x, 0, 0.5, 2.4))
        cell.pin("E8", "metal2", Rect(-edge, PITCH - LINE_HALF, -edge + PIN_LENGTH, PITCH + LINE_HALF))

        # E1 LINE
        cell.via("via1", centred(0, 0, 1.2, 1.2))
        cell.paint("metal2", centred(0, 0, 1.4, 1.4))
        cell.via("via2", centred(0, 0, 0.6, 0.6))
        cell.paint("metal3", Rect(-edge, -LINE_HALF, edge, LINE_HALF))
        cell.access("E1", "metal3", 0.0, -edge, edge)
        cell.pin("E1", "metal3", Rect(-edge, -LINE_HALF, -edge + PIN_LENGTH, LINE_HALF))

        # B LINES
        # The E8 bars take metal2 in the columns at plus and minus one pitch, so the base stacks keep out of them.
        taps = [0.0] + ([-2 * PITCH, 2 * PITCH] if self.grid == 5 else [])
        for y in (-PITCH / 2, PITCH / 2):
            y = snap(y)
            cell.paint("metal3", Rect(-edge, y - LINE_HALF, edge, y + LINE_HALF))
            cell.access("B", "metal3", y, -edge, edge)
            for x in taps:
                cell.via("via1", centred(x, y, 0.6, 0.6))
                cell.paint("metal2", centred(x, y, 0.8, 0.8))
                cell.via("via2", centred(x, y, 0.6, 0.6))
        top = snap(PITCH / 2)
        cell.pin("B", "metal3", Rect(-edge, top - LINE_HALF, -edge + PIN_LENGTH, top + LINE_HALF))

        collector = snap(self.span + COLLECTOR_RING)
        cell.pin("C", "metal1", Rect(-collector - COLLECTOR_METAL_HALF, -PIN_LENGTH / 2,
                                     -collector + COLLECTOR_METAL_HALF, PIN_LENGTH / 2))
        return cell

    def _ring(self, cell, x, y, radius, half, reach):
        """Contact strips and a metal1 ring on a kit tap ring of the given centre-line radius."""
        for offset in (-radius, radius):
            cell.via("mcon", Rect(x - reach, y + offset - CONTACT_HALF, x + reach, y + offset + CONTACT_HALF))
            cell.via("mcon", Rect(x + offset - CONTACT_HALF, y - reach, x + offset + CONTACT_HALF, y + reach))
            cell.paint("metal1", Rect(x - radius - half, y + offset - half, x + radius + half, y + offset + half))
            cell.paint("metal1", Rect(x + offset - half, y - radius - half, x + offset + half, y + radius + half))
