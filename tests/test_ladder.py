import os
import re
import subprocess

import numpy as np
import pytest

from spryflash import build
from spryflash.primitives import ParameterError
from spryflash.primitives.geometry import on_grid
from spryflash.primitives.ladder import (MISMATCH_FILE, MODEL_FILE, SHEET_FILE, LadderArray,
                                         kit_resistor)
from spryflash.sizing import kit
from spryflash.sizing.kit import KitError

LAMBDA = 0.01    # um, sky130A
STEP = 0.025     # V across the measured segment
SAMPLES = 40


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


def extent(boxes):
    return [min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes)]


# BAD PARAMETERS

def test_segments_under_two():
    with pytest.raises(ParameterError, match="segments must be a whole number of at least 2, not 1"):
        LadderArray(1)
    with pytest.raises(ParameterError, match="segments must be a whole number"):
        LadderArray(8.0)
    LadderArray(2)


def test_unknown_flavour():
    with pytest.raises(ParameterError, match="unknown resistor flavour 'res_high_po_0p35'"):
        LadderArray(8, flavour="res_high_po_0p35")
    with pytest.raises(ParameterError, match="unknown resistor flavour 'nokit_res'"):
        LadderArray(8, flavour="nokit_res")
    LadderArray(8, flavour="res_high_po_2p85")


def test_length_under_minimum():
    with pytest.raises(ParameterError, match="0.5 um is under the 0.51 um minimum"):
        LadderArray(8, length=0.5)
    LadderArray(8, length=0.51)
    with pytest.raises(ParameterError, match="0.01 um grid"):
        LadderArray(8, length=4.005)


def test_zero_units():
    with pytest.raises(ParameterError, match="units must be a whole number of at least 1, not 0"):
        LadderArray(8, units=0)
    LadderArray(8, units=1)


@pytest.mark.parametrize("make", [
    lambda: LadderArray(1),
    lambda: LadderArray(8, units=0),
    lambda: LadderArray(8, length=0.5),
    lambda: LadderArray(8, flavour="nokit_res"),
])
def test_bad_parameters_write_no_file(tmp_path, make):
    with pytest.raises(ParameterError):
        build.build([make()], tmp_path / "out")
    assert not (tmp_path / "out").exists()


# VIEWS

@pytest.mark.parametrize("segments, units, length, name", [
    (32, 3, 4.0, "sf_ladder_32s_3u_l4"),
    (8, 3, 4.0, "sf_ladder_8s_3u_l4"),
    (8, 2, 3.1, "sf_ladder_8s_2u_l3p1"),
])
def test_name_carries_counts(segments, units, length, name):
    ladder = LadderArray(segments, units, length)
    assert ladder.name == name
    found = re.fullmatch(r"sf_ladder_(\d+)s_(\d+)u_l(\w+)", ladder.name)
    assert (int(found.group(1)), int(found.group(2))) == (segments, units)
    assert LadderArray(8, flavour="res_high_po_2p85").name == "sf_ladder_8s_3u_l4_w2p85"


def test_subcircuit_lists_segments_and_dummies():
    ladder = LadderArray(8, 3, 4.0)
    text = ladder.spice()
    assert f".subckt {ladder.name} T0 T1 T2 T3 T4 T5 T6 T7 T8 B\n" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == (8 + 2) * 3
    assert all(device[4:] == ["sky130_fd_pr__res_high_po_5p73", "l=4"] and device[3] == "B" for device in devices)
    dummies = [device for device in devices if device[0].startswith("XDUMMY")]
    assert len(dummies) == 6
    assert all(device[1:4] == ["B", "B", "B"] for device in dummies)
    assert devices[:3] == dummies[:3] and devices[-3:] == dummies[3:]
    for segment in range(8):
        ends = {f"T{segment}", f"T{segment + 1}"}
        assert sum(1 for device in devices if set(device[1:3]) == ends) == 3


def test_taps_alternate_at_segment_pitch():
    ladder = LadderArray(32, 3, 4.0)
    pitch = 3 * ladder.pitch
    assert ladder.pitch == pytest.approx(6.21)
    assert np.diff([ladder.tap_x(tap) for tap in range(33)]) == pytest.approx([pitch] * 32)
    assert [ladder.tap_side(tap) for tap in range(4)] == [-1, 1, -1, 1]
    assert ladder.dummy_columns() == [0, 1, 2, 99, 100, 101]


def test_layout_brings_every_tap_out():
    ladder = LadderArray(8, 3, 4.0)
    cell = ladder.layout()
    ring = ladder.ring()
    assert sorted(pin.name for pin in cell.pins) == sorted(ladder.ports)
    for pin in cell.pins:
        if pin.name == "B":
            assert pin.layer == "metal1"
            continue
        tap = int(pin.name[1:])
        assert pin.layer == "metal2"
        assert pin.rect.cx == pytest.approx(ladder.tap_x(tap))
        assert pin.rect.y0 > ring.outer.y1
    lines = [where for operation, layer, where in cell.operations if operation == "paint" and layer == "metal2"]
    for tap in (0, 8):
        via_x = ladder.column_x(3 if tap == 0 else 26)
        assert any(line.x0 < min(via_x, ladder.tap_x(tap)) and line.x1 > max(via_x, ladder.tap_x(tap))
                   for line in lines)
    for operation, _, where in cell.operations:
        if operation in ("paint", "via"):
            assert all(on_grid(value, 0.005) for value in (where.x0, where.y0, where.x1, where.y1))


# KIT

def kit_copy(tmp_path, edit=None):
    for name in (SHEET_FILE, MISMATCH_FILE, MODEL_FILE):
        target = tmp_path / "sky130A" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        text = (kit.kit_root() / name).read_text(errors="replace")
        if edit and edit[0] == name:
            text = edit[1](text)
        target.write_text(text)
    return tmp_path


def test_kit_resistor_against_plan():
    model = kit_resistor()
    for length, ohm in ((3.1, 250), (1.0, 129), (4.0, 299)):
        assert model.unit_ohm(5.73, length) == pytest.approx(ohm, rel=0.02)
    assert LadderArray(32).segment_ohm(model) == pytest.approx(100, rel=0.02)


def test_kit_resistor_from_copied_kit(tmp_path):
    assert kit_resistor(pdk_root=kit_copy(tmp_path)) == kit_resistor()


def test_missing_model_file(tmp_path):
    kit_copy(tmp_path)
    (tmp_path / "sky130A" / MODEL_FILE).unlink()
    with pytest.raises(KitError, match="missing"):
        kit_resistor(pdk_root=tmp_path)


@pytest.mark.parametrize("name, old, new", [
    (MODEL_FILE, "rhead_ps = 345.8312", "rhead_ps = 34x5.8312"),
    (MODEL_FILE, "leff = {l+0.247}", "leff = {l*1.247}"),
    (SHEET_FILE, "res_high_po_rs = {325.0+", "res_high_po_rs = {3z25.0+"),
])
def test_garbled_parameter(tmp_path, name, old, new):
    kit_copy(tmp_path, (name, lambda text: text.replace(old, new)))
    with pytest.raises(KitError, match="not a plain number"):
        kit_resistor(pdk_root=tmp_path)


def test_removed_parameter(tmp_path):
    kit_copy(tmp_path, (MISMATCH_FILE, lambda text: text.replace("sw_mm_sky130_fd_pr__res_high_po =", "* gone")))
    with pytest.raises(KitError, match="sw_mm_sky130_fd_pr__res_high_po not found"):
        kit_resistor(pdk_root=tmp_path)
    kit_copy(tmp_path, (MODEL_FILE, lambda text: text.replace(".subckt  sky130_fd_pr__res_high_po ", "* ")))
    with pytest.raises(KitError, match="no sky130_fd_pr__res_high_po subcircuit"):
        kit_resistor(pdk_root=tmp_path)


def test_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        kit_resistor(kit="nokit")


# NGSPICE

def segment_currents(tmp_path, ladder, section, copies, seed=1):
    """Current through segment 3 of each copy, with 25 mV across it at mid-supply."""
    (tmp_path / "ladder.spice").write_text(ladder.spice())
    taps = len(ladder.taps)
    lines = [f"* segment 3 of {copies} copies of {ladder.name}",
             f".lib {kit.model_library()} {section}",
             ".include ladder.spice",
             f".option seed={seed}"]
    for copy in range(copies):
        nets = " ".join(f"n{copy}_{tap}" for tap in range(taps))
        lines += [f"X{copy} {nets} 0 {ladder.name}",
                  f"Vlow{copy} n{copy}_3 0 0.9",
                  f"Vstep{copy} n{copy}_4 n{copy}_3 {STEP}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "current {copy} $&vstep{copy}#branch"' for copy in range(copies)]
    lines += [".endc", ".end"]
    deck = tmp_path / "segment.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = {"HOME": str(tmp_path), "PATH": os.environ.get("PATH", "/usr/bin:/bin"), "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, env=environment)
    found = re.findall(r"^current (\d+) (\S+)$", run.stdout, re.M)
    assert run.returncode == 0 and len(found) == copies, run.stdout[-2000:] + run.stderr[-2000:]
    return np.array([-float(value) for _, value in found])


@pytest.mark.ngspice
def test_segment_resistance_against_kit(tmp_path):
    ladder = LadderArray(8)
    simulated = STEP / segment_currents(tmp_path, ladder, "tt", 1)[0]
    print(f"hand check: segment {ladder.segment_ohm(kit_resistor()):.2f} Ohm, simulated {simulated:.2f} Ohm")
    assert simulated == pytest.approx(ladder.segment_ohm(kit_resistor()), rel=0.03)


@pytest.mark.ngspice
def test_segment_mismatch_against_kit(tmp_path):
    # Every copy draws its own mismatch, so one run of 40 copies is 40 samples.
    ladder = LadderArray(8)
    ohm = STEP / segment_currents(tmp_path, ladder, "tt_mm", SAMPLES)
    assert len(set(ohm)) == SAMPLES
    assert ohm.mean() == pytest.approx(ladder.segment_ohm(kit_resistor()), rel=0.03)
    print(f"hand check: segment sigma {ladder.segment_sigma_ohm(kit_resistor()):.3f} Ohm, "
          f"simulated {ohm.std(ddof=1):.3f} Ohm over {SAMPLES} samples")
    # 40 samples estimate sigma to about 11%
    assert ohm.std(ddof=1) == pytest.approx(ladder.segment_sigma_ohm(kit_resistor()), rel=0.35)


@pytest.mark.ngspice
def test_missing_model_library_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "model_library", lambda: tmp_path / "nokit.lib.spice")
    with pytest.raises(AssertionError):
        segment_currents(tmp_path, LadderArray(8), "tt", 1)


# MAGIC

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("ladder")
    ladders = [LadderArray(8), LadderArray(2, 2, 1.5, flavour="res_high_po_2p85")]
    build.build(ladders, out)
    return out, ladders


@pytest.mark.magic
def test_unit_geometry_matches_generator(built):
    out, ladders = built
    for ladder in ladders:
        unit = ladder.unit
        mag = out / "mag" / f"{unit.name}.mag"
        body, = rects(mag, "ppolyres")
        assert body == pytest.approx([-unit.w / 2, -unit.body_half, unit.w / 2, unit.body_half])
        heads = rects(mag, "xpolycontact")
        assert extent(heads) == pytest.approx([-unit.w / 2, -unit.half_height, unit.w / 2, unit.half_height])
        metal = rects(mag, "metal1")
        for side in (-1, 1):
            pad = unit.pad(side)
            found = extent([box for box in metal if side * (box[1] + box[3]) > 0])
            assert found == pytest.approx([pad.x0, pad.y0, pad.x1, pad.y1])


@pytest.mark.magic
def test_ports_labelled_on_metal_and_units_placed(built):
    out, ladders = built
    for ladder in ladders:
        text = (out / "mag" / f"{ladder.name}.mag").read_text()
        found = dict((line.split()[-1], line.split()[1]) for line in text.splitlines() if line.startswith("rlabel "))
        assert set(found) == set(ladder.ports)
        assert found["B"] == "metal1"
        assert all(found[tap] == "metal2" for tap in ladder.taps)
        assert len(re.findall(rf"^use {ladder.unit.name} ", text, re.M)) == ladder.columns


@pytest.mark.magic
def test_gds_marks_every_body(built):
    import klayout.db as db

    out, ladders = built
    ladder = ladders[0]
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{ladder.name}.gds"))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    bodies = region(66, 13) & region(66, 20) & region(86, 20)
    boxes = sorted((box.bbox() for box in bodies.each()), key=lambda box: box.center().x)
    assert len(boxes) == ladder.columns
    assert [box.center().x * layout.dbu for box in boxes] == pytest.approx(
        [ladder.column_x(column) for column in range(ladder.columns)])
    assert all(box.height() * layout.dbu == pytest.approx(ladder.length) for box in boxes)
    assert all(box.width() * layout.dbu == pytest.approx(ladder.unit.w) for box in boxes)
