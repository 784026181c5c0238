import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from spryflash import build
from spryflash.primitives import ParameterError
from spryflash.primitives.pnp import BASE_RING, COLLECTOR_EDGE, KIT_CENTRE, PITCH, PnpCentroid

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LAMBDA = 0.01    # um, sky130A
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

LOCALI = ("locali", "viali", "nsubdiffcont", "psubdiffcont", "pdiffc")
METAL1 = ("metal1", "viali")
TERMINALS = {
    "E": ("pdiff", "pdiffc"),
    "B": ("nsubdiff", "nsubdiffcont"),
    "C": ("psubdiff", "psubdiffcont"),
}


# BAD PARAMETERS

def test_unknown_size():
    with pytest.raises(ParameterError, match="unknown pnp size 'W0p68L0p68'"):
        PnpCentroid(size="W0p68L0p68")
    with pytest.raises(ParameterError, match="unknown pnp size"):
        PnpCentroid(size="nokit")
    PnpCentroid(size="W3p40L3p40")


def test_ratio_other_than_eight():
    for ratio in (7, 9, 8.0, True):
        with pytest.raises(ParameterError, match="only 1:8"):
            PnpCentroid(ratio=ratio)
    PnpCentroid(ratio=8)


def test_grid_not_three_or_five():
    for grid in (2, 4, 6, 3.0, "3"):
        with pytest.raises(ParameterError, match="grid .* is not supported"):
            PnpCentroid(grid=grid)
    PnpCentroid(grid=3)
    PnpCentroid(grid=5)


@pytest.mark.parametrize("make", [
    lambda: PnpCentroid(grid=4),
    lambda: PnpCentroid(ratio=7),
    lambda: PnpCentroid(size="W0p68L0p68"),
])
def test_bad_parameters_write_no_file(tmp_path, make):
    with pytest.raises(ParameterError):
        build.build([make()], tmp_path / "out")
    assert not (tmp_path / "out").exists()


# SCHEMATIC

def pnp_lines(cell):
    return [line.split() for line in cell.spice().splitlines() if line.startswith("X")]


@pytest.mark.parametrize("grid, dummies", [(3, 0), (5, 16)])
def test_subcircuit(grid, dummies):
    cell = PnpCentroid(grid)
    assert cell.name == f"sf_pnp_w3p40_1to8_{grid}x{grid}"
    assert f".subckt {cell.name} E1 E8 B C\n" in cell.spice()
    lines = pnp_lines(cell)
    assert all(line[4] == "sky130_fd_pr__pnp_05v5_W3p40L3p40" and len(line) == 5 for line in lines)
    nets = [tuple(line[1:4]) for line in lines]
    assert nets.count(("C", "B", "E1")) == 1
    assert nets.count(("C", "B", "E8")) == 8
    assert nets.count(("C", "B", "B")) == dummies
    assert len(nets) == grid * grid
    assert sum(1 for line in lines if line[0].startswith("XDUMMY")) == dummies


@pytest.mark.parametrize("grid", [3, 5])
def test_unit_in_the_middle(grid):
    units = PnpCentroid(grid).units()
    roles = {(round(x / PITCH), round(y / PITCH)): role for x, y, role in units}
    assert roles.pop((0, 0)) == "E1"
    eight = {place for place, role in roles.items() if role == "E8"}
    assert eight == {(column, row) for column in (-1, 0, 1) for row in (-1, 0, 1)} - {(0, 0)}
    dummies = {place for place, role in roles.items() if role == "dummy"}
    assert all(max(abs(column), abs(row)) == 2 for column, row in dummies)
    assert len(dummies) == grid * grid - 9


def test_symbol_pins():
    cell = PnpCentroid(5)
    assert re.findall(r"^B 5 .*\{name=(\w+) dir=inout\}", cell.symbol(), re.M) == ["E1", "E8", "B", "C"]


# KIT GENERATOR

def mag_rects(path):
    """Rectangles by layer in um, and the placed subcells with their offsets in um."""
    layers, uses, current, unit, use = {}, [], None, LAMBDA, None
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith("magscale "):
            unit = LAMBDA * int(fields[1]) / int(fields[2])
        elif line.startswith("<< "):
            current = line[3:-3]
        elif line.startswith("use "):
            use = fields[1:]
        elif line.startswith("transform ") and use:
            a, b, c, d, e, f = map(int, fields[1:7])
            assert (a, b, d, e) == (1, 0, 0, 1), f"rotated subcell in {path.name}"
            uses.append((use, c * unit, f * unit))
            use = None
        elif line.startswith("rect "):
            x0, y0, x1, y1 = (int(value) * unit for value in fields[1:5])
            layers.setdefault(current, []).append((x0, y0, x1, y1))
    return layers, uses


def inside(point, rects):
    x, y = point
    return any(x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6 for x0, y0, x1, y1 in rects)


def samples(rect, step=0.1):
    columns = max(2, math.ceil(rect.width / step) + 1)
    rows = max(2, math.ceil(rect.height / step) + 1)
    return [(rect.x0 + rect.width * i / (columns - 1), rect.y0 + rect.height * j / (rows - 1))
            for i in range(columns) for j in range(rows)]


def test_pitch_is_the_generators():
    text = (KIT / "libs.tech" / "magic" / "sky130A.tcl").read_text()
    defaults = re.search(r"proc sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults \{\} \{\s*return \{([^}]*)\}", text)
    assert defaults, "no defaults for the pnp in the kit's generators"
    values = defaults.group(1).split()
    values = dict(zip(values[::2], values[1::2]))
    assert float(values["xstep"]) == pytest.approx(PITCH)
    assert float(values["ystep"]) == pytest.approx(PITCH)


@pytest.mark.magic
def test_contacts_land_on_the_kit_terminals(tmp_path):
    cells = [PnpCentroid(3), PnpCentroid(5)]
    build.build(cells, tmp_path)

    # kit cell as placed
    unit = cells[0].unit
    _, (placed,) = mag_rects(tmp_path / "mag" / f"{unit.name}.mag")
    (kit_name, _, kit_path), kit_x, kit_y = placed
    assert kit_name == "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
    kit, _ = mag_rects(Path(kit_path.replace("$PDKPATH", str(KIT))) / f"{kit_name}.mag")
    local = {layer: [(x0 + kit_x - KIT_CENTRE, y0 + kit_y - KIT_CENTRE, x1 + kit_x - KIT_CENTRE, y1 + kit_y - KIT_CENTRE)
                     for x0, y0, x1, y1 in rects] for layer, rects in kit.items()}

    def layers(names):
        return [rect for name in names for rect in local.get(name, [])]

    # abutting collector rings
    collector = layers(TERMINALS["C"])
    assert min(rect[0] for rect in collector) == pytest.approx(-COLLECTOR_EDGE)
    assert max(rect[2] for rect in collector) == pytest.approx(COLLECTOR_EDGE)
    assert 2 * COLLECTOR_EDGE == pytest.approx(PITCH)

    for cell in cells:
        _, uses = mag_rects(tmp_path / "mag" / f"{cell.name}.mag")
        centres = sorted((round(x + KIT_CENTRE, 3), round(y + KIT_CENTRE, 3)) for (name, *_), x, y in uses if name == unit.name)
        assert centres == sorted((x, y) for x, y, _ in cell.units())

        def terminal(point):
            column, row = round(point[0] / PITCH), round(point[1] / PITCH)
            offset = (point[0] - column * PITCH, point[1] - row * PITCH)
            if not inside(offset, layers(LOCALI)):
                return None
            found = [name for name, diffusion in TERMINALS.items() if inside(offset, layers(diffusion))]
            return found[0] if len(found) == 1 else None

        operations = cell.layout().operations
        strips = {"B": 0, "C": 0}
        for kind, what, rect in operations:
            if kind == "via" and what == "mcon":
                landed = {terminal(point) for point in samples(rect)}
                assert len(landed) == 1 and landed <= {"B", "C"}, f"{cell.name}: mcon {rect} lands on {landed}"
                strips[landed.pop()] += 1
        assert strips == {"B": 4 * len(cell.units()), "C": 4}

        emitters = 0
        for kind, what, rect in operations:
            if kind == "via" and what == "via1":
                near = min(math.hypot(rect.cx - x, rect.cy - y) for x, y, _ in cell.units())
                if near > 1e-6:
                    continue
                column, row = round(rect.cx / PITCH), round(rect.cy / PITCH)
                for x, y in samples(rect):
                    offset = (x - column * PITCH, y - row * PITCH)
                    assert inside(offset, layers(METAL1)) and inside(offset, layers(TERMINALS["E"]))
                emitters += 1
        assert emitters == 9
        assert BASE_RING + 0.18 == pytest.approx(max(rect[2] for rect in layers(TERMINALS["B"])))


@pytest.mark.magic
def test_ports_labelled_on_metal(tmp_path):
    cells = [PnpCentroid(3), PnpCentroid(5)]
    build.build(cells, tmp_path)
    for cell in cells:
        lines = [line.split() for line in (tmp_path / "mag" / f"{cell.name}.mag").read_text().splitlines()
                 if line.startswith("rlabel ")]
        found = {fields[-1]: fields[1] for fields in lines}
        assert set(found) == set(cell.ports)
        assert all(layer.startswith("metal") for layer in found.values())


# DELTA-VBE AGAINST kT/q ln 8

DECK = """* pnp 1:8 delta-Vbe, schematic level
.lib {library} tt
.include cells.spice
.temp {temperature}
.option seed=1
X3 A1 A8 0 0 sf_pnp_w3p40_1to8_3x3
X5 D1 D8 0 0 sf_pnp_w3p40_1to8_5x5
I31 0 A1 {bias}
I38 0 A8 {bias}
I51 0 D1 {bias}
I58 0 D8 {bias}
.control
set num_threads=1
op
let dvbe_mv = 1000 * (v(A1) - v(A8))
let dummies_mv = 1000 * (v(D1) - v(D8))
echo "dvbe_mv = $&dvbe_mv"
echo "dummies_mv = $&dummies_mv"
.endc
.end
"""


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if not match:
        pytest.fail(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        pytest.fail(f"{name} is not a number: {match.group(1)}")


def test_figure_refuses_missing_or_garbled_output():
    assert figure("dvbe_mv = 54.59\n", "dvbe_mv") == pytest.approx(54.59)
    with pytest.raises(pytest.fail.Exception, match="printed no dvbe_mv"):
        figure("dummies_mv = 54.59\n", "dvbe_mv")
    with pytest.raises(pytest.fail.Exception, match="not a number"):
        figure("dvbe_mv = nan(ind)x\n", "dvbe_mv")


@pytest.mark.ngspice
def test_delta_vbe_matches_hand(tmp_path):
    temperature, bias = 27.0, 5e-6
    library = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no model library at {library}"
    (tmp_path / "cells.spice").write_text(PnpCentroid(3).spice() + PnpCentroid(5).spice())
    (tmp_path / "deck.sp").write_text(DECK.format(library=library, temperature=temperature, bias=bias))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    hand = 1000 * BOLTZMANN * (temperature + 273.15) / CHARGE * math.log(8)
    assert hand == pytest.approx(53.78, abs=0.01)
    simulated = figure(run.stdout, "dvbe_mv")
    print(f"hand check: delta-Vbe {hand:.3f} mV, simulated {simulated:.3f} mV")
    assert simulated == pytest.approx(hand, rel=0.03)
    assert figure(run.stdout, "dummies_mv") == pytest.approx(simulated, abs=0.05)
