import hashlib
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from spryflash.benches.decks import (PORTS, bench_cells, comparator_bench, comparator_deck, comparator_may_fail,
                                     instance_nodes)
from spryflash.measure.montecarlo import SPICE_INIT

ROOT = Path(__file__).resolve().parents[1]
# sha256 of the first comparator's two decks as generated at commit 10727ff, with an ideal VIN and
# every tap through 2 kOhm, their comment lines left out; the studies still run this form
EARLIER = {"narrow": ("a155b7e340791b1a58064b43b941c1ad469aea2bedf903a5e1b36cb6f4bc0489", (4, 16, 31)),
           "wide": ("0fe21b96f168d1664334ef7d315c32c0cf31149a4a5f5097096b8dddd6db3e70", (1,))}
BIASED = ("VIN", "VREF", "CLK", "BIAS", "T", "TB", "VDD", "VSS")
RESISTANCE = {1: "96.875", 7: "546.875", 8: "600", 16: "800", 31: "96.875"}


def design():
    return tomllib.loads((ROOT / "signoff" / "flash5.design.toml").read_text())


# THE COMPARATOR BENCH

def test_committed_deck_is_generated():
    assert (ROOT / "benches" / "comparator.sp").read_text() == comparator_deck()


def test_cells_and_taps():
    assert bench_cells() == {1: "comparator_native", 7: "comparator_native", 8: "comparator_lvt",
                             16: "comparator_lvt", 31: "comparator_lvt"}
    lines = comparator_deck().splitlines()
    assert lines[0] == ("* comparator_native at taps 1, 7 and comparator_lvt at taps 8, 16, 31: "
                        "decisions, decision time, energy and aperture")
    for tap, cell in bench_cells().items():
        ohms = RESISTANCE[tap]
        assert f"Rtap{tap} TAP{tap} REF{tap} {ohms}" in lines and f"Rtapa{tap} TAP{tap} REFA{tap} {ohms}" in lines
        assert f"Ctap{tap} REF{tap} 0 3p" in lines and f"Ctapa{tap} REFA{tap} 0 3p" in lines
        assert f"Rin{tap} SRC{tap} IN{tap} 50" in lines and f"Rina{tap} SRCA{tap} INA{tap} 50" in lines
        assert f"Xd{tap} IN{tap} REF{tap} CLK{tap} IBIAS T{tap} TB{tap} VDD{tap} 0 {cell}" in lines
        assert f"Xa{tap} INA{tap} REFA{tap} CLKA{tap} IBIAS TA{tap} TBA{tap} VDDA 0 {cell}" in lines
        assert f"Vclk{tap} CLK{tap} 0 pulse(0 {{vdd}} 1n 20p 20p 1.98n 4n)" in lines


def test_one_bias_line_on_its_own_supply():
    lines = comparator_deck().splitlines()
    assert ".param ibias = 10u" in lines and "Vddb VDDB 0 {vdd}" in lines
    assert [line for line in lines if line.startswith(("Ibias", "Xbias"))] == \
           ["Ibias VDDB IBIAS {ibias}", "Xbias IBIAS BIASP VDDB 0 comparator_bias"]
    assert ".param ibias = 7u" in comparator_deck(7e-6)
    text = "\n".join(lines)
    assert "meas tran shared_q integ i(Vddb) from=9n to=25n\nlet share_q = -shared_q / 31\n" in text
    for tap in bench_cells():
        assert f"let energy_t{tap}_fj = 1e15 * supply * (clock_q{tap} - supply_q{tap} + share_q) / 4" in lines


def test_printed_figures():
    names = set(re.findall(r'^\s*echo "(\w+) = ', comparator_deck(), re.M))
    per_tap = {f"{figure}_t{tap}{unit}" for tap in bench_cells()
               for figure, unit in (("decisions", ""), ("decision", "_ps"), ("energy", "_fj"), ("aperture", "_ps"))}
    assert names == {"decisions", "decision_ps", "energy_fj", "aperture_spread_ps"} | per_tap


def test_bench_and_rows_of_the_configuration():
    config = design()
    bench = next(entry for entry in config["bench"] if entry["name"] == "comparator")
    assert bench["deck"] == "benches/comparator.sp" and bench["may_fail"] == comparator_may_fail()
    rows = {row["name"]: row for row in config["spec"] if row["figure"].startswith("comparator.")}
    assert {row["figure"] for row in rows.values()} == {"comparator.decisions", "comparator.decision_ps",
                                                        "comparator.energy_fj", "comparator.aperture_spread_ps"}
    assert rows["comparator_decisions"]["min"] == 4 * len(bench_cells())
    for row in rows.values():
        assert sorted(row["at"]["ibias"]) == ["10u", "7u"]


def test_single_cell_form_is_unchanged():
    for variant, (digest, taps) in EARLIER.items():
        text = comparator_bench(f"comparator_{variant}", taps, {tap: "2k" for tap in taps}, None)
        cards = "".join(line + "\n" for line in text.splitlines() if not line.startswith("*"))
        assert hashlib.sha256(cards.encode()).hexdigest() == digest


# OTHER CELLS

def test_cell_with_a_bias_port():
    text = comparator_bench("comparator_biased", (1, 16), {1: "96.875", 16: "800"}, "50", ports=BIASED,
                            nets={"BIAS": "BIAS"}, extra_lines=["Vbias BIAS 0 0.6"])
    lines = text.splitlines()
    assert "Xd16 IN16 REF16 CLK16 BIAS T16 TB16 VDD16 0 comparator_biased" in lines
    assert "Xa1 INA1 REFA1 CLKA1 BIAS TA1 TBA1 VDDA 0 comparator_biased" in lines
    assert lines.index("Vbias BIAS 0 0.6") < lines.index(".param tx1 = 0")


def test_wrong_instance_description_fails():
    cases = [(PORTS[:-1], None, "lacks VSS"),
             (("VIN", "CLK", "T", "TB", "VDD", "VSS"), None, "lacks VREF"),
             ((*PORTS, "T"), None, "repeats"),
             (BIASED, None, "no net given for BIAS"),
             (BIASED, {"BIAS": "BIAS", "TRIM": "TRIM"}, "TRIM, which is not in the port list"),
             (PORTS, {"VDD": "VDDX"}, "VDD take the bench's own nets"),
             (BIASED, {"BIAS": "BIAS X"}, "not a node name"),
             (BIASED, {"BIAS": ""}, "not a node name")]
    for ports, nets, message in cases:
        with pytest.raises(ValueError, match=message):
            instance_nodes(16, ports, nets)
    with pytest.raises(ValueError, match="no tap resistance for tap 1"):
        comparator_bench("comparator_lvt", (1, 16), {16: "800"}, "50")


def test_wrong_cells_or_shared_supply_fail():
    ohms = {1: "96.875", 16: "800"}
    cases = [({1: "comparator_a"}, {}, "no cell for tap 16"),
             ({1: "comparator_a", 16: "comparator_b", 31: "comparator_c"}, {}, "tap 31, which the bench does not run"),
             ({1: "comparator a", 16: "comparator_b"}, {}, "not a subcircuit name"),
             ("comparator_a", {"shared": {"source": "Vddb", "comparators": 31}}, "no extra deck line defines"),
             ("comparator_a", {"shared": {"source": "Rddb", "comparators": 31}, "extra_lines": ["Rddb A 0 1"]},
              "not a voltage source"),
             ("comparator_a", {"shared": {"source": "Vddb", "comparators": 0}, "extra_lines": ["Vddb B 0 1"]},
              "positive whole number"),
             ("comparator_a", {"shared": {"source": "Vddb", "comparators": True}, "extra_lines": ["Vddb B 0 1"]},
              "positive whole number"),
             ("comparator_a", {"shared": {"source": "Vddb"}, "extra_lines": ["Vddb B 0 1"]}, "positive whole number")]
    for cells, options, message in cases:
        with pytest.raises(ValueError, match=message):
            comparator_bench(cells, (1, 16), ohms, "50", **options)


# BEHAVIOURAL CELLS
# Each cell decides at once, and its buffered outputs follow through an RC whose time constant
# sets the decision time. A resistor across its supply sets its energy, and one across the
# shared supply the share.

MODEL = """\
.subckt {name} VIN VREF CLK T TB VDD VSS
Bwin W VSS V = {win}
Boa OA VSS V = v(VDD,VSS) - v(CLK,VSS) * v(W,VSS)
Bob OB VSS V = v(VDD,VSS) - v(CLK,VSS) * (1 - v(W,VSS))
Rsa OA SA {ohms}
Csa SA VSS 1p
Rsb OB SB {ohms}
Csb SB VSS 1p
Sset VDD H VDD SA latch_switch
Sreset H VSS VDD SB latch_switch
Chold H VSS 1f
Bt T VSS V = v(H,VSS)
Btb TB VSS V = v(VDD,VSS) - v(H,VSS)
Rload VDD VSS {load}
.model latch_switch sw vt=0.9 vh=0.1 ron=100 roff=1e12
.ends {name}
"""
CELLS = {"comparator_fast": dict(ohms="300", load="100k", win="u(v(VIN,VREF))"),
         "comparator_slow": dict(ohms="700", load="50k", win="u(v(VIN,VREF))"),
         "comparator_undecided": dict(ohms="1meg", load="100k", win="u(v(VIN,VREF))")}
SHARED = ["Vddb VDDB 0 {vdd}", "Rshared VDDB 0 10k"]
LN2 = 0.6931


def run_bench(folder, cells):
    (folder / "cells.spice").write_text("".join(MODEL.format(name=name, **values) for name, values in CELLS.items()))
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    text = comparator_bench(cells, sorted(cells), {tap: "96.875" for tap in cells}, "50", extra_lines=SHARED,
                            shared={"source": "Vddb", "comparators": 31}, overall=True)
    title, *body = text.splitlines()
    (folder / "deck.sp").write_text("\n".join([title, ".param vdd=1.8", ".include cells.spice", *body]) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=environment)
    assert done.returncode == 0, done.stderr[-500:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def energy_fj(load_ohms):
    """Per decision from the cell's own load and its share of 10 kOhm on the shared supply."""
    return 1e15 * 1.8 ** 2 * 4e-9 * (1 / load_ohms + 1 / 10e3 / 31)


@pytest.mark.ngspice
@pytest.mark.parametrize("order", [("comparator_slow", "comparator_fast"), ("comparator_fast", "comparator_slow")])
def test_slowest_average_and_spread_in_both_orders(tmp_path, order):
    figures = run_bench(tmp_path, dict(zip((1, 16), order)))
    slow, fast = (1, 16) if order[0] == "comparator_slow" else (16, 1)
    assert figures["decisions"] == 8
    assert figures[f"decision_t{slow}_ps"] == pytest.approx(1e12 * 700 * 1e-12 * LN2, rel=0.1)
    assert figures[f"decision_t{fast}_ps"] == pytest.approx(1e12 * 300 * 1e-12 * LN2, rel=0.1)
    assert figures["decision_ps"] == figures[f"decision_t{slow}_ps"]
    assert figures[f"energy_t{slow}_fj"] == pytest.approx(energy_fj(50e3), rel=0.03)
    assert figures[f"energy_t{fast}_fj"] == pytest.approx(energy_fj(100e3), rel=0.03)
    assert figures["energy_fj"] == pytest.approx((figures["energy_t1_fj"] + figures["energy_t16_fj"]) / 2, rel=1e-5)
    assert figures[f"aperture_t{fast}_ps"] > figures[f"aperture_t{slow}_ps"] + 200
    assert figures["aperture_spread_ps"] == pytest.approx(figures[f"aperture_t{fast}_ps"] -
                                                          figures[f"aperture_t{slow}_ps"], rel=1e-5)


@pytest.mark.ngspice
def test_a_cell_that_never_decides(tmp_path):
    figures = run_bench(tmp_path, {1: "comparator_fast", 16: "comparator_undecided"})
    assert figures["decisions_t16"] < 4 and figures["decisions"] == 4 + figures["decisions_t16"]
    assert figures["decision_ps"] >= 4000
    assert "aperture_t16_ps" not in figures and "aperture_spread_ps" not in figures
