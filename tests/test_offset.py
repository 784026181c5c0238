import os
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from spryflash.measure import montecarlo, offset
from spryflash.measure.offset import MeasureError, judge, parse
from spryflash.sizing.comparator import design, offset_sigma

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "offset_mc.csv"
BENCH_VARIANT, BENCH_TAP = "narrow", 31     # the first comparator's offset bench, in its make mc record
PROBES = 2 + offset.halvings()


# SYNTHETIC LOGS

def line(index, offset_mv, decision, settled=True, t_end=None):
    """One probe line as the deck prints it, levels in fractions of VDD."""
    t_end = float(decision) if t_end is None else t_end
    sa_low, sb_low = (0.0, 1.0) if decision else (1.0, 0.0)
    if not settled:
        sa_low = sb_low = 1.0
    oa_level, ob_level = (0.0, 1.0) if decision else (1.0, 0.0)
    return f"probe {index} {offset_mv:g} {decision} {t_end:g} {1 - t_end:g} {sa_low:g} {sb_low:g} {oa_level:g} {ob_level:g}"


def search(trip, span=offset.SPAN, resolution=offset.RESOLUTION):
    """The probes a bisection takes for a comparator that trips at trip (mV)."""
    probes = [(-span, int(-span > trip)), (span, int(span > trip))]
    low, high = -span, span
    for _ in range(offset.halvings(span, resolution)):
        middle = (low + high) / 2
        decision = int(middle > trip)
        probes.append((middle, decision))
        low, high = (low, middle) if decision else (middle, high)
    return probes


def log(probes, end=True):
    lines = ["Circuit: * input-referred offset", "No. of Data Rows : 1600"]
    lines += [line(index, *probe) for index, probe in enumerate(probes)]
    return "\n".join(lines + ["search end"] * end) + "\n"


def interval_probes(width, trip=7.3):
    """A consistent search whose last interval is width (mV) wide."""
    inner = [(trip - 20 + 2 * step, 0) for step in range(6)] + [(trip, 0), (trip + width, 1)]
    inner += [(trip + 20 - 2 * step, 1) for step in range(PROBES - 2 - len(inner))]
    return [(-offset.SPAN, 0), (offset.SPAN, 1)] + inner


def test_search_recovers_trip_point():
    for trip in (7.3, -4.1, -123.45):
        assert judge(parse(log(search(trip)))) == pytest.approx(trip, abs=offset.RESOLUTION / 2)


def test_bracket_reaches_resolution():
    assert offset.halvings() == 13
    assert 2 * offset.SPAN / 2 ** 13 <= offset.RESOLUTION < 2 * offset.SPAN / 2 ** 12
    assert offset.halvings(0.2, 0.1) == 2
    with pytest.raises(MeasureError, match="positive"):
        offset.halvings(0, 0.1)


def test_final_interval_limit():
    assert judge(parse(log(interval_probes(0.1)))) == pytest.approx(7.35)
    with pytest.raises(MeasureError, match="0.1100 mV wide"):
        judge(parse(log(interval_probes(0.11))))


def test_bracket_ends_must_decide_0_then_1():
    cases = {(0, 0): "never flips", (1, 1): "always says 1", (1, 0): "wrong way"}
    for (low, high), message in cases.items():
        probes = [(-offset.SPAN, low), (offset.SPAN, high)]
        with pytest.raises(MeasureError, match=message):
            judge(parse(log(probes)))


def test_bracket_must_be_the_one_asked_for():
    probes = search(7.3, span=30.0)
    with pytest.raises(MeasureError, match="bracket ends are -30 and \\+30"):
        judge(parse(log(probes)))


def test_inconsistent_probe_fails():
    probes = search(7.3)
    probes[5] = (probes[5][0], 1 - probes[5][1])
    with pytest.raises(MeasureError, match="no single trip point"):
        judge(parse(log(probes)))
    probes = interval_probes(0.1)
    probes[-1] = (7.0, 1)
    with pytest.raises(MeasureError, match="0 up to \\+7.3000 mV, 1 from \\+7.0000 mV"):
        judge(parse(log(probes)))


def test_missing_lines_fail():
    text = log(search(7.3)).splitlines()
    with pytest.raises(MeasureError, match="probe 4 is missing"):
        parse("\n".join(line for line in text if not line.startswith("probe 4 ")))
    with pytest.raises(MeasureError, match=f"{PROBES - 1} probe lines, not {PROBES}"):
        judge(parse(log(search(7.3)[:-1])))
    with pytest.raises(MeasureError, match="did not finish"):
        parse(log(search(7.3), end=False))
    with pytest.raises(MeasureError, match="bracket alone needs 2"):
        judge(parse(log(search(7.3)[:1])))
    with pytest.raises(MeasureError, match="did not finish"):
        parse("")


def test_garbled_lines_fail():
    good = log(search(7.3))
    for bad in ("probe 3 12.5 1 1 0 0 1 0 nan", "probe 3 12.5 x 1 0 0 1 0 1", "probe 3 12.5 1 1 0 0 1 0",
                "probe 3 12.5 1 1 0 0 1 0 1 7"):
        text = good.replace(line(3, *search(7.3)[3]), bad)
        with pytest.raises(MeasureError, match="garbled"):
            parse(text)


def test_decision_must_agree_with_outputs():
    probes = search(7.3)
    text = log(probes)
    with pytest.raises(MeasureError, match="T and TB end at 0.500 and 0.500 of VDD"):
        judge(parse(text.replace(line(2, *probes[2]), line(2, *probes[2], t_end=0.5))))
    with pytest.raises(MeasureError, match="did not decide at \\+0.0000 mV"):
        judge(parse(text.replace(line(2, *probes[2]), line(2, *probes[2], t_end=1.0 - probes[2][1]))))
    wrong_side = line(2, *probes[2]).split()
    wrong_side[-2:] = wrong_side[-1:-3:-1]
    with pytest.raises(MeasureError, match="disagrees with OA"):
        parse(text.replace(line(2, *probes[2]), " ".join(wrong_side)))


def test_undecided_probe_only_near_trip_point():
    def undecided(distance):
        probes = interval_probes(0.1)
        lines = [line(index, *probe) for index, probe in enumerate(probes)]
        lines[5] = line(5, 7.35 - distance, 0, settled=False)
        return "\n".join(lines + ["search end"])

    assert judge(parse(undecided(0.99 * offset.METASTABLE))) == pytest.approx(7.35)
    with pytest.raises(MeasureError, match="did not decide at \\+6.3400 mV, -1.0100 mV from its trip point"):
        judge(parse(undecided(1.01 * offset.METASTABLE)))
    text = log(search(7.3)).replace(line(0, -offset.SPAN, 0), line(0, -offset.SPAN, 0, settled=False))
    with pytest.raises(MeasureError, match="did not decide at the bracket end -400 mV"):
        judge(parse(text))


def test_bad_arguments_fail():
    for tap in (0, 32, 1.5, True):
        with pytest.raises(MeasureError, match="tap"):
            offset.tap_voltage(tap)
    with pytest.raises(MeasureError, match="subcircuit"):
        offset.deck("comparator narrow", 16, "h.spice", "n.spice")
    with pytest.raises(MeasureError, match="cycles"):
        offset.deck("comparator_lvt", 16, "h.spice", "n.spice", cycles=0)


def test_deck_form():
    text = offset.deck("comparator_lvt", 31, "/h/header.spice", "/n/cells.spice")
    assert text.startswith("* input-referred offset of comparator_lvt at tap 31 (1.325 V)")
    assert '.include "/h/header.spice"' in text and '.include "/n/cells.spice"' in text
    assert "set num_threads=1" in text and f"let probes = {PROBES}" in text
    assert ".option reltol=1e-4 trtol=1 method=gear\n" in text
    assert "Rtap TAP VREF 96.875" in text and "Ctap VREF 0 3e-12" in text
    assert "Vin SRC 0 {tap_v + offset_mv * 1m}\nRin SRC VIN 50\n" in text
    assert "Xdut VIN VREF CLK T TB VDD 0 comparator_lvt" in text
    assert "pulse(0 {vdd} 1n 20p 20p 1.98n 4n)" in text and ".ic v(VREF)={vref_start}" in text


def test_tap_resistance_is_the_ladder_thevenin():
    assert offset.tap_resistance(1) == offset.tap_resistance(31) == pytest.approx(96.875)
    assert offset.tap_resistance(16) == pytest.approx(800.0)
    assert offset.tap_resistance(4) == pytest.approx(350.0)
    assert "Rtap TAP VREF 96.875\n" in offset.deck("comparator_native", 1, "h.spice", "n.spice")
    assert "Rtap TAP VREF 800\n" in offset.deck("comparator_lvt", 16, "h.spice", "n.spice")
    for tap in (0, 32):
        with pytest.raises(MeasureError, match="tap"):
            offset.tap_resistance(tap)


def test_cell_with_a_bias_port():
    nodes = ("VIN", "VREF", "CLK", "BIAS", "T", "TB", "VDD", "0")
    text = offset.deck("comparator_biased", 16, "h.spice", "n.spice", nodes=nodes, extra_lines=["Vbias BIAS 0 0.6"])
    assert "Xdut VIN VREF CLK BIAS T TB VDD 0 comparator_biased\n" in text
    assert "Rin SRC VIN 50\nVbias BIAS 0 0.6\n.ic " in text


def test_bias_line_feed():
    assert offset.bias_feed("comparator_bias") == ["Ibias 0 IBIAS 10u", "Xbias IBIAS BIASP VDD 0 comparator_bias"]
    assert offset.bias_feed("line", "7e-06", supply="VDDB", source="VDDB") == \
        ["Ibias VDDB IBIAS 7e-06", "Xbias IBIAS BIASP VDDB 0 line"]
    assert offset.bias_feed("line", "{ibias}")[0] == "Ibias 0 IBIAS {ibias}"
    text = offset.deck("comparator_native", 7, "h.spice", "n.spice", nodes=offset.BIASED_NODES,
                       extra_lines=offset.bias_feed("comparator_bias"))
    assert "Xdut VIN VREF CLK IBIAS T TB VDD 0 comparator_native\n" in text
    assert "Rin SRC VIN 50\nIbias 0 IBIAS 10u\nXbias IBIAS BIASP VDD 0 comparator_bias\n.ic " in text


def test_wrong_bias_line_feed_fails():
    cases = [(("comparator bias",), {}, "not a subcircuit name"), (("",), {}, "not a subcircuit name"),
             (("line", "0"), {}, "not a positive current"), (("line", "0u"), {}, "not a positive current"),
             (("line", "-10u"), {}, "not a positive current"), (("line", "10x"), {}, "not a positive current"),
             (("line", "ten"), {}, "not a positive current"), (("line", "{ibias"), {}, "not a positive current"),
             (("line",), {"supply": "VDD B"}, "not a node name"), (("line",), {"source": ""}, "not a node name")]
    for arguments, options, message in cases:
        with pytest.raises(MeasureError, match=message):
            offset.bias_feed(*arguments, **options)


def test_wrong_instance_description_fails():
    cases = [(("VIN", "CLK", "T", "TB", "VDD", "0"), [], "lacks VREF"),
             (("VIN", "VREF", "CLK", "T", "TB", "VDD"), [], "lacks 0"),
             (("VIN", "VREF", "CLK", "T", "TB", "VDD", "0", "vdd"), [], "repeats"),
             (("VIN", "VREF", "CLK", "BIAS", "T", "TB", "VDD", "0"), [], "no extra deck line feeds BIAS"),
             (("VIN", "VREF", "CLK", "BIAS", "T", "TB", "VDD", "0"), ["Vbias BIASX 0 0.6"], "feeds BIAS"),
             (("VIN", "VREF", "CLK", "T TB", "VDD", "0"), [], "not a node name"),
             (("VIN", "VREF", "CLK", "T", "TB", "VDD", "0", ""), [], "not a node name"),
             (("VIN", "VREF", "CLK", "BIAS", "T", "TB", "VDD", "0"), ["Vbias BIAS 0 0.6\n.end"], "single deck line"),
             (offset.NODES, [""], "single deck line")]
    for nodes, lines, message in cases:
        with pytest.raises(MeasureError, match=message):
            offset.deck("comparator_lvt", 16, "h.spice", "n.spice", nodes=nodes, extra_lines=lines)


# BEHAVIOURAL COMPARATOR

MODEL = """\
* clocked comparator model with a known offset
.subckt {name} {ports}
Bwin W VSS V = {win}
Boa OA VSS V = v(VDD,VSS) - v(CLK,VSS) * v(W,VSS)
Bob OB VSS V = v(VDD,VSS) - v(CLK,VSS) * (1 - v(W,VSS))
Bsa SA VSS V = v(OA,VSS)
Bsb SB VSS V = v(OB,VSS)
Sset VDD H VDD SA latch_switch
Sreset H VSS VDD SB latch_switch
Chold H VSS 100f
Bt T VSS V = v(H,VSS)
Btb TB VSS V = v(VDD,VSS) - v(H,VSS)
.model latch_switch sw vt=0.9 vh=0.1 ron=100 roff=1e12
.ends {name}
"""
SENSE = {"right": "u(v(VIN,VREF) - {offset})", "wrong": "u(v(VREF,VIN) - {offset})", "stuck": "0",
         "biased": "u(v(VIN,VREF) - {offset}) * u(v(BIAS,VSS) - 0.3)"}
BIASED = ["--nodes", "VIN", "VREF", "CLK", "BIAS", "T", "TB", "VDD", "0"]


def model(folder, name, offset_mv, sense="right"):
    win = SENSE[sense].format(offset=f"{offset_mv}m")
    ports = "VIN VREF CLK BIAS T TB VDD VSS" if sense == "biased" else "VIN VREF CLK T TB VDD VSS"
    netlist = folder / f"{name}.spice"
    netlist.write_text(MODEL.format(name=name, ports=ports, win=win))
    header = folder / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n.param vdd=1.8\n")
    return header, netlist


def command(folder, name, tap=16, netlist=None, options=(), ibias=None):
    header, netlist = folder / "header.spice", netlist or folder / f"{name}.spice"
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_IBIAS"}
    environment |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)}
    if ibias is not None:
        environment["SIGNOFF_IBIAS"] = ibias
    return subprocess.run([sys.executable, "-m", "spryflash.measure.offset", "--cell", name, "--tap", str(tap),
                           *options], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.ngspice
def test_model_offset_recovered(tmp_path):
    model(tmp_path, "comparator_model", 7.3)
    done = command(tmp_path, "comparator_model")
    assert done.returncode == 0, done.stderr
    name, equals, value = done.stdout.split()
    assert (name, equals) == ("offset_mv", "=")
    assert float(value) == pytest.approx(7.3, abs=0.1)
    header, netlist = model(tmp_path, "comparator_model", -4.1)
    assert offset.measure("comparator_model", 4, header, netlist, tmp_path) == pytest.approx(-4.1, abs=0.1)


@pytest.mark.ngspice
def test_model_that_never_flips_fails(tmp_path):
    model(tmp_path, "comparator_stuck", 0.0, "stuck")
    done = command(tmp_path, "comparator_stuck")
    assert done.returncode != 0 and not done.stdout
    assert "never flips" in done.stderr


@pytest.mark.ngspice
def test_model_of_wrong_sense_fails(tmp_path):
    model(tmp_path, "comparator_reversed", 2.0, "wrong")
    done = command(tmp_path, "comparator_reversed", tap=31)
    assert done.returncode != 0 and not done.stdout
    assert "wrong way" in done.stderr


@pytest.mark.ngspice
def test_model_with_a_bias_port(tmp_path):
    model(tmp_path, "comparator_biased", 3.2, "biased")
    done = command(tmp_path, "comparator_biased", options=[*BIASED, "--line", "Vbias BIAS 0 0.6"])
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split()[-1]) == pytest.approx(3.2, abs=0.1)
    done = command(tmp_path, "comparator_biased", options=[*BIASED, "--line", "Vbias BIAS 0 0"])
    assert done.returncode != 0 and "never flips" in done.stderr
    done = command(tmp_path, "comparator_biased", options=BIASED)
    assert done.returncode != 0 and not done.stdout
    assert "no extra deck line feeds BIAS" in done.stderr


BIAS_LINE = """\
.subckt bias_model IBIAS BIASP VDD VSS
Rline IBIAS VSS 60k
Rpfet BIASP VDD 60k
.ends bias_model
"""


@pytest.mark.ngspice
def test_model_fed_from_a_bias_line(tmp_path):
    _, netlist = model(tmp_path, "comparator_biased", -2.4, "biased")
    netlist.write_text(netlist.read_text() + BIAS_LINE)
    done = command(tmp_path, "comparator_biased", options=["--bias", "bias_model"])
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split()[-1]) == pytest.approx(-2.4, abs=0.1)
    assert "Ibias 0 IBIAS 10u\nXbias IBIAS BIASP VDD 0 bias_model\n" in (tmp_path / "offset.sp").read_text()
    # 4 uA leaves the line at 0.24 V, under the 0.3 V the model needs to work
    done = command(tmp_path, "comparator_biased", options=["--bias", "bias_model", "--ibias", "4u"])
    assert done.returncode != 0 and "never flips" in done.stderr
    done = command(tmp_path, "comparator_biased", options=["--bias", "bias_model"], ibias="4u")
    assert done.returncode != 0 and "never flips" in done.stderr
    done = command(tmp_path, "comparator_biased", options=["--bias", "bias_model", "--ibias", "ten"])
    assert done.returncode != 0 and not done.stdout and "not a positive current" in done.stderr


@pytest.mark.ngspice
def test_missing_bias_line_fails(tmp_path):
    model(tmp_path, "comparator_biased", 1.0, "biased")
    done = command(tmp_path, "comparator_biased", options=["--bias", "bias_model"])
    assert done.returncode != 0 and not done.stdout and "offset: ngspice" in done.stderr


@pytest.mark.ngspice
def test_missing_cell_fails(tmp_path):
    _, netlist = model(tmp_path, "comparator_model", 1.0)
    done = command(tmp_path, "comparator_absent", netlist=netlist)
    assert done.returncode != 0 and "offset: ngspice" in done.stderr


# HAND AGAINST SIMULATION

@pytest.mark.xfail(strict=True, reason="the sizing equations refer the latch nfets' share through an integration "
                                       "gain of about 12 at tap 31, where the Monte Carlo shows about 1")
def test_offset_sigma_against_monte_carlo():
    recorded = montecarlo.read_csv(RECORD)[(BENCH_VARIANT, "tt", BENCH_TAP)]
    samples = [recorded[seed] for seed in range(1, 41)]
    assert None not in samples, "a recorded sample at the bench tap failed"
    simulated = statistics.stdev(samples)
    hand = offset_sigma(design(BENCH_VARIANT), BENCH_TAP, "tt") * 1e3
    assert 1 / 1.5 < simulated / hand < 1.5, f"40-sample sigma {simulated:.2f} mV against {hand:.2f} mV by hand"
