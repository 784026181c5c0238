from dataclasses import dataclass

from spryflash.primitives.geometry import Rect, centred, snap

TRACK_HALF = 0.22
TRACK_PITCH = 0.8
TRACK_START = 0.8      # core edge to the first track
LINE_HALF = 0.18
LINE_GAP = 0.14
M3_GAP = 0.3
SIDES = ("left", "right")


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

    def crosses(self, box):
        return (self.x0 < box.x1 and box.x0 < self.x1
                and self.y - LINE_HALF < box.y1 and box.y0 < self.y + LINE_HALF)


class ChannelRouter:
    """Vertical m3 tracks on both sides of a core of cells, reached by m2 stubs, and m3
    columns over the core for the nets that must stay short.

    Each side has its own list of nets, inner track first; a net on both lists has a
    track on each side. An entry may be a tuple of nets that share one track, each on its
    own stretch of it, which must not meet. A stub runs from the end of a cell's line to its track and must
    cross no other cell, so every port must be a conductor that runs across its cell. A
    column net meets each line that passes under one of its columns with a via, and other
    lines with a stub to the nearest column.
    """

    def __init__(self, left_nets, right_nets, core, obstacles=(), columns=None):
        lanes = {side: [entry if isinstance(entry, tuple) else (entry,) for entry in nets]
                 for side, nets in zip(SIDES, (left_nets, right_nets))}
        for side, entries in lanes.items():
            nets = [net for entry in entries for net in entry]
            repeated = {net for net in nets if nets.count(net) > 1}
            if repeated:
                raise RoutingError(f"nets twice on the {side}: {', '.join(sorted(repeated))}")
        self.core = core
        self.obstacles = list(obstacles)
        self.track_x = {}
        self.shared = [[(side, net) for net in entry] for side, entries in lanes.items()
                       for entry in entries if len(entry) > 1]
        for side, entries in lanes.items():
            for index, entry in enumerate(entries):
                edge, sense = (core.x0, -1) if side == "left" else (core.x1, 1)
                for net in entry:
                    self.track_x[(side, net)] = snap(edge + sense * (TRACK_START + index * TRACK_PITCH))
        self.columns = {net: sorted(xs) for net, xs in (columns or {}).items()}
        for net in self.columns:
            if any((side, net) in self.track_x for side in SIDES):
                raise RoutingError(f"net {net} has both a column and a track")
        self.stubs = []
        self.spans = {}

    def sides_of(self, net):
        if net in self.columns:
            return ["column"]
        return [side for side in SIDES if (side, net) in self.track_x]

    def reach_column(self, layout, access, net, owner=None, keepout=()):
        """Via to every column of the net above the line, or a stub to the nearest one.

        keepout lists x positions of m3 that the line's own cell draws; a column too near
        one of them is refused.
        """
        under = [x for x in self.columns[net] if access.x0 + 0.2 <= x <= access.x1 - 0.2]
        for x in under:
            for other in keepout:
                if abs(x - other) < 2 * TRACK_HALF + 0.3:
                    raise RoutingError(f"column of {net} at x={x} meets m3 of its cell at x={other}")
        if not under:
            x = min(self.columns[net], key=lambda column: min(abs(column - access.x0), abs(column - access.x1)))
            end = access.x1 if x > access.x1 else access.x0
            stub = Stub(net, access.y, min(end, x) - 0.2, max(end, x) + 0.2)
            for other in self.stubs:
                if stub.clashes(other):
                    raise RoutingError(f"stub of {net} at y={access.y} clashes with {other.net} at y={other.y}")
            for box in self.obstacles:
                if box is not owner and stub.crosses(box.grow(-0.01)):
                    raise RoutingError(f"stub of {net} at y={access.y} crosses a cell at {box}")
            if access.layer == "metal1":
                layout.via("via1", centred(end, access.y, 0.26, 0.26))
            self.stubs.append(stub)
            layout.paint("metal2", Rect(stub.x0, access.y - LINE_HALF, stub.x1, access.y + LINE_HALF))
            under = [x]
        elif access.layer != "metal2":
            raise RoutingError(f"a column cannot land on {access.name} on {access.layer}")
        for x in under:
            layout.paint("via2", centred(x, access.y, 0.28, 0.28))
            low, high = self.spans.get(("column", net, x), (access.y, access.y))
            self.spans[("column", net, x)] = (min(low, access.y), max(high, access.y))

    def touch(self, net, x, y):
        """Carry a column to height y without a via, where the line's own m3 already meets it."""
        if x not in self.columns.get(net, []):
            raise RoutingError(f"net {net} has no column at x={x}")
        low, high = self.spans.get(("column", net, x), (y, y))
        self.spans[("column", net, x)] = (min(low, y), max(high, y))

    def connect(self, layout, access, net, side, owner=None):
        """Join one end of a line to the net's track on that side; owner is the line's own cell."""
        if side not in SIDES:
            raise RoutingError(f"no side {side}")
        if (side, net) not in self.track_x:
            raise RoutingError(f"net {net} has no track on the {side}")
        if access.layer not in ("metal1", "metal2"):
            raise RoutingError(f"cannot reach {access.name} on {access.layer}")
        track = self.track_x[(side, net)]
        left = side == "left"
        end = access.x0 if left else access.x1
        y = access.y
        stub = Stub(net, y, track - 0.2, end) if left else Stub(net, y, end, track + 0.2)
        for other in self.stubs:
            if stub.clashes(other):
                raise RoutingError(f"stub of {net} at y={y} clashes with {other.net} at y={other.y}")
        for box in self.obstacles:
            if box is not owner and stub.crosses(box.grow(-0.01)):
                raise RoutingError(f"stub of {net} at y={y} crosses a cell at {box}")
        if access.layer == "metal1":
            layout.via("via1", centred(end, y, 0.26, 0.26))
        self.stubs.append(stub)
        layout.paint("metal2", Rect(stub.x0, y - LINE_HALF, stub.x1, y + LINE_HALF))
        self._land(layout, side, net, y)

    def bridge(self, layout, net, y):
        """Join a net's two tracks with an m2 line across the core at height y."""
        if self.sides_of(net) != list(SIDES):
            raise RoutingError(f"net {net} needs a track on both sides to be bridged")
        stub = Stub(net, y, self.track_x[("left", net)] - 0.2, self.track_x[("right", net)] + 0.2)
        for other in self.stubs:
            if stub.clashes(other):
                raise RoutingError(f"bridge of {net} at y={y} clashes with {other.net} at y={other.y}")
        for box in self.obstacles:
            if stub.crosses(box):
                raise RoutingError(f"bridge of {net} at y={y} crosses a cell at {box}")
        self.stubs.append(stub)
        layout.paint("metal2", Rect(stub.x0, y - LINE_HALF, stub.x1, y + LINE_HALF))
        for side in SIDES:
            self._land(layout, side, net, y)

    def _land(self, layout, side, net, y):
        layout.paint("via2", centred(self.track_x[(side, net)], y, 0.28, 0.28))
        low, high = self.spans.get((side, net), (y, y))
        self.spans[(side, net)] = (min(low, y), max(high, y))

    def tracks(self, layout, mirrored=()):
        """Paint tracks and columns; each pair of keys in mirrored gets one span, the union of both."""
        for keys in mirrored:
            if all(key in self.spans for key in keys):
                low = min(self.spans[key][0] for key in keys)
                high = max(self.spans[key][1] for key in keys)
                for key in keys:
                    self.spans[key] = (low, high)
        for keys in self.shared:
            stretches = sorted(((self.track_rect(*key), key[1]) for key in keys if key in self.spans),
                               key=lambda stretch: stretch[0].y0)
            for (lower, lower_net), (upper, upper_net) in zip(stretches, stretches[1:]):
                if upper.y0 - lower.y1 < M3_GAP:
                    raise RoutingError(f"{lower_net} and {upper_net} meet on their shared track")
        for key in self.spans:
            layout.paint("metal3", self.track_rect(*key))

    def track_rect(self, side, net, x=None):
        key = ("column", net, x) if side == "column" else (side, net)
        if key not in self.spans:
            raise RoutingError(f"the {side} track of {net} reaches nothing")
        low, high = self.spans[key]
        x = x if side == "column" else self.track_x[key]
        return Rect(x - TRACK_HALF, low - 0.3, x + TRACK_HALF, high + 0.3)

    def extent(self):
        xs = list(self.track_x.values())
        return min(xs) - TRACK_HALF, max(xs) + TRACK_HALF
