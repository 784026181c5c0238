import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from spryflash import build, cells
from spryflash.layout.comparator import Comparator
from spryflash.layout.strongarm import BiasLine, StrongArm
from spryflash.primitives import DevicePair, LogicCell
from spryflash.primitives.base import Primitive
from spryflash.primitives.geometry import Layout

ROOT = Path(__file__).resolve().parents[1]
LAMBDA = 0.01    # um, sky130A


def rects(mag, layer):
    found, current, unit = [], None, LAMBDA
    for line in mag.read_text().splitlines():
        if line.startswith("magscale "):
            numerator, denominator = map(int, line.split()[1:3])
            unit = LAMBDA * numerator / denominator
        elif line.startswith("<< "):
            current = line[3:-3]
        elif current == layer and line.startswith("rect "):
            found.append([int(value) * unit for value in line.split()[1:5]])
    return found


def labels(mag):
    return [(line.split()[1], line.split()[-1]) for line in mag.read_text().splitlines() if line.startswith("rlabel ")]


# KIT GENERATOR

@pytest.mark.magic
@pytest.mark.parametrize("flavour, gate, contact", [
    ("nfet_01v8_lvt", "nmoslvt", "ndiffc"),
    ("pfet_01v8", "pmos", "pdiffc"),
])
def test_finger_geometry_matches_generator(tmp_path, flavour, gate, contact):
    pair = DevicePair(flavour, 1.3, 0.5, 2, "cc")
    build.build([pair], tmp_path)
    for finger in pair.fingers():
        mag = tmp_path / "mag" / f"{finger.name}.mag"
        (x0, y0, x1, y1), = rects(mag, gate)
        assert (x0 + x1) / 2 == pytest.approx(0.0, abs=1e-9)
        assert (y0 + y1) / 2 == pytest.approx(finger.diff_y, abs=1e-9)
        assert y1 - y0 == pytest.approx(finger.w)
        centres = sorted((left + right) / 2 for left, _, right, _ in rects(mag, contact))
        assert centres == pytest.approx([-finger.contact_x, finger.contact_x])


@pytest.mark.magic
def test_ports_labelled_on_metal(tmp_path):
    pair = DevicePair("nfet_01v8", 1.0, 0.15, 2, "cc")
    gate = LogicCell("nand2", 1.0, 1.0)
    build.build([pair, gate], tmp_path)
    for cell in (pair, gate):
        found = dict((name, layer) for layer, name in labels(tmp_path / "mag" / f"{cell.name}.mag"))
        assert set(found) == set(cell.ports)
        assert all(layer.startswith("metal") for layer in found.values())
        assert (tmp_path / "gds" / f"{cell.name}.gds").stat().st_size > 0


class Broken(Primitive):
    ports = ("A",)
    name = "sf_broken"

    def devices(self):
        return []

    def fingers(self):
        return []

    def layout(self):
        cell = Layout(self.name)
        cell.tcl("no_such_magic_command")
        return cell


@pytest.mark.magic
def test_magic_error_fails_the_build(tmp_path):
    with pytest.raises(build.BuildError, match="no_such_magic_command"):
        build.build([Broken()], tmp_path)
    assert not (tmp_path / "gds" / "sf_broken.gds").exists()


def test_missing_pdk_fails_the_build(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(build.BuildError, match="no Magic start-up file"):
        build.build([DevicePair("nfet_01v8", 1.0, 0.15, 2)], tmp_path / "out")


# SCHEMATICS

def subckt_instances(netlist, name):
    body = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", netlist, re.M | re.S)
    assert body, f"no subcircuit {name}"
    instances = {}
    for line in body.group(2).splitlines():
        if line.startswith("x"):
            fields = line.split()
            instances[fields[0]] = (fields[-1], fields[1:-1])
    return body.group(1).split(), instances


@pytest.mark.xschem
@pytest.mark.parametrize("variant", ["narrow", "wide"])
def test_committed_schematic_netlists_to_design(tmp_path, variant):
    top = Comparator(variant)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                    "--tcl", "set lvs_netlist 1; set top_subckt 1; set undo_type memory",
                    "-o", str(tmp_path), "-N", "top.spice", str(ROOT / "xschem" / f"{top.name}.sch")],
                   check=True, capture_output=True, timeout=60, env={**os.environ, "HOME": str(home)})
    ports, instances = subckt_instances((tmp_path / "top.spice").read_text(), top.name)
    assert ports == list(top.ports)
    assert instances == {name: (cell, nets) for name, cell, nets in top.instances()}


# REGISTRY

def test_configurations_list_the_built_cells():
    primitives = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert primitives["library"]["cells"] == [cell.name for cell in cells.primitives()]


def test_design_configuration_lists_the_drawn_comparators():
    design = tomllib.loads((ROOT / "signoff" / "flash5.design.toml").read_text())
    drawn = [cell.name for cell in cells.current_tail()
             if isinstance(cell, (StrongArm, BiasLine)) and cell.drawn]
    assert sorted(design["library"]["cells"]) == sorted(drawn)
    assert "comparator_plvt" not in drawn
