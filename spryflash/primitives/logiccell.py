from .base import Device, Primitive
from .geometry import Layout, Rect, centred, snap
from .mos import Finger, ParameterError, check_device, polarity, tag

# Each input drives one pull-up and one pull-down transistor, which share a column.
FUNCTIONS = {
    "inv": {
        "inputs": ("A",), "output": "Y",
        "pull_up": (("Y", "A", "VDD"),),
        "pull_down": (("Y", "A", "VSS"),),
        "stack": 1,
    },
    "nand2": {
        "inputs": ("A", "B"), "output": "Y",
        "pull_up": (("Y", "A", "VDD"), ("Y", "B", "VDD")),
        "pull_down": (("Y", "A", "N1"), ("N1", "B", "VSS")),
        "stack": 2,
    },
}

LINE_FIRST = 0.30
LINE_PITCH = 0.50
LINE_HALF = 0.18
STRIP_HALF = 0.115
INPUT_FIRST = 0.55     # diffusion edge to the first input line
N_HEAD = 0.305
P_HEAD = 0.325
RAIL_GAP = 0.45        # last line centre to rail centre


class LogicCell(Primitive):
    """A static CMOS gate from single-finger kit transistors: p row above, n row below, taps as rails."""

    def __init__(self, function, wn, wp, l=0.15, nflavour="nfet_01v8", pflavour="pfet_01v8", name=None):
        if function not in FUNCTIONS:
            raise ParameterError(f"unknown logic function '{function}'; known: {', '.join(sorted(FUNCTIONS))}")
        check_device(nflavour, wn, l)
        check_device(pflavour, wp, l)
        if polarity(nflavour) != "n" or polarity(pflavour) != "p":
            raise ParameterError(f"{nflavour} and {pflavour} are not an nfet and a pfet")
        self.function, self.wn, self.wp, self.l = function, wn, wp, l
        self.nflavour, self.pflavour = nflavour, pflavour
        self.spec = FUNCTIONS[function]
        self._name = name
        self.nfinger = Finger(nflavour, wn, l, "top", N_HEAD)
        self.pfinger = Finger(pflavour, wp, l, "bottom", P_HEAD)

    @property
    def name(self):
        return self._name or f"sf_{self.function}_n{tag(self.wn)}_p{tag(self.wp)}_l{tag(self.l)}"

    @property
    def ports(self):
        return (*self.spec["inputs"], self.spec["output"], "VDD", "VSS")

    def devices(self):
        devices = []
        for prefix, network, finger, body in (("MN", "pull_down", self.nfinger, "VSS"),
                                              ("MP", "pull_up", self.pfinger, "VDD")):
            for index, (drain, gate, source) in enumerate(self.spec[network]):
                devices.append(Device(f"{prefix}{index}", drain, gate, source, body, finger.model, finger.w, self.l))
        return devices

    def fingers(self):
        return [self.nfinger, self.pfinger]

    # GEOMETRY
    def zone_nets(self, network, supply):
        nets = []
        for drain, _, source in self.spec[network]:
            for net in (drain, source):
                if net != supply and net not in nets:
                    nets.append(net)
        return nets

    @property
    def pitch(self):
        return snap(2 * self.nfinger.half_width + 0.28)

    def column_x(self, index):
        return snap((index - (len(self.spec["inputs"]) - 1) / 2) * self.pitch)

    def layout(self):
        cell = Layout(self.name)
        inputs = self.spec["inputs"]
        n_nets = self.zone_nets("pull_down", "VSS")
        p_nets = self.zone_nets("pull_up", "VDD")
        wn, wp = self.wn, self.wp

        yn = 0.0
        n_lines = {net: snap(yn - wn / 2 - LINE_FIRST - k * LINE_PITCH) for k, net in enumerate(n_nets)}
        in_lines = {net: snap(yn + wn / 2 + INPUT_FIRST + k * LINE_PITCH) for k, net in enumerate(inputs)}
        yp = snap(max(in_lines.values()) + INPUT_FIRST + wp / 2)
        p_lines = {net: snap(yp + wp / 2 + LINE_FIRST + k * LINE_PITCH) for k, net in enumerate(p_nets)}
        vss_y = snap(min(n_lines.values(), default=yn - wn / 2) - RAIL_GAP - 0.1)
        vdd_y = snap(max(p_lines.values(), default=yp + wp / 2) + RAIL_GAP + 0.1)

        half_span = snap(len(inputs) * self.pitch / 2)
        left, right = -half_span, half_span

        # ROWS
        for row, network, finger, y, supply, lines, up in (
                ("n", "pull_down", self.nfinger, yn, "VSS", n_lines, False),
                ("p", "pull_up", self.pfinger, yp, "VDD", p_lines, True)):
            by_gate = {gate: (drain, source) for drain, gate, source in self.spec[network]}
            for index, gate in enumerate(inputs):
                x = self.column_x(index)
                cell.place(finger.name, x, y - finger.diff_y, finger.bbox())
                drain, source = by_gate[gate]
                left_net, right_net = (drain, source) if index % 2 == 0 else (source, drain)
                for net, cx in ((left_net, x - finger.contact_x), (right_net, x + finger.contact_x)):
                    if net == supply:
                        rail = vdd_y if up else vss_y
                        cell.paint("metal1", Rect(cx - STRIP_HALF, min(y, rail), cx + STRIP_HALF, max(y, rail)))
                    else:
                        line = lines[net]
                        end = line + 0.13 if up else line - 0.13
                        cell.paint("metal1", Rect(cx - STRIP_HALF, min(y, end), cx + STRIP_HALF, max(y, end)))
                        cell.via("via1", centred(cx, line, 0.26, 0.26))

        # GATES
        for index, gate in enumerate(inputs):
            x = self.column_x(index)
            low, high = yn + self.nfinger.head_y, yp + self.pfinger.head_y
            half = self.nfinger.head_width / 2
            cell.paint("poly", Rect(x - half, low, x + half, high))
            cell.paint("locali", Rect(x - half, low - 0.085, x + half, high + 0.085))
            y = in_lines[gate]
            cell.via("mcon", centred(x, y, 0.17, 0.17))
            cell.via("via1", centred(x, y, 0.26, 0.26))

        # LINES
        for lines in (n_lines, in_lines, p_lines):
            for net, y in lines.items():
                cell.paint("metal2", Rect(left, y - LINE_HALF, right, y + LINE_HALF))
                if net in self.ports:
                    cell.pin(net, "metal2", Rect(left, y - LINE_HALF, left + 0.36, y + LINE_HALF))
                    cell.access(net, "metal2", y, left, right)
        output = self.spec["output"]
        if output in n_lines and output in p_lines:
            x = right - 0.25
            for y in (n_lines[output], p_lines[output]):
                cell.paint("via2", centred(x, y, 0.28, 0.28))
            cell.paint("metal3", Rect(x - 0.22, n_lines[output] - 0.25, x + 0.22, p_lines[output] + 0.25))

        # RAILS
        self._rail(cell, "ptap", left, right, vss_y, "VSS")
        self._rail(cell, "nwell", left, right, vdd_y, "VDD")
        cell.paint("nwell", Rect(left - 0.2, yp - wp / 2 - 0.3, right + 0.2, vdd_y + 0.4))
        return cell

    def _rail(self, cell, kind, left, right, y, net):
        diffusion, contact = ("psd", "psc") if kind == "ptap" else ("nsd", "nsc")
        cell.paint(diffusion, Rect(left, y - 0.205, right, y + 0.205))
        cell.paint(contact, Rect(left + 0.12, y - 0.085, right - 0.12, y + 0.085))
        cell.paint("locali", Rect(left + 0.04, y - 0.085, right - 0.04, y + 0.085))
        cell.via("mcon", Rect(left + 0.3, y - 0.085, right - 0.3, y + 0.085))
        cell.paint("metal1", Rect(left, y - 0.17, right, y + 0.17))
        cell.pin(net, "metal1", Rect(left, y - 0.17, left + 0.4, y + 0.17))
        cell.access(net, "metal1", y, left + 0.13, right - 0.13)
