import argparse
import sys
from pathlib import Path

from spryflash.benches.decks import TEMPLATES
from spryflash.sizing import strongarm as sizing

COMMAND = "python -m spryflash.benches.kickback"
DECK = "kickback.sp"
WAVEFORMS = "kickback.txt"

# QUANTIZER
TAPS = 31
VREFN = 0.55                    # V
VREFP = 1.35                    # V
LSB = (VREFP - VREFN) / (TAPS + 1)
SEGMENT_RESISTANCE = 100.0      # Ohm
TAP_CAPACITANCE = 3e-12         # F on every tap
INPUT_RESISTANCE = 50.0         # Ohm
INPUT_CAPACITANCE = 30e-12      # F on VIN, the figure the ladder kickback note favours
IBIAS = 10e-6                   # A
FIRST_EDGE = 1e-9               # s
PERIOD = 4e-9
HIGH_TIME = 1.98e-9             # s, between the 20 ps edges
EDGE_TIME = 20e-12
STEP = 10e-12                   # s, transient print step
MAX_STEP = 100e-12
# trtol stays at its default: trtol=1 moved no shift by more than 0.05 mV at tt and took half as
# long again.
OPTIONS = "reltol=1e-4"

# PROBES
PROBES = (-3.0, 0.0, 3.0, 6.0)  # mV, each comparator's input offsets, one a clock
LEAD = 6                        # clocks before the first probe, for VIN's lag to build up
# The taps start this far above their divisions, near where each sits before a rising edge
# once the kicks have settled, so that the ladder's 30 ns mode starts small.
PRESET = 5e-3                   # V
# VIN lags the ramp by its source resistance times its capacitance, gates included; each probe
# source is set this much further so that the mean offsets land near PROBES.
INPUT_TIME_CONSTANT = 1.6e-9    # s


def check_tap(tap):
    if isinstance(tap, bool) or not isinstance(tap, int) or not 1 <= tap <= TAPS:
        raise ValueError(f"tap must be an integer from 1 to {TAPS}, got {tap!r}")


def tap_voltage(tap):
    check_tap(tap)
    return VREFN + tap * LSB


def cell(tap):
    check_tap(tap)
    return "comparator_native" if tap <= sizing.BOUNDARY else "comparator_lvt"


def edge(clock):
    return FIRST_EDGE + clock * PERIOD


def slope():
    """V/s of VIN's source, one LSB over the probes of a tap."""
    return LSB / len(PROBES) / PERIOD


def source(moment):
    """VIN's source (V): the probes of tap k fall where it crosses the tap's half-LSB band."""
    step = LSB / len(PROBES)
    return VREFN + LSB / 2 + step / 2 + (moment - edge(LEAD)) * slope()


def schedule():
    """(tap, clock, offset in mV) of every probe, in time order."""
    return [(tap, LEAD + (tap - 1) * len(PROBES) + index, offset)
            for tap in range(1, TAPS + 1) for index, offset in enumerate(PROBES)]


def clocks():
    return LEAD + TAPS * len(PROBES)


def stop_time():
    return edge(clocks())


def probe_points(tap):
    """Points (s, V) of the source between tap and its comparator's VREF.

    During each of its probe clocks the source follows VIN's ramp, so that the comparator sees
    a steady offset, and it steps between probes at the middle of the reset phase.
    """
    lag = INPUT_TIME_CONSTANT * slope()
    points = [(0.0, 0.0)]
    for probe_tap, clock, offset in schedule():
        if probe_tap != tap:
            continue
        start, end = edge(clock) - PERIOD / 2, edge(clock) + PERIOD / 2
        if len(points) == 1:
            points.append((start - STEP, 0.0))
        for moment in (start, end - STEP):
            points.append((moment, source(moment) - tap_voltage(tap) - offset * 1e-3 - lag))
    points += [(end, 0.0), (stop_time(), 0.0)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{moment * 1e9:.3f}n {level:.7f}" for moment, level in points) + ")"


def saved_vectors(taps=range(1, TAPS + 1)):
    """The vectors the deck writes, in the order of its waveform file after time."""
    names = ["v(vin)"]
    for tap in taps:
        names += [f"v(prb{tap})", f"v(t{tap})", f"v(x{tap}.oa)", f"v(x{tap}.ob)"]
    return names


def deck():
    taps = range(1, TAPS + 1)
    return TEMPLATES.get_template("kickback.sp.j2").render(
        command=COMMAND, options=OPTIONS, taps=list(taps), cell={tap: cell(tap) for tap in taps},
        ibias=f"{IBIAS:g}", vrefn=f"{VREFN:g}", vrefp=f"{VREFP:g}", segments=TAPS + 1,
        segment_resistance=f"{SEGMENT_RESISTANCE:g}", tap_capacitance=f"{TAP_CAPACITANCE:g}",
        preset={tap: f"{tap_voltage(tap) + PRESET:.4f}" for tap in taps},
        source=pwl([(0.0, source(0.0)), (stop_time(), source(stop_time()))]),
        input_resistance=f"{INPUT_RESISTANCE:g}", input_capacitance_pf=f"{INPUT_CAPACITANCE * 1e12:g}",
        probe={tap: pwl(probe_points(tap)) for tap in taps}, clocks=clocks(),
        step_ps=f"{STEP * 1e12:g}", stop_ns=f"{stop_time() * 1e9:.3f}", max_step_ps=f"{MAX_STEP * 1e12:g}",
        saved=" ".join(saved_vectors()), waveforms=WAVEFORMS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", type=Path, default=Path("benches"))
    arguments = parser.parse_args(argv)
    (arguments.out / DECK).write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
