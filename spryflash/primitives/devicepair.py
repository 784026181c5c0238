import functools
import itertools

from .base import Device, Primitive
from .geometry import Layout, Rect, centred, fmt, on_grid, snap
from .guardring import GuardRing
from .mos import Finger, ParameterError, check_device, diff_space, diff_tap_space, polarity, tag, thick_oxide

STYLES = ("cc", "id")
BUS_FIRST = 0.30       # diffusion edge to the first bus centre
BUS_PITCH = 0.60     # 0.24 um between lines, to keep drain-to-source coupling down
BUS_HALF = 0.18        # m2 around a via1
STRIP_HALF = 0.115     # the generator's m1 over a diffusion contact
RING_CLEARANCE = 0.42  # gate bus centre to the ring's inner tap edge, clear of the m2 shield


def swap(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))


@functools.lru_cache(maxsize=None)
def centroid_row(count):
    """A row of count A and count B fingers with a common centroid.

    Where one exists, the row is also point-symmetric: turned end for end with A and B
    exchanged it is the same row, so that with A wired above and B below, the two devices
    see the same wiring. Of those, the row with the shortest runs of one device is taken.
    Two fingers each have no such row, and get ABBA.
    """
    rows = []
    for roles in itertools.product("AB", repeat=count):
        first = "".join(roles)
        row = first + swap(first)[::-1]
        if sum(i for i, role in enumerate(row) if role == "A") == sum(i for i, role in enumerate(row) if role == "B"):
            rows.append((longest_run(row), row))
    return min(rows)[1] if rows else "ABBA" * (count // 2)


def longest_run(row):
    return max(len(list(group)) for _, group in itertools.groupby(row))


def head_offset(buses):
    """Diffusion edge to gate-bus centre, so that the gate's m2 line clears the last bus."""
    offset = BUS_FIRST + (buses - 1) * BUS_PITCH + 2 * BUS_HALF + 0.14
    offset = snap(offset + 0.005)
    while not on_grid(offset + 0.035, 0.01):
        offset = snap(offset + 0.005)
    return offset


class DevicePair(Primitive):
    """Two matched transistors A and B in one row, with a dummy finger at each end and a guard ring.

    Device A's drain and source leave on m2 buses above the row and device B's below it, each
    gate on an m2 line beyond its buses, so that the two sides see mirrored wiring. Every line
    runs the full width of the cell; a common source has a line on each side. A thick-oxide
    flavour is spaced by the thick-oxide rules and ringed by a thick-oxide p-tap.

    With own_ring False the pair is drawn for a ring that its parent draws around several
    rows: no ring of its own, and span (the ring's inner width) sets how far the lines and the
    dummies' ties reach, so that every row of one ring ends on its sides.
    """

    def __init__(self, flavour, w, l, fingers, style="cc", common_source=False, name=None, own_ring=True,
                 span=None):
        check_device(flavour, w, l)
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise ParameterError(f"fingers must be a whole number of at least 1, not {fingers!r}")
        if style not in STYLES:
            raise ParameterError(f"unknown style '{style}'; known: cc (common centroid), id (interdigitated)")
        if style == "cc" and fingers % 2:
            raise ParameterError(f"a common-centroid pair needs an even finger count, not {fingers}")
        self.flavour, self.w, self.l, self.fingers_per_device = flavour, w, l, fingers
        self.style, self.common_source = style, common_source
        self._name = name
        self.own_ring = own_ring
        if own_ring and span is not None:
            raise ParameterError("a span is given only to a pair drawn without its own ring")
        if not own_ring:
            if span is None:
                raise ParameterError("a pair drawn without its own ring needs the span of the ring it sits in")
            if not on_grid(span):
                raise ParameterError(f"span {span} um is not on the 0.01 um grid")
        self.span = span
        self.polarity = polarity(flavour)
        if self.polarity == "p":
            self.ring_kind = "nwell"
        else:
            self.ring_kind = "mvptap" if thick_oxide(flavour) else "ptap"

        self.top_buses = ("DA", "S" if common_source else "SA")
        self.bottom_buses = ("DB", "S" if common_source else "SB")
        self.finger_a = Finger(flavour, w, l, "top", head_offset(len(self.top_buses)))
        self.finger_b = Finger(flavour, w, l, "bottom", head_offset(len(self.bottom_buses)))
        if span is not None and span < self.natural_width - 1e-9:
            raise ParameterError(f"span {span} um is under the {fmt(self.natural_width)} um that the row needs")

    @property
    def name(self):
        source = "s" if self.common_source else "ss"
        shared = "" if self.own_ring else f"_in{tag(self.span)}"
        return self._name or (f"sf_pair_{self.flavour}_{self.style}{source}_w{tag(self.w)}"
                              f"_l{tag(self.l)}_f{self.fingers_per_device}{shared}")

    @property
    def ports(self):
        if self.common_source:
            return ("DA", "GA", "DB", "GB", "S", "B")
        return ("DA", "GA", "SA", "DB", "GB", "SB", "B")

    @property
    def sequence(self):
        count = self.fingers_per_device
        core = centroid_row(count) if self.style == "cc" else "AB" * count
        return "D" + core + "D"

    @property
    def pitch(self):
        return snap(2 * self.finger_a.half_width + diff_space(self.flavour))

    def strip_x(self, index):
        return snap((index - (len(self.sequence) - 1) / 2) * self.pitch)

    @property
    def natural_width(self):
        """Inner width of a ring drawn at the diffusion-to-tap spacing from the end dummies."""
        last = len(self.sequence) - 1
        space = diff_tap_space(self.flavour)
        return snap(self.strip_x(last) - self.strip_x(0) + 2 * (self.finger_a.half_width + space))

    def source_net(self, role):
        return "S" if self.common_source else "S" + role

    # SCHEMATIC
    def devices(self):
        model = "sky130_fd_pr__" + self.flavour
        devices, counts = [], {"A": 0, "B": 0, "D": 0}
        for role in self.sequence:
            counts[role] += 1
            if role == "D":
                devices.append(Device(f"DUMMY{counts[role]}", "B", "B", "B", "B", model, self.w, self.l))
            else:
                devices.append(Device(f"{role}{counts[role]}", "D" + role, "G" + role,
                                      self.source_net(role), "B", model, self.w, self.l))
        return devices

    def fingers(self):
        return [self.finger_a, self.finger_b]

    # LAYOUT
    def geometry(self):
        w = self.w
        top_y = {net: snap(w / 2 + BUS_FIRST + index * BUS_PITCH) for index, net in enumerate(self.top_buses)}
        bottom_y = {net: snap(-(w / 2 + BUS_FIRST + index * BUS_PITCH)) for index, net in enumerate(self.bottom_buses)}
        gate_a = snap(self.finger_a.head_y)
        gate_b = snap(self.finger_b.head_y)
        last = len(self.sequence) - 1
        tap_space = diff_tap_space(self.flavour)
        outer_left = self.strip_x(0) - self.finger_a.half_width - tap_space
        outer_right = self.strip_x(last) + self.finger_a.half_width + tap_space
        if self.span is not None:
            outer_left, outer_right = -self.span / 2, self.span / 2
        box = Rect(snap(outer_left), snap(gate_b - RING_CLEARANCE), snap(outer_right), snap(gate_a + RING_CLEARANCE))
        if not on_grid(box.height):
            box = Rect(box.x0, snap(box.y0 - 0.005), box.x1, box.y1)
        return top_y, bottom_y, gate_a, gate_b, GuardRing(self.ring_kind, box, name=self.name + "_ring")

    def layout(self):
        cell = Layout(self.name)
        top_y, bottom_y, gate_a, gate_b, ring = self.geometry()
        if self.own_ring:
            ring.draw(cell, shield=True)
        else:
            cell._extend(ring.box)
        left = snap(ring.centre.x0 - 0.115)
        right = snap(ring.centre.x1 + 0.115)
        if not self.own_ring:
            # lines stop where an own ring would stand; only the dummies' ties reach the span
            reach = snap(self.natural_width / 2 + ring.tap / 2 + 0.115)
            left, right = -reach, reach

        # FINGERS
        # The left dummy has its gate contact on top and the right one below, so that each
        # gate line passes one dummy head.
        gate_x = {"A": [], "B": []}
        last = len(self.sequence) - 1
        for index, role in enumerate(self.sequence):
            finger = self.finger_b if role == "B" or (role == "D" and index == last) else self.finger_a
            x = self.strip_x(index)
            cell.place(finger.name, x, -finger.diff_y, finger.bbox())
            # Where the end fingers belong to different devices, each end dummy faces one drain
            # and the sources face each other at most places where A meets B; where both ends
            # are A, the end dummies face sources instead.
            drain_left = index % 2 == (1 if self.sequence[1] != self.sequence[-2] else 0)
            contact = finger.contact_x
            drain_x = x - contact if drain_left else x + contact
            source_x = x + contact if drain_left else x - contact
            if role == "D":
                self._tie_dummy(cell, ring, x, finger, outer_x=x - contact if index == 0 else x + contact,
                                gate_y=gate_a if index == 0 else gate_b)
                continue
            gate_x[role].append(x)
            zone, up = (top_y, True) if role == "A" else (bottom_y, False)
            self._strap(cell, drain_x, zone["D" + role], up=up)
            self._strap(cell, source_x, zone[self.source_net(role)], up=up)

        # BUSES
        for zone in (top_y, bottom_y):
            for net, y in zone.items():
                self._line(cell, left, right, y)
                cell.pin(net, "metal2", Rect(left, y - BUS_HALF, left + 0.36, y + BUS_HALF))
                cell.access(net, "metal2", y, left, right)

        # COMMON SOURCE
        # Both source lines are joined on m3 at each end, so that a parent needs only one.
        if self.common_source:
            for x in (snap(left + 0.2), snap(right - 0.2)):
                for y in (top_y["S"], bottom_y["S"]):
                    cell.paint("via2", centred(x, y, 0.28, 0.28))
                cell.paint("metal3", Rect(x - 0.22, bottom_y["S"] - 0.25, x + 0.22, top_y["S"] + 0.25))

        # GATES
        for role, y, finger in (("A", gate_a, self.finger_a), ("B", gate_b, self.finger_b)):
            xs = gate_x[role]
            half = finger.head_width / 2
            cell.paint("locali", Rect(min(xs) - half, y - 0.085, max(xs) + half, y + 0.085))
            exit_x = min(xs) if role == "A" else max(xs)
            cell.via("mcon", centred(exit_x, y, 0.17, 0.17))
            cell.via("via1", centred(exit_x, y, 0.26, 0.26))
            self._line(cell, left, right, y)
            cell.pin("G" + role, "metal2", Rect(left, y - BUS_HALF, left + 0.36, y + BUS_HALF))
            cell.access("G" + role, "metal2", y, left, right)
        cell.access("B", "metal1", 0.0, ring.centre.x0, ring.centre.x1)
        if not self.own_ring:
            cell.pin("B", "metal1", Rect(ring.centre.x0, -STRIP_HALF, ring.centre.x0 + 0.4, STRIP_HALF))
        return cell

    def _line(self, cell, left, right, y):
        cell.paint("metal2", Rect(left, y - BUS_HALF, right, y + BUS_HALF))

    def _strap(self, cell, x, y, up):
        end = y + 0.13 if up else y - 0.13
        start = 0.0
        cell.paint("metal1", Rect(x - STRIP_HALF, min(start, end), x + STRIP_HALF, max(start, end)))
        cell.via("via1", centred(x, y, 0.26, 0.26))

    def _tie_dummy(self, cell, ring, x, finger, outer_x, gate_y):
        contact = finger.contact_x
        cell.paint("metal1", Rect(x - contact - STRIP_HALF, -STRIP_HALF, x + contact + STRIP_HALF, STRIP_HALF))
        ring_x = ring.centre.x0 if outer_x < x else ring.centre.x1
        cell.paint("metal1", Rect(min(ring_x, outer_x), -STRIP_HALF, max(ring_x, outer_x), STRIP_HALF))
        half = finger.head_width / 2
        head_edge = x - half if outer_x < x else x + half
        cell.paint("locali", Rect(min(ring_x, head_edge), gate_y - 0.085, max(ring_x, head_edge), gate_y + 0.085))
