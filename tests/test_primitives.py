import re

import pytest

from spryflash import build
from spryflash.checks import layout as check
from spryflash.primitives import DevicePair, GuardRing, LogicCell, ParameterError, RingedDevice
from spryflash.primitives.base import fingers_script
from spryflash.primitives.geometry import Rect
from spryflash.primitives.mos import check_device


# BAD PARAMETERS

def test_length_under_flavour_minimum():
    with pytest.raises(ParameterError, match="0.35 um minimum of pfet_01v8_lvt"):
        DevicePair("pfet_01v8_lvt", 1.0, 0.34, 2)
    DevicePair("pfet_01v8_lvt", 1.0, 0.35, 2)
    with pytest.raises(ParameterError, match="0.15 um minimum of nfet_01v8"):
        DevicePair("nfet_01v8", 1.0, 0.14, 2)


def test_length_over_flavour_maximum():
    with pytest.raises(ParameterError, match="0.91 um is over the 0.9 um maximum of nfet_03v3_nvt"):
        DevicePair("nfet_03v3_nvt", 1.0, 0.91, 2)
    with pytest.raises(ParameterError, match="0.9 um maximum"):
        check_device("nfet_03v3_nvt", 1.0, 1.0)
    DevicePair("nfet_03v3_nvt", 1.0, 0.9, 2)
    with pytest.raises(ParameterError, match="0.5 um minimum of nfet_03v3_nvt"):
        DevicePair("nfet_03v3_nvt", 1.0, 0.49, 2)
    DevicePair("nfet_03v3_nvt", 1.0, 0.5, 2)
    DevicePair("nfet_01v8", 1.0, 4.0, 2)


def test_width_under_minimum():
    with pytest.raises(ParameterError, match="under the 0.42 um minimum"):
        DevicePair("nfet_01v8_lvt", 0.41, 0.5, 2)
    DevicePair("nfet_01v8_lvt", 0.42, 0.5, 2)
    with pytest.raises(ParameterError, match="under the 0.42 um minimum"):
        LogicCell("nand2", 0.41, 1.0)


def test_common_centroid_needs_even_fingers():
    with pytest.raises(ParameterError, match="even finger count, not 3"):
        DevicePair("nfet_01v8", 1.0, 0.15, 3, "cc")
    DevicePair("nfet_01v8", 1.0, 0.15, 3, "id")
    DevicePair("nfet_01v8", 1.0, 0.15, 4, "cc")


def test_unknown_flavour():
    with pytest.raises(ParameterError, match="unknown flavour 'nfet_05v0'"):
        DevicePair("nfet_05v0", 1.0, 0.5, 2)
    with pytest.raises(ParameterError, match="unknown flavour"):
        LogicCell("nand2", 1.0, 1.0, pflavour="pfet_05v0")


def test_other_bad_parameters():
    with pytest.raises(ParameterError, match="0.01 um grid"):
        DevicePair("nfet_01v8", 1.005, 0.15, 2)
    with pytest.raises(ParameterError, match="unknown style"):
        DevicePair("nfet_01v8", 1.0, 0.15, 2, "abab")
    with pytest.raises(ParameterError, match="whole number"):
        DevicePair("nfet_01v8", 1.0, 0.15, 0)
    with pytest.raises(ParameterError, match="unknown logic function"):
        LogicCell("xor3", 1.0, 1.0)
    with pytest.raises(ParameterError, match="not an nfet and a pfet"):
        LogicCell("inv", 1.0, 1.0, nflavour="pfet_01v8")
    with pytest.raises(ParameterError, match="unknown guard ring kind"):
        GuardRing("dnwell", Rect(-2, -2, 2, 2))
    with pytest.raises(ParameterError, match="under 1 x 1 um"):
        GuardRing("ptap", Rect(0, 0, 0.99, 3))
    with pytest.raises(ParameterError, match="too small"):
        RingedDevice("ptap", 1.4, 1.4)
    with pytest.raises(ParameterError, match="ptap or nwell ring, not mvptap"):
        RingedDevice("mvptap", 3.0, 3.0)


@pytest.mark.parametrize("make", [
    lambda: DevicePair("pfet_01v8_lvt", 1.0, 0.3, 2),
    lambda: DevicePair("nfet_01v8", 0.4, 0.15, 2),
    lambda: DevicePair("nfet_01v8", 1.0, 0.15, 5, "cc"),
    lambda: DevicePair("nfet_03v3_nvt", 1.0, 1.0, 2),
    lambda: DevicePair("nokit_fet", 1.0, 0.15, 2),
    lambda: DevicePair("nfet_01v8", 1.0, 0.15, 2, own_ring=False),
    lambda: DevicePair("nfet_01v8", 1.0, 0.15, 2, own_ring=False, span=4.0),
])
def test_bad_parameters_write_no_file(tmp_path, make):
    with pytest.raises(ParameterError):
        build.build([make()], tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_a_shared_ring_row_needs_a_span_that_holds_it():
    natural = DevicePair("nfet_01v8", 1.0, 0.15, 2).natural_width
    assert natural == pytest.approx(DevicePair("nfet_01v8", 1.0, 0.15, 2).geometry()[-1].box.width)
    with pytest.raises(ParameterError, match="needs the span"):
        DevicePair("nfet_01v8", 1.0, 0.15, 2, own_ring=False)
    with pytest.raises(ParameterError, match="only to a pair drawn without its own ring"):
        DevicePair("nfet_01v8", 1.0, 0.15, 2, span=10.0)
    with pytest.raises(ParameterError, match="under the"):
        DevicePair("nfet_01v8", 1.0, 0.15, 2, own_ring=False, span=round(natural - 0.01, 2))
    with pytest.raises(ParameterError, match="not on the 0.01 um grid"):
        DevicePair("nfet_01v8", 1.0, 0.15, 2, own_ring=False, span=10.005)
    row = DevicePair("nfet_01v8", 1.0, 0.15, 2, own_ring=False, span=round(natural, 2))
    assert row.name.endswith("_in" + f"{natural:g}".replace(".", "p"))


def test_a_shared_ring_row_draws_no_ring_and_ties_its_dummies_to_the_span():
    row = DevicePair("pfet_01v8", 1.0, 0.3, 2, "id", common_source=True, own_ring=False, span=10.0)
    drawn = row.layout()
    assert not any(operation[0] == "tcl" and "guard_ring" in operation[1] for operation in drawn.operations)
    ties = [rect for kind, layer, rect in drawn.operations if kind == "paint" and layer == "metal1"
            and abs(rect.cy) < 1e-6 and rect.height < 0.3]
    assert min(rect.x0 for rect in ties) == pytest.approx(-5.085) and max(rect.x1 for rect in ties) == pytest.approx(5.085)
    lines = [access for access in drawn.accesses if access.name != "B"]
    assert all(access.x1 < 5.0 - 1.0 for access in lines)
    assert [pin.layer for pin in drawn.pins_named("B")] == ["metal1"]


# VIEWS

def test_pair_subcircuit():
    pair = DevicePair("nfet_01v8_lvt", 2.15, 0.5, 4, "cc", common_source=True)
    text = pair.spice()
    assert f".subckt {pair.name} DA GA DB GB S B\n" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 2 * 4 + 2
    assert sum(1 for device in devices if device[1:4] == ["DA", "GA", "S"]) == 4
    assert sum(1 for device in devices if device[1:4] == ["DB", "GB", "S"]) == 4
    assert sum(1 for device in devices if device[1:5] == ["B"] * 4) == 2
    assert all(device[5] == "sky130_fd_pr__nfet_01v8_lvt" and device[6:] == ["w=2.15", "l=0.5"]
               for device in devices)


def test_patterns():
    assert DevicePair("nfet_01v8", 1.0, 0.15, 4, "cc").sequence == "DABBABAABD"
    assert DevicePair("nfet_01v8", 1.0, 0.15, 2, "cc").sequence == "DABBAD"
    assert DevicePair("nfet_01v8", 1.0, 0.15, 3, "id").sequence == "DABABABD"


def test_nand2_subcircuit():
    text = LogicCell("nand2", 1.0, 2.0).spice()
    devices = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}
    assert devices["XMN0"][:4] == ["Y", "A", "N1", "VSS"]
    assert devices["XMN1"][:4] == ["N1", "B", "VSS", "VSS"]
    assert devices["XMP0"][:4] == ["Y", "A", "VDD", "VDD"]
    assert devices["XMP1"][:4] == ["Y", "B", "VDD", "VDD"]
    assert devices["XMP1"][-2:] == ["w=2", "l=0.15"]


def test_symbol_follows_ports_and_carries_subcircuit():
    pair = DevicePair("pfet_01v8", 1.0, 0.15, 2, "id")
    symbol = pair.symbol()
    assert symbol.startswith("v {xschem version=")
    assert "generated by spryflash.build" in symbol
    assert re.findall(r"^B 5 .*\{name=(\w+) dir=inout\}", symbol, re.M) == list(pair.ports)
    assert f".subckt {pair.name} DA GA SA DB GB SB B" in symbol


# THICK OXIDE

def test_thick_oxide_spacing():
    thin = DevicePair("nfet_01v8", 1.0, 0.5, 2, "cc")
    thick = DevicePair("nfet_03v3_nvt", 1.0, 0.5, 2, "cc")
    assert thin.pitch == pytest.approx(0.5 + 2 * 0.29 + 0.28)
    assert thick.pitch == pytest.approx(0.5 + 2 * 0.29 + 0.30)
    for pair, kind, space in ((thin, "ptap", 0.27), (thick, "mvptap", 0.38)):
        ring = pair.geometry()[-1]
        assert ring.kind == kind
        half = pair.finger_a.half_width
        assert pair.strip_x(0) - half - ring.box.x0 == pytest.approx(space)
        assert ring.box.x1 - pair.strip_x(len(pair.sequence) - 1) - half == pytest.approx(space)


def test_thick_oxide_ring():
    box = Rect(-2, -1.5, 2, 1.5)
    thin, thick = GuardRing("ptap", box), GuardRing("mvptap", box)
    assert thin.centre == box.grow(0.085)
    assert thick.centre == box.grow(0.145)
    assert thick.outer == box.grow(0.145 + 0.42)


def test_thick_oxide_views():
    pair = DevicePair("nfet_03v3_nvt", 1.0, 0.9, 2, "id")
    devices = [line.split() for line in pair.spice().splitlines() if line.startswith("X")]
    assert len(devices) == 6
    assert all(device[5] == "sky130_fd_pr__nfet_03v3_nvt" and device[6:] == ["w=1", "l=0.9"] for device in devices)
    script = fingers_script(pair.fingers())
    assert script.count("sky130::sky130_fd_pr__nfet_03v3_nvt_draw") == 2


@pytest.mark.magic
def test_thick_oxide_pair_layers(tmp_path):
    pair = DevicePair("nfet_03v3_nvt", 1.0, 0.5, 2, "cc")
    build.build([pair], tmp_path)
    layout, top = check.read_layout(tmp_path / "gds" / f"{pair.name}.gds")
    diffusion, tap = check.region(layout, top, check.DIFF), check.region(layout, top, check.TAP)
    gates = check.region(layout, top, check.POLY) & diffusion
    centres = sorted(polygon.bbox().center().x * layout.dbu for polygon in gates.each())
    assert centres == pytest.approx([pair.strip_x(index) for index in range(len(pair.sequence))])
    marker = check.region(layout, top, (75, 20))
    assert not marker.is_empty()
    assert (diffusion - marker).is_empty() and (tap - marker).is_empty()
    assert check.region(layout, top, (81, 60)).count() == len(pair.sequence)
    drawn = marker.bbox().to_dtype(layout.dbu)
    bbox = pair.layout().bbox
    assert bbox.x0 - 1e-6 <= drawn.left and drawn.right <= bbox.x1 + 1e-6
    assert bbox.y0 - 1e-6 <= drawn.bottom and drawn.top <= bbox.y1 + 1e-6
