from spryflash.primitives import DevicePair, LogicCell, MimArray
from spryflash.sizing import strongarm as sizing

from .bias import bias_layout
from .comparator import matched_style
from .composite import Composite

PORTS = ("VIN", "VREF", "CLK", "BIAS", "T", "TB", "VDD", "VSS")
BIAS_PORTS = ("IBIAS", "BIASP", "VDD", "VSS")


def _pair(part, style, common_source=False):
    return DevicePair(part.flavour, part.w, part.l, part.fingers, style, common_source=common_source)


def _parallel(part):
    """Both halves of a pair in parallel, for a single device of even finger count."""
    return DevicePair(part.flavour, part.w, part.l, part.fingers // 2, "id", common_source=True)


class StrongArm(Composite):
    """StrongARM latch with a current-source tail, two inverters or one per side, and a NAND SR latch.

    With an nfet pair the tail sinks to VSS, the integration and output nodes are precharged
    to VDD, and an output falls on a decision. With a pfet pair everything is mirrored about
    the supplies: the tail sources from VDD, the nodes are precharged to VSS, an output rises,
    and the cell makes its own inverted clock, because it must evaluate while CLK is high
    like the nfet cells.
    """

    ports = PORTS
    drawn = False

    def __init__(self, flavour, sizes=None, name=None):
        self.flavour = flavour
        self.sizes = sizes or sizing.design(flavour)
        if self.sizes.input_pair.flavour != flavour:
            raise ValueError(f"the sizes are for {self.sizes.input_pair.flavour}, not {flavour}")
        self._name = name
        self.polarity = sizing.polarity(flavour)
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
        parts = [
            ("switch", _parallel(s.switch), {"DA": "TAIL", "GA": clock, "DB": "TAIL", "GB": clock, "S": "N",
                                             "B": rail}),
            ("source", _parallel(s.source), {"DA": "N", "GA": "BIAS", "DB": "N", "GB": "BIAS", "S": rail,
                                             "B": rail}),
            ("pair", _pair(s.input_pair, "cc", common_source=True),
             {"DA": "XA", "GA": "VIN", "DB": "XB", "GB": "VREF", "S": "TAIL", "B": rail}),
            ("latchin", _pair(s.latch_in, matched_style(s.latch_in)),
             {"DA": "OA", "GA": "OB", "SA": "XA", "DB": "OB", "GB": "OA", "SB": "XB", "B": rail}),
            ("latchout", _pair(s.latch_out, matched_style(s.latch_out), common_source=True),
             {"DA": "OA", "GA": "OB", "DB": "OB", "GB": "OA", "S": far, "B": far}),
            ("preint", _pair(s.precharge_int, "id", common_source=True),
             {"DA": "XA", "GA": clock, "DB": "XB", "GB": clock, "S": far, "B": far}),
            ("preout", _pair(s.precharge_out, "id", common_source=True),
             {"DA": "OA", "GA": clock, "DB": "OB", "GB": clock, "S": far, "B": far}),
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

    def layout(self):
        raise NotImplementedError(f"{self.name} has no layout yet")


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
