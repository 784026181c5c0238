import math
import re
from dataclasses import dataclass

from spryflash.sizing.kit import KIT, NUMBER, KitError, kit_root
from .base import Primitive
from .geometry import Layout, Rect, centred, fmt, on_grid, snap
from .guardring import GuardRing
from .mos import ParameterError, tag

# Only these widths are accepted, because the generator draws the same heads and metal
# pads for both. The narrower flavours get taller pads, which the layout does not expect.
FLAVOURS = {
    "res_high_po_5p73": 5.73,
    "res_high_po_2p85": 2.85,
}

# The generator's own lmin of 0.50 um draws a 0.34 um body, which fails P+poly.1a in
# Magic's rules, so the least length is the 0.35 um rule plus the 0.16 um taken off.
LMIN = 0.51

# KIT GENERATOR (um), from sky130::sky130_fd_pr__res_high_po_5p73_draw
L_DELTA = 0.08         # the body is drawn this much shorter at each end
HEAD = 2.16            # xpc head beyond the body
PAD_START = 0.055      # body end to the metal1 pad's inner edge
PAD_END = 2.10         # body end to the pad's outer edge
PAD_INSET = 0.02       # pad edge inside the body edge
RES_SPACING = 0.48     # head to head, as the generator tiles nx > 1

# KIT MODEL
SHEET_FILE = "libs.tech/combined/continuous/parameters_res_nom.spice"
MISMATCH_FILE = "libs.tech/combined/continuous/models_global.spice"
MODEL_FILE = "libs.tech/combined/continuous/models_resistors.spice"
MODEL = "sky130_fd_pr__res_high_po"

RING_GAP = 0.50        # head to the ring's inner tap edge (0.48 rule)
LINE_HALF = 0.18       # m2 tap line
LINE_OVERHANG = 0.40   # m2 tap line beyond the ring's metal


@dataclass(frozen=True)
class Resistor:
    """One kit resistor of a primitive's subcircuit."""
    name: str
    plus: str
    minus: str
    body: str
    model: str
    l: float

    @property
    def line(self):
        return f"X{self.name} {self.plus} {self.minus} {self.body} {self.model} l={fmt(self.l)}"


@dataclass(frozen=True)
class ResistorUnit:
    """One res_high_po unit drawn by the kit's generator, centred on the cell origin."""
    flavour: str
    l: float

    @property
    def w(self):
        return FLAVOURS[self.flavour]

    @property
    def model(self):
        return "sky130_fd_pr__" + self.flavour

    @property
    def name(self):
        return f"sf_{self.flavour}_l{tag(self.l)}"

    @property
    def parameters(self):
        return f"w {fmt(self.w)} l {fmt(self.l)} nx 1 m 1 guard 0 snake 0 vias 1 full_metal 1"

    @property
    def body_half(self):
        return snap(self.l / 2 - L_DELTA)

    @property
    def half_height(self):
        return snap(self.body_half + HEAD)

    def pad(self, side):
        """The generator's metal1 pad over the top (+1) or bottom (-1) head."""
        inner = self.body_half + PAD_START
        outer = self.body_half + PAD_END
        half = self.w / 2 - PAD_INSET
        if side > 0:
            return Rect(-half, inner, half, outer)
        return Rect(-half, -outer, half, -inner)

    def bbox(self):
        return Rect(-self.w / 2, -self.half_height, self.w / 2, self.half_height)


@dataclass(frozen=True)
class KitResistor:
    """The kit's nominal res_high_po model, as read from its model files."""
    sheet: float            # body, Ohm per square
    head: float             # both heads together, Ohm um of width
    extension: float        # body length beyond the drawn length, um
    body_mismatch: float    # relative sigma times sqrt(w l), um
    head_mismatch: float    # relative sigma times sqrt(w), um^0.5

    def body_ohm(self, w, l):
        return self.sheet * (l + self.extension) / w

    def head_ohm(self, w):
        return self.head / w

    def unit_ohm(self, w, l):
        return self.body_ohm(w, l) + self.head_ohm(w)

    def unit_sigma_ohm(self, w, l):
        body = self.body_ohm(w, l) * self.body_mismatch / math.sqrt(w * l)
        head = self.head_ohm(w) * self.head_mismatch / math.sqrt(w)
        return math.hypot(body, head)


def _read(path, name, form, low, high, subckt=None):
    if not path.is_file():
        raise KitError(f"model file {path} is missing")
    text = path.read_text(errors="replace")
    if subckt:
        block = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", text, re.M | re.S)
        if not block:
            raise KitError(f"no {subckt} subcircuit in {path}")
        text = block.group(0)
    found = re.findall(rf"^\+?\s*(?:\.param\s+)?{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise KitError(f"parameter {name} not found in {path}")
    if len(found) > 1:
        raise KitError(f"parameter {name} is defined {len(found)} times in {path}")
    match = re.fullmatch(form, found[0])
    if not match:
        raise KitError(f"parameter {name} in {path} is not a plain number: {found[0]!r}")
    value = float(match.group(1))
    if not low < value < high:
        raise KitError(f"parameter {name} in {path} is {value:g}, outside {low:g} to {high:g}")
    return value


def kit_resistor(pdk_root=None, kit=KIT):
    root = kit_root(pdk_root, kit)
    plain = f"({NUMBER})"
    sheet = _read(root / SHEET_FILE, "sw_sky130_fd_pr__res_high_po_rs",
                  rf"\{{({NUMBER})\+corner_factor\*{NUMBER}\}}", 100, 1000)
    head = _read(root / MODEL_FILE, "rhead_ps", plain, 10, 2000, subckt=MODEL)
    extension = _read(root / MODEL_FILE, "leff", rf"\{{l\+({NUMBER})\}}", 0, 1, subckt=MODEL)
    body = _read(root / MISMATCH_FILE, "sw_mm_sky130_fd_pr__res_high_po", plain, 1e-4, 0.5)
    head_mismatch = _read(root / MISMATCH_FILE, "sw_mm_sky130_fd_pr__res_generic_po_head", plain, 1e-4, 0.5)
    return KitResistor(sheet, head, extension, body, head_mismatch)


def whole(value, least, what):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ParameterError(f"{what} must be a whole number of at least {least}, not {value!r}")


class LadderArray(Primitive):
    """Resistor segments in one row, each of parallel res_high_po units, with a dummy segment at each end.

    Segment k joins T(k) and T(k+1), so the even taps join heads along the bottom and
    the odd taps along the top. Every tap leaves on a vertical m2 line across the cell.
    The dummies are shorted to the substrate tap B.
    """

    def __init__(self, segments, units=3, length=4.0, flavour="res_high_po_5p73", name=None):
        whole(segments, 2, "segments")
        whole(units, 1, "units")
        if flavour not in FLAVOURS:
            raise ParameterError(f"unknown resistor flavour '{flavour}'; known: {', '.join(sorted(FLAVOURS))}")
        if length < LMIN - 1e-9:
            raise ParameterError(f"unit length {length} um is under the {LMIN} um minimum of {flavour}")
        if not on_grid(length):
            raise ParameterError(f"unit length {length} um is not on the 0.01 um grid")
        self.segments, self.units, self.length, self.flavour = segments, units, length, flavour
        self.unit = ResistorUnit(flavour, length)
        self._name = name

    @property
    def name(self):
        suffix = "" if self.flavour == "res_high_po_5p73" else "_w" + tag(FLAVOURS[self.flavour])
        return self._name or f"sf_ladder_{self.segments}s_{self.units}u_l{tag(self.length)}{suffix}"

    @property
    def ports(self):
        return (*self.taps, "B")

    @property
    def taps(self):
        return tuple(f"T{index}" for index in range(self.segments + 1))

    @property
    def pitch(self):
        return snap(self.unit.w + RES_SPACING)

    @property
    def columns(self):
        return (self.segments + 2) * self.units

    def column_x(self, column):
        return snap(column * self.pitch)

    def segment_columns(self, segment):
        """Columns of segment k; -1 and the segment count name the two dummies."""
        first = (segment + 1) * self.units
        return range(first, first + self.units)

    def tap_x(self, tap):
        """Centre of tap k's m2 line, on the gap between segments k-1 and k."""
        return snap(self.column_x((tap + 1) * self.units) - self.pitch / 2)

    def tap_side(self, tap):
        return -1 if tap % 2 == 0 else 1

    def dummy_columns(self):
        return [*self.segment_columns(-1), *self.segment_columns(self.segments)]

    # HAND ESTIMATES
    def segment_ohm(self, model):
        return model.unit_ohm(self.unit.w, self.length) / self.units

    def segment_sigma_ohm(self, model):
        """Parallel units average their mismatch, so the relative sigma falls as 1/sqrt(units)."""
        return model.unit_sigma_ohm(self.unit.w, self.length) / self.units ** 1.5

    # SCHEMATIC
    def devices(self):
        model, l = self.unit.model, self.length
        dummies = [Resistor(f"DUMMY{index + 1}", "B", "B", "B", model, l) for index in range(2 * self.units)]
        units = []
        for segment in range(self.segments):
            for unit in range(self.units):
                units.append(Resistor(f"R{segment}_{unit}", f"T{segment}", f"T{segment + 1}", "B", model, l))
        return dummies[:self.units] + units + dummies[self.units:]

    def fingers(self):
        return [self.unit]

    # LAYOUT
    def ring(self):
        unit = self.unit
        box = Rect(self.column_x(0) - unit.w / 2 - RING_GAP, -unit.half_height - RING_GAP,
                   self.column_x(self.columns - 1) + unit.w / 2 + RING_GAP, unit.half_height + RING_GAP)
        return GuardRing("ptap", Rect(*(snap(value) for value in (box.x0, box.y0, box.x1, box.y1))),
                         name=self.name + "_ring")

    def strap(self, columns, side):
        pad = self.unit.pad(side)
        return pad.moved(self.column_x(columns[0]), 0).union(pad.moved(self.column_x(columns[-1]), 0))

    def layout(self):
        cell = Layout(self.name)
        unit = self.unit
        ring = self.ring()
        ring.draw(cell)

        # UNITS
        for column in range(self.columns):
            cell.place(unit.name, self.column_x(column), 0, unit.bbox())

        # DUMMIES
        for segment, ring_x in ((-1, ring.centre.x0), (self.segments, ring.centre.x1)):
            for side in (-1, 1):
                strap = self.strap(self.segment_columns(segment), side)
                cell.paint("metal1", strap.union(Rect(ring_x, strap.y0, ring_x, strap.y1)))

        # TAPS
        top = ring.outer.y1 + LINE_OVERHANG
        bottom = ring.outer.y0 - LINE_OVERHANG
        for tap, net in enumerate(self.taps):
            side = self.tap_side(tap)
            left = self.segment_columns(tap - 1) if tap > 0 else range(0)
            right = self.segment_columns(tap) if tap < self.segments else range(0)
            columns = [*left, *right]
            strap = self.strap(columns, side)
            cell.paint("metal1", strap)
            x = self.tap_x(tap)
            y = snap(strap.cy)
            if tap == 0:
                via_x = self.column_x(columns[0])
            elif tap == self.segments:
                via_x = self.column_x(columns[-1])
            else:
                via_x = x
            cell.via("via1", centred(via_x, y, 0.26, 0.26))
            if via_x != x:
                cell.paint("metal2", Rect(min(x, via_x) - LINE_HALF, y - LINE_HALF,
                                          max(x, via_x) + LINE_HALF, y + LINE_HALF))
            cell.paint("metal2", Rect(x - LINE_HALF, bottom, x + LINE_HALF, top))
            cell.pin(net, "metal2", Rect(x - LINE_HALF, top - 2 * LINE_HALF, x + LINE_HALF, top))
        return cell
