from spryflash.primitives import DevicePair, MimArray
from spryflash.primitives.geometry import Layout, Rect, centred, snap

from .comparator import _tie_to_ring
from .router import ChannelRouter

COLUMN = ("diode", "mirror", "pdiode")    # bottom first
LEFT = ("IBIAS", "VSS")                   # inner track first
RIGHT = ("BIASP", "VDD")
# The array left of the column is flipped, so that both top-plate spines face the column.
ARRAYS = (("decouple", "left"), ("pdecouple", "right"))
GAP = 0.8              # between stacked pairs
ARRAY_MARGIN = 0.6     # outer track to the array's top-plate spine
TAB_HALF = 0.5         # m3 tab from a bottom-plate sheet to its track
STUB_HALF = 0.3        # m4 from a top-plate spine to its track
VIA3 = 0.32


class BiasLayoutError(RuntimeError):
    pass


def bias_layout(line):
    """The three pairs of a BiasLine stacked in a column between its two MiM arrays."""
    parts = {label: (part, nets) for label, part, nets in line.parts}
    missing = [label for label in COLUMN + tuple(label for label, _ in ARRAYS) if label not in parts]
    if missing:
        raise BiasLayoutError(f"{line.name} has no part {', '.join(missing)}")
    for label in COLUMN:
        if not isinstance(parts[label][0], DevicePair):
            raise BiasLayoutError(f"{label} of {line.name} is not a device pair")
    for label, _ in ARRAYS:
        if not isinstance(parts[label][0], MimArray):
            raise BiasLayoutError(f"{label} of {line.name} is not a MiM array")

    cell = Layout(line.name)
    layouts = {part.name: part.layout() for part in line.subprimitives()}

    # COLUMN
    height = sum(layouts[parts[label][0].name].bbox.height for label in COLUMN) + GAP * (len(COLUMN) - 1)
    y = snap(-height / 2)
    placed = []          # label, accesses in the parent, cell box
    for label in COLUMN:
        part, _ = parts[label]
        sub = layouts[part.name]
        origin = snap(y - sub.bbox.y0)
        cell.place(part.name, 0.0, origin, sub.bbox)
        placed.append((label, [access.moved(0.0, origin) for access in sub.accesses], sub.bbox.moved(0.0, origin)))
        y = snap(origin + sub.bbox.y1 + GAP)

    # PAIRS TO TRACKS
    core = cell.bbox
    router = ChannelRouter(LEFT, RIGHT, core, obstacles=[box for *_, box in placed])
    for label, accesses, box in placed:
        _, nets = parts[label]
        for access in accesses:
            net = nets[access.name]
            if access.name != "B" and net == nets["B"]:
                _tie_to_ring(cell, access)
                continue
            sides = router.sides_of(net)
            if not sides:
                raise BiasLayoutError(f"{label}: net {net} has no track")
            router.connect(cell, access, net, sides[0], owner=box)

    # ARRAYS
    low, high = router.extent()
    for label, side in ARRAYS:
        array, nets = parts[label]
        sub = layouts[array.name]
        top_spine, _ = array.spines()
        sheet = array.extent()
        if side == "left":
            x = snap(low - ARRAY_MARGIN - sub.bbox.mirrored().x1)
            cell.place(array.name, x, 0.0, sub.bbox, orientation="h")
            top_spine, sheet = top_spine.mirrored().moved(x, 0.0), sheet.mirrored().moved(x, 0.0)
            spine_edge, sheet_edge = snap(top_spine.x1 - 0.1), sheet.x1
        else:
            x = snap(high + ARRAY_MARGIN - sub.bbox.x0)
            cell.place(array.name, x, 0.0, sub.bbox)
            top_spine, sheet = top_spine.moved(x, 0.0), sheet.moved(x, 0.0)
            spine_edge, sheet_edge = snap(top_spine.x0 + 0.1), sheet.x0

        # The top plate reaches its track on m4 over the supply track, and the bottom-plate
        # sheet reaches the supply track on m3 under the spine.
        signal = router.track_rect(side, nets["TOP"])
        cell.paint("metal4", Rect(min(spine_edge, signal.cx), snap(signal.cy - STUB_HALF),
                                  max(spine_edge, signal.cx), snap(signal.cy + STUB_HALF)))
        cell.via("via3", centred(signal.cx, signal.cy, VIA3, VIA3))
        supply = router.track_rect(side, nets["BOT"])
        inward = snap(sheet_edge - 0.1) if side == "left" else snap(sheet_edge + 0.1)
        outward = supply.x1 if side == "left" else supply.x0
        cell.paint("metal3", Rect(min(inward, outward), snap(supply.cy - TAB_HALF),
                                  max(inward, outward), snap(supply.cy + TAB_HALF)))

    router.tracks(cell)

    # LABELS
    for net in line.ports:
        side = "left" if net in LEFT else "right"
        track = router.track_rect(side, net)
        cell.pin(net, "metal3", Rect(track.x0, track.cy - 0.3, track.x1, track.cy + 0.3))
    return cell

