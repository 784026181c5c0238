from dataclasses import dataclass

from spryflash.primitives.geometry import Rect, centred, snap

TRACK_HALF = 0.22
TRACK_PITCH = 1.0
LINE_HALF = 0.18
LINE_GAP = 0.14


class RoutingError(RuntimeError):
    pass


@dataclass
class Stub:
    net: str
    y: float
    x0: float
    x1: float

    def clashes(self, other):
        if self.net == other.net:
            return False
        apart = abs(self.y - other.y) >= 2 * LINE_HALF + LINE_GAP - 1e-9
        return not apart and self.x0 < other.x1 + LINE_GAP and other.x0 < self.x1 + LINE_GAP


class ChannelRouter:
    """Vertical m3 tracks beside a column of cells, one track a net, reached by m2 stubs.

    Every access of a net is joined to its track from the end that faces the net's side,
    so the cells must expose each port as a conductor that runs across the cell.
    """

    def __init__(self, left_nets, right_nets, core):
        overlap = set(left_nets) & set(right_nets)
        if overlap:
            raise RoutingError("nets on both sides: " + ", ".join(sorted(overlap)))
        self.core = core
        self.track_x = {}
        for index, net in enumerate(left_nets):
            self.track_x[net] = snap(core.x0 - 0.8 - index * TRACK_PITCH)
        for index, net in enumerate(right_nets):
            self.track_x[net] = snap(core.x1 + 0.8 + index * TRACK_PITCH)
        self.left = set(left_nets)
        self.stubs = []
        self.spans = {}

    def side_of(self, net):
        if net not in self.track_x:
            raise RoutingError(f"net {net} has no track")
        return "left" if net in self.left else "right"

    def connect(self, layout, access, net):
        left = self.side_of(net) == "left"
        track = self.track_x[net]
        end = access.x0 if left else access.x1
        y = access.y
        if access.layer == "metal1":
            layout.via("via1", centred(end, y, 0.26, 0.26))
        elif access.layer != "metal2":
            raise RoutingError(f"cannot reach {access.name} on {access.layer}")
        x0, x1 = sorted((end, track))
        stub = Stub(net, y, x0 - 0.2 if left else x0, x1 if left else x1 + 0.2)
        for other in self.stubs:
            if stub.clashes(other):
                raise RoutingError(f"stub of {net} at y={y} clashes with {other.net} at y={other.y}")
        self.stubs.append(stub)
        layout.paint("metal2", Rect(stub.x0, y - LINE_HALF, stub.x1, y + LINE_HALF))
        layout.paint("via2", centred(track, y, 0.28, 0.28))
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def tracks(self, layout):
        for net, (low, high) in self.spans.items():
            x = self.track_x[net]
            layout.paint("metal3", Rect(x - TRACK_HALF, low - 0.3, x + TRACK_HALF, high + 0.3))

    def track_rect(self, net):
        low, high = self.spans[net]
        x = self.track_x[net]
        return Rect(x - TRACK_HALF, low - 0.3, x + TRACK_HALF, high + 0.3)

    def extent(self):
        xs = list(self.track_x.values())
        return min(xs) - TRACK_HALF, max(xs) + TRACK_HALF
