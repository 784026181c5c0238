import pytest

from spryflash import build
from spryflash.checks import layout as check
from spryflash.layout.bias import BiasLayoutError, bias_layout
from spryflash.layout.strongarm import BiasLine
from spryflash.primitives import DevicePair, MimArray


def changed(line, label, part=None, **nets):
    line.parts = [(name, part or old, {**old_nets, **nets}) if name == label else (name, old, old_nets)
                  for name, old, old_nets in line.parts]
    return line


def placements(layout):
    return [(what, where) for operation, what, where in layout.operations if operation == "place"]


# GEOMETRY

def test_every_port_pinned_on_metal_in_the_top_cell():
    line = BiasLine()
    cell = line.layout()
    assert line.drawn and cell.name == "comparator_bias"
    assert sorted(pin.name for pin in cell.pins) == sorted(line.ports)
    assert {pin.layer for pin in cell.pins} == {"metal3"}


def test_top_plate_spines_face_the_column():
    line = BiasLine()
    cell = line.layout()
    array = MimArray(line.bias.decoupling_rows, line.bias.decoupling_columns)
    arrays = [where for what, where in placements(cell) if what == array.name]
    pairs = [where for what, where in placements(cell) if what.startswith("sf_pair_")]
    assert len(arrays) == 2 and len(pairs) == 3
    ((left_x, _), left_flip), ((right_x, _), right_flip) = sorted(arrays)
    assert (left_flip, right_flip) == ("h", "0")
    assert left_x < 0 < right_x
    assert all(x == 0.0 for (x, _), _ in pairs)


def test_column_fits_beside_the_arrays():
    line = BiasLine()
    cell = line.layout()
    array = MimArray(line.bias.decoupling_rows, line.bias.decoupling_columns).layout().bbox
    assert cell.bbox.height == pytest.approx(array.height)
    assert cell.bbox.width * cell.bbox.height < 1.15 * 2 * array.width * array.height


# BAD PARTS

def test_missing_part_is_refused():
    line = BiasLine()
    line.parts = [entry for entry in line.parts if entry[0] != "pdecouple"]
    with pytest.raises(BiasLayoutError, match="no part pdecouple"):
        bias_layout(line)


def test_parts_of_the_wrong_kind_are_refused():
    array = MimArray(2, 2)
    with pytest.raises(BiasLayoutError, match="diode of comparator_bias is not a device pair"):
        bias_layout(changed(BiasLine(), "diode", part=array))
    pair = DevicePair("nfet_01v8", 0.5, 0.5, 1, "id", common_source=True)
    with pytest.raises(BiasLayoutError, match="decouple of comparator_bias is not a MiM array"):
        bias_layout(changed(BiasLine(), "decouple", part=pair))


def test_net_without_a_track_is_refused():
    with pytest.raises(BiasLayoutError, match="mirror: net BIASN has no track"):
        bias_layout(changed(BiasLine(), "mirror", DA="BIASN", DB="BIASN"))


# BUILT

@pytest.mark.magic
def test_built_cell_has_its_ports_and_passes_the_layout_rules(tmp_path):
    line = BiasLine()
    build.build(line.subprimitives() + [line], tmp_path)
    mag = (tmp_path / "mag" / f"{line.name}.mag").read_text()
    found = {text.split()[-1]: text.split()[1] for text in mag.splitlines() if text.startswith("rlabel ")}
    assert found == {net: "metal3" for net in line.ports}
    results = check.check_cell(line.name, tmp_path)
    assert len(results) == 5
    assert all(result.passed for result in results), [result.failures for result in results]
