import math

from spryflash.primitives import DevicePair, GuardRing, LogicCell, MimArray
from spryflash.primitives.geometry import Layout, Rect, centred, snap
from spryflash.sizing import strongarm as sizing

from .bias import bias_layout
from .comparator import _tie_to_ring, finish_routing, label_tracks, matched_style, outer_ring
from .composite import Composite
from .router import ChannelRouter

PORTS = ("VIN", "VREF", "CLK", "BIAS", "T", "TB", "VDD", "VSS")
BIAS_PORTS = ("IBIAS", "BIASP", "VDD", "VSS")

# STACK, BOTTOM TO TOP
# The rows of the pair's polarity share one ring and the other rows another; the input pair
# stands inside the first with its own ring and dummies.
RAIL_ROWS = ("source", "switch", "pair", "latchin")
FAR_ROWS = ("preint", "latchout", "preout")
NESTED = "pair"
NESTED_MARGIN = {"ptap": 0.4, "mvptap": 0.6, "nwell": 0.6}   # own ring's outer edge to the rows and shared ring
SHIELD_HALF = 0.18     # a ring's m2 shield about its tap
LINE_EDGE = 0.24       # row box edge to its outermost line
SHIELD_SPACE = 0.145   # outermost line to the shield of the row's own ring
RING_GAP = 0.8         # between the two shared rings
GATE_GAP = 0.8         # between stacked gates
GATE_CLEARANCE = 0.5   # far ring's tie line to the lowest gates
WELL_SPACE = 1.3       # far ring's well to the gates' wells (nwell.2a)
# Latch nets run in m3 columns over the stack, A side left of the centre line. N runs only
# below the pair, under the ends of OA and OB, and meets the switch's own source straps.
COLUMNS = {"OA": [-2.4], "XA": [-1.6], "CLOCK": [-0.8, 0.8], "TAIL": [0.0], "XB": [1.6], "OB": [2.4],
           "N": [-2.1, 2.1]}
MIRRORED_COLUMNS = (("OA", -2.4, "OB", 2.4), ("XA", -1.6, "XB", 1.6), ("CLOCK", -0.8, "CLOCK", 0.8),
                    ("N", -2.1, "N", 2.1))
# VIN and BIAS reach only the pair and the source, below the gates, so they share tracks
# with the gates' own nets.
LEFT = (("VIN", "OAI"), ("BIAS", "SA"), "T", "TB", "VDD", "VSS")
RIGHT = (("VREF", "OBI"), ("BIAS", "SB"), "TB", "T", "VDD", "VSS")
GATE_ROWS = (("bufa1", "bufb1"), ("bufa2", "bufb2"), ("nandt", "nandtb"))
BRIDGED = ("T", "TB")


def _pair(part, style, common_source=False, span=None):
    return DevicePair(part.flavour, part.w, part.l, part.fingers, style, common_source=common_source,
                      own_ring=span is None, span=span)


def _parallel(part, span=None):
    """Both halves of a pair in parallel, for a single device of even finger count."""
    return DevicePair(part.flavour, part.w, part.l, part.fingers // 2, "id", common_source=True,
                      own_ring=span is None, span=span)


def _span(widths):
    """Inner width of a shared ring: the widest row, rounded up to an even number of 0.01 um steps."""
    steps = -(-round(max(widths) * 100 - 1e-6) // 2) * 2
    return round(steps / 100, 2)


class StrongArm(Composite):
    """StrongARM latch with a current-source tail, two inverters or one per side, and a NAND SR latch.

    With an nfet pair the tail sinks to VSS, the integration and output nodes are precharged
    to VDD, and an output falls on a decision. With a pfet pair everything is mirrored about
    the supplies: the tail sources from VDD, the nodes are precharged to VSS, an output rises,
    and the cell makes its own inverted clock, because it must evaluate while CLK is high
    like the nfet cells.
    """

    ports = PORTS

    def __init__(self, flavour, sizes=None, name=None):
        self.flavour = flavour
        self.sizes = sizes or sizing.design(flavour)
        if self.sizes.input_pair.flavour != flavour:
            raise ValueError(f"the sizes are for {self.sizes.input_pair.flavour}, not {flavour}")
        self._name = name
        self.polarity = sizing.polarity(flavour)
        # Only the nfet cells are drawn; the pfet cell stays a schematic, the record of the study.
        self.drawn = self.polarity == "n"
        self.clock = "CLK" if self.polarity == "n" else "CLKB"
        self.parts = self._parts()
        self.check_parts()

    @property
    def name(self):
        return self._name or f"comparator_{sizing.SHORT_NAMES[self.flavour]}"

    def _parts(self):
        s = self.sizes
        if self.polarity == "n":
            rail, far, clock = "VSS", "VDD", "CLK"
        else:
            rail, far, clock = "VDD", "VSS", "CLKB"
        # The switch sits above the source, so that the source stays in saturation or triode
        # with its channel formed and its gate draws no charge from the shared bias line.
        makers = {
            "switch": lambda span: _parallel(s.switch, span),
            "source": lambda span: _parallel(s.source, span),
            "latchin": lambda span: _pair(s.latch_in, matched_style(s.latch_in), span=span),
            "latchout": lambda span: _pair(s.latch_out, matched_style(s.latch_out), common_source=True, span=span),
            "preint": lambda span: _pair(s.precharge_int, "id", common_source=True, span=span),
            "preout": lambda span: _pair(s.precharge_out, "id", common_source=True, span=span),
        }
        pair = _pair(s.input_pair, "cc", common_source=True)
        devices = {}
        if self.drawn:
            ring = pair.geometry()[-1]
            nested = ring.outer.width + 2 * NESTED_MARGIN[ring.kind]
            rail_span = _span([makers[label](None).natural_width for label in RAIL_ROWS if label != NESTED]
                              + [nested])
            far_span = _span([makers[label](None).natural_width for label in FAR_ROWS])
            for rows, span in ((RAIL_ROWS, rail_span), (FAR_ROWS, far_span)):
                devices.update({label: makers[label](span) for label in rows if label != NESTED})
        else:
            devices = {label: make(None) for label, make in makers.items()}
        parts = [
            ("switch", devices["switch"], {"DA": "TAIL", "GA": clock, "DB": "TAIL", "GB": clock, "S": "N",
                                           "B": rail}),
            ("source", devices["source"], {"DA": "N", "GA": "BIAS", "DB": "N", "GB": "BIAS", "S": rail,
                                           "B": rail}),
            ("pair", pair, {"DA": "XA", "GA": "VIN", "DB": "XB", "GB": "VREF", "S": "TAIL", "B": rail}),
            ("latchin", devices["latchin"],
             {"DA": "OA", "GA": "OB", "SA": "XA", "DB": "OB", "GB": "OA", "SB": "XB", "B": rail}),
            ("latchout", devices["latchout"], {"DA": "OA", "GA": "OB", "DB": "OB", "GB": "OA", "S": far, "B": far}),
            ("preint", devices["preint"], {"DA": "XA", "GA": clock, "DB": "XB", "GB": clock, "S": far, "B": far}),
            ("preout", devices["preout"], {"DA": "OA", "GA": clock, "DB": "OB", "GB": clock, "S": far, "B": far}),
        ]
        inverter = LogicCell("inv", s.buffer_n.width, s.buffer_p.width, s.buffer_n.l)
        nand = LogicCell("nand2", s.nand_n.width, s.nand_p.width, s.nand_n.l)
        supplies = {"VDD": "VDD", "VSS": "VSS"}
        if self.polarity == "n":
            # OA falls when VIN is above VREF, and SA with it
            for label, net_in, net_out in (("bufa1", "OA", "OAI"), ("bufb1", "OB", "OBI"),
                                           ("bufa2", "OAI", "SA"), ("bufb2", "OBI", "SB")):
                parts.append((label, inverter, {"A": net_in, "Y": net_out, **supplies}))
        else:
            # OB rises when VIN is above VREF, so its inverse sets T
            clock_inverter = LogicCell("inv", s.clock_n.width, s.clock_p.width, s.clock_n.l)
            parts.append(("clockbar", clock_inverter, {"A": "CLK", "Y": "CLKB", **supplies}))
            for label, net_in, net_out in (("bufa1", "OB", "SA"), ("bufb1", "OA", "SB")):
                parts.append((label, inverter, {"A": net_in, "Y": net_out, **supplies}))
        parts += [
            ("nandt", nand, {"A": "SA", "B": "TB", "Y": "T", **supplies}),
            ("nandtb", nand, {"A": "SB", "B": "T", "Y": "TB", **supplies}),
        ]
        return parts

    # LAYOUT
    def layout(self):
        if not self.drawn:
            raise NotImplementedError(f"{self.name} has no layout; only the nfet cells are drawn")
        cell = Layout(self.name)
        parts = {label: (part, nets) for label, part, nets in self.parts}
        layouts = {part.name: part.layout() for part in self.subprimitives()}
        placed = []          # label, layout, accesses in the parent, cell box, side
        rings = []           # shared ring, its net, its first row

        # CENTRE STACK
        y = 0.0
        for rows, net in ((RAIL_ROWS, self._rail), (FAR_ROWS, self._far)):
            bottom = y
            extra = 0.0
            for label in rows:
                part, _ = parts[label]
                sub = layouts[part.name]
                if label == NESTED:
                    outer = part.geometry()[-1]
                    margin = NESTED_MARGIN[outer.kind]
                    origin = snap(y + margin - outer.outer.y0)
                    top = snap(origin + outer.outer.y1 + margin)
                    # The row above sees the nested ring's shield from further away than its
                    # own ring's shield above it, which loaded OB more than OA and moved the trip
                    # point, so the same distance is left above that row.
                    shield = origin + outer.centre.y1 + SHIELD_HALF
                    extra = math.ceil(round((top + LINE_EDGE - shield - SHIELD_SPACE) * 100, 6)) / 100
                else:
                    box = part.geometry()[-1].box
                    origin = snap(y - box.y0)
                    top = snap(origin + box.y1 + extra)
                    extra = 0.0
                cell.place(part.name, 0.0, origin, sub.bbox)
                placed.append((label, sub, [access.moved(0.0, origin) for access in sub.accesses],
                               sub.bbox.moved(0.0, origin), None))
                y = top
            first = parts[rows[0]][0] if rows[0] != NESTED else parts[rows[1]][0]
            span = first.span
            ring = GuardRing(first.ring_kind, Rect(snap(-span / 2), snap(bottom), snap(span / 2), snap(y)),
                             name=f"{self.name}_{first.ring_kind}")
            ring.draw(cell, net=net, label=False, shield=True)
            rings.append((ring, net, rows[0] if rows[0] != NESTED else rows[1]))
            y = snap(ring.outer.y1 + RING_GAP + (ring.tap / 2 + 0.115 if ring.kind != "nwell" else 0.0))

        # GATES, A SIDE LEFT AND B SIDE MIRRORED ON THE RIGHT
        # They stand in a column on each side of the far ring, clear of its well, from just above
        # the row whose line ties that ring to the supply; the first inverters come last, above
        # the ring, so that their inputs reach the OA and OB columns without crossing a row.
        far_ring = rings[-1][0]
        tie_row = next(entry for entry in placed if entry[0] == rings[-1][2])
        y = snap(tie_row[3].cy + GATE_CLEARANCE)
        inner = far_ring.outer.x1 + WELL_SPACE
        for left_label, right_label in reversed(GATE_ROWS):
            (left_part, _), (right_part, _) = parts[left_label], parts[right_label]
            if left_part.name != right_part.name:
                raise ValueError(f"{left_label} and {right_label} must be the same cell to mirror")
            sub = layouts[left_part.name]
            origin = snap(y - sub.bbox.y0)
            left_x = snap(-inner - sub.bbox.x1)
            right_x = -left_x
            cell.place(left_part.name, left_x, origin, sub.bbox)
            cell.place(right_part.name, right_x, origin, sub.bbox, orientation="h")
            placed.append((left_label, sub, [access.moved(left_x, origin) for access in sub.accesses],
                           sub.bbox.moved(left_x, origin), "left"))
            placed.append((right_label, sub, [access.mirrored().moved(right_x, origin) for access in sub.accesses],
                           sub.bbox.mirrored().moved(right_x, origin), "right"))
            y = snap(origin + sub.bbox.y1 + GATE_GAP)
        first_inputs = [access.y for label, _, accesses, _, _ in placed if label == GATE_ROWS[0][0]
                        for access in accesses if access.name == "A"]
        if min(first_inputs) < far_ring.centre.y1 + 0.5:
            raise ValueError(f"{self.name}: the first inverters' inputs would cross the far ring's shield")

        # ROUTING
        columns = {(self.clock if net == "CLOCK" else net): xs for net, xs in COLUMNS.items()}
        mirrored_columns = [(self.clock if a == "CLOCK" else a, ax, self.clock if b == "CLOCK" else b, bx)
                            for a, ax, b, bx in MIRRORED_COLUMNS]
        core = cell.bbox
        router = ChannelRouter(LEFT, RIGHT, core, obstacles=[box for *_, box, _ in placed], columns=columns)
        first_rows = {label for _, _, label in rings}
        for label, sub, accesses, box, side in placed:
            part, nets = parts[label]
            ring_net = nets.get("B")
            shared = isinstance(part, DevicePair) and not part.own_ring
            keepout = []
            if isinstance(part, DevicePair) and part.common_source:
                keepout = [access.x0 + 0.2 for access in accesses if access.name == "S"][:1] + \
                          [access.x1 - 0.2 for access in accesses if access.name == "S"][:1]
            for access in accesses:
                net = nets[access.name]
                if access.name == "B":
                    if shared and label not in first_rows:
                        continue
                elif side is None and net == ring_net:
                    if shared:
                        _reach_ring(cell, access, part)
                    else:
                        _tie_to_ring(cell, access)
                    continue
                if net in columns and access.name == "S" and keepout and all(
                        min(abs(x - other) for other in keepout) <= 0.1 for x in columns[net]):
                    # the pair's own m3 straps at its ends overlap the columns, so no via is added
                    for x in columns[net]:
                        router.touch(net, x, access.y)
                    continue
                if net in columns:
                    router.reach_column(cell, access, net, owner=box, keepout=keepout)
                    continue
                for where in ([side] if side else router.sides_of(net)):
                    router.connect(cell, access, net, where, owner=box)
        mirrored = [(("left", left), ("right", right)) for left, right in zip(_flat(LEFT), _flat(RIGHT))]
        mirrored += [(("column", left, left_x), ("column", right, right_x))
                     for left, left_x, right, right_x in mirrored_columns]
        top = finish_routing(cell, router, core, BRIDGED, mirrored)

        # OUTER RING
        outer_ring(cell, router, core, top, self.name + "_ring")
        # The outer ring's substrate fill covers the shared n-well ring, which is drawn in this
        # cell too, so its well is painted again on top.
        for shared, _, _ in rings:
            if shared.kind == "nwell":
                cell.paint("nwell", shared.outer)

        # LABELS
        label_tracks(cell, router, self.ports, ("XA", "XB", "OA", "OB", "TAIL", "N", "OAI", "OBI", "SA", "SB"),
                     columns, ("VREF", "OBI", "SB", "TB"))
        return cell

    @property
    def _rail(self):
        return "VSS" if self.polarity == "n" else "VDD"

    @property
    def _far(self):
        return "VDD" if self.polarity == "n" else "VSS"


def _flat(entries):
    return [net for entry in entries for net in (entry if isinstance(entry, tuple) else (entry,))]


def _reach_ring(cell, access, part):
    """A line on the shared ring's net, carried on m2 from both its ends to the ring's sides."""
    ring = part.geometry()[-1].centre
    for end, side in ((access.x0, ring.x0), (access.x1, ring.x1)):
        cell.paint("metal2", Rect(min(end, side) - 0.13, access.y - 0.18, max(end, side) + 0.13, access.y + 0.18))
        cell.via("via1", centred(side, access.y, 0.26, 0.26))


class BiasLine(Composite):
    """The comparators' tail bias: a diode fed by IBIAS, its MiM decoupling, and the pfet line.

    The nfet line is the diode's own node, so IBIAS is both the pin and the line that the
    nfet comparators' BIAS ports take. An nfet output of the same size pulls the reference
    current through a pfet diode, whose node BIASP feeds the pfet comparators.
    """

    ports = BIAS_PORTS
    drawn = True

    def __init__(self, bias=None, name=None):
        self.bias = bias or sizing.bias_design()
        self._name = name
        b = self.bias
        self.parts = [
            ("diode", _parallel(b.diode), {"DA": "IBIAS", "GA": "IBIAS", "DB": "IBIAS", "GB": "IBIAS", "S": "VSS",
                                           "B": "VSS"}),
            ("decouple", MimArray(b.decoupling_rows, b.decoupling_columns), {"TOP": "IBIAS", "BOT": "VSS"}),
            ("mirror", _parallel(b.diode), {"DA": "BIASP", "GA": "IBIAS", "DB": "BIASP", "GB": "IBIAS", "S": "VSS",
                                            "B": "VSS"}),
            ("pdiode", _parallel(b.pdiode), {"DA": "BIASP", "GA": "BIASP", "DB": "BIASP", "GB": "BIASP", "S": "VDD",
                                             "B": "VDD"}),
            ("pdecouple", MimArray(b.decoupling_rows, b.decoupling_columns), {"TOP": "BIASP", "BOT": "VDD"}),
        ]
        self.check_parts()

    @property
    def name(self):
        return self._name or "comparator_bias"

    def layout(self):
        return bias_layout(self)
