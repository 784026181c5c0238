import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from spryflash import build
from spryflash.primitives import DevicePair, ParameterError
from spryflash.primitives.mirror import Mirror, RatioPair, centroid_pattern

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.sp"

SINK = Mirror("nfet_01v8", 2.0, 1.0, 2, cascode=True, ratio=2)
SOURCE = Mirror("pfet_01v8", 4.0, 1.0, 2, cascode=True, ratio=2)
BENCHED = {"ncas": ("xsink", SINK), "pcas": ("xsource", SOURCE)}
BENCH_RATIO = 2          # the nominal that benches/mirror.sp measures its error against


# BAD PARAMETERS

def test_unknown_flavour():
    with pytest.raises(ParameterError, match="unknown flavour 'nfet_05v0'"):
        Mirror("nfet_05v0", 1.0, 0.5, 2)
    with pytest.raises(ParameterError, match="unknown flavour 'nokit_fet'"):
        Mirror("nokit_fet", 1.0, 0.5, 2, cascode=True)


def test_length_under_flavour_minimum():
    with pytest.raises(ParameterError, match="0.35 um minimum of pfet_01v8_lvt"):
        Mirror("pfet_01v8_lvt", 1.0, 0.34, 2, cascode=True)
    Mirror("pfet_01v8_lvt", 1.0, 0.35, 2, cascode=True)
    with pytest.raises(ParameterError, match="0.15 um minimum of nfet_01v8"):
        Mirror("nfet_01v8", 1.0, 0.14, 2)
    Mirror("nfet_01v8", 1.0, 0.15, 2)


def test_width_under_minimum():
    with pytest.raises(ParameterError, match="under the 0.42 um minimum"):
        Mirror("nfet_01v8_lvt", 0.41, 0.5, 2)
    Mirror("nfet_01v8_lvt", 0.42, 0.5, 2)


def test_odd_finger_count():
    with pytest.raises(ParameterError, match="even finger count, not 3"):
        Mirror("nfet_01v8", 1.0, 0.5, 3)
    with pytest.raises(ParameterError, match="at least 2"):
        Mirror("nfet_01v8", 1.0, 0.5, 1)
    Mirror("nfet_01v8", 1.0, 0.5, 4)


def test_ratio_the_pattern_cannot_make():
    with pytest.raises(ParameterError, match="ratio 1.5 gives 3 output fingers"):
        Mirror("nfet_01v8", 1.0, 0.5, 2, ratio=1.5)
    assert Mirror("nfet_01v8", 1.0, 0.5, 4, ratio=1.5).fingers_out == 6
    with pytest.raises(ParameterError, match="gives 2.5 output fingers"):
        Mirror("nfet_01v8", 1.0, 0.5, 2, ratio=1.25)
    with pytest.raises(ParameterError, match="gives 1 output fingers"):
        Mirror("nfet_01v8", 1.0, 0.5, 2, ratio=0.5)
    assert Mirror("nfet_01v8", 1.0, 0.5, 4, ratio=0.5).fingers_out == 2


@pytest.mark.parametrize("arguments, message", [
    ({"fingers": "2"}, "whole number"),
    ({"fingers": 2.0}, "whole number"),
    ({"fingers": True}, "whole number"),
    ({"cascode": 1}, "True or False"),
    ({"ratio": "2"}, "positive number"),
    ({"ratio": 0}, "positive number"),
    ({"ratio": -2}, "positive number"),
    ({"ratio": math.nan}, "positive number"),
    ({"ratio": math.inf}, "positive number"),
])
def test_garbled_parameters(arguments, message):
    parameters = {"flavour": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 2, **arguments}
    with pytest.raises(ParameterError, match=message):
        Mirror(**parameters)


@pytest.mark.parametrize("make", [
    lambda: Mirror("pfet_01v8_lvt", 1.0, 0.34, 2, cascode=True),
    lambda: Mirror("nfet_01v8", 1.0, 0.5, 2, ratio=1.5),
    lambda: Mirror("nfet_01v8", 1.0, 0.5, 3, cascode=True),
])
def test_bad_parameters_write_no_file(tmp_path, make):
    with pytest.raises(ParameterError):
        build.build([make()], tmp_path / "out")
    assert not (tmp_path / "out").exists()


# PATTERNS

def test_centroid_pattern_in_both_orders():
    assert centroid_pattern(2, 4) == "BABBAB"
    assert centroid_pattern(4, 2) == "ABAABA"
    assert centroid_pattern(4, 8) == "BABBABBABBAB"
    assert centroid_pattern(8, 4) == "ABAABAABAABA"


@pytest.mark.parametrize("fingers, ratio", [(2, 1), (4, 1), (2, 2), (2, 3), (4, 2), (4, 0.5), (6, 2 / 3)])
def test_pairs_share_a_centroid_and_balance_drain_sides(fingers, ratio):
    mirror = Mirror("nfet_01v8", 1.0, 0.5, fingers, cascode=True, ratio=ratio)
    for pair in mirror.subprimitives():
        sequence = pair.sequence
        centres = [sum(i for i, value in enumerate(sequence) if value == role) / sequence.count(role) for role in "AB"]
        assert centres[0] == pytest.approx(centres[1])
        assert sequence.count("A") == fingers and sequence.count("B") == mirror.fingers_out
        for role in "AB":
            places = [index for index, value in enumerate(sequence) if value == role]
            assert sum(index % 2 for index in places) * 2 == len(places)


def test_ratio_pair_needs_even_b_fingers():
    with pytest.raises(ParameterError, match="even B finger count of at least 2, not 3"):
        RatioPair("nfet_01v8", 1.0, 0.5, 2, 3)
    with pytest.raises(ParameterError, match="not 0"):
        RatioPair("nfet_01v8", 1.0, 0.5, 2, 0)
    assert RatioPair("nfet_01v8", 1.0, 0.5, 2, 4).sequence == "DBABBABD"


def test_ratio_one_uses_the_library_pair():
    mirror = Mirror("nfet_01v8", 2.0, 0.5, 4, cascode=True)
    assert type(mirror.mirror_pair) is DevicePair
    assert mirror.mirror_pair.name == "sf_pair_nfet_01v8_ccs_w2_l0p5_f4"
    assert mirror.cascode_pair.name == "sf_pair_nfet_01v8_ccss_w2_l0p5_f4"
    assert isinstance(SINK.mirror_pair, RatioPair)
    assert SINK.mirror_pair.name == "sf_pair_nfet_01v8_ccs_w2_l1_f2x4"


# VIEWS

def subcircuits(text):
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends", text, re.M | re.S):
        found[name] = (ports.split(), [line.split() for line in body.strip().splitlines()])
    return found


def test_simple_subcircuit():
    mirror = Mirror("pfet_01v8_lvt", 1.0, 0.5, 2)
    found = subcircuits(mirror.spice())
    assert list(found) == [mirror.mirror_pair.name, mirror.name]
    ports, lines = found[mirror.name]
    assert ports == ["IN", "OUT", "S", "B"]
    assert lines == [["XMIRROR", "IN", "IN", "OUT", "IN", "S", "B", mirror.mirror_pair.name]]


def test_cascode_subcircuit():
    found = subcircuits(SINK.spice())
    assert list(found) == [SINK.mirror_pair.name, SINK.cascode_pair.name, SINK.name]
    ports, lines = found[SINK.name]
    assert ports == ["IN", "OUT", "VC", "S", "B"]
    assert lines == [
        ["XMIRROR", "N1", "IN", "N2", "IN", "S", "B", SINK.mirror_pair.name],
        ["XCASCODE", "IN", "VC", "N1", "OUT", "VC", "N2", "B", SINK.cascode_pair.name],
    ]
    _, devices = found[SINK.cascode_pair.name]
    widths = {}
    for device in devices:
        widths[device[1]] = widths.get(device[1], 0) + float(device[6].removeprefix("w="))
    assert widths == {"B": 4.0, "DA": 4.0, "DB": 8.0}
    assert "m=" not in SINK.spice()


# LAYOUT

def labels(mag):
    lines = mag.read_text().splitlines()
    found = {}
    for line, following in zip(lines, lines[1:] + [""]):
        if line.startswith("rlabel "):
            found[line.split()[-1]] = (line.split()[1], following.startswith("port "))
    return found


@pytest.mark.magic
def test_ports_labelled_on_metal_in_the_top_cell(tmp_path):
    simple = Mirror("nfet_01v8_lvt", 1.0, 0.5, 2)
    cells = {part.name: part for mirror in (simple, SOURCE) for part in mirror.subprimitives()}
    build.build([*cells.values(), simple, SOURCE], tmp_path)
    for mirror, inner in ((simple, set()), (SOURCE, {"N1", "N2"})):
        found = labels(tmp_path / "mag" / f"{mirror.name}.mag")
        assert {name for name, (_, port) in found.items() if port} == set(mirror.ports)
        assert {name for name, (_, port) in found.items() if not port} == inner
        assert all(layer.startswith("metal") for layer, _ in found.values())
        assert (tmp_path / "gds" / f"{mirror.name}.gds").stat().st_size > 0


# HAND CALCULATION

def figures(text, names):
    printed = dict(re.findall(r"^(\S+) = (\S+)$", text, re.M))
    missing = [name for name in names if name not in printed]
    if missing:
        raise ValueError("no figure " + ", ".join(missing))
    values = {name: float(printed[name]) for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("a figure is not a finite number")
    return values


def test_figures_refuse_missing_and_garbled_output():
    assert figures("ncas_rout_mohm = 28.7\n", ["ncas_rout_mohm"]) == {"ncas_rout_mohm": 28.7}
    with pytest.raises(ValueError, match="no figure ncas_rout_mohm"):
        figures("ncas_ratio_error_ppm = 358\n", ["ncas_rout_mohm"])
    with pytest.raises(ValueError, match="not a finite number"):
        figures("ncas_rout_mohm = nan\n", ["ncas_rout_mohm"])
    with pytest.raises(ValueError):
        figures("ncas_rout_mohm = 28.7x\n", ["ncas_rout_mohm"])


def ngspice(folder, name, circuit):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = folder / "cells.spice"
    cells.write_text(SINK.spice() + SOURCE.spice())
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at tt, 27 C\n.lib {library} tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
                    f".include {cells}\n{circuit}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def output_fingers(pair):
    return ["x" + device.name.lower() for device in pair.devices() if device.drain == "DB"]


def probe(instance, label, pair, finger, parameter):
    return f"@m.{instance}.{label}.{finger}.m{pair.finger_a.model}[{parameter}]"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_bench")
    bench = BENCH.read_text().splitlines()
    measured = figures(ngspice(folder, "bench", "\n".join(bench[1:]) + "\n"),
                       [f"{prefix}_{figure}" for prefix in BENCHED for figure in ("ratio_error_ppm", "rout_mohm")])

    probes = []
    for instance, mirror in BENCHED.values():
        for label, pair in (("xcascode", mirror.cascode_pair), ("xmirror", mirror.mirror_pair)):
            for finger in output_fingers(pair):
                probes += [probe(instance, label, pair, finger, parameter) for parameter in ("gm", "gmbs", "gds")]
    circuit = bench[1:bench.index(".control")]
    control = [".control", "set num_threads=1", "op", *(f"print {probe}" for probe in probes), ".endc", ".end"]
    operating = figures(ngspice(folder, "op", "\n".join(circuit + control) + "\n"), probes)
    return measured, operating


@pytest.mark.ngspice
@pytest.mark.parametrize("prefix", sorted(BENCHED))
def test_ratio_follows_the_width_ratio(simulated, prefix):
    measured, _ = simulated
    _, mirror = BENCHED[prefix]
    devices = mirror.mirror_pair.devices()
    widths = sum(device.w for device in devices if device.drain == "DB") / sum(
        device.w for device in devices if device.drain == "DA")
    ratio = BENCH_RATIO * (1 + measured[f"{prefix}_ratio_error_ppm"] * 1e-6)
    print(f"hand check: {prefix} ratio {widths:.4f}, simulated {ratio:.5f}")
    assert ratio == pytest.approx(widths, rel=0.01)


@pytest.mark.ngspice
@pytest.mark.parametrize("prefix", sorted(BENCHED))
def test_output_resistance_against_gm_ro_ro(simulated, prefix):
    measured, operating = simulated
    instance, mirror = BENCHED[prefix]

    def total(label, pair, parameter):
        return sum(operating[probe(instance, label, pair, finger, parameter)] for finger in output_fingers(pair))

    gm = total("xcascode", mirror.cascode_pair, "gm") + total("xcascode", mirror.cascode_pair, "gmbs")
    r_cascode = 1 / total("xcascode", mirror.cascode_pair, "gds")
    r_mirror = 1 / total("xmirror", mirror.mirror_pair, "gds")
    hand = (gm * r_cascode * r_mirror + r_cascode + r_mirror) / 1e6
    print(f"hand check: {prefix} output resistance {hand:.2f} MOhm, simulated {measured[f'{prefix}_rout_mohm']:.2f} MOhm")
    assert measured[f"{prefix}_rout_mohm"] == pytest.approx(hand, rel=0.25)
