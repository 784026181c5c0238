import shutil

import klayout.db as db
import pytest

from spryflash import build
from spryflash.checks import layout as check
from spryflash.primitives import DevicePair, LadderArray, MimArray, PnpCentroid


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    pairs = [DevicePair("nfet_01v8", 1.0, 0.15, 2, "cc"), DevicePair("pfet_01v8", 0.5, 0.15, 3, "id"),
             DevicePair("nfet_03v3_nvt", 1.0, 0.5, 2, "cc")]
    build.build(pairs, folder)
    return folder, pairs


def copy_build(built, tmp_path):
    folder, pairs = built
    target = tmp_path / "build"
    shutil.copytree(folder, target)
    return target, pairs


def edit(path, change):
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.top_cells()[0])
    layout.write(str(path))


def finger_instances(top):
    return sorted((inst for inst in top.each_inst() if "_pair_" not in inst.cell.name and "_w" in inst.cell.name),
                  key=lambda inst: inst.bbox().center().x)


def failures(folder, cell):
    results = check.check_cell(cell, folder)
    assert len(results) == 1
    return " ".join(results[0].failures)


@pytest.mark.magic
def test_intact_pairs_pass(built):
    folder, pairs = built
    for pair in pairs:
        assert failures(folder, pair.name) == ""


@pytest.mark.magic
@pytest.mark.parametrize("end, which", [(0, "left"), (-1, "right")])
@pytest.mark.parametrize("kind", [0, 1, 2])
def test_missing_end_dummy(built, tmp_path, end, which, kind):
    folder, pairs = copy_build(built, tmp_path)
    pair = pairs[kind]
    edit(folder / "gds" / f"{pair.name}.gds", lambda layout, top: finger_instances(top)[end].delete())
    found = failures(folder, pair.name)
    assert f"the {which} end dummy is missing" in found
    assert "fingers where the schematic has" in found


@pytest.mark.magic
@pytest.mark.parametrize("kind", [0, 2])
def test_missing_inner_finger(built, tmp_path, kind):
    folder, pairs = copy_build(built, tmp_path)
    pair = pairs[kind]
    edit(folder / "gds" / f"{pair.name}.gds", lambda layout, top: finger_instances(top)[2].delete())
    assert "a finger is missing between" in failures(folder, pair.name)


def cut_tap(layout, top, box):
    index = layout.find_layer(65, 44)
    shapes = db.Region(top.shapes(index))
    top.shapes(index).clear()
    top.shapes(index).insert(shapes - db.Region(box))


@pytest.mark.magic
@pytest.mark.parametrize("kind", [0, 1, 2])
def test_ring_with_a_gap(built, tmp_path, kind):
    folder, pairs = copy_build(built, tmp_path)
    pair = pairs[kind]

    def change(layout, top):
        bbox = top.bbox()
        cut_tap(layout, top, db.Box(bbox.left, bbox.center().y - 200, bbox.right, bbox.center().y + 200))

    edit(folder / "gds" / f"{pair.name}.gds", change)
    assert "no closed" in failures(folder, pair.name)


@pytest.mark.magic
@pytest.mark.parametrize("kind", [0, 2])
def test_removed_ring(built, tmp_path, kind):
    folder, pairs = copy_build(built, tmp_path)
    pair = pairs[kind]
    edit(folder / "gds" / f"{pair.name}.gds", lambda layout, top: cut_tap(layout, top, top.bbox()))
    assert "no closed p-tap ring" in failures(folder, pair.name)


@pytest.mark.magic
def test_layer_it_cannot_read(built, tmp_path):
    folder, pairs = copy_build(built, tmp_path)

    def drop_diffusion(layout, top):
        layout.delete_layer(layout.find_layer(65, 20))

    edit(folder / "gds" / f"{pairs[0].name}.gds", drop_diffusion)
    assert "has no layer 65/20" in failures(folder, pairs[0].name)


@pytest.mark.magic
def test_missing_and_garbled_inputs(built, tmp_path):
    folder, pairs = copy_build(built, tmp_path)
    name = pairs[0].name
    (folder / "spice" / f"{name}.spice").unlink()
    assert "no schematic" in failures(folder, name)
    (folder / "gds" / f"{name}.gds").write_bytes(b"not a layout at all")
    assert "cannot read" in failures(folder, name)
    (folder / "gds" / f"{name}.gds").unlink()
    assert "no GDS" in failures(folder, name)


def test_missing_configuration(tmp_path):
    assert check.main(["--root", str(tmp_path), "--build", str(tmp_path)]) == 1


# INSTANCES IN A PARENT
# Small layouts drawn here with klayout.db: fingers are diffusion boxes under a poly line and
# rings are tap boxes with their implant, which is all the check reads.

TAP, DIFF, POLY, NWELL = (65, 44), (65, 20), (66, 20), (64, 20)
PSDM, NSDM, RESISTOR, CAPM = (94, 20), (93, 44), (66, 13), (89, 44)
RING_TAP = 0.17
PITCH = 1.0


class Sketch:
    def __init__(self, folder, top="sketch_top"):
        self.folder = folder
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        for part in ("gds", "spice"):
            (folder / part).mkdir(parents=True, exist_ok=True)

    def paint(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def ring(self, cell, x0, y0, x1, y1, implant=PSDM, well=False):
        tap = RING_TAP
        for side in ((x0 - tap, y0 - tap, x1 + tap, y0), (x0 - tap, y1, x1 + tap, y1 + tap),
                     (x0 - tap, y0, x0, y1), (x1, y0, x1 + tap, y1)):
            self.paint(cell, TAP, *side)
            self.paint(cell, implant, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        if well:
            self.paint(cell, NWELL, x0 - tap - 0.2, y0 - tap - 0.2, x1 + tap + 0.2, y1 + tap + 0.2)

    def row(self, name, positions=None, model="nfet_01v8", own_ring=True, well=True, missing=(), shift=0.0):
        """A pair of one device each between two dummies; missing leaves out fingers by index."""
        positions = positions or [index * PITCH for index in range(4)]
        cell = self.layout.create_cell(name)
        for index, x in enumerate(positions):
            if index not in missing:
                self.paint(cell, DIFF, x - 0.3, -0.5, x + 0.3, 0.5)
                self.paint(cell, POLY, x - 0.075, -0.8, x + 0.075, 0.8)
        pfet = model.startswith("pfet")
        if own_ring:
            self.ring(cell, positions[0] - 0.8 + shift, -1.5, positions[-1] + 0.8 + shift, 1.5,
                      NSDM if pfet else PSDM, well=pfet and well)
        names = ["XDUMMY1"] + [f"X{role}{index + 1}" for index, role in enumerate("AB" * len(positions))][
            :len(positions) - 2] + ["XDUMMY2"]
        devices = "".join(f"{device} D G S B sky130_fd_pr__{model} w=1 l=0.15\n" for device in names)
        (self.folder / "spice" / f"{name}.spice").write_text(
            f".subckt {name} DA GA DB GB S B\n{devices}.ends {name}\n")
        return cell

    def place(self, cell, x=0.0, y=0.0, angle=0, mirror=False, parent=None):
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, angle, mirror, x, y)))

    def check(self):
        self.layout.write(str(self.folder / "gds" / f"{self.top.name}.gds"))
        return check.check_cell(self.top.name, self.folder)


def outcome(results, name):
    found = [result for result in results if result.cell.split("/")[-1].split(" ")[0] == name]
    assert len(found) == 1, [result.cell for result in results]
    return " ".join(found[0].failures)


OWN = "sf_pair_nfet_01v8_ids_w1_l0p15_f1"
SHARED = "sf_pair_nfet_01v8_ids_w1_l0p15_f1_in8"
PSHARED = "sf_pair_pfet_01v8_ids_w1_l0p15_f1_in8"


def test_own_ring_inside_a_larger_ring_passes(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(OWN), 0, 0)
    sketch.ring(sketch.top, -3, -3, 6, 3)
    assert outcome(sketch.check(), OWN) == ""


def test_own_ring_removed_while_a_larger_ring_encloses_fails(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(OWN, own_ring=False), 0, 0)
    sketch.ring(sketch.top, -3, -3, 6, 3)
    assert "no closed p-tap ring of its own encloses the fingers" in outcome(sketch.check(), OWN)


def test_own_ring_of_the_wrong_implant_fails(tmp_path):
    sketch = Sketch(tmp_path)
    cell = sketch.row(OWN, own_ring=False)
    sketch.ring(cell, -0.8, -1.5, 3.8, 1.5, NSDM)
    sketch.place(cell)
    assert "no closed p-tap ring of its own" in outcome(sketch.check(), OWN)


def test_own_ring_with_a_gap_fails(tmp_path):
    sketch = Sketch(tmp_path)
    cell = sketch.row(OWN)
    index = sketch.layout.layer(*TAP)
    cut = db.Region(cell.shapes(index)) - db.Region(db.DBox(3.5, -0.1, 4.5, 0.1).to_itype(0.001))
    cell.shapes(index).clear()
    cell.shapes(index).insert(cut)
    sketch.place(cell)
    sketch.ring(sketch.top, -3, -3, 6, 3)
    assert "no closed p-tap ring of its own" in outcome(sketch.check(), OWN)


def test_shared_row_in_its_parent_ring_passes(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(SHARED, own_ring=False))
    sketch.ring(sketch.top, -2.5, -1.5, 5.5, 1.5)
    assert outcome(sketch.check(), SHARED) == ""


def test_shared_row_with_no_enclosing_ring_fails(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(SHARED, own_ring=False))
    sketch.ring(sketch.top, 10, -1.5, 18, 1.5)
    assert "no closed p-tap ring encloses the fingers" in outcome(sketch.check(), SHARED)


def test_shared_row_in_a_ring_of_the_wrong_implant_fails(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(SHARED, own_ring=False))
    sketch.ring(sketch.top, -2.5, -1.5, 5.5, 1.5, NSDM)
    assert "no closed p-tap ring encloses the fingers" in outcome(sketch.check(), SHARED)


@pytest.mark.parametrize("filled", [True, False])
def test_pfet_shared_ring_must_be_filled_with_nwell(tmp_path, filled):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(PSHARED, model="pfet_01v8", own_ring=False))
    sketch.ring(sketch.top, -2.5, -1.5, 5.5, 1.5, NSDM, well=filled)
    found = outcome(sketch.check(), PSHARED)
    assert ("the n-well does not fill the ring" in found) != filled
    assert "encloses" not in found


@pytest.mark.parametrize("filled", [True, False])
def test_pfet_own_ring_must_be_filled_with_nwell(tmp_path, filled):
    sketch = Sketch(tmp_path)
    name = "sf_pair_pfet_01v8_ids_w1_l0p15_f1"
    sketch.place(sketch.row(name, model="pfet_01v8", well=filled))
    found = outcome(sketch.check(), name)
    assert ("the n-well does not fill the ring" in found) != filled


@pytest.mark.parametrize("name", [OWN, SHARED])
@pytest.mark.parametrize("missing, which", [(0, "left"), (3, "right")])
def test_missing_end_dummy_of_an_instance(tmp_path, name, missing, which):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(name, own_ring=name == OWN, missing=(missing,)), 20, 5)
    sketch.ring(sketch.top, 17.5, 3.5, 25.5, 6.5)
    found = outcome(sketch.check(), name)
    assert f"the {which} end dummy is missing" in found
    assert "3 fingers where the schematic has 4" in found


# KLayout mirrors about the x axis before it rotates, so mirror at 180 degrees is Magic's h.
@pytest.mark.parametrize("mirror, angle, which", [(True, 180, "left"), (True, 0, "right"), (False, 90, "top"),
                                                  (False, 270, "bottom")])
def test_dummy_ends_are_named_in_the_top_cell(tmp_path, mirror, angle, which):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(OWN, missing=(3,)), 0, 0, angle=angle, mirror=mirror)
    assert f"the {which} end dummy is missing" in outcome(sketch.check(), OWN)


@pytest.mark.parametrize("shift, passes", [(0.245, True), (0.255, False), (-0.245, True), (-0.255, False)])
def test_ring_off_centre_just_inside_and_past_half_a_pitch(tmp_path, shift, passes):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(OWN, shift=shift))
    found = outcome(sketch.check(), OWN)
    assert (found == "") == passes, found


@pytest.mark.parametrize("gap, passes", [(0.01, True), (0.03, False)])
def test_finger_gap_just_inside_and_past_the_tolerance(tmp_path, gap, passes):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(OWN, positions=[0.0, 1.0, 2.0 + gap, 3.0 + gap]))
    found = outcome(sketch.check(), OWN)
    assert ("a finger is missing between" in found) != passes, found


@pytest.mark.parametrize("offset_ring", ["outer", "inner"])
def test_dummies_are_judged_against_the_innermost_ring(tmp_path, offset_ring):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(SHARED, own_ring=False))
    inner_shift, outer_shift = (0.0, 1.5) if offset_ring == "outer" else (1.5, 0.0)
    sketch.ring(sketch.top, -2.5 + inner_shift, -1.5, 5.5 + inner_shift, 1.5)
    sketch.ring(sketch.top, -6 + outer_shift, -4, 9 + outer_shift, 4)
    found = outcome(sketch.check(), SHARED)
    assert ("the right end dummy is missing" in found) == (offset_ring == "inner"), found


def test_every_placement_is_judged_on_its_own(tmp_path):
    sketch = Sketch(tmp_path)
    intact = sketch.row(OWN)
    sketch.place(intact, 0, 0)
    sketch.place(intact, 0, 10)
    holder = sketch.layout.create_cell("sketch_holder")
    sketch.place(sketch.row(SHARED, own_ring=False), 0, 0, parent=holder)
    sketch.place(holder, 0, 20)
    sketch.ring(sketch.top, -2.5, 18.5, 5.5, 21.5)
    sketch.top.insert(db.DCellInstArray(intact.cell_index(), db.DCplxTrans(1, 0, False, 20, 0),
                                        db.DVector(10, 0), db.DVector(0, 0), 2, 1))
    results = sketch.check()
    assert len(results) == 5
    assert all(result.passed for result in results), [result.failures for result in results]
    assert any(result.cell.endswith(f"{SHARED} at (0.000, 20.000)") for result in results)


def test_instance_without_a_schematic_fails(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(OWN))
    (tmp_path / "spice" / f"{OWN}.spice").unlink()
    assert "no schematic" in outcome(sketch.check(), OWN)
    (tmp_path / "spice" / f"{OWN}.spice").write_text(".subckt other A B\n.ends\n")
    assert "holds no subcircuit" in outcome(check.check_cell("sketch_top", tmp_path), OWN)


def test_parent_with_garbled_or_missing_gds_fails(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.place(sketch.row(OWN))
    sketch.check()
    path = tmp_path / "gds" / "sketch_top.gds"
    path.write_bytes(path.read_bytes()[:40])
    assert "cannot read" in failures(tmp_path, "sketch_top")
    path.unlink()
    assert "no GDS" in failures(tmp_path, "sketch_top")


def test_parent_with_two_top_cells_fails(tmp_path):
    sketch = Sketch(tmp_path)
    sketch.row(OWN)
    results = sketch.check()
    assert len(results) == 1
    assert "has 2 top cells" in results[0].failures[0]


@pytest.mark.parametrize("kind, own_ring, filled, says", [
    ("ptap", True, False, ""),
    ("ptap", False, False, "no closed tap ring of its own encloses the transistor"),
    ("nwell", True, True, ""),
    ("nwell", False, True, "no closed tap ring of its own encloses the transistor"),
    ("nwell", True, False, "the n-well does not fill the ring"),
])
def test_ringed_device_needs_a_ring_of_its_own(tmp_path, kind, own_ring, filled, says):
    sketch = Sketch(tmp_path)
    name = f"sf_ring_{kind}_3x3"
    implant = PSDM if kind == "ptap" else NSDM
    cell = sketch.layout.create_cell(name)
    sketch.paint(cell, DIFF, -0.3, -0.5, 0.3, 0.5)
    sketch.paint(cell, POLY, -0.075, -0.8, 0.075, 0.8)
    if own_ring:
        sketch.ring(cell, -1.5, -1.5, 1.5, 1.5, implant, well=filled)
    (tmp_path / "spice" / f"{name}.spice").write_text(
        f".subckt {name} D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    sketch.place(cell, 10, 10)
    sketch.ring(sketch.top, 6, 6, 14, 14, implant, well=filled)
    found = outcome(sketch.check(), name)
    assert (found == "") == (says == "") and says in found, found


def units(sketch, name, marker, columns, rows, pitch=4.0, missing=(), ring=None):
    cell = sketch.layout.create_cell(name)
    for column in range(columns):
        for row in range(rows):
            if (column, row) not in missing:
                sketch.paint(cell, marker, column * pitch, row * pitch, column * pitch + 2, row * pitch + 2)
    if ring:
        sketch.ring(cell, -ring, -ring, (columns - 1) * pitch + 2 + ring, (rows - 1) * pitch + 2 + ring)
    devices = "".join(f"X{'DUMMY' if column in (0, columns - 1) else 'U'}{column}_{row} A B\n"
                      for column in range(columns) for row in range(rows))
    (sketch.folder / "spice" / f"{name}.spice").write_text(f".subckt {name} A B\n{devices}.ends\n")
    return cell


@pytest.mark.parametrize("own_ring", [True, False])
def test_ladder_instance_needs_a_ring_of_its_own(tmp_path, own_ring):
    sketch = Sketch(tmp_path)
    name = "sf_ladder_4s_1u_l4"
    sketch.place(units(sketch, name, RESISTOR, 6, 1, ring=1.0 if own_ring else None), 5, 5)
    sketch.ring(sketch.top, 0, 0, 35, 12)
    found = outcome(sketch.check(), name)
    assert ("no closed p-tap ring of its own encloses the units" in found) != own_ring, found


@pytest.mark.parametrize("missing", [(0, 0), (2, 1)])
def test_mirrored_mim_instance_with_a_missing_unit_fails(tmp_path, missing):
    sketch = Sketch(tmp_path)
    name = "sf_mim_1x1_w2_l2"
    intact = units(sketch, name, CAPM, 3, 2)
    sketch.place(intact, 0, 0, angle=180, mirror=True)
    assert outcome(sketch.check(), name) == ""
    sketch.layout.delete_cell(intact.cell_index())
    sketch.place(units(sketch, name, CAPM, 3, 2, missing=(missing,)), 0, 0, angle=180, mirror=True)
    found = outcome(sketch.check(), name)
    assert "5 units where the schematic has 6" in found
    assert "no unit at" in found


# BUILT COMPARATOR

@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    from spryflash.layout.strongarm import StrongArm

    folder = tmp_path_factory.mktemp("comparator")
    top = StrongArm("nfet_01v8_lvt")
    build.build(top.subprimitives() + [top], folder)
    return folder, top


def input_pair(top):
    return next(part for label, part, _ in top.parts if label == "pair")


@pytest.mark.magic
def test_built_comparator_passes(comparator):
    folder, top = comparator
    results = check.check_cell(top.name, folder)
    assert len(results) == 7
    assert all(result.passed for result in results), [result.failures for result in results]


@pytest.mark.magic
def test_comparator_input_pair_without_its_own_ring_fails(comparator, tmp_path):
    folder, top = copy_build(comparator, tmp_path)
    pair = input_pair(top).name
    edit(folder / "gds" / f"{top.name}.gds",
         lambda layout, cell: layout.cell(pair).shapes(layout.find_layer(*TAP)).clear())
    results = check.check_cell(top.name, folder)
    assert "no closed p-tap ring of its own encloses the fingers" in outcome(results, pair)
    assert [result for result in results if not result.passed and pair not in result.cell] == []


@pytest.mark.magic
def test_comparator_without_its_shared_rings_fails(comparator, tmp_path):
    folder, top = copy_build(comparator, tmp_path)
    edit(folder / "gds" / f"{top.name}.gds", lambda layout, cell: cell.shapes(layout.find_layer(*TAP)).clear())
    results = check.check_cell(top.name, folder)
    shared = [result for result in results if "_in" in result.cell]
    assert len(shared) == 6
    for result in shared:
        assert "ring encloses the fingers" in " ".join(result.failures)
    assert outcome(results, input_pair(top).name) == ""


# ARRAYS

@pytest.fixture(scope="module")
def arrays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    cells = [LadderArray(2), MimArray(1, 2), PnpCentroid(5)]
    build.build(cells, folder)
    return folder, cells


def unit_instances(top, prefix):
    return sorted((inst for inst in top.each_inst() if inst.cell.name.startswith(prefix)),
                  key=lambda inst: (inst.bbox().center().x, inst.bbox().center().y))


@pytest.mark.magic
def test_intact_arrays_pass(arrays):
    folder, cells = arrays
    for cell in cells:
        assert failures(folder, cell.name) == ""


@pytest.mark.magic
@pytest.mark.parametrize("end, which", [(slice(0, 3), "left"), (slice(-3, None), "right")])
def test_ladder_missing_end_dummy(arrays, tmp_path, end, which):
    folder, cells = copy_build(arrays, tmp_path)
    ladder = cells[0]

    def change(layout, top):
        # Deleting an instance moves the others, so each is looked up again.
        for position in [inst.trans.disp for inst in unit_instances(top, "sf_res_high_po")[end]]:
            next(inst for inst in top.each_inst() if inst.trans.disp == position).delete()

    edit(folder / "gds" / f"{ladder.name}.gds", change)
    found = failures(folder, ladder.name)
    assert f"the {which} end dummy is missing" in found
    assert "9 units where the schematic has 12" in found


@pytest.mark.magic
@pytest.mark.parametrize("kind, prefix", [(1, "sf_cap_mim"), (2, "sf_pnp_05v5")])
@pytest.mark.parametrize("corner", [0, -1])
def test_array_missing_ring_unit(arrays, tmp_path, kind, prefix, corner):
    folder, cells = copy_build(arrays, tmp_path)
    cell = cells[kind]
    edit(folder / "gds" / f"{cell.name}.gds", lambda layout, top: unit_instances(top, prefix)[corner].delete())
    found = failures(folder, cell.name)
    assert "no unit at" in found
    assert "units where the schematic has" in found


@pytest.mark.magic
def test_array_missing_and_garbled_gds(arrays, tmp_path):
    folder, cells = copy_build(arrays, tmp_path)
    name = cells[0].name
    (folder / "gds" / f"{name}.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    assert "cannot read" in failures(folder, name)
    (folder / "gds" / f"{name}.gds").unlink()
    assert "no GDS" in failures(folder, name)
