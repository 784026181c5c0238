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


def um(layout, value):
    return value * layout.dbu


# RULES
def check_row(result, layout, gates, expected, ring_hole):
    """Fingers of one row: the expected count, at an even pitch, centred in the ring."""
    boxes = sorted((box for box in (polygon.bbox() for polygon in gates.each())), key=lambda box: box.center().x)
    if len(boxes) != expected:
        result.failures.append(f"{len(boxes)} fingers where the schematic has {expected}")
    if len(boxes) < 2:
        return
    centres = [um(layout, box.center().x) for box in boxes]
    gaps = [right - left for left, right in zip(centres, centres[1:])]
    pitch = min(gaps)
    for index, gap in enumerate(gaps):
        if gap > pitch + PITCH_TOLERANCE:
            result.failures.append(f"a finger is missing between x = {centres[index]:.3f} and {centres[index + 1]:.3f} um")
    if ring_hole is None:
        return
    left = centres[0] - um(layout, ring_hole.left)
    right = um(layout, ring_hole.right) - centres[-1]
    if left > right + pitch / 2:
        result.failures.append(f"the left end dummy is missing ({left:.3f} um to the ring against {right:.3f} um)")
    elif right > left + pitch / 2:
        result.failures.append(f"the right end dummy is missing ({right:.3f} um to the ring against {left:.3f} um)")


def ring_holes(layout, top, implant):
    """Holes of the closed tap rings of one implant, as boxes."""
    taps = region(layout, top, TAP) & region(layout, top, implant)
    holes = []
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            points = list(polygon.each_point_hole(hole))
            holes.append(db.Polygon(points).bbox())
    return holes


def check_pair(result, layout, top, devices):
    require_layers(layout, result.cell)
    gates = region(layout, top, POLY) & region(layout, top, DIFF)
    models = {field for _, nets in devices for field in nets if field.startswith("sky130_fd_pr__")}
    if not models or not all("fet" in model for model in models):
        raise CheckError(f"{result.cell}: the schematic holds no transistor models")
    nfet = all("nfet" in model for model in models)
    holes = ring_holes(layout, top, PSDM if nfet else NSDM)
    dummies = sum(1 for name, _ in devices if name.upper().startswith("XDUMMY"))
    if dummies != 2:
        result.failures.append(f"the schematic lists {dummies} dummies, not one at each end")
    enclosing = [hole for hole in holes if all(hole.contains(box.center()) for box in
                                                (polygon.bbox() for polygon in gates.each()))]
    if not enclosing:
        result.failures.append(f"no closed {'p-tap' if nfet else 'n-well'} ring encloses the fingers")
    elif not nfet:
        wells = region(layout, top, NWELL)
        if not (wells & db.Region(enclosing[0])).area() >= db.Region(enclosing[0]).area():
            result.failures.append("the n-well does not fill the ring")
    check_row(result, layout, gates, len(devices), enclosing[0] if enclosing else None)


def unique_positions(values, tolerance):
    positions = []
    for value in sorted(values):
        if not positions or value - positions[-1] > tolerance:
            positions.append(value)
    return positions


def check_array(result, layout, top, devices, marker, implant=None):
    """Units of an array, its dummies among them: the schematic's count, on a full grid."""
    if layout.find_layer(*marker) is None:
        raise CheckError(f"{result.cell}: the GDS has no layer {marker[0]}/{marker[1]}")
    bodies = [polygon.bbox() for polygon in region(layout, top, marker).each()]
    if len(bodies) != len(devices):
        result.failures.append(f"{len(bodies)} units where the schematic has {len(devices)}")
    dummies = sum(1 for name, _ in devices if name.upper().startswith("XDUMMY"))
    if not bodies:
        return
    centres = [(um(layout, box.center().x), um(layout, box.center().y)) for box in bodies]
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
    holes = [hole for hole in ring_holes(layout, top, implant)
             if all(hole.contains(box.center()) for box in bodies)]
    if not holes:
        result.failures.append("no closed p-tap ring encloses the units")
        return
    pitch = min((right - left for left, right in zip(xs, xs[1:])), default=0.0)
    left = xs[0] - um(layout, holes[0].left)
    right = um(layout, holes[0].right) - xs[-1]
    if dummies and left > right + pitch / 2:
        result.failures.append(f"the left end dummy is missing ({left:.3f} um to the ring against {right:.3f} um)")
    elif dummies and right > left + pitch / 2:
        result.failures.append(f"the right end dummy is missing ({right:.3f} um to the ring against {left:.3f} um)")


def check_ladder(result, layout, top, devices):
    check_array(result, layout, top, devices, RESISTOR, PSDM)


def check_mim(result, layout, top, devices):
    check_array(result, layout, top, devices, CAPM)


def check_pnp(result, layout, top, devices):
    check_array(result, layout, top, devices, PNP)


def check_ringed(result, layout, top, devices):
    require_layers(layout, result.cell)
    gates = [polygon.bbox() for polygon in (region(layout, top, POLY) & region(layout, top, DIFF)).each()]
    if len(gates) != len(devices):
        result.failures.append(f"{len(gates)} transistors where the schematic has {len(devices)}")
    implant = PSDM if result.cell.split("/")[-1].startswith("sf_ring_ptap") else NSDM
    if not any(all(hole.contains(box.center()) for box in gates) for hole in ring_holes(layout, top, implant)):
        result.failures.append("no closed tap ring encloses the transistor")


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
    """The cell and every primitive placed in it, each against its own schematic."""
    results = []
    try:
        layout, top = read_layout(Path(build) / "gds" / f"{cell}.gds")
        if top.name != cell:
            raise CheckError(f"the GDS top cell is {top.name}, not {cell}")
    except CheckError as error:
        return [Result(cell, failures=[str(error)])]
    members = [top] + [layout.cell(index) for index in top.called_cells()]
    for member in sorted(members, key=lambda item: (item is not top, item.name)):
        rule = rule_for(member.name)
        if rule is None:
            continue
        result = Result(member.name if member is top else f"{cell}/{member.name}")
        try:
            rule(result, layout, member, schematic_devices(Path(build) / "spice" / f"{member.name}.spice",
                                                           member.name))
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
    print(f"check-layout: {failed} of {len(results)} cells failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
