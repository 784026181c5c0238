import math
from dataclasses import dataclass
from fractions import Fraction
from numbers import Real

from .base import Primitive
from .devicepair import BUS_HALF, DevicePair
from .geometry import Layout, Rect, centred, snap
from .mos import ParameterError, check_device, polarity, tag

GAP = 1.2              # mirror pair ring to cascode pair ring
COLUMN_HALF = 0.22     # m3 column over the pairs
COLUMN_END = 0.3       # m3 beyond the last via2 of a column
RING_METAL_HALF = 0.115


@dataclass(frozen=True)
class Instance:
    """One subcircuit instance of a composite cell."""
    name: str
    nets: tuple
    cell: str

    @property
    def line(self):
        return f"X{self.name} {' '.join(self.nets)} {self.cell}"


def centroid_pattern(count_a, count_b):
    """A palindrome of count_a A and count_b B fingers (both even), the fewer spread evenly."""
    half_a, half_b = count_a // 2, count_b // 2
    length = half_a + half_b
    fewer, more = ("A", "B") if half_a <= half_b else ("B", "A")
    few = min(half_a, half_b)
    slots = {int((index + 0.5) * length / few) for index in range(few)}
    half = "".join(fewer if index in slots else more for index in range(length))
    return half + half[::-1]


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


class RatioPair(DevicePair):
    """A common-centroid pair whose B device has a different, even finger count."""

    def __init__(self, flavour, w, l, fingers_a, fingers_b, common_source=False, name=None):
        super().__init__(flavour, w, l, fingers_a, "cc", common_source, name)
        if not _whole(fingers_b) or fingers_b < 2 or fingers_b % 2:
            raise ParameterError(
                f"a common-centroid pair needs an even B finger count of at least 2, not {fingers_b!r}")
        self.fingers_b = fingers_b

    @property
    def name(self):
        source = "s" if self.common_source else "ss"
        return self._name or (f"sf_pair_{self.flavour}_cc{source}_w{tag(self.w)}_l{tag(self.l)}"
                              f"_f{self.fingers_per_device}x{self.fingers_b}")

    @property
    def sequence(self):
        return "D" + centroid_pattern(self.fingers_per_device, self.fingers_b) + "D"


class Mirror(Primitive):
    """A current mirror from common-centroid pairs, simple or with a low-voltage cascode.

    IN is the diode side. The cascoded form takes its cascode gate bias on VC, so the
    output keeps working down to about two saturation voltages from S.
    """

    def __init__(self, flavour, w, l, fingers, cascode=False, ratio=1, name=None):
        check_device(flavour, w, l)
        if not _whole(fingers) or fingers < 2:
            raise ParameterError(f"fingers must be a whole number of at least 2, not {fingers!r}")
        if fingers % 2:
            raise ParameterError(f"a common-centroid mirror needs an even finger count, not {fingers}")
        if not isinstance(cascode, bool):
            raise ParameterError(f"cascode must be True or False, not {cascode!r}")
        if not isinstance(ratio, Real) or isinstance(ratio, bool) or not (0 < ratio < math.inf):
            raise ParameterError(f"ratio must be a positive number, not {ratio!r}")
        output = float(ratio) * fingers
        if abs(output - round(output)) > 1e-6 or round(output) < 2 or round(output) % 2:
            raise ParameterError(
                f"ratio {ratio} gives {output:g} output fingers from {fingers}; "
                f"the common-centroid pattern needs a whole, even count of at least 2")
        self.flavour, self.w, self.l = flavour, w, l
        self.fingers_in, self.fingers_out = fingers, round(output)
        self.cascode = cascode
        self.polarity = polarity(flavour)
        self._name = name
        self.mirror_pair = self._pair(common_source=True)
        self.cascode_pair = self._pair(common_source=False) if cascode else None

    def _pair(self, common_source):
        if self.fingers_out == self.fingers_in:
            return DevicePair(self.flavour, self.w, self.l, self.fingers_in, "cc", common_source)
        return RatioPair(self.flavour, self.w, self.l, self.fingers_in, self.fingers_out, common_source)

    @property
    def ratio(self):
        return Fraction(self.fingers_out, self.fingers_in)

    @property
    def name(self):
        kind = "cascode" if self.cascode else "simple"
        return self._name or (f"sf_mirror_{self.flavour}_{kind}_w{tag(self.w)}_l{tag(self.l)}"
                              f"_f{self.fingers_in}x{self.fingers_out}")

    @property
    def ports(self):
        if self.cascode:
            return ("IN", "OUT", "VC", "S", "B")
        return ("IN", "OUT", "S", "B")

    def subprimitives(self):
        return [pair for pair in (self.mirror_pair, self.cascode_pair) if pair is not None]

    def requires(self):
        return [pair.name for pair in self.subprimitives()]

    def connections(self):
        """Pair port to mirror net, for each placed pair."""
        if not self.cascode:
            return {"mirror": {"DA": "IN", "GA": "IN", "DB": "OUT", "GB": "IN", "S": "S", "B": "B"}}
        return {
            "mirror": {"DA": "N1", "GA": "IN", "DB": "N2", "GB": "IN", "S": "S", "B": "B"},
            "cascode": {"DA": "IN", "GA": "VC", "SA": "N1", "DB": "OUT", "GB": "VC", "SB": "N2", "B": "B"},
        }

    def port_lines(self):
        """The pair line that carries each port's pin, other than B."""
        if not self.cascode:
            return {"IN": ("mirror", "GA"), "OUT": ("mirror", "DB"), "S": ("mirror", "S")}
        return {"IN": ("mirror", "GA"), "OUT": ("cascode", "DB"), "VC": ("cascode", "GA"), "S": ("mirror", "S")}

    # SCHEMATIC
    def devices(self):
        pairs = {"mirror": self.mirror_pair, "cascode": self.cascode_pair}
        return [Instance(label.upper(), tuple(nets[port] for port in pairs[label].ports), pairs[label].name)
                for label, nets in self.connections().items()]

    def fingers(self):
        return []

    def spice(self):
        return "".join(pair.spice() for pair in self.subprimitives()) + super().spice()

    # LAYOUT
    def layout(self):
        cell = Layout(self.name)
        placed = {}
        mirror = self.mirror_pair.layout()
        cell.place(self.mirror_pair.name, 0.0, 0.0, mirror.bbox)
        placed["mirror"] = (mirror, 0.0)
        if self.cascode:
            cascode = self.cascode_pair.layout()
            origin = snap(mirror.bbox.y1 + GAP - cascode.bbox.y0)
            cell.place(self.cascode_pair.name, 0.0, origin, cascode.bbox)
            placed["cascode"] = (cascode, origin)
            self._join_rings(cell, mirror, cascode, origin)

        # LINES BY NET
        lines = {}
        for label, nets in self.connections().items():
            sub, origin = placed[label]
            for access in sub.accesses:
                lines.setdefault(nets[access.name], []).append(access.moved(0.0, origin))

        # COLUMNS
        gaps = len(self.mirror_pair.sequence) - 1
        order = ("IN", "N1", "N2", "VC") if self.cascode else ("IN",)
        slots = dict(zip(order, (0, 1, gaps - 2, gaps - 1)))
        for net in order:
            index = slots[net]
            x = snap((self.mirror_pair.strip_x(index) + self.mirror_pair.strip_x(index + 1)) / 2)
            ys = sorted(line.y for line in lines[net])
            for y in ys:
                cell.paint("via2", centred(x, y, 0.28, 0.28))
            column = Rect(x - COLUMN_HALF, ys[0] - COLUMN_END, x + COLUMN_HALF, ys[-1] + COLUMN_END)
            cell.paint("metal3", column)
            if net not in self.ports:
                cell.label(net, "metal3", centred(x, (ys[0] + ys[-1]) / 2, 2 * COLUMN_HALF, 0.6))

        # PORTS
        for net, (label, port) in self.port_lines().items():
            sub, origin = placed[label]
            line = next(access.moved(0.0, origin) for access in sub.accesses if access.name == port)
            pad = Rect(line.x0, line.y - BUS_HALF, line.x0 + 0.36, line.y + BUS_HALF)
            cell.paint("metal2", pad)
            cell.pin(net, "metal2", pad)
            cell.access(net, "metal2", line.y, line.x0, line.x1)
        ring = self.mirror_pair.geometry()[-1].centre
        pad = Rect(ring.x0 - RING_METAL_HALF, ring.cy - 0.2, ring.x0 + RING_METAL_HALF, ring.cy + 0.2)
        cell.paint("metal1", pad)
        cell.pin("B", "metal1", pad)
        cell.access("B", "metal1", 0.0, ring.x0, ring.x1)
        return cell

    def _join_rings(self, cell, mirror, cascode, origin):
        lower = self.mirror_pair.geometry()[-1]
        upper = self.cascode_pair.geometry()[-1]
        for x in (lower.centre.x0, lower.centre.x1):
            cell.paint("metal1", Rect(x - RING_METAL_HALF, lower.centre.y1, x + RING_METAL_HALF,
                                      snap(upper.centre.y0 + origin)))
        if self.polarity == "p":
            # The two n-well rings sit closer than the well spacing, so the well is made continuous.
            cell.paint("nwell", Rect(lower.outer.x0, mirror.bbox.y1 - 0.01, lower.outer.x1,
                                     snap(cascode.bbox.y0 + origin + 0.01)))
