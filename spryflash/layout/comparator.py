from spryflash.primitives import DevicePair, GuardRing, LogicCell
from spryflash.primitives.geometry import Layout, Rect, centred, snap
from spryflash.sizing import comparator as sizing

from .composite import Composite
from .router import ChannelRouter

PORTS = ("VIN", "VREF", "CLK", "T", "TB", "VDD", "VSS")
INNER_NETS = ("XA", "XB", "OA", "OB", "TAIL", "OAI", "OBI", "SA", "SB")
# The latch's own nets run in m3 columns over the stack, A side left of the centre line
# and B side mirrored on the right; CLK has a column on each side of TAIL.
COLUMNS = {"OA": [-2.4], "XA": [-1.6], "CLK": [-0.8, 0.8], "TAIL": [0.0], "XB": [1.6], "OB": [2.4]}
MIRRORED_COLUMNS = (("OA", -2.4, "OB", 2.4), ("XA", -1.6, "XB", 1.6), ("CLK", -0.8, "CLK", 0.8))
# Side tracks, inner first; the two sides mirror each other net for net.
LEFT = ("VIN", "OAI", "SA", "T", "TB", "VDD", "VSS")
RIGHT = ("VREF", "OBI", "SB", "TB", "T", "VDD", "VSS")
CENTRE = ("tail", "pair", "latchn", "preint", "latchp", "preout")
# The rings of each group are strapped together on metal1, and only the first of each
# group reaches the supply tracks.
RING_GROUPS = (("tail", "pair", "latchn"), ("preint", "latchp", "preout"))
ROWS = (("bufa1", "bufb1"), ("bufa2", "bufb2"), ("nandt", "nandtb"))
BRIDGED = ("T", "TB")      # their two tracks are joined above the gates
GAP = 0.8              # between stacked cells
COLUMN_GAP = 1.4       # between the A-side and B-side gates, clear of the n-well spacing
RING_MARGIN = 0.6      # outermost track to the outer ring


class Comparator(Composite):
    """StrongARM latch with an nfet_01v8_lvt input pair and a NAND SR latch, in one p-tap ring.

    Two inverters buffer each latch output, because a NAND input loads its output by an
    amount that depends on the state the SR latch holds, and that reversed 1 mV decisions.
    The stack runs from the tail at the bottom to the SR latch at the top; A-side nets route
    on the left and B-side nets on the right.
    """

    ports = PORTS

    def __init__(self, variant):
        self.variant = variant
        self.sizes = sizing.design(variant)
        s = self.sizes
        tail = s.tail
        if tail.fingers % 2:
            raise ValueError("the tail is split into two halves and needs an even finger count")
        self.parts = [
            ("tail", DevicePair(tail.flavour, tail.w, tail.l, tail.fingers // 2, "id", common_source=True),
             {"DA": "TAIL", "GA": "CLK", "DB": "TAIL", "GB": "CLK", "S": "VSS", "B": "VSS"}),
            ("pair", DevicePair(s.input_pair.flavour, s.input_pair.w, s.input_pair.l, s.input_pair.fingers, "cc",
                                common_source=True),
             {"DA": "XA", "GA": "VIN", "DB": "XB", "GB": "VREF", "S": "TAIL", "B": "VSS"}),
            ("latchn", DevicePair(s.latch_n.flavour, s.latch_n.w, s.latch_n.l, s.latch_n.fingers,
                                  matched_style(s.latch_n)),
             {"DA": "OA", "GA": "OB", "SA": "XA", "DB": "OB", "GB": "OA", "SB": "XB", "B": "VSS"}),
            ("latchp", DevicePair(s.latch_p.flavour, s.latch_p.w, s.latch_p.l, s.latch_p.fingers,
                                  matched_style(s.latch_p), common_source=True),
             {"DA": "OA", "GA": "OB", "DB": "OB", "GB": "OA", "S": "VDD", "B": "VDD"}),
            ("preout", DevicePair(s.precharge_out.flavour, s.precharge_out.w, s.precharge_out.l,
                                  s.precharge_out.fingers, "id", common_source=True),
             {"DA": "OA", "GA": "CLK", "DB": "OB", "GB": "CLK", "S": "VDD", "B": "VDD"}),
            ("preint", DevicePair(s.precharge_int.flavour, s.precharge_int.w, s.precharge_int.l,
                                  s.precharge_int.fingers, "id", common_source=True),
             {"DA": "XA", "GA": "CLK", "DB": "XB", "GB": "CLK", "S": "VDD", "B": "VDD"}),
        ]
        inverter = LogicCell("inv", s.buffer_n.width, s.buffer_p.width, s.buffer_n.l)
        for label, net_in, net_out in (("bufa1", "OA", "OAI"), ("bufb1", "OB", "OBI"),
                                       ("bufa2", "OAI", "SA"), ("bufb2", "OBI", "SB")):
            self.parts.append((label, inverter, {"A": net_in, "Y": net_out, "VDD": "VDD", "VSS": "VSS"}))
        nand = LogicCell("nand2", s.nand_n.width, s.nand_p.width, s.nand_n.l)
        self.parts += [
            ("nandt", nand, {"A": "SA", "B": "TB", "Y": "T", "VDD": "VDD", "VSS": "VSS"}),
            ("nandtb", nand, {"A": "SB", "B": "T", "Y": "TB", "VDD": "VDD", "VSS": "VSS"}),
        ]
        self.check_parts()

    @property
    def name(self):
        return f"comparator_{self.variant}"

    # LAYOUT
    def layout(self):
        cell = Layout(self.name)
        parts = {label: (part, nets) for label, part, nets in self.parts}
        layouts = {part.name: part.layout() for part in self.subprimitives()}
        placed = []          # label, layout, accesses in the parent, cell box, side

        # CENTRE COLUMN
        y = 0.0
        for label in CENTRE:
            part, nets = parts[label]
            sub = layouts[part.name]
            origin = snap(y - sub.bbox.y0)
            cell.place(part.name, 0.0, origin, sub.bbox)
            placed.append((label, sub, [access.moved(0.0, origin) for access in sub.accesses],
                           sub.bbox.moved(0.0, origin), None))
            y = snap(origin + sub.bbox.y1 + GAP)

        # GATES, A SIDE LEFT AND B SIDE MIRRORED ON THE RIGHT
        # The two columns of gates stand at the edges of the pairs below, next to their tracks.
        edge = max(COLUMN_GAP / 2 + layouts[parts[ROWS[0][0]][0].name].bbox.width, cell.bbox.x1)
        for left_label, right_label in ROWS:
            (left_part, _), (right_part, _) = parts[left_label], parts[right_label]
            if left_part.name != right_part.name:
                raise ValueError(f"{left_label} and {right_label} must be the same cell to mirror")
            sub = layouts[left_part.name]
            origin = snap(y - sub.bbox.y0)
            left_x = snap(-edge - sub.bbox.x0)
            right_x = snap(edge + sub.bbox.x0)
            cell.place(left_part.name, left_x, origin, sub.bbox)
            cell.place(right_part.name, right_x, origin, sub.bbox, orientation="h")
            placed.append((left_label, sub, [access.moved(left_x, origin) for access in sub.accesses],
                           sub.bbox.moved(left_x, origin), "left"))
            placed.append((right_label, sub, [access.mirrored().moved(right_x, origin) for access in sub.accesses],
                           sub.bbox.mirrored().moved(right_x, origin), "right"))
            y = snap(origin + sub.bbox.y1 + GAP)

        # ROUTING
        core = cell.bbox
        router = ChannelRouter(LEFT, RIGHT, core, obstacles=[box for *_, box, _ in placed], columns=COLUMNS)
        strapped = {label for group in RING_GROUPS for label in group[1:]}
        for label, sub, accesses, box, side in placed:
            part, nets = parts[label]
            ring_net = nets.get("B")
            keepout = []
            if isinstance(part, DevicePair) and part.common_source:
                keepout = [access.x0 + 0.2 for access in accesses if access.name == "S"][:1] + \
                          [access.x1 - 0.2 for access in accesses if access.name == "S"][:1]
            for access in accesses:
                net = nets[access.name]
                if access.name == "B":
                    if label in strapped:
                        continue
                elif side is None and net == ring_net:
                    _tie_to_ring(cell, access)
                    continue
                if net in COLUMNS:
                    router.reach_column(cell, access, net, owner=box, keepout=keepout)
                    continue
                for where in ([side] if side else router.sides_of(net)):
                    router.connect(cell, access, net, where, owner=box)
        by_label = {entry[0]: entry for entry in placed}
        for group in RING_GROUPS:
            for lower, upper in zip(group, group[1:]):
                _strap_rings(cell, parts[lower][0], by_label[lower][3], parts[upper][0], by_label[upper][3])
        mirrored = [(("left", left), ("right", right)) for left, right in zip(LEFT, RIGHT)]
        mirrored += [(("column", left, left_x), ("column", right, right_x))
                     for left, left_x, right, right_x in MIRRORED_COLUMNS]
        top = finish_routing(cell, router, core, BRIDGED, mirrored)

        # OUTER RING
        ring = outer_ring(cell, router, core, top, self.name + "_ring")
        cell.erase("psub", ring.box)
        centre = [entry for entry in placed if entry[4] is None]
        for below, above in zip(centre, centre[1:]):
            _merge_wells(cell, below, above)

        # LABELS
        label_tracks(cell, router, self.ports, INNER_NETS, COLUMNS, ("VREF", "OBI", "SB", "TB"))
        return cell


def finish_routing(cell, router, core, bridged, mirrored):
    """Bridge the nets that need both sides above the core, paint the tracks, and return the top."""
    bridge_y = snap(core.y1 + 0.6)
    for net in bridged:
        router.bridge(cell, net, bridge_y)
        bridge_y = snap(bridge_y + 0.6)
    router.tracks(cell, mirrored=mirrored)
    return bridge_y


def outer_ring(cell, router, core, top, name):
    """A p-tap ring on VSS around the core and its tracks, tied to the left VSS track at its foot."""
    low, high = router.extent()
    box = Rect(snap(low - RING_MARGIN), snap(core.y0 - RING_MARGIN), snap(high + RING_MARGIN),
               snap(top + RING_MARGIN))
    ring = GuardRing("ptap", _even(box), name=name)
    ring.draw(cell, net="VSS", label=False)
    vss = router.track_rect("left", "VSS")
    tie_y = snap(vss.y0 + 0.3)
    cell.via("via1", Rect(ring.centre.x0 - 0.13, tie_y - 0.13, ring.centre.x0 + 0.13, tie_y + 0.13))
    cell.paint("metal2", Rect(ring.centre.x0 - 0.13, tie_y - 0.18, vss.x1, tie_y + 0.18))
    cell.paint("via2", Rect(vss.cx - 0.14, tie_y - 0.14, vss.cx + 0.14, tie_y + 0.14))
    return ring


def label_tracks(cell, router, ports, inner, columns, right_nets):
    """Pins for the ports and labels for the inner nets, on their first column or their track."""
    for net in tuple(ports) + tuple(inner):
        if net in columns:
            track = router.track_rect("column", net, columns[net][0])
        else:
            track = router.track_rect("right" if net in right_nets else "left", net)
        mark = Rect(track.x0, track.cy - 0.3, track.x1, track.cy + 0.3)
        if net in ports:
            cell.pin(net, "metal3", mark)
        else:
            cell.label(net, "metal3", mark)


def _tie_to_ring(cell, access):
    """A line on its own ring's net is joined to the ring's sides where it crosses them."""
    for x in (access.x0 + 0.115, access.x1 - 0.115):
        cell.via("via1", centred(x, access.y, 0.26, 0.26))


def matched_style(device):
    """Common centroid where the row can also be point-symmetric, interdigitated otherwise.

    A two-finger common-centroid row (ABBA) puts A at both ends and B in the middle, so the
    two latch devices would see different wiring; ABAB keeps them alike.
    """
    return "cc" if device.fingers >= 4 else "id"


def _even(box):
    """Widen a box by one grid step where its size is an odd number of 5 nm steps."""
    x1 = box.x1 if round(box.width / 0.005) % 2 == 0 else snap(box.x1 + 0.005)
    y1 = box.y1 if round(box.height / 0.005) % 2 == 0 else snap(box.y1 + 0.005)
    return Rect(box.x0, box.y0, x1, y1)


def _strap_rings(cell, lower_part, lower_box, upper_part, upper_box):
    """Join two stacked guard rings with metal1 along the sides of the narrower one."""
    lower = lower_part.geometry()[-1].centre.moved(0.0, lower_box.y0 - lower_part.layout().bbox.y0)
    upper = upper_part.geometry()[-1].centre.moved(0.0, upper_box.y0 - upper_part.layout().bbox.y0)
    for x in (max(lower.x0, upper.x0), min(lower.x1, upper.x1)):
        cell.paint("metal1", Rect(x - 0.115, lower.y1 - 0.115, x + 0.115, upper.y0 + 0.115))


def _merge_wells(cell, below, above):
    """Join the n-wells that face each other across a gap; apart they would break the well spacing."""
    _, sub_below, _, box_below, _ = below
    _, sub_above, _, box_above, _ = above
    y_below = box_below.y0 - sub_below.bbox.y0
    y_above = box_above.y0 - sub_above.bbox.y0
    tops = [well.moved(0, y_below) for well in sub_below.wells if abs(well.y1 - sub_below.bbox.y1) < 1e-6]
    bottoms = [well.moved(0, y_above) for well in sub_above.wells if abs(well.y0 - sub_above.bbox.y0) < 1e-6]
    for top in tops:
        for bottom in bottoms:
            x0, x1 = max(top.x0, bottom.x0), min(top.x1, bottom.x1)
            if x1 > x0:
                cell.paint("nwell", Rect(x0, top.y1 - 0.01, x1, bottom.y0 + 0.01))
