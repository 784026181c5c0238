import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from spryflash.benches import kickback as bench

COMMAND = "python -m spryflash.measure.kickback"
HIGH = 0.9                  # of VDD, a settled 1
LOW = 0.1                   # of VDD, a settled 0
READ_BEFORE_EDGE = 0.1e-9   # s, the SR latch is read this long before the next rising edge
# The latch difference is read where the output common mode falls through this fraction of
# VDD. Earlier readings are more linear but miss the kick that arrives while the latch
# regenerates, and put the trip point up to 0.2 mV low at 0.7 of VDD.
LATCH_LEVEL = 0.6
# A probe may disagree with the sign of the latch difference only this close to the
# interpolated trip point, where the late kick decides.
AGREE = 0.1                 # mV
SKIP_AFTER_EDGE = 20e-12    # s, the outputs' clock feedthrough


class KickbackError(RuntimeError):
    pass


class Probe(NamedTuple):
    offset: float           # mV, mean of VIN less the comparator's VREF over the clock period
    difference: float       # mV, OB less OA where the outputs' common mode falls through LATCH_LEVEL
    decision: int | None    # T just before the next rising edge, None when neither 0 nor 1


# WAVEFORMS

def read_table(text, taps=bench.PLAN.taps()):
    """Columns of the deck's waveform file by vector name, each a numpy array."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise KickbackError("the waveform file is empty")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise KickbackError(f"the waveform file starts with {lines[0][0]!r}, not a header line")
    expected = bench.saved_vectors(taps)
    if missing := [name for name in expected if name not in names]:
        raise KickbackError(f"the waveform file lacks {', '.join(missing[:4])}")
    if len(set(names)) != len(names):
        raise KickbackError("the waveform file repeats a column")
    rows = lines[1:]
    if len(rows) < 2:
        raise KickbackError("the waveform file holds no data")
    if short := next((index for index, row in enumerate(rows, 2) if len(row) != len(names)), None):
        raise KickbackError(f"line {short} of the waveform file has {len(rows[short - 2])} columns, not {len(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise KickbackError(f"garbled number in the waveform file: {error}") from None
    if not np.all(np.isfinite(table)):
        raise KickbackError("the waveform file holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise KickbackError("the waveform file's time does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def period_mean(times, values, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal on the simulator's own points."""
    if start < times[0] or stop > times[-1]:
        raise KickbackError(f"the waveforms cover {times[0] * 1e9:.2f} to {times[-1] * 1e9:.2f} ns, "
                            f"not {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    curve = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))
    return float(np.sum((curve[1:] + curve[:-1]) * np.diff(grid)) / 2 / (stop - start))


def latch_difference(times, oa, ob, edge, vdd, level=LATCH_LEVEL):
    """OB less OA (V) where (OA + OB) / 2 first falls through level * VDD in the evaluation after edge."""
    start = np.searchsorted(times, edge + SKIP_AFTER_EDGE)
    stop = np.searchsorted(times, edge + bench.HIGH_TIME)
    middle = (oa + ob) / 2
    threshold = level * vdd
    below = np.nonzero(middle[start:stop] < threshold)[0]
    if not len(below) or start + below[0] == 0:
        return None
    index = start + below[0]
    if middle[index - 1] < threshold:
        # already below when the evaluation began: the outputs were never precharged
        return None
    fraction = (threshold - middle[index - 1]) / (middle[index] - middle[index - 1])
    before, after = ob[index - 1] - oa[index - 1], ob[index] - oa[index]
    return float(before + fraction * (after - before))


def decision_at(times, levels, moment, vdd):
    level = float(np.interp(moment, times, levels))
    if level > HIGH * vdd:
        return 1
    if level < LOW * vdd:
        return 0
    return None


def probes(table, schedule, vdd, level=LATCH_LEVEL):
    """{tap: [Probe, ...]} of every probe clock of the schedule."""
    times = table["time"]
    result = {}
    for tap, clock, _ in schedule:
        edge = bench.edge(clock)
        where = f"T{tap}, clock {clock} ({edge * 1e9:.1f} ns)"
        offset = period_mean(times, table["v(vin)"] - table[f"v(prb{tap})"], edge - bench.PERIOD / 2,
                             edge + bench.PERIOD / 2)
        difference = latch_difference(times, table[f"v(x{tap}.oa)"], table[f"v(x{tap}.ob)"], edge, vdd, level)
        if difference is None:
            raise KickbackError(f"{where}: the outputs' common mode never fell through {level:g} of VDD")
        decision = decision_at(times, table[f"v(t{tap})"], edge + bench.PERIOD - READ_BEFORE_EDGE, vdd)
        result.setdefault(tap, []).append(Probe(1e3 * offset, 1e3 * difference, decision))
    return result


# TRIP POINTS

def trip_point(tap, probes_of_tap):
    """Offset (mV) where the latch difference crosses zero, checked against every decision."""
    if len(probes_of_tap) < 2:
        raise KickbackError(f"T{tap} has {len(probes_of_tap)} probes, and a crossing needs 2")
    ordered = sorted(probes_of_tap, key=lambda probe: probe.offset)
    span = f"{ordered[0].offset:+.2f} to {ordered[-1].offset:+.2f} mV"
    decided = [probe.decision for probe in ordered if probe.decision is not None]
    if decided and all(decided) and ordered[0].difference > 0:
        raise KickbackError(f"T{tap} decided 1 at every probe from {span}: its trip point lies below them")
    if decided and not any(decided) and ordered[-1].difference < 0:
        raise KickbackError(f"T{tap} decided 0 at every probe from {span}: its trip point lies above them, "
                            "or the comparator never flips")
    signs = [probe.difference > 0 for probe in ordered]
    changes = [index for index in range(len(ordered) - 1) if signs[index] != signs[index + 1]]
    if len(changes) != 1 or signs[0]:
        raise KickbackError(f"T{tap}: the latch difference ({', '.join(f'{p.difference:+.1f}' for p in ordered)} mV) "
                            f"does not rise through zero exactly once over the probes from {span}")
    low, high = ordered[changes[0]], ordered[changes[0] + 1]
    crossing = low.offset + (high.offset - low.offset) * -low.difference / (high.difference - low.difference)
    for probe in ordered:
        distance = probe.offset - crossing
        if abs(distance) <= AGREE + 1e-9:
            continue
        if probe.decision is None:
            raise KickbackError(f"T{tap} did not decide at {probe.offset:+.3f} mV, {distance:+.3f} mV from "
                                f"its trip point {crossing:+.3f} mV")
        if probe.decision != int(distance > 0):
            raise KickbackError(f"T{tap} decided {probe.decision} at {probe.offset:+.3f} mV, which disagrees with "
                                f"the trip point {crossing:+.3f} mV from its latch difference")
    return crossing


def shifts(probes_by_tap, taps=bench.PLAN.taps()):
    """Trip point less the ideal tap (mV) of every tap; every tap must have one."""
    missing = [tap for tap in taps if tap not in probes_by_tap]
    if missing:
        raise KickbackError(f"no probes at T{', T'.join(map(str, missing))}")
    errors, result = [], {}
    for tap in taps:
        try:
            result[tap] = trip_point(tap, probes_by_tap[tap])
        except KickbackError as error:
            errors.append(str(error))
    if errors:
        raise KickbackError("; ".join(errors))
    return result


def worst_shift(values):
    """(tap, shift) of the largest shift in magnitude."""
    if not values:
        raise KickbackError("no shifts to pick from")
    if bad := [tap for tap, value in values.items() if value is None or not math.isfinite(value)]:
        raise KickbackError(f"no shift at T{', T'.join(map(str, bad))}")
    tap = max(values, key=lambda each: abs(values[each]))
    return tap, values[tap]


def worst_step(values):
    """((k, k + 1), difference) of the largest difference in magnitude between adjacent taps."""
    if bad := [tap for tap, value in values.items() if value is None or not math.isfinite(value)]:
        raise KickbackError(f"no shift at T{', T'.join(map(str, bad))}")
    differences = {(tap, tap + 1): values[tap + 1] - values[tap] for tap in sorted(values) if tap + 1 in values}
    if not differences:
        raise KickbackError("no two adjacent taps to compare")
    pair = max(differences, key=lambda each: abs(differences[each]))
    return pair, differences[pair]


# FIGURES

def figures(shift_by_tap):
    """Printed lines: each tap's shift, then the two worst figures and their taps."""
    tap, value = worst_shift(shift_by_tap)
    (left, _), step = worst_step(shift_by_tap)
    lines = [f"kick_t{each}_mv = {shift_by_tap[each]:.4f}" for each in sorted(shift_by_tap)]
    lines += [f"kick_shift_mv = {abs(value):.4f}", f"kick_shift_signed_mv = {value:.4f}", f"kick_shift_tap = {tap}",
              f"kick_adjacent_mv = {abs(step):.4f}", f"kick_adjacent_signed_mv = {step:.4f}",
              f"kick_adjacent_tap = {left}"]
    return lines


def measure(folder, vdd, plan=bench.PLAN):
    path = Path(folder) / bench.WAVEFORMS
    try:
        text = path.read_text()
    except OSError as error:
        raise KickbackError(f"no waveform file: {error}") from None
    table = read_table(text, plan.taps())
    return shifts(probes(table, plan.schedule(), vdd), plan.taps())


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="trip-point shifts of the kickback bench, "
                                     "from the waveforms that the deck wrote")
    parser.add_argument("folder", nargs="?", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.folder is None:
            raise KickbackError("no run folder given and SIGNOFF_DIR is not set")
        if arguments.vdd is None or not arguments.vdd > 0:
            raise KickbackError("no supply given and SIGNOFF_VDD is not set")
        lines = figures(measure(arguments.folder, float(arguments.vdd)))
    except KickbackError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
