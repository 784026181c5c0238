import math
import tempfile
from dataclasses import fields, replace
from pathlib import Path

import pytest

from spryflash.layout.strongarm import BiasLine, StrongArm
from spryflash.primitives import DevicePair
from spryflash.sizing import strongarm as sizing
from spryflash.sizing.devices import Device
from spryflash.sizing.kit import device_threshold_sigma

BIAS = sizing.bias_design()


# SIZES

def test_designs_are_legal():
    for flavour in sizing.PAIR_FLAVOURS:
        sizes = sizing.design(flavour)
        assert sizes.input_pair.flavour == flavour
        assert sizes.input_pair.l == sizing.PAIR_LENGTHS[flavour]
        assert sizes.source.l == sizing.SOURCE_LENGTH
        for field in fields(sizes):
            part = getattr(sizes, field.name)
            assert part.fingers >= 2 and part.fingers % 2 == 0


def test_designs_meet_the_hand_offset_target():
    for flavour in sizing.PAIR_FLAVOURS:
        sigma, tap = sizing.worst_offset(sizing.design(flavour), BIAS, sizing.checked_taps(flavour))
        assert sigma <= sizing.OFFSET_TARGET


def test_served_taps_meet_at_the_boundary():
    low, high = sizing.served_taps("nfet_03v3_nvt"), sizing.served_taps("nfet_01v8_lvt")
    assert low == sizing.served_taps("pfet_01v8_lvt")
    assert low[0] == 1 and high[-1] == 31 and high[0] == low[-1] + 1 == sizing.BOUNDARY + 1
    assert sizing.checked_taps("nfet_01v8_lvt") == (8, 20, 31)


def test_mirror_ratio_and_tail_current():
    sizes = sizing.design("nfet_01v8_lvt")
    ratio = sizes.source.width / BIAS.diode.width
    assert sizing.mirror_ratio(sizes, BIAS) == pytest.approx(ratio)
    assert sizing.tail_current(sizes, BIAS, 7e-6) == pytest.approx(7e-6 * ratio)
    longer = replace(BIAS, diode=Device("nfet_01v8", 0.5, 1.0, 2))
    with pytest.raises(ValueError, match="share a length"):
        sizing.mirror_ratio(sizes, longer)
    with pytest.raises(ValueError, match="positive"):
        sizing.tail_current(sizes, BIAS, 0.0)


def test_refused_sizes():
    sizes = sizing.design("nfet_01v8_lvt")
    with pytest.raises(ValueError, match="p-channel"):
        replace(sizes, latch_out=Device("nfet_01v8", 1.0, 0.3, 2))
    with pytest.raises(ValueError, match="no comparator"):
        replace(sizes, input_pair=Device("nfet_01v8", 5.0, 0.5, 4))
    with pytest.raises(ValueError, match="fingers"):
        replace(sizes, switch=Device("nfet_01v8", 1.0, 0.15, 3))
    with pytest.raises(ValueError, match="whole number"):
        replace(BIAS, decoupling_rows=0)
    with pytest.raises(ValueError, match="unknown device flavour"):
        sizing.polarity("nokit_nfet")
    with pytest.raises(ValueError, match="corner"):
        sizing.operating_point(sizes, BIAS, 16, "sf")
    with pytest.raises(ValueError, match="tap"):
        sizing.operating_point(sizes, BIAS, 32, "tt")


def test_worst_picks_the_largest_in_either_order():
    assert sizing._worst([(2.0, 8), (3.0, 31)]) == (3.0, 31)
    assert sizing._worst([(3.0, 8), (2.0, 31)]) == (3.0, 8)


# EQUATIONS

def test_operating_point_balances_pair_and_tail():
    sizes = sizing.design("nfet_01v8_lvt")
    point = sizing.operating_point(sizes, BIAS, 16, "tt")
    stack = sizing.stack_current(sizes, BIAS, "tt", point["tail_v"])
    assert 2 * point["current_a"] == pytest.approx(stack, rel=1e-3)
    # the source is saturated at tap 16 and starved at tap 1
    assert point["saturated_fraction"] > 0.9
    assert sizing.operating_point(sizes, BIAS, 1, "ss")["saturated_fraction"] < 0.5


def test_gain_without_output_conductance_is_gm_over_id_times_fall():
    # a pair far from triode with its output conductance cut integrates as gm/Id times the fall
    sizes = sizing.design("nfet_01v8_lvt")
    pair = sizing.model(sizes.input_pair, "tt")
    cut = replace(pair, dibl=0.0)
    original = sizing.model
    sizing.model = lambda part, corner: cut if part == sizes.input_pair else original(part, corner)
    try:
        gain = sizing.integrated_gain(sizes, BIAS, 16, "tt", sizing.IBIAS, 0.3)
        point = sizing._operating_point.__wrapped__(sizes, BIAS, 16, "tt", sizing.IBIAS)
    finally:
        sizing.model = original
    assert gain == pytest.approx(point["gm_id"] * 0.3, rel=0.05)


def test_gain_falls_where_the_pair_leaves_saturation():
    sizes = sizing.design("nfet_01v8_lvt")
    assert sizing.integrated_gain(sizes, BIAS, 31, "tt", sizing.IBIAS, 1.4) < \
        sizing.integrated_gain(sizes, BIAS, 31, "tt", sizing.IBIAS, 1.0)


def test_offset_terms_add_in_quadrature():
    sizes = sizing.design("nfet_03v3_nvt")
    terms = sizing.offset_terms(sizes, BIAS, 7)
    assert terms["input_pair"] == pytest.approx(math.sqrt(2) * device_threshold_sigma(sizes.input_pair))
    assert sizing.offset_sigma(sizes, BIAS, 7) == pytest.approx(math.sqrt(sum(v * v for v in terms.values())))
    assert terms["latch_out"] < terms["latch_in"]


def test_noise_carries_the_precharge_term():
    sizes = sizing.design("nfet_01v8_lvt")
    terms = sizing.noise_terms(sizes, BIAS, 31, "ff")
    gain = sizing.phases(sizes, BIAS, 31, "ff")["gain"]
    capacitance = sizing.node_capacitances(sizes, "ff")["integration_f"]
    kt = 1.380649e-23 * (125 + 273.15)
    assert terms["precharge"] == pytest.approx(math.sqrt(2 * kt / capacitance) / gain)
    assert sizing.noise_rms(sizes, BIAS, 31, "ff") > terms["integration"]


def test_low_bias_is_slower():
    sizes = sizing.design("nfet_01v8_lvt")
    assert sizing.decision_time(sizes, BIAS, 8, "ss", sizing.IBIAS_LOW) > sizing.decision_time(sizes, BIAS, 8, "ss")


def test_energy_counts_the_bias_share():
    sizes = sizing.design("pfet_01v8_lvt")
    terms = sizing.energy_terms(sizes, BIAS, 4)
    assert terms["bias"] == pytest.approx(1.8 * 10e-6 * 2 * 4e-9 / 31)
    assert sizing.energy(sizes, BIAS, 4) == pytest.approx(sum(terms.values()))


# CELLS

def test_nfet_cell_nets():
    cell = StrongArm("nfet_01v8_lvt")
    nets = {label: nets for label, _, nets in cell.parts}
    assert nets["switch"]["DA"] == "TAIL" and nets["switch"]["GA"] == "CLK" and nets["switch"]["S"] == "N"
    assert nets["source"]["GA"] == "BIAS" and nets["source"]["S"] == "VSS"
    assert nets["pair"]["GA"] == "VIN" and nets["pair"]["GB"] == "VREF"
    assert nets["nandt"]["A"] == "SA" and nets["bufa2"]["Y"] == "SA" and nets["bufa1"]["A"] == "OA"
    assert "clockbar" not in nets
    assert cell.spice().splitlines()[1] == ".subckt comparator_lvt VIN VREF CLK BIAS T TB VDD VSS"


def test_pfet_cell_is_mirrored():
    cell = StrongArm("pfet_01v8_lvt")
    nets = {label: nets for label, _, nets in cell.parts}
    assert nets["clockbar"] == {"A": "CLK", "Y": "CLKB", "VDD": "VDD", "VSS": "VSS"}
    assert nets["switch"]["GA"] == "CLKB" and nets["source"]["S"] == "VDD" and nets["pair"]["B"] == "VDD"
    assert nets["preint"]["S"] == "VSS"
    # OB rises when VIN is above VREF, and its inverse sets T
    assert nets["bufa1"] == {"A": "OB", "Y": "SA", "VDD": "VDD", "VSS": "VSS"} and nets["nandt"]["A"] == "SA"


def test_bias_line_nets():
    line = BiasLine()
    nets = {label: nets for label, _, nets in line.parts}
    assert set(nets["diode"].values()) == {"IBIAS", "VSS"}
    assert nets["pdiode"]["GA"] == "BIASP" and nets["pdiode"]["S"] == "VDD"
    assert nets["decouple"] == {"TOP": "IBIAS", "BOT": "VSS"}
    assert line.ports == ("IBIAS", "BIASP", "VDD", "VSS")


def test_cells_refuse_wrong_sizes_and_the_pfet_cell_has_no_layout():
    with pytest.raises(ValueError, match="sizes are for"):
        StrongArm("nfet_03v3_nvt", sizes=sizing.design("nfet_01v8_lvt"))
    with pytest.raises(NotImplementedError, match="only the nfet cells are drawn"):
        StrongArm("pfet_01v8_lvt").layout()


# LAYOUT
@pytest.mark.parametrize("flavour", ["nfet_01v8_lvt", "nfet_03v3_nvt"])
def test_rows_share_two_rings_and_the_input_pair_keeps_its_own(flavour):
    cell = StrongArm(flavour)
    pairs = {label: part for label, part, _ in cell.parts if isinstance(part, DevicePair)}
    assert pairs["pair"].own_ring
    rail = {pairs[label].span for label in ("source", "switch", "latchin")}
    far = {pairs[label].span for label in ("latchout", "preint", "preout")}
    assert len(rail) == 1 and len(far) == 1
    assert not any(pairs[label].own_ring for label in pairs if label != "pair")
    outer = pairs["pair"].geometry()[-1].outer
    assert rail.pop() >= outer.width + 0.8
    assert pairs["pair"].sequence.startswith("D") and pairs["pair"].sequence.endswith("D")


@pytest.mark.parametrize("flavour", ["nfet_01v8_lvt", "nfet_03v3_nvt"])
def test_every_port_is_pinned_on_metal3_and_the_cell_is_mirror_symmetric(flavour):
    cell = StrongArm(flavour)
    drawn = cell.layout()
    assert sorted(pin.name for pin in drawn.pins) == sorted(cell.ports)
    assert all(pin.layer == "metal3" for pin in drawn.pins)
    placed = {(name, round(x, 3), round(y, 3), side) for kind, name, ((x, y), side) in
              (operation for operation in drawn.operations if operation[0] == "place")}
    for name, x, y, side in placed:
        if side == "h":
            assert (name, -x, y, "0") in placed
    assert abs(drawn.bbox.x0 + drawn.bbox.x1) < 0.1


@pytest.mark.xschem
def test_committed_schematics_netlist_to_the_reference():
    import subprocess

    root = Path(__file__).resolve().parents[1]
    for top in [StrongArm(flavour) for flavour in sizing.PAIR_FLAVOURS] + [BiasLine()]:
        with tempfile.TemporaryDirectory() as scratch:
            home = Path(scratch) / "home"
            (home / ".xschem").mkdir(parents=True)
            done = subprocess.run(
                ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(root / "xschem" / "xschemrc"), "--tcl",
                 "set lvs_netlist 1; set top_subckt 1; set undo_type memory", "-o", scratch, "-N",
                 f"{top.name}.spice", str(root / "xschem" / f"{top.name}.sch")],
                capture_output=True, text=True, env={"HOME": str(home), "PATH": "/usr/bin:/bin:/usr/local/bin"})
            assert done.returncode == 0, done.stderr
            drawn = (Path(scratch) / f"{top.name}.spice").read_text()

        def cards(text):
            return sorted(line.strip() for line in text.splitlines()
                          if line.strip() and not line.startswith("*") and not line.startswith(".end"))

        assert cards(drawn) == cards(top.netlist())
