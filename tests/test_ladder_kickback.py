import json
import re
import shutil
from pathlib import Path

import pytest

from spryflash.benches import kickback as bench
from spryflash.measure import kickback as kickback_measure
from spryflash.studies import ladder_kickback as study
from spryflash.studies.sr_state import StudyError

BASELINE = study.variant_named("baseline")
VDD = 1.8


def line(index, side, offset, decision, cycles=None):
    high, low = (VDD, 0.0) if decision else (0.0, VDD)
    cycles = cycles or [(high, low)] * study.CYCLES
    levels = " ".join(f"{t:g} {tb:g}" for t, tb in cycles)
    return f"probe {index} {side} {offset:g} {decision} {levels}"


def search_log(trip, centre=0.0, span=study.SPAN, resolution=study.RESOLUTION, moves=study.MOVES):
    """The log the deck's control loop would write for a comparator that trips at trip (mV)."""
    lines, low, high, width = [], centre - span, centre + span, 2 * span
    low_decision = high_decision = None
    index = moved = halved = 0
    while True:
        if low_decision is None:
            probe, side = low, 0
        elif high_decision is None:
            probe, side = high, 1
        else:
            probe, side = (low + high) / 2, 2
        decision = int(probe > trip)
        lines.append(line(index, side, probe, decision))
        index += 1
        if side == 0:
            low_decision = decision
        elif side == 1:
            high_decision = decision
        else:
            if decision:
                high = probe
            else:
                low = probe
            halved += 1
            if halved >= study.halvings(span, resolution):
                break
            continue
        if low_decision is None or high_decision is None:
            continue
        if (low_decision, high_decision) == (1, 1):
            if moved >= moves:
                lines.append(f"search failed: 1 at both ends after {moved} moves, the trip point lies below {low} mV")
                break
            high, low, low_decision, moved = low, low - width, None, moved + 1
        elif (low_decision, high_decision) == (0, 0):
            if moved >= moves:
                lines.append(f"search failed: 0 at both ends after {moved} moves, the trip point lies above {high} mV")
                break
            low, high, high_decision, moved = high, high + width, None, moved + 1
    return "\n".join(lines + ["search end"]) + "\n"


# SEARCH LOG

def test_trip_point_read_back():
    for trip in (3.21, -7.77, 0.0):
        found = study.judge(study.parse(search_log(trip)))
        assert found == pytest.approx(trip, abs=study.RESOLUTION / 2)


def test_bracket_steps_outwards_to_a_far_trip_point():
    probes = study.parse(search_log(46.3))
    assert [probe.side for probe in probes[:2]] == [0, 1]
    assert max(probe.offset for probe in probes) > 46.3
    assert study.judge(probes) == pytest.approx(46.3, abs=study.RESOLUTION / 2)
    assert study.judge(study.parse(search_log(-33.0))) == pytest.approx(-33.0, abs=study.RESOLUTION / 2)


def test_bracket_that_fails_raises():
    reach = study.SPAN + study.MOVES * 2 * study.SPAN
    with pytest.raises(StudyError, match="0 at both ends"):
        study.parse(search_log(reach + 1.0))
    with pytest.raises(StudyError, match="1 at both ends"):
        study.parse(search_log(-reach - 1.0))
    log = "\n".join([line(0, 0, -10, 1), line(1, 1, 10, 0),
                     "search failed: 1 at the low end and 0 at the high end", "search end"])
    with pytest.raises(StudyError, match="1 at the low end"):
        study.parse(log)


def test_search_that_runs_out_of_probes_fails():
    with pytest.raises(StudyError, match="no result after 16 probes"):
        study.parse(search_log(1.0).replace("search end", "search failed: no result after 16 probes\nsearch end"))


def test_probes_of_one_decision_have_no_trip_point():
    probes = study.parse("\n".join([line(0, 0, -10, 0), line(1, 1, 10, 0), "search end"]))
    with pytest.raises(StudyError, match="every probe decided 0"):
        study.judge(probes)


def test_search_just_past_its_resolution_fails():
    def probes(width):
        return study.parse("\n".join([line(0, 0, -10, 0), line(1, 1, 10, 1), line(2, 2, 1.0, 0),
                                      line(3, 2, 1.0 + width, 1), "search end"]))
    assert study.judge(probes(0.1)) == pytest.approx(1.05)
    with pytest.raises(StudyError, match="0.1010 mV wide"):
        study.judge(probes(0.101))


def test_inconsistent_decisions_fail():
    log = "\n".join([line(0, 0, -10, 0), line(1, 1, 10, 1), line(2, 2, 0, 1), line(3, 2, -5, 1),
                     line(4, 2, 5, 0), "search end"])
    with pytest.raises(StudyError, match="no single trip point"):
        study.judge(study.parse(log))


def test_undecided_probe_fails_only_away_from_the_trip_point():
    half = [(0.9, 0.9)] * (study.CYCLES - 1) + [(0.91, 0.9)]
    near = [line(0, 0, -10, 0), line(1, 1, 10, 1), line(2, 2, 0.0, 0), line(3, 2, 0.05, 1, half)]
    assert study.judge(study.parse("\n".join(near + ["search end"]))) == pytest.approx(0.025)
    far = near + [line(4, 2, -5, 0, [(0.89, 0.9)] * study.CYCLES)]
    with pytest.raises(StudyError, match="did not decide at -5.0000 mV"):
        study.judge(study.parse("\n".join(far + ["search end"])))


def test_last_cycles_that_disagree_away_from_the_trip_point_fail():
    unsettled = [(VDD, 0.0), (0.0, VDD), (VDD, 0.0)]
    log = "\n".join([line(0, 0, -10, 0), line(1, 1, 10, 1, unsettled), line(2, 2, 0.0, 0),
                     line(3, 2, 0.05, 1), "search end"])
    with pytest.raises(StudyError, match="not in the one before"):
        study.judge(study.parse(log))
    close = log.replace("probe 1 1 10 1", "probe 1 1 0.05 1").replace("probe 3 2 0.05 1", "probe 3 2 10 1")
    assert study.judge(study.parse(close)) == pytest.approx(0.025)


def test_decision_that_disagrees_with_the_levels_fails():
    log = "\n".join([line(0, 0, -10, 0), line(1, 1, 10, 1).replace(" 10 1 ", " 10 0 ", 1), "search end"])
    with pytest.raises(StudyError, match="the deck read 0"):
        study.judge(study.parse(log))


def test_garbled_or_missing_lines_fail():
    good = search_log(1.0)
    with pytest.raises(StudyError, match="garbled probe line"):
        study.parse(good.replace("probe 3 2", "probe 3 2 x", 1))
    with pytest.raises(StudyError, match="garbled probe line"):
        study.parse(good.replace(f" {VDD:g}\n", "\n", 1))
    with pytest.raises(StudyError, match="probe 2 is missing"):
        study.parse(re.sub(r"^probe 2 .*\n", "", good, flags=re.M))
    with pytest.raises(StudyError, match="did not finish"):
        study.parse(good.replace("search end", ""))
    with pytest.raises(StudyError, match="no probe lines"):
        study.judge(study.parse("search end\n"))


# WORST PICKING

def test_largest_shift_in_both_orders():
    assert study.worst_shift({1: 2.0, 2: -3.5, 3: 3.4}) == (2, -3.5)
    assert study.worst_shift({1: 3.4, 2: 3.5, 3: -2.0}) == (2, 3.5)
    assert study.worst_shift({7: 1.0, 8: 1.1}) == (8, 1.1)
    assert study.worst_shift({7: 1.1, 8: 1.0}) == (7, 1.1)


def test_largest_adjacent_difference_in_both_orders():
    assert study.worst_step({1: 0.0, 2: 1.0, 3: 3.5, 4: 3.0}) == ((2, 3), 2.5)
    assert study.worst_step({1: 3.0, 2: 3.5, 3: 1.0, 4: 0.0}) == ((2, 3), -2.5)
    assert study.worst_step({6: 20.0, 7: 21.0, 8: 10.0, 9: 10.5}) == ((7, 8), -11.0)
    # taps that are not neighbours give no difference
    assert study.steps({1: 0.0, 7: 5.0, 8: 6.0, 16: 30.0}) == {(7, 8): 1.0}


def test_missing_shift_fails_the_picking():
    with pytest.raises(StudyError, match="no shift at tap 2"):
        study.worst_shift({1: 1.0, 2: None})
    with pytest.raises(StudyError, match="no shift at tap 2"):
        study.worst_step({1: 1.0, 2: None, 3: 0.0})
    with pytest.raises(StudyError, match="no two adjacent taps"):
        study.worst_step({1: 1.0, 16: 2.0})
    with pytest.raises(StudyError, match="no shifts"):
        study.worst_shift({})


def entry(tap, shift, variant="baseline", corner="tt", error=None):
    return {"variant": variant, "corner": corner, "tap": tap, "flavour": BASELINE.flavour(tap), "ideal_mv": 0.0,
            "ladder_mv": shift, "shift_mv": None if error else shift, "error": error}


def test_summary_names_the_boundary_pair_and_refuses_a_failed_tap():
    entries = [entry(tap, 0.5 * tap) for tap in range(1, 8)] + [entry(8, -1.0), entry(9, -0.8)]
    result = study.summary(entries, BASELINE, "tt")
    assert result["worst"] == (7, 3.5)
    assert result["step"] == ((7, 8), -4.5) and result["boundary"] == ((7, 8), -4.5)
    entries[3] = entry(4, None, error="ngspice: Timestep too small")
    result = study.summary(entries, BASELINE, "tt")
    assert result["worst"] is None and result["errors"] == {4: "ngspice: Timestep too small"}
    text = study.report(entries, [BASELINE], ["tt"])
    assert "no summary: 1 of 9 taps failed" in text and "failed: ngspice: Timestep too small" in text


def test_report_says_when_the_boundary_pair_was_not_run():
    entries = [entry(tap, value) for tap, value in ((1, 12.0), (7, 19.0), (16, 21.0), (31, 56.0))]
    text = study.report(entries, [BASELINE], ["tt"])
    assert "largest shift +56.00 mV at tap 31" in text
    assert "no two adjacent taps run" in text and "boundary pair 7 and 8: not run" in text


# DECKS

def test_ladder_deck_structure():
    deck = study.ladder_deck(BASELINE, "tt", 16, centre=21.0).splitlines()
    instances = [line for line in deck if re.match(r"X\d+ ", line)]
    assert len(instances) == 31
    for tap in range(1, 32):
        cell = "comparator_native" if tap <= 7 else "comparator_lvt"
        assert f"X{tap} VIN REF{tap} CLK IBIAS T{tap} TB{tap} VDD 0 {cell}" in deck
        assert f"Ctap{tap} REF{tap} 0 3e-12" in deck
    segments = [line for line in deck if line.startswith("Rseg")]
    assert len(segments) == 32 and all(line.endswith(" 100") for line in segments)
    assert "Rseg1 REF0 REF1 100" in deck and "Rseg32 REF31 REF32 100" in deck
    assert "Vrefn REF0 0 0.55" in deck and "Vrefp REF32 0 1.35" in deck
    assert "Rin SRC VIN 50" in deck and "Vsrc SRC 0 {0.9500 + offset_mv * 1m}" in deck
    assert "Ibias 0 IBIAS 1e-05" in deck and "Xbias IBIAS BIASP VDD 0 comparator_bias" in deck
    preset = next(line for line in deck if line.startswith(".ic"))
    assert preset.count("v(REF") == 31 and "v(REF1)={start1}" in preset and "v(REF31)={start31}" in preset
    starts = next(line for line in deck if line.startswith(".param start"))
    assert "start1=0.5750" in starts and "start31=1.3250" in starts
    assert "let low = 11.000000" in deck and "let high = 31.000000" in deck
    save = next(line for line in deck if line.startswith("  save"))
    assert save.startswith("  save v(t16) v(tb16) v(ref1) ") and save.endswith(" v(ref31)")


def test_every_probe_hands_the_taps_on_to_the_next():
    deck = study.ladder_deck(BASELINE, "tt", 16)
    for tap in (1, 16, 31):
        assert f"  let level = v(ref{tap})[length(v(ref{tap})) - 1]\n  set end{tap} = \"$&level\"" in deck
        assert f"  alterparam start{tap} = $end{tap}" in deck
    assert deck.index("set end31") < deck.index("destroy all") < deck.index("alterparam start1 ")
    assert "alterparam start" not in study.ideal_deck(BASELINE, "tt", 16)
    ramp_deck, _ = study.ramp_deck(BASELINE, "tt")
    assert "v(REF1)=0.5750" in ramp_deck and "start1" not in ramp_deck
    assert not any(line.startswith(("Cin", "Ibleed", "Cneutral", "Ccomp")) for line in deck)


def test_ladder_deck_corners():
    assert ".temp 27" in study.ladder_deck(BASELINE, "tt", 1)
    assert ".temp -40" in study.ladder_deck(BASELINE, "ss", 1)
    assert ".temp 125" in study.ladder_deck(BASELINE, "ff", 1)
    with pytest.raises(StudyError, match="unknown corner"):
        study.ladder_deck(BASELINE, "nokit", 1)


def test_boundary_and_lower_flavour_choose_the_cells():
    plvt = study.Variant("test", lower="plvt", boundary=4)
    deck = study.ladder_deck(plvt, "tt", 5)
    assert "X4 VIN REF4 CLK BIASP T4 TB4 VDD 0 comparator_plvt" in deck
    assert "X5 VIN REF5 CLK IBIAS T5 TB5 VDD 0 comparator_lvt" in deck
    with pytest.raises(StudyError, match="boundary"):
        study.Variant("test", boundary=32).check()
    with pytest.raises(StudyError, match="lower flavour"):
        study.Variant("test", lower="nokit").check()


def test_remedies_are_deck_elements():
    deck = study.ladder_deck(study.variant_named("cin_20p_bleed_2u"), "tt", 8)
    assert "Cin VIN 0 2e-11" in deck
    assert deck.count("Ibleed") == 31 and "Ibleed8 x8.tail 0 2e-06" in deck
    plvt = study.ladder_deck(study.Variant("test", lower="plvt", bleed=1e-6, neutralising=2e-15), "tt", 8)
    assert "Ibleed1 VDD x1.tail 1e-06" in plvt and "Ibleed8 x8.tail 0 1e-06" in plvt
    assert "Cneutral3a VIN x3.xb 2e-15" in plvt and "Cneutral3b REF3 x3.xa 2e-15" in plvt


def test_ideal_vin_has_no_source_resistance():
    deck = study.ladder_deck(study.variant_named("ideal_vin"), "tt", 8)
    assert "Rin" not in deck and "Vsrc VIN 0 {0.7500 + offset_mv * 1m}" in deck


def test_ideal_deck_holds_one_comparator_on_ideal_sources():
    variant = study.Variant("test", bleed=2e-6, input_capacitance=10e-12)
    deck = study.ideal_deck(variant, "tt", 8).splitlines()
    assert [line for line in deck if re.match(r"X\d+ ", line)] == ["X8 VIN REF8 CLK IBIAS T8 TB8 VDD 0 comparator_lvt"]
    assert "Vtap REF8 0 0.7500" in deck and "Vsrc VIN 0 {0.7500 + offset_mv * 1m}" in deck
    assert "Ibleed8 x8.tail 0 2e-06" in deck
    assert not any(line.startswith(("Rseg", "Ctap", "Rin", "Cin", ".ic")) for line in deck)


def test_search_loop_is_bounded_and_reads_the_tap_outputs():
    deck = study.ladder_deck(BASELINE, "tt", 1)
    assert "while (done eq 0) and (index lt 16)" in deck
    assert "  meas tran t_end1 find v(t1) at=4.9000n" in deck and "  meas tran tb_end3 find v(tb1) at=12.9000n" in deck
    assert not re.search(r"meas tran t\d ", deck)


def test_search_length():
    assert study.halvings(10.0, 0.1) == 8
    assert study.halvings(12.8, 0.1) == 8
    assert study.halvings(12.81, 0.1) == 9
    with pytest.raises(StudyError, match="positive"):
        study.halvings(10.0, 0.0)
    assert study.read_times(3) == pytest.approx([4.9e-9, 8.9e-9, 12.9e-9])


# SHIFT

def test_shift_is_the_ladder_trip_point_less_the_ideal_one(monkeypatch, tmp_path):
    seen = []

    def search(deck, cells_text, folder, resolution, cycles, name):
        seen.append((name, deck))
        return (-0.4, 10) if name == "ideal" else (20.9, 12)

    monkeypatch.setattr(study, "run_search", search)
    result = study.run_job(study.Job(BASELINE, "tt", 16, guess=21.0), "", tmp_path)
    assert result["ideal_mv"] == -0.4 and result["ladder_mv"] == 20.9
    assert result["shift_mv"] == pytest.approx(21.3) and result["error"] is None
    assert [name for name, _ in seen] == ["ideal", "ladder"]
    assert "let low = 10.600000" in seen[1][1]


def test_failed_search_leaves_no_shift(monkeypatch, tmp_path):
    def search(deck, cells_text, folder, resolution, cycles, name):
        if name == "ladder":
            raise StudyError("search failed: 0 at both ends")
        return 0.0, 10

    monkeypatch.setattr(study, "run_search", search)
    result = study.run_job(study.Job(BASELINE, "tt", 16), "", tmp_path)
    assert result["shift_mv"] is None and "0 at both ends" in result["error"]


def test_guesses_interpolate_earlier_shifts():
    entries = [entry(1, 10.0), entry(7, 16.0), entry(31, 40.0), entry(16, 99.0, corner="ss")]
    expected = study.guesses(entries, "baseline", "tt", [1, 4, 19, 31])
    assert expected == {1: 10.0, 4: 13.0, 19: 28.0, 31: 40.0}
    assert study.guesses(entries, "cin_10p", "tt", [4], default=5.0) == {4: 5.0}


def test_saved_run_must_hold_its_entries(tmp_path):
    path = tmp_path / "run.json"
    path.write_text(json.dumps({"entries": [entry(1, 1.0)]}))
    assert study.load([path])[0]["shift_mv"] == 1.0
    path.write_text(json.dumps({"entries": [{"tap": 1}]}))
    with pytest.raises(StudyError, match="not a saved run"):
        study.load([path])


# RAMP

def waveform(samples, codes):
    names = ["time", "v(vin)", *[f"v(t{k})" for k in range(1, 32)]]
    rows = [" ".join(names)]
    for index in range(samples):
        edge = study.FIRST_EDGE + index * study.PERIOD
        bits = [VDD if k <= codes[index] else 0.0 for k in range(1, 32)]
        for moment in (edge, edge + study.PERIOD - study.READ_BEFORE_EDGE):
            rows.append(" ".join(f"{value:g}" for value in [moment, 0.55 + index * 1e-3, *bits]))
    return "\n".join(rows) + "\n"


def test_ramp_words_read_back():
    words, levels = study.read_words(waveform(3, [0, 4, 31]), 3)
    assert [sum(word) for word in words] == [0, 4, 31] and levels == pytest.approx([0.55, 0.551, 0.552])


def test_ramp_waveform_that_is_short_garbled_or_undecided_fails():
    with pytest.raises(StudyError, match="ends before sample 3"):
        study.read_words(waveform(3, [0, 4, 31]), 4)
    with pytest.raises(StudyError, match="no header"):
        study.read_words(waveform(3, [0, 4, 31]).split("\n", 1)[1], 3)
    with pytest.raises(StudyError, match="garbled"):
        study.read_words(waveform(3, [0, 4, 31]).replace("1.8", "high", 1), 3)
    rows = waveform(3, [0, 4, 31]).splitlines()
    values = rows[4].split()
    rows[4] = " ".join(values[:2] + ["0.9"] + values[3:])
    with pytest.raises(StudyError, match="sample 1: T1 is at 0.900 V"):
        study.read_words("\n".join(rows), 3)


def test_ramp_deck_samples_the_ramp_at_every_edge():
    deck, voltages = study.ramp_deck(BASELINE, "tt")
    assert len(voltages) == 256 and voltages[0] == 0.55 and voltages[8] == pytest.approx(0.575)
    assert voltages[-1] == pytest.approx(1.35 - 0.8 / 256)
    source = next(line for line in deck.splitlines() if line.startswith("Vsrc"))
    times, levels = zip(*re.findall(r"(\S+)n (\S+)", source.split("pwl(0 0.550000 ")[1].rstrip(")")))
    slope = (float(levels[1]) - float(levels[0])) / (float(times[1]) - float(times[0]))
    assert slope == pytest.approx(0.8 / 256 / 4)
    assert "wrdata ramp.txt v(vin) v(t1)" in deck and "save v(vin) v(src) v(t1)" in deck


@pytest.mark.ngspice
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_one_comparator_alone_trips_at_its_tap(tmp_path):
    variant = study.Variant("test")
    cells = study.cells({variant.flavour(16)})
    trip, count = study.run_search(study.ideal_deck(variant, "tt", 16), cells, tmp_path, name="ideal")
    assert abs(trip) < 1.0 and count >= 2 + study.halvings()


def ramp_run(codes):
    voltages = [0.55 + index * 0.8 / len(codes) for index in range(len(codes))]
    return {"variant": "baseline", "corner": "tt", "voltages": voltages, "codes": codes, "seconds": 60.0,
            "words": ["1" * code + "0" * (31 - code) for code in codes]}


def test_ramp_of_an_ideal_quantizer_measures_its_linearity():
    codes = [min(index // 8, 31) for index in range(256)]
    lines, measured = study.ramp_lines(ramp_run(codes))
    assert measured and any(line.startswith("  DNL peak 0.1250 LSB") for line in lines)
    shifts = study.ramp_transitions(ramp_run(codes))
    assert shifts[1] == pytest.approx(-1.5625) and shifts[31] == pytest.approx(-1.5625)


def test_ramp_that_misses_the_top_code_has_no_linearity():
    codes = [min(index // 9, 27) for index in range(256)]
    lines, measured = study.ramp_lines(ramp_run(codes))
    assert not measured and "  no DNL or INL: the ramp never reaches code 31 (highest 27)" in lines
    assert study.ramp_transitions(ramp_run(codes))[28] is None


# DISTURBANCE

def disturbance_log(**changes):
    figures = dict(zip(study.DISTURBANCE, ("15.2", "-41.0", "52.8", "15.9", "0.8", "-2.1", "3.3", "0.9")))
    figures.update(changes)
    return "\n".join(f"{key}_mv = {value}" for key, value in figures.items()) + "\nprobe end\n"


def test_disturbance_read_back():
    figures = study.parse_disturbance(disturbance_log())
    assert figures["vin_low"] == -41.0 and figures["tap_end"] == 0.9 and len(figures) == 8


def test_missing_or_garbled_disturbance_fails():
    with pytest.raises(StudyError, match="no vin_high_mv"):
        study.parse_disturbance(disturbance_log().replace("vin_high_mv", "vin_high"))
    with pytest.raises(StudyError, match="not a number"):
        study.parse_disturbance(disturbance_log(tap_low="failed"))
    with pytest.raises(StudyError, match="not finite"):
        study.parse_disturbance(disturbance_log(tap_low="nan"))
    with pytest.raises(StudyError, match="did not finish"):
        study.parse_disturbance(disturbance_log().replace("probe end", ""))


def test_disturbance_deck_measures_the_last_cycle():
    deck = study.disturbance_deck(study.variant_named("cin_20p"), "tt", 31, offset_mv=4.0)
    assert ".param offset_mv=4" in deck and "Cin VIN 0 2e-11" in deck
    assert "meas tran vin_low min v(vin) from=9.0000n to=11.0000n" in deck
    assert "let vin_low_mv = 1000 * (vin_low - v(src)[0])" in deck
    assert "let tap_end_mv = 1000 * (tap_end - 1.3250)" in deck
    ideal = study.disturbance_deck(study.variant_named("ideal_vin"), "tt", 31)
    assert "save v(vin) v(ref31)" in ideal and "(vin_edge - v(vin)[0])" in ideal


def test_later_run_replaces_a_tap_of_an_earlier_one(tmp_path):
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    first.write_text(json.dumps({"entries": [entry(1, None, error="killed"), entry(7, 19.0)]}))
    second.write_text(json.dumps({"entries": [entry(1, 12.0)]}))
    entries = sorted(study.load([first, second]), key=lambda each: each["tap"])
    assert [(each["tap"], each["shift_mv"], each["error"]) for each in entries] == [(1, 12.0, None), (7, 19.0, None)]


# RECORD

def search_entry(tap, shift, variant="baseline", corner="tt"):
    return {"variant": variant, "corner": corner, "tap": tap, "shift_mv": shift,
            "error": None if shift is not None else "search failed"}


def test_record_read_back(tmp_path):
    codes = [min(index // 8, 31) for index in range(256)]
    path = tmp_path / "record.csv"
    study.write_record([search_entry(2, 4.25), search_entry(1, None)], [ramp_run(codes)], path)
    table = study.read_record(path)
    assert table[("baseline", "tt", 2, "search")] == 4.25 and table[("baseline", "tt", 1, "search")] is None
    assert table[("baseline", "tt", 31, "ramp")] == pytest.approx(-1.5625, abs=1e-3)
    assert path.read_text().startswith("# generated by python -m spryflash.studies.ladder_kickback")


def test_record_keeps_the_later_of_two_ramps(tmp_path):
    early, late = ramp_run([min(index // 8, 31) for index in range(256)]), ramp_run([min(index // 9, 31) for index in range(256)])
    path = tmp_path / "record.csv"
    study.write_record([], [early, late], path)
    assert study.read_record(path)[("baseline", "tt", 31, "ramp")] is None


@pytest.mark.parametrize("row", ["baseline,tt,x,search,1.0,", "baseline,tt,3,search,,", "baseline,tt,3,search,1.0,failed",
                                 "baseline,fast,3,search,1.0,", "baseline,tt,3,sweep,1.0,", "baseline,tt,3,search,nan,",
                                 "baseline,tt,3,search,1.0"])
def test_garbled_record_fails(tmp_path, row):
    path = tmp_path / "record.csv"
    path.write_text(",".join(study.RECORD_COLUMNS) + "\n" + row + "\n")
    with pytest.raises(StudyError):
        study.read_record(path)


def test_missing_or_headless_record_fails(tmp_path):
    with pytest.raises(StudyError):
        study.read_record(tmp_path / "none.csv")
    (tmp_path / "record.csv").write_text("baseline,tt,3,search,1.0,\n")
    with pytest.raises(StudyError):
        study.read_record(tmp_path / "record.csv")


def test_repeated_tap_fails(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text(",".join(study.RECORD_COLUMNS) + "\nbaseline,tt,3,search,1.0,\nbaseline,tt,3,search,2.0,\n")
    with pytest.raises(StudyError):
        study.read_record(path)


def test_ramp_names_its_largest_shift_and_adjacent_difference():
    codes = [min(index // 8, 31) for index in range(256)]
    codes[100:103] = [11, 11, 11]
    lines, _ = study.ramp_lines(ramp_run(codes))
    summary = next(line for line in lines if "largest transition shift" in line)
    assert "+7.8 mV at T12" in summary and "+9.4 mV between T11 and T12" in summary
    assert "boundary pair +0.0 mV" in summary



# AGAINST THE RAMP

RECORD = Path(__file__).resolve().parents[1] / "doc" / "ladder_kickback.csv"


def table_of(search, ramp):
    return {("baseline", "tt", 16, "search"): search, ("baseline", "tt", 16, "ramp"): ramp}


@pytest.mark.parametrize("search, ramp", [(10.0, 3.0), (3.0, 10.0)])
def test_search_against_ramp_just_past_its_limit_fails_in_both_orders(search, ramp):
    limit = study.RAMP_STEP_MV / 2 + 5.0
    assert study.RAMP_STEP_MV == pytest.approx(3.125)
    inside = ramp + (limit - 0.01 if search > ramp else -(limit - 0.01))
    assert abs(study.search_against_ramp(table_of(inside, ramp), "baseline", "tt", 16, 5.0)) < limit
    outside = ramp + (limit + 0.01 if search > ramp else -(limit + 0.01))
    with pytest.raises(StudyError, match="apart"):
        study.search_against_ramp(table_of(outside, ramp), "baseline", "tt", 16, 5.0)


def test_search_against_ramp_without_both_figures_fails():
    with pytest.raises(StudyError, match="no figure"):
        study.search_against_ramp(table_of(None, 3.0), "baseline", "tt", 16, 5.0)
    with pytest.raises(StudyError, match="holds no"):
        study.search_against_ramp(table_of(3.0, 3.0), "baseline", "ss", 16, 5.0)


def test_search_agrees_with_the_ramp_without_a_remedy():
    study.search_against_ramp(study.read_record(RECORD), "baseline", "tt", 16, 5.0)


@pytest.mark.xfail(strict=True, reason="plan:kickback_search: each probe restarts from an operating point and the "
                                       "ladder has not settled, so the search reads 6 mV below the ramp")
def test_search_agrees_with_the_ramp_with_20_pf():
    study.search_against_ramp(study.read_record(RECORD), "cin_20p", "tt", 16, 1.0)


# BENCH AGAINST THE RAMP


BENCH_RECORD = Path(__file__).resolve().parents[1] / "doc" / "kickback_bench.csv"


def test_bench_repeats_the_study_variant():
    variant = study.variant_named(study.BENCH_VARIANT)
    assert variant.input_capacitance == bench.INPUT_CAPACITANCE
    assert variant.input_resistance == bench.INPUT_RESISTANCE and variant.lower == "native"
    assert variant.boundary == 7 and bench.cell(7) == "comparator_native" and bench.cell(8) == "comparator_lvt"
    assert (study.TAP_CAPACITANCE, study.SEGMENT_RESISTANCE) == (bench.TAP_CAPACITANCE, bench.SEGMENT_RESISTANCE)
    assert (study.VREFN, study.VREFP, study.PERIOD) == (bench.VREFN, bench.VREFP, bench.PERIOD)


def test_recorded_bench_lies_in_the_ramp_windows():
    table = study.read_bench_record(BENCH_RECORD)
    assert {corner for corner, _ in table} == set(study.CORNERS) and len(table) == 3 * 31
    lines = study.bench_against_ramp(table, study.read_record(RECORD))
    assert len(lines) == 93 and not any("OUTSIDE" in line for line in lines)


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_bench_twice_as_large_or_of_the_other_sign_falls_outside(scale):
    table = {key: scale * value for key, value in study.read_bench_record(BENCH_RECORD).items()}
    with pytest.raises(StudyError, match="outside the ramp's window"):
        study.bench_against_ramp(table, study.read_record(RECORD))


def test_ramp_window_just_past_either_end_fails():
    ramp = {("cin_30p", "tt", 16, "ramp"): 4.6875}
    low, high = study.ramp_window(ramp, "tt", 16)
    lag = bench.INPUT_TIME_CONSTANT * study.RAMP_STEP_MV / study.PERIOD
    assert lag == pytest.approx(1.25)
    assert (low, high) == pytest.approx((4.6875 - lag - 1.5625 - 0.3, 4.6875 - lag + 1.5625 + 0.3))
    for value in (low + 0.001, high - 0.001):
        study.bench_against_ramp({("tt", 16): value}, ramp)
    for value in (low - 0.001, high + 0.001):
        with pytest.raises(StudyError, match="T16 at tt"):
            study.bench_against_ramp({("tt", 16): value}, ramp)
    with pytest.raises(StudyError, match="no transition"):
        study.bench_against_ramp({("ss", 16): 1.0}, ramp)


def bench_log(values):
    return "kick_clocks = 130\n" + "".join(f"kick_t{tap}_mv = {value}\n" for tap, value in values.items())


def test_bench_log_read_back():
    values = {tap: 0.1 * tap - 1.0 for tap in range(1, 32)}
    assert study.read_bench_log(bench_log(values) + "kick_shift_mv = 2.1\n") == pytest.approx(values)


@pytest.mark.parametrize("change", ["missing", "repeated", "nan", "tap 32"])
def test_bench_log_missing_or_garbled_fails(change):
    values = {tap: 1.0 for tap in range(1, 32)}
    text = bench_log(values)
    text = {"missing": text.replace("kick_t16_mv = 1.0\n", ""),
            "repeated": text + "kick_t16_mv = 1.5\n",
            "nan": text.replace("kick_t16_mv = 1.0", "kick_t16_mv = nan"),
            "tap 32": text + "kick_t32_mv = 1.0\n"}[change]
    with pytest.raises(StudyError):
        study.read_bench_log(text)


def test_bench_corners_follow_the_sign_off_names():
    assert [study.bench_corner(name) for name in ("tt", "ss_cold", "ff_hot", "ss")] == ["tt", "ss", "ff", "ss"]
    with pytest.raises(StudyError, match="unknown corner"):
        study.bench_corner("nokit")


def test_bench_record_round_trip(tmp_path):
    path = tmp_path / "bench.csv"
    study.write_bench_record({"ss": {1: -1.5, 2: 0.25}, "tt": {1: -2.0}}, path)
    assert path.read_text().startswith("# generated by python -m spryflash.studies.ladder_kickback")
    assert study.read_bench_record(path) == {("tt", 1): -2.0, ("ss", 1): -1.5, ("ss", 2): 0.25}


@pytest.mark.parametrize("row", ["tt,1", "tt,x,1.0", "tt,1,", "nokit,1,1.0", "tt,32,1.0", "tt,1,nan"])
def test_garbled_bench_record_fails(tmp_path, row):
    path = tmp_path / "bench.csv"
    path.write_text(",".join(study.BENCH_COLUMNS) + "\n" + row + "\n")
    with pytest.raises(StudyError):
        study.read_bench_record(path)


def test_missing_or_empty_bench_record_fails(tmp_path):
    with pytest.raises(StudyError, match="no bench record"):
        study.read_bench_record(tmp_path / "none.csv")
    (tmp_path / "bench.csv").write_text(",".join(study.BENCH_COLUMNS) + "\n")
    with pytest.raises(StudyError, match="no shifts"):
        study.read_bench_record(tmp_path / "bench.csv")
    (tmp_path / "bench.csv").write_text("tt,1,1.0\n")
    with pytest.raises(StudyError, match="columns"):
        study.read_bench_record(tmp_path / "bench.csv")


# FINE PROBES

def fine_probes(trip, gain=80.0, decided=None):
    """Probes at the study's fine offsets of a comparator that trips at trip (mV)."""
    decided = trip if decided is None else decided
    return [kickback_measure.Probe(offset, gain * (offset - trip), int(offset > decided))
            for offset in study.FINE_PROBES]


def test_fine_summary_holds_the_bench_probes_against_the_decisions():
    levels = {0.7: {15: fine_probes(1.6)}, 0.6: {15: fine_probes(1.8, decided=1.9)}, 0.5: {15: fine_probes(1.85)}}
    entry = study.fine_summary(levels)[15]
    assert entry["bracket"] == (1.75, 2.0)
    assert entry["levels"] == pytest.approx({0.7: 1.6, 0.6: 1.8, 0.5: 1.85})
    assert entry["bench"] == pytest.approx(1.8)
    lines, worst = study.fine_lines(study.fine_summary(levels), "tt")
    assert worst == 0.0 and "T15: +1.75 to +2.00" in lines[1]


def test_bench_probes_outside_the_decisions_bracket_are_reported():
    # decisions flip between +2.5 and +2.75 mV, and the bench's probes put the trip point at +1.8 mV
    levels = {level: {15: fine_probes(1.8, decided=2.5)} for level in study.FINE_LEVELS}
    lines, worst = study.fine_lines(study.fine_summary(levels), "tt")
    assert worst == pytest.approx(0.7) and "T15: +2.50 to +2.75" in lines[1]
    levels = {level: {15: fine_probes(1.95, decided=2.05)} for level in study.FINE_LEVELS}
    lines, worst = study.fine_lines(study.fine_summary(levels), "tt")
    assert worst == pytest.approx(0.05) and "at most 0.050 mV outside" in lines[-1]


def test_fine_decisions_that_never_change_fail():
    with pytest.raises(StudyError, match="do not change once"):
        study.decision_bracket(fine_probes(9.0))
    probes = fine_probes(1.0)
    probes[1] = probes[1]._replace(decision=1)
    with pytest.raises(StudyError, match="do not change once"):
        study.decision_bracket(probes)


def test_fine_level_that_was_never_reached_shows_no_crossing():
    levels = {0.7: {15: fine_probes(1.6)}, 0.6: {15: fine_probes(1.8)}, 0.5: None}
    entry = study.fine_summary(levels)[15]
    assert entry["levels"][0.5] is None and entry["bench"] == pytest.approx(1.8)
    assert ", +1.600 +1.800 -, bench" in study.fine_lines({15: entry}, "ff")[0][1]


def test_crossing_without_a_sign_change_is_none():
    assert study.crossing(fine_probes(1.5)) == pytest.approx(1.5)
    assert study.crossing(fine_probes(9.0)) is None


def test_fine_deck_is_the_bench_deck_with_the_study_models():
    plan = bench.Plan(study.FINE_PROBES, *study.FINE_TAPS).check()
    deck = study.fine_deck("ss", plan)
    lines = deck.splitlines()
    assert lines[0].startswith("* kickback bench, probes -3 +0 +0.25 ") and ".temp -40" in lines
    assert ".include cells.spice" in lines
    assert deck.split(".include cells.spice\n", 1)[1] == bench.deck(plan).split("\n", 1)[1]
