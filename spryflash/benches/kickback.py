import argparse
import sys
from pathlib import Path
from typing import NamedTuple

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
# trtol stays at its default: trtol=1 moved no shift by more than 0.1 mV at tt and took 1.8 times
# as long.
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


class Plan(NamedTuple):
    """Probe offsets (mV) and the taps they are run at, from first to last."""
    probes: tuple = PROBES
    first: int = 1
    last: int = TAPS

    def check(self):
        check_tap(self.first)
        check_tap(self.last)
        if self.last < self.first:
            raise ValueError(f"the last tap {self.last} lies below the first {self.first}")
        if len(self.probes) < 2 or list(self.probes) != sorted(set(self.probes)):
            raise ValueError(f"the probes {self.probes} must be two or more rising offsets")
        return self

    def taps(self):
        return range(self.first, self.last + 1)

    def slope(self):
        """V/s of VIN's source, one LSB over the probes of a tap."""
        return LSB / len(self.probes) / PERIOD

    def source(self, moment):
        """VIN's source (V): the probes of a tap fall where it crosses the tap's half-LSB band."""
        step = LSB / len(self.probes)
        return tap_voltage(self.first) - LSB / 2 + step / 2 + (moment - edge(LEAD)) * self.slope()

    def schedule(self):
        """(tap, clock, offset in mV) of every probe, in time order."""
        return [(tap, LEAD + (tap - self.first) * len(self.probes) + index, offset)
                for tap in self.taps() for index, offset in enumerate(self.probes)]

    def clocks(self):
        return LEAD + len(self.taps()) * len(self.probes)

    def stop_time(self):
        return edge(self.clocks())

    def probe_points(self, tap):
        """Points (s, V) of the source between tap and its comparator's VREF.

        During each of its probe clocks the source follows VIN's ramp, so that the comparator
        sees a steady offset, and it steps between probes at the middle of the reset phase.
        """
        lag = INPUT_TIME_CONSTANT * self.slope()
        clocks = [(clock, offset) for probe_tap, clock, offset in self.schedule() if probe_tap == tap]
        if not clocks:
            return [(0.0, 0.0), (self.stop_time(), 0.0)]
        first = edge(clocks[0][0]) - PERIOD / 2
        points = [(0.0, 0.0), (first - STEP, 0.0)]
        for clock, offset in clocks:
            for moment in (edge(clock) - PERIOD / 2, edge(clock) + PERIOD / 2 - STEP):
                points.append((moment, self.source(moment) - tap_voltage(tap) - offset * 1e-3 - lag))
        end = edge(clocks[-1][0]) + PERIOD / 2
        points.append((end, 0.0))
        if end < self.stop_time():
            points.append((self.stop_time(), 0.0))
        return points


PLAN = Plan().check()


def pwl(points):
    return "pwl(" + " ".join(f"{moment * 1e9:.3f}n {level:.7f}" for moment, level in points) + ")"


def saved_vectors(taps=range(1, TAPS + 1)):
    """The vectors the deck writes, in the order of its waveform file after time."""
    names = ["v(vin)"]
    for tap in taps:
        names += [f"v(prb{tap})", f"v(t{tap})", f"v(x{tap}.oa)", f"v(x{tap}.ob)"]
    return names


def deck(plan=PLAN):
    plan.check()
    taps = range(1, TAPS + 1)
    return TEMPLATES.get_template("kickback.sp.j2").render(
        command=COMMAND, options=OPTIONS, taps=list(taps), cell={tap: cell(tap) for tap in taps},
        ibias=f"{IBIAS:g}", vrefn=f"{VREFN:g}", vrefp=f"{VREFP:g}", segments=TAPS + 1,
        segment_resistance=f"{SEGMENT_RESISTANCE:g}", tap_capacitance=f"{TAP_CAPACITANCE:g}",
        preset={tap: f"{tap_voltage(tap) + PRESET:.4f}" for tap in taps},
        source=pwl([(0.0, plan.source(0.0)), (plan.stop_time(), plan.source(plan.stop_time()))]),
        input_resistance=f"{INPUT_RESISTANCE:g}", input_capacitance_pf=f"{INPUT_CAPACITANCE * 1e12:g}",
        probe={tap: pwl(plan.probe_points(tap)) for tap in taps}, clocks=plan.clocks(),
        step_ps=f"{STEP * 1e12:g}", stop_ns=f"{plan.stop_time() * 1e9:.3f}", max_step_ps=f"{MAX_STEP * 1e12:g}",
        saved=" ".join(saved_vectors(plan.taps())), waveforms=WAVEFORMS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", type=Path, default=Path("benches"))
    arguments = parser.parse_args(argv)
    (arguments.out / DECK).write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
