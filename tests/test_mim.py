import os
import re
import subprocess
from pathlib import Path

import pytest

from spryflash import build
from spryflash.primitives.mim import MimArray
from spryflash.primitives.mos import ParameterError

ROOT = Path(__file__).resolve().parents[1]
LAMBDA = 0.01    # um, sky130A
MODEL = "sky130_fd_pr__cap_mim_m3_1"


def mag_unit(mag):
    unit = LAMBDA
    for line in mag.read_text().splitlines():
        if line.startswith("magscale "):
            numerator, denominator = map(int, line.split()[1:3])
            unit = LAMBDA * numerator / denominator
    return unit


def rects(mag, layer):
    found, current, unit = [], None, mag_unit(mag)
    for line in mag.read_text().splitlines():
        if line.startswith("<< "):
            current = line[3:-3]
        elif current == layer and line.startswith("rect "):
            found.append([int(value) * unit for value in line.split()[1:5]])
    return found


def bounds(boxes):
    return [min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes)]


def placements(mag):
    unit = mag_unit(mag)
    return [(int(fields[3]) * unit, int(fields[6]) * unit)
            for fields in (line.split() for line in mag.read_text().splitlines() if line.startswith("transform "))]


def device_lines(array):
    return [line.split() for line in array.spice().splitlines() if line.startswith("X")]


# BAD PARAMETERS

def test_zero_rows():
    with pytest.raises(ParameterError, match="rows must be a whole number of at least 1, not 0"):
        MimArray(0, 2)
    MimArray(1, 2)


def test_zero_columns():
    with pytest.raises(ParameterError, match="columns must be a whole number of at least 1, not 0"):
        MimArray(2, 0)
    MimArray(2, 1)


def test_unit_under_kit_minimum():
    with pytest.raises(ParameterError, match="width 1.99 um is under the 2.0 um minimum of cap_mim_m3_1"):
        MimArray(2, 2, w=1.99, l=10.0)
    with pytest.raises(ParameterError, match="length 1.99 um is under the 2.0 um minimum"):
        MimArray(2, 2, w=10.0, l=1.99)
    MimArray(2, 2, w=2.0, l=2.0)


def test_unknown_flavour():
    with pytest.raises(ParameterError, match="unknown capacitor flavour 'cap_mim_m9_1'; known: cap_mim_m3_1"):
        MimArray(2, 2, flavour="cap_mim_m9_1")


def test_other_bad_parameters():
    with pytest.raises(ParameterError, match="width 30.01 um is over the 30.0 um maximum"):
        MimArray(2, 2, w=30.01)
    MimArray(2, 2, w=30.0, l=30.0)
    with pytest.raises(ParameterError, match="0.01 um grid"):
        MimArray(2, 2, l=10.005)
    with pytest.raises(ParameterError, match="rows must be a whole number"):
        MimArray(2.0, 2)
    with pytest.raises(ParameterError, match="columns must be a whole number"):
        MimArray(2, True)
    with pytest.raises(ParameterError, match="must be a number of um"):
        MimArray(2, 2, w="10")


@pytest.mark.parametrize("make", [
    lambda: MimArray(0, 2),
    lambda: MimArray(2, 2, w=1.99),
    lambda: MimArray(2, 2, flavour="cap_mim_m9_1"),
])
def test_bad_parameters_write_no_file(tmp_path, make):
    with pytest.raises(ParameterError):
        build.build([make()], tmp_path / "out")
    assert not (tmp_path / "out").exists()


# SCHEMATIC

@pytest.mark.parametrize("rows, columns", [(2, 3), (3, 2)])
def test_subcircuit_lists_units_and_ring(rows, columns):
    array = MimArray(rows, columns)
    assert array.name == f"sf_mim_{columns}x{rows}_w10_l10"
    assert f".subckt {array.name} TOP BOT\n" in array.spice()
    devices = device_lines(array)
    active = [device for device in devices if device[1:3] == ["TOP", "BOT"]]
    dummies = [device for device in devices if device[0].startswith("XDUMMY")]
    assert len(active) == rows * columns
    assert len(dummies) == (rows + 2) * (columns + 2) - rows * columns
    assert all(device[1:3] == ["BOT", "BOT"] for device in dummies)
    assert len(devices) == len(active) + len(dummies)
    assert all(device[3] == MODEL for device in devices)


@pytest.mark.parametrize("w, l", [(7.0, 12.0), (12.0, 7.0)])
def test_unit_size_in_name_and_lines(w, l):
    array = MimArray(2, 2, w=w, l=l)
    assert array.name == f"sf_mim_2x2_w{w:g}_l{l:g}"
    assert all(device[4:] == [f"w={w:g}", f"l={l:g}"] for device in device_lines(array))


def test_fractional_unit_name():
    assert MimArray(4, 4, w=19.5, l=2.25).name == "sf_mim_4x4_w19p5_l2p25"


def test_symbol_carries_subcircuit():
    array = MimArray(2, 2)
    symbol = array.symbol()
    assert re.findall(r"^B 5 .*\{name=(\w+) dir=inout\}", symbol, re.M) == ["TOP", "BOT"]
    assert f".subckt {array.name} TOP BOT" in symbol


# LAYOUT

@pytest.mark.magic
@pytest.mark.parametrize("w, l", [(7.0, 12.0), (12.0, 7.0)])
def test_unit_geometry_matches_generator(tmp_path, w, l):
    array = MimArray(1, 1, w=w, l=l)
    build.build([array], tmp_path)
    unit = array.unit
    mag = tmp_path / "mag" / f"{unit.name}.mag"
    shift = unit.device_x

    capacitor = bounds(rects(mag, "mimcap") + rects(mag, "mimcapcontact"))
    assert capacitor == pytest.approx([shift - w / 2, -l / 2, shift + w / 2, l / 2], abs=1e-9)
    top = unit.top_plate.grow(-0.005).moved(shift, 0)
    assert bounds(rects(mag, "mimcapcontact")) == pytest.approx([top.x0, top.y0, top.x1, top.y1], abs=1e-9)
    (via,) = rects(mag, "via3")
    contact = unit.contact.moved(shift, 0)
    assert via == pytest.approx([contact.x0, contact.y0, contact.x1, contact.y1], abs=1e-9)
    plate = unit.bbox()
    assert bounds(rects(mag, "metal3")) == pytest.approx([plate.x0, plate.y0, plate.x1, plate.y1], abs=1e-9)


@pytest.mark.magic
@pytest.mark.parametrize("rows, columns", [(2, 3), (3, 2)])
def test_layout_places_units_and_labels_ports(tmp_path, rows, columns):
    array = MimArray(rows, columns)
    build.build([array], tmp_path)
    mag = tmp_path / "mag" / f"{array.name}.mag"
    places = placements(mag)
    assert len(places) == (rows + 2) * (columns + 2)
    assert len({round(x, 3) for x, _ in places}) == columns + 2
    assert len({round(y, 3) for _, y in places}) == rows + 2
    found = {line.split()[-1]: line.split()[1] for line in mag.read_text().splitlines() if line.startswith("rlabel ")}
    assert found == {"TOP": "metal4", "BOT": "metal4"}
    assert (tmp_path / "gds" / f"{array.name}.gds").stat().st_size > 0


# CAPACITANCE

def kit_parameter(path, name):
    match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M)
    assert match, f"{path} gives no {name}"
    return float(match.group(1))


@pytest.mark.ngspice
def test_unit_capacitance_against_area_and_perimeter(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    rescap = kit / "rescap" / "res_typical__cap_typical__lin.spice"
    area = kit_parameter(rescap, "camimc")          # F/um2
    perimeter = kit_parameter(rescap, "cpmimc")     # F/um
    array = MimArray(2, 2)
    expected = 1e15 * (area * array.w * array.l + perimeter * 2 * (array.w + array.l))

    schematic = tmp_path / f"{array.name}.spice"
    schematic.write_text(array.spice())
    title, *body = (ROOT / "benches" / "mim_unit.sp").read_text().splitlines()
    deck = tmp_path / "mim_unit.sp"
    deck.write_text("\n".join([title, f".lib {kit / 'sky130.lib.spice'} tt", f".include {schematic}",
                               ".option seed=1", ".param vdd=1.8", *body]) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = {"HOME": str(tmp_path), "PATH": os.environ.get("PATH", "/usr/bin:/bin"), "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env=environment, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    match = re.search(r"^c_unit_ff = ([-+0-9.eE]+)$", run.stdout, re.M)
    assert match, run.stdout[-2000:]
    print(f"hand check: unit {expected:.2f} fF, simulated {float(match.group(1)):.2f} fF")
    assert float(match.group(1)) == pytest.approx(expected, rel=0.03)
