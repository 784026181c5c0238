import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# SKY130 GDS LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
PSDM = (94, 20)
NSDM = (93, 44)
LVTN = (125, 44)
RESISTOR = (66, 13)      # poly resistor body
CAPM = (89, 44)          # MiM top plate, one a unit
PNP = (82, 44)           # bipolar device marker
NEEDED = (DIFF, POLY)    # a missing tap layer is a missing ring, reported as such

CONFIGURATIONS = ("signoff/primitives.toml", "signoff/flash5.design.toml")
PITCH_TOLERANCE = 0.02    # um
SHARED_RING = re.compile(r"_in[0-9p]+$")    # a DevicePair drawn for a ring that its parent draws
RING_NAMES = {PSDM: "p-tap", NSDM: "n-well"}


class CheckError(RuntimeError):
    """The check could not run, which is a failure of its own."""


@dataclass
class Result:
    cell: str
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def require_layers(layout, cell):
    missing = [f"{number}/{datatype}" for number, datatype in NEEDED if layout.find_layer(number, datatype) is None]
    if missing:
        raise CheckError(f"{cell}: the GDS has no layer {', '.join(missing)}")


def schematic_devices(path, cell):
    """Device lines of the cell's own subcircuit: (name, nets)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no schematic at {path}")
    body = re.search(rf"^\.subckt {re.escape(cell)} ([^\n]*)\n(.*?)^\.ends", path.read_text(), re.M | re.S)
    if not body:
        raise CheckError(f"{path} holds no subcircuit {cell}")
    devices = []
    for line in body.group(2).splitlines():
        if line.startswith(("X", "x")):
            fields = line.split()
            devices.append((fields[0], fields[1:]))
    return devices


# PLACEMENT
class Surroundings:
    """Merged shapes of the whole top cell, in its coordinates, read once for all its instances."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self._regions = {}

    def region(self, layer):
        if layer not in self._regions:
            self._regions[layer] = region(self.layout, self.top, layer)
        return self._regions[layer]

    def taps(self, implant):
        key = ("taps", implant)
        if key not in self._regions:
            self._regions[key] = self.region(TAP) & self.region(implant)
        return self._regions[key]


@dataclass
class Instance:
    """One placement of a cell, with the transformation from the cell into the top cell."""
    name: str
    cell: object
    trans: object
    surroundings: Surroundings

    @property
    def layout(self):
        return self.surroundings.layout

    @property
    def box(self):
        return self.cell.bbox().transformed(self.trans)

    def region(self, layer):
        """The instance's own shapes on a layer, in the top cell's coordinates."""
        return region(self.layout, self.cell, layer).transformed(self.trans)

    @property
    def across_rows(self):
        """Axis along the cell's rows in the top cell (0 for x), and the names of its two ends."""
        if round(self.trans.angle) % 180 == 0:
            return 0, ("left", "right")
        return 1, ("bottom", "top")

    def um(self, value):
        return value * self.layout.dbu


def placements(layout, top):
    """The top cell itself, then every instance below it, each array element on its own."""
    surroundings = Surroundings(layout, top)
    found = [Instance(top.name, top, db.ICplxTrans(), surroundings)]

    def walk(cell, trans):
        for placed in cell.each_inst():
            child = layout.cell(placed.cell_index)
            for each in placed.cell_inst.each_cplx_trans():
                position = trans * each
                x, y = position.disp.x * layout.dbu, position.disp.y * layout.dbu
                found.append(Instance(f"{top.name}/{child.name} at ({x:.3f}, {y:.3f})", child, position, surroundings))
                walk(child, position)

    walk(top, db.ICplxTrans())
    return found


# RINGS
def ring_holes(taps):
    """Holes of the closed rings in a tap region, as polygons, smallest first."""
    holes = []
    for polygon in taps.each_merged():
        for hole in range(polygon.holes()):
            holes.append(db.Polygon(list(polygon.each_point_hole(hole))))
    return sorted(holes, key=lambda hole: hole.area())


def enclosing(holes, boxes):
    """The innermost hole that holds the centre of every box, or None."""
    return next((hole for hole in holes if all(hole.inside(box.center()) for box in boxes)), None)


def own_ring(instance, implant, boxes):
    """Innermost closed ring of the implant that lies within the instance's own box and holds the boxes."""
    return enclosing(ring_holes(instance.surroundings.taps(implant) & db.Region(instance.box)), boxes)


def any_ring(instance, implant, boxes):
    return enclosing(ring_holes(instance.surroundings.taps(implant)), boxes)


def well_fills(instance, hole):
    inside = db.Region(hole)
    return (instance.surroundings.region(NWELL) & inside).area() >= inside.area()


# RULES
def check_ends(result, instance, positions, pitch, hole):
    """Both end dummies: the first and last unit stand as far from the ring's sides as each other."""
    axis, (low_name, high_name) = instance.across_rows
    box = hole.bbox()
    low = positions[0] - instance.um(box.left if axis == 0 else box.bottom)
    high = instance.um(box.right if axis == 0 else box.top) - positions[-1]
    if low > high + pitch / 2:
        result.failures.append(f"the {low_name} end dummy is missing ({low:.3f} um to the ring against {high:.3f} um)")
    elif high > low + pitch / 2:
        result.failures.append(f"the {high_name} end dummy is missing ({high:.3f} um to the ring against {low:.3f} um)")


def check_row(result, instance, boxes, expected, hole):
    """Fingers of one row: the expected count, at an even pitch, centred in the ring."""
    axis, _ = instance.across_rows
    centres = sorted(instance.um(box.center().x if axis == 0 else box.center().y) for box in boxes)
    if len(centres) != expected:
        result.failures.append(f"{len(centres)} fingers where the schematic has {expected}")
    if len(centres) < 2:
        return
    gaps = [right - left for left, right in zip(centres, centres[1:])]
    pitch = min(gaps)
    for index, gap in enumerate(gaps):
        if gap > pitch + PITCH_TOLERANCE:
            result.failures.append(f"a finger is missing between {'xy'[axis]} = {centres[index]:.3f} "
                                   f"and {centres[index + 1]:.3f} um")
    if hole is not None:
        check_ends(result, instance, centres, pitch, hole)


def check_pair(result, instance, devices):
    require_layers(instance.layout, result.cell)
    boxes = [polygon.bbox() for polygon in (instance.region(POLY) & instance.region(DIFF)).each()]
    models = {field for _, nets in devices for field in nets if field.startswith("sky130_fd_pr__")}
    if not models or not all("fet" in model for model in models):
        raise CheckError(f"{result.cell}: the schematic holds no transistor models")
    nfet = all("nfet" in model for model in models)
    implant = PSDM if nfet else NSDM
    dummies = sum(1 for name, _ in devices if name.upper().startswith("XDUMMY"))
    if dummies != 2:
        result.failures.append(f"the schematic lists {dummies} dummies, not one at each end")
    hole = None
    if not boxes:
        result.failures.append("no fingers drawn")
    elif SHARED_RING.search(instance.cell.name):
        hole = any_ring(instance, implant, boxes)
        if hole is None:
            result.failures.append(f"no closed {RING_NAMES[implant]} ring encloses the fingers")
    else:
        hole = own_ring(instance, implant, boxes)
        if hole is None:
            result.failures.append(f"no closed {RING_NAMES[implant]} ring of its own encloses the fingers")
    if hole is not None and not nfet and not well_fills(instance, hole):
        result.failures.append("the n-well does not fill the ring")
    check_row(result, instance, boxes, len(devices), hole)


def unique_positions(values, tolerance):
    positions = []
    for value in sorted(values):
        if not positions or value - positions[-1] > tolerance:
            positions.append(value)
    return positions


def check_array(result, instance, devices, marker, implant=None):
    """Units of an array, its dummies among them: the schematic's count, on a full grid."""
    if instance.layout.find_layer(*marker) is None:
        raise CheckError(f"{result.cell}: the GDS has no layer {marker[0]}/{marker[1]}")
    bodies = [polygon.bbox() for polygon in instance.region(marker).each()]
    if len(bodies) != len(devices):
        result.failures.append(f"{len(bodies)} units where the schematic has {len(devices)}")
    dummies = sum(1 for name, _ in devices if name.upper().startswith("XDUMMY"))
    if not bodies:
        return
    centres = [(instance.um(box.center().x), instance.um(box.center().y)) for box in bodies]
    xs = unique_positions([x for x, _ in centres], PITCH_TOLERANCE)
    ys = unique_positions([y for _, y in centres], PITCH_TOLERANCE)
    taken = {(min(range(len(xs)), key=lambda index: abs(xs[index] - x)),
              min(range(len(ys)), key=lambda index: abs(ys[index] - y))) for x, y in centres}
    for column, x in enumerate(xs):
        for row, y in enumerate(ys):
            if (column, row) not in taken:
                result.failures.append(f"no unit at x = {x:.3f}, y = {y:.3f} um")
    for label, positions in (("column", xs), ("row", ys)):
        gaps = [right - left for left, right in zip(positions, positions[1:])]
        if gaps and max(gaps) > min(gaps) + PITCH_TOLERANCE:
            result.failures.append(f"a {label} of units is missing at {positions[gaps.index(max(gaps))]:.3f} um")
    if implant is None:
        return
    hole = own_ring(instance, implant, bodies)
    if hole is None:
        result.failures.append(f"no closed {RING_NAMES[implant]} ring of its own encloses the units")
        return
    axis, _ = instance.across_rows
    positions = xs if axis == 0 else ys
    pitch = min((right - left for left, right in zip(positions, positions[1:])), default=0.0)
    if dummies:
        check_ends(result, instance, positions, pitch, hole)


def check_ladder(result, instance, devices):
    check_array(result, instance, devices, RESISTOR, PSDM)


def check_mim(result, instance, devices):
    check_array(result, instance, devices, CAPM)


def check_pnp(result, instance, devices):
    check_array(result, instance, devices, PNP)


def check_ringed(result, instance, devices):
    require_layers(instance.layout, result.cell)
    boxes = [polygon.bbox() for polygon in (instance.region(POLY) & instance.region(DIFF)).each()]
    if len(boxes) != len(devices):
        result.failures.append(f"{len(boxes)} transistors where the schematic has {len(devices)}")
    implant = PSDM if instance.cell.name.startswith("sf_ring_ptap") else NSDM
    hole = own_ring(instance, implant, boxes) if boxes else None
    if hole is None:
        result.failures.append("no closed tap ring of its own encloses the transistor")
    elif implant == NSDM and not well_fills(instance, hole):
        result.failures.append("the n-well does not fill the ring")


RULES = {
    r"sf_pair_": check_pair,
    r"sf_ladder_\d+s_": check_ladder,
    r"sf_mim_\d+x\d+_": check_mim,
    r"sf_pnp_w[0-9p]+_1to8_": check_pnp,
    r"sf_ring_(ptap|nwell)_": check_ringed,
}


def rule_for(name):
    return next((rule for pattern, rule in RULES.items() if re.match(pattern, name)), None)


def check_cell(cell, build):
    """Every placement of a primitive in the cell, the cell itself included, each in the top cell's coordinates."""
    try:
        layout, top = read_layout(Path(build) / "gds" / f"{cell}.gds")
        if top.name != cell:
            raise CheckError(f"the GDS top cell is {top.name}, not {cell}")
    except CheckError as error:
        return [Result(cell, failures=[str(error)])]
    results = []
    schematics = {}
    for instance in placements(layout, top):
        rule = rule_for(instance.cell.name)
        if rule is None:
            continue
        result = Result(instance.name)
        name = instance.cell.name
        try:
            if name not in schematics:
                schematics[name] = schematic_devices(Path(build) / "spice" / f"{name}.spice", name)
            rule(result, instance, schematics[name])
        except CheckError as error:
            result.failures.append(str(error))
        results.append(result)
    if not results:
        results.append(Result(cell, notes=["no layout rule for this kind of cell"]))
    return results


def configured_cells(root):
    cells = []
    for name in CONFIGURATIONS:
        path = Path(root) / name
        if not path.is_file():
            raise CheckError(f"no configuration {path}")
        try:
            cells += tomllib.loads(path.read_text())["library"]["cells"]
        except (tomllib.TOMLDecodeError, KeyError) as error:
            raise CheckError(f"{path} lists no cells: {error}") from error
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spryflash.checks.layout")
    parser.add_argument("cells", nargs="*", help="default: every cell of the sign-off configurations")
    parser.add_argument("--build", default="build")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        cells = arguments.cells or configured_cells(arguments.root)
    except CheckError as error:
        print(f"FAIL  {error}")
        return 1
    failed = 0
    results = [result for cell in cells for result in check_cell(cell, arguments.build)]
    for result in results:
        if result.failures:
            failed += 1
            print(f"FAIL  {result.cell}: {'; '.join(result.failures)}")
        elif result.notes:
            print(f"note  {result.cell}: {'; '.join(result.notes)}")
        else:
            print(f"PASS  {result.cell}")
    print(f"check-layout: {failed} of {len(results)} instances failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
