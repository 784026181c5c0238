from pathlib import Path

from spryflash.primitives import DevicePair, GuardRing, LogicCell
from spryflash.primitives.base import Primitive
from spryflash.primitives.geometry import Layout, Rect, snap
from spryflash.sizing import comparator as sizing

from .router import ChannelRouter
from .schematic import schematic

PORTS = ("VIN", "VREF", "CLK", "T", "TB", "VDD", "VSS")
INNER_NETS = ("XA", "XB", "OA", "OB", "TAIL", "OAI", "OBI", "SA", "SB")
LEFT = ("OA", "XA", "TAIL", "VIN", "OAI", "SA", "T", "VSS")
RIGHT = ("OB", "XB", "CLK", "VREF", "OBI", "SB", "TB", "VDD")
GAP = 1.2              # between stacked cells
RING_MARGIN = 0.6      # outermost track to the outer ring


class Comparator(Primitive):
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
            ("latchn", DevicePair(s.latch_n.flavour, s.latch_n.w, s.latch_n.l, s.latch_n.fingers, "cc"),
             {"DA": "OA", "GA": "OB", "SA": "XA", "DB": "OB", "GB": "OA", "SB": "XB", "B": "VSS"}),
            ("latchp", DevicePair(s.latch_p.flavour, s.latch_p.w, s.latch_p.l, s.latch_p.fingers, "cc",
                                  common_source=True),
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
        for label, part, nets in self.parts:
            if set(nets) != set(part.ports):
                raise ValueError(f"{label}: nets {sorted(nets)} do not cover the ports {part.ports}")

    @property
    def name(self):
        return f"comparator_{self.variant}"

    def subprimitives(self):
        unique = {}
        for _, part, _ in self.parts:
            unique.setdefault(part.name, part)
        return list(unique.values())

    def requires(self):
        return [part.name for part in self.subprimitives()]

    def fingers(self):
        return []

    def instances(self):
        """Schematic instances: (instance name, subcircuit, ordered nets)."""
        return [(f"x{label}", part.name, [nets[port] for port in part.ports]) for label, part, nets in self.parts]

    def spice(self):
        lines = [f"* {self.name}, written from its parameters by spryflash.layout",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [f"{name} {' '.join(nets)} {cell}" for name, cell, nets in self.instances()]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def devices(self):
        return []

    def write_views(self, spice_dir, symbol_dir):
        reference = Path(spice_dir) / f"{self.name}.reference.spice"
        drawing = Path(symbol_dir) / f"{self.name}.sch"
        reference.write_text("".join(part.spice() for part in self.subprimitives()) + self.spice())
        drawing.write_text(schematic(self))
        return reference, drawing

    # LAYOUT
    def layout(self):
        cell = Layout(self.name)
        placed, y = [], 0.0
        layouts = {part.name: part.layout() for part in self.subprimitives()}
        for label, part, nets in self.parts:
            sub = layouts[part.name]
            box = sub.bbox
            origin_y = snap(y - box.y0)
            cell.place(part.name, 0.0, origin_y, box)
            placed.append((label, part, nets, sub, origin_y))
            y = snap(origin_y + box.y1 + GAP)

        core = cell.bbox
        router = ChannelRouter(LEFT, RIGHT, core)
        for label, part, nets, sub, origin_y in placed:
            for access in sub.accesses:
                router.connect(cell, access.moved(0.0, origin_y), nets[access.name])
        router.tracks(cell)

        # OUTER RING
        low, high = router.extent()
        ring_box = Rect(snap(low - RING_MARGIN), snap(core.y0 - RING_MARGIN),
                        snap(high + RING_MARGIN), snap(core.y1 + RING_MARGIN))
        ring = GuardRing("ptap", _even(ring_box), name=self.name + "_ring")
        ring.draw(cell, net="VSS", label=False)
        cell.erase("psub", ring.box)
        for below, above in zip(placed, placed[1:]):
            _merge_wells(cell, below, above)
        vss = router.track_rect("VSS")
        tie_y = snap(vss.y0 + 0.3)
        cell.via("via1", Rect(ring.centre.x0 - 0.13, tie_y - 0.13, ring.centre.x0 + 0.13, tie_y + 0.13))
        cell.paint("metal2", Rect(ring.centre.x0 - 0.13, tie_y - 0.18, vss.x1, tie_y + 0.18))
        cell.paint("via2", Rect(vss.cx - 0.14, tie_y - 0.14, vss.cx + 0.14, tie_y + 0.14))

        # LABELS
        for net in self.ports + INNER_NETS:
            track = router.track_rect(net)
            mark = Rect(track.x0, track.cy - 0.3, track.x1, track.cy + 0.3)
            if net in self.ports:
                cell.pin(net, "metal3", mark)
            else:
                cell.label(net, "metal3", mark)
        return cell


def _even(box):
    """Widen a box by one grid step where its size is an odd number of 5 nm steps."""
    x1 = box.x1 if round(box.width / 0.005) % 2 == 0 else snap(box.x1 + 0.005)
    y1 = box.y1 if round(box.height / 0.005) % 2 == 0 else snap(box.y1 + 0.005)
    return Rect(box.x0, box.y0, x1, y1)


def _merge_wells(cell, below, above):
    """Join the n-wells that face each other across a gap; apart they would break the well spacing."""
    *_, sub_below, y_below = below
    *_, sub_above, y_above = above
    tops = [well.moved(0, y_below) for well in sub_below.wells if abs(well.y1 - sub_below.bbox.y1) < 1e-6]
    bottoms = [well.moved(0, y_above) for well in sub_above.wells if abs(well.y0 - sub_above.bbox.y0) < 1e-6]
    for top in tops:
        for bottom in bottoms:
            x0, x1 = max(top.x0, bottom.x0), min(top.x1, bottom.x1)
            if x1 > x0:
                cell.paint("nwell", Rect(x0, top.y1 - 0.01, x1, bottom.y0 + 0.01))
