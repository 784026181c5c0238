import argparse
import bisect
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import NamedTuple

from spryflash.benches import kickback as kickback_bench
from spryflash.layout.strongarm import BiasLine, StrongArm
from spryflash.measure import kickback as kickback_measure
from spryflash.measure import offset, ramp
from spryflash.sizing import strongarm as sizing
from spryflash.studies import current_tail
from spryflash.studies.sr_state import StudyError

COMMAND = "python -m spryflash.studies.ladder_kickback"
RECORD = Path(__file__).resolve().parents[2] / "doc" / "ladder_kickback.csv"

# QUANTIZER
TAPS, VREFN, VREFP, LSB = kickback_bench.TAPS, kickback_bench.VREFN, kickback_bench.VREFP, kickback_bench.LSB
SEGMENT_RESISTANCE = kickback_bench.SEGMENT_RESISTANCE
TAP_CAPACITANCE = kickback_bench.TAP_CAPACITANCE
INPUT_RESISTANCE = kickback_bench.INPUT_RESISTANCE
FIRST_EDGE = 1e-9               # s
PERIOD = 4e-9
HIGH_TIME = 1.98e-9             # s, CLK high between its 20 ps edges
READ_BEFORE_EDGE = 0.1e-9       # s, the SR latch is read this long before the next rising edge
LOWER_FLAVOURS = {"native": "nfet_03v3_nvt", "plvt": "pfet_01v8_lvt"}
UPPER_FLAVOUR = "nfet_01v8_lvt"
BIAS_CELL = "comparator_bias"
# corner name: (model section, temperature, the corner of current_tail.header)
CORNERS = {"tt": ("tt", 27.0, "tt"), "ss": ("ss", -40.0, "ss_cold"), "ff": ("ff", 125.0, "ff_hot")}

# SEARCH
CYCLES = 3                      # clock cycles a probe, the last one decides
SPAN = 10.0                     # mV each side of the first guess
RESOLUTION = 0.1                # mV
MOVES = 6                       # times the bracket may step outwards by its own width
METASTABLE = offset.METASTABLE  # mV from the trip point where a probe may end undecided
# Far from the trip point the last two cycles of a probe must agree, or three cycles are too
# few for the ladder and VIN to settle and the last decision is not the steady one.
SETTLED = 2.0                   # mV
HIGH = offset.HIGH              # of VDD
LOW = offset.LOW
PROCESSES = 5
SCREEN_TAPS = (1, 7, 8, 16, 31)

# RAMP
RAMP_SAMPLES_PER_LSB = 8
RAMP_SAMPLES = RAMP_SAMPLES_PER_LSB * (TAPS + 1)
RAMP_PRINT_STEP = 0.1e-9        # s, the grid the waveforms are written on
RAMP_STEP_MV = 1e3 * (VREFP - VREFN) / RAMP_SAMPLES


class Variant(NamedTuple):
    """A deck of the study: the baseline quantizer with remedies added around its cells."""
    name: str
    lower: str = "native"               # pair of taps 1 to boundary
    boundary: int = sizing.BOUNDARY     # highest tap of the lower flavour
    bleed: float = 0.0                  # A drawn from every tail node, always on
    input_capacitance: float = 0.0      # F from VIN to ground, behind the source resistance
    neutralising: float = 0.0           # F from each gate to the opposite integration node
    clock_compensation: float = 0.0     # F from CLK to VIN, one for the quantizer
    input_resistance: float = INPUT_RESISTANCE  # Ohm, 0 for an ideal VIN

    def flavour(self, tap):
        check_tap(tap)
        return LOWER_FLAVOURS[self.lower] if tap <= self.boundary else UPPER_FLAVOUR

    def check(self):
        if self.lower not in LOWER_FLAVOURS:
            raise StudyError(f"{self.name}: lower flavour {self.lower!r}, expected one of {sorted(LOWER_FLAVOURS)}")
        if isinstance(self.boundary, bool) or not isinstance(self.boundary, int) or not 0 <= self.boundary <= TAPS:
            raise StudyError(f"{self.name}: boundary must be a tap from 0 to {TAPS}, got {self.boundary!r}")
        for name in ("bleed", "input_capacitance", "neutralising", "clock_compensation", "input_resistance"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise StudyError(f"{self.name}: {name} must be zero or positive, got {value!r}")
        return self


VARIANTS = tuple(variant.check() for variant in (
    Variant("baseline"),
    Variant("ideal_vin", input_resistance=0.0),
    Variant("bleed_2u", bleed=2e-6),
    Variant("bleed_5u", bleed=5e-6),
    Variant("cin_10p", input_capacitance=10e-12),
    Variant("cin_20p", input_capacitance=20e-12),
    Variant("cin_25p", input_capacitance=25e-12),
    Variant("cin_30p", input_capacitance=30e-12),
    Variant("neutral_2f", neutralising=2e-15),
    Variant("neutral_6f", neutralising=6e-15),
    Variant("cin_20p_bleed_2u", input_capacitance=20e-12, bleed=2e-6),
    Variant("cin_20p_plvt", input_capacitance=20e-12, lower="plvt"),
    Variant("cin_20p_boundary_4", input_capacitance=20e-12, boundary=4),
    Variant("plvt", lower="plvt"),
))


NAMES = {variant.name for variant in VARIANTS}


def variant_named(name, variants=VARIANTS):
    for variant in variants:
        if variant.name == name:
            return variant
    raise StudyError(f"unknown variant {name!r}, expected one of {[each.name for each in variants]}")


def check_tap(tap):
    try:
        offset.check_tap(tap)
    except offset.MeasureError as error:
        raise StudyError(str(error)) from None


def tap_voltage(tap):
    check_tap(tap)
    return offset.tap_voltage(tap)


def cell_name(flavour):
    return f"comparator_{sizing.SHORT_NAMES[flavour]}"


# CELLS

def cells(flavours):
    """Subcircuits of the comparators of the given pair flavours and of the bias line, each once."""
    texts = {}
    tops = [StrongArm(flavour) for flavour in sorted(set(flavours))] + [BiasLine(name=BIAS_CELL)]
    for top in tops:
        for part in [*top.subprimitives(), top]:
            text = part.spice()
            if texts.setdefault(part.name, text) != text:
                raise StudyError(f"two different subcircuits are named {part.name}")
    return "".join(texts.values())


def sizes_of(flavours):
    """Pair, tail source and tail switch of each flavour, for the record of a run."""
    table = {}
    for flavour in sorted(set(flavours)):
        design = sizing.design(flavour)
        table[sizing.SHORT_NAMES[flavour]] = {part: asdict(getattr(design, part))
                                              for part in ("input_pair", "source", "switch")}
    return table


def describe_sizes(table):
    lines = []
    for short, parts in table.items():
        text = ", ".join(f"{part} {entry['flavour']} {entry['fingers']} x {entry['w']:g}/{entry['l']:g}"
                         for part, entry in parts.items())
        lines.append(f"  {short}: {text}")
    return "\n".join(lines)


# DECKS

def header(corner):
    if corner not in CORNERS:
        raise StudyError(f"unknown corner {corner!r}, expected one of {list(CORNERS)}")
    return current_tail.header(CORNERS[corner][2])


def comparator_elements(variant, tap, vin, vref):
    """The study's own elements around comparator tap: its tail bleed and neutralising capacitors."""
    lines = []
    flavour = variant.flavour(tap)
    if variant.bleed:
        # the bleed is a current source on the cell's internal tail node, outside the cell itself
        if sizing.polarity(flavour) == "n":
            lines.append(f"Ibleed{tap} x{tap}.tail 0 {variant.bleed:.6g}")
        else:
            lines.append(f"Ibleed{tap} VDD x{tap}.tail {variant.bleed:.6g}")
    if variant.neutralising:
        lines.append(f"Cneutral{tap}a {vin} x{tap}.xb {variant.neutralising:.6g}")
        lines.append(f"Cneutral{tap}b {vref} x{tap}.xa {variant.neutralising:.6g}")
    return lines


def instance(variant, tap, vin, vref):
    flavour = variant.flavour(tap)
    bias = "IBIAS" if sizing.polarity(flavour) == "n" else "BIASP"
    return f"X{tap} {vin} {vref} CLK {bias} T{tap} TB{tap} VDD 0 {cell_name(flavour)}"


def supplies():
    return ["Vdd VDD 0 {vdd}",
            f"Vclk CLK 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:g}n 20p 20p {HIGH_TIME * 1e9:g}n {PERIOD * 1e9:g}n)",
            # the source pushes IBIAS from ground into the diode
            f"Ibias 0 IBIAS {sizing.IBIAS:.6g}",
            f"Xbias IBIAS BIASP VDD 0 {BIAS_CELL}"]


def ladder(variant):
    """Ladder, its tap capacitors and all 31 comparators on VIN, with the variant's remedies."""
    lines = [f"Vrefn REF0 0 {VREFN:g}", f"Vrefp REF{TAPS + 1} 0 {VREFP:g}"]
    lines += [f"Rseg{k} REF{k - 1} REF{k} {SEGMENT_RESISTANCE:g}" for k in range(1, TAPS + 2)]
    lines += [f"Ctap{k} REF{k} 0 {TAP_CAPACITANCE:.6g}" for k in range(1, TAPS + 1)]
    for k in range(1, TAPS + 1):
        lines.append(instance(variant, k, "VIN", f"REF{k}"))
        lines += comparator_elements(variant, k, "VIN", f"REF{k}")
    if variant.input_capacitance:
        lines.append(f"Cin VIN 0 {variant.input_capacitance:.6g}")
    if variant.clock_compensation:
        lines.append(f"Ccomp CLK VIN {variant.clock_compensation:.6g}")
    return lines


def source(variant, level):
    if variant.input_resistance:
        return [f"Vsrc SRC 0 {level}", f"Rin SRC VIN {variant.input_resistance:g}"]
    return [f"Vsrc VIN 0 {level}"]


def presets(carried=False):
    """Every tap preset to its ideal level, or to a parameter that each probe hands on to the next."""
    if not carried:
        return [".ic " + " ".join(f"v(REF{k})={tap_voltage(k):.4f}" for k in range(1, TAPS + 1))]
    return [".param " + " ".join(f"start{k}={tap_voltage(k):.4f}" for k in range(1, TAPS + 1)),
            ".ic " + " ".join(f"v(REF{k})={{start{k}}}" for k in range(1, TAPS + 1))]


def halvings(span=SPAN, resolution=RESOLUTION):
    if not span > 0 or not resolution > 0:
        raise StudyError(f"span and resolution must be positive, got {span!r} and {resolution!r}")
    return max(math.ceil(math.log2(2 * span / resolution) - 1e-9), 0)


def read_times(cycles=CYCLES):
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise StudyError(f"cycles must be a positive whole number, got {cycles!r}")
    return [FIRST_EDGE + (cycle + 1) * PERIOD - READ_BEFORE_EDGE for cycle in range(cycles)]


SEARCH = """\
.control
set num_threads=1
let low = {low:.6f}
let high = {high:.6f}
let width = {width:.6f}
let low_decision = -1
let high_decision = -1
let moves = 0
let halved = 0
let done = 0
let index = 0
while (done eq 0) and (index lt {limit})
  if low_decision lt 0
    let probe = low
    let side = 0
  else
    if high_decision lt 0
      let probe = high
      let side = 1
    else
      let probe = (low + high) / 2
      let side = 2
    end
  end
  alterparam offset_mv = $&probe
  reset
  save v(t{tap}) v(tb{tap}){carried_nodes}
  tran {step_ps:g}p {stop_ns:.4f}n 0 {max_step_ps:g}p
{measures}
  let decision = t_end{last} gt tb_end{last}
  echo "probe $&index $&side $&probe $&decision {levels}"
  set held = "$&decision"
{carry_read}  setplot const
  destroy all
  let decision = $held
{carry_set}  if side eq 0
    let low_decision = decision
  end
  if side eq 1
    let high_decision = decision
  end
  if side eq 2
    if decision eq 1
      let high = probe
    else
      let low = probe
    end
    let halved = halved + 1
    if halved ge {halvings}
      let done = 1
    end
  end
  if (side lt 2) and (low_decision ge 0) and (high_decision ge 0)
    if (low_decision eq 1) and (high_decision eq 0)
      echo "search failed: 1 at the low end and 0 at the high end"
      let done = 1
    end
    if (low_decision eq 1) and (high_decision eq 1)
      if moves ge {moves}
        echo "search failed: 1 at both ends after $&moves moves, the trip point lies below $&low mV"
        let done = 1
      else
        let high = low
        let low = low - width
        let low_decision = -1
        let moves = moves + 1
      end
    end
    if (low_decision eq 0) and (high_decision eq 0)
      if moves ge {moves}
        echo "search failed: 0 at both ends after $&moves moves, the trip point lies above $&high mV"
        let done = 1
      else
        let low = high
        let high = high + width
        let high_decision = -1
        let moves = moves + 1
      end
    end
  end
  let index = index + 1
end
if done eq 0
  echo "search failed: no result after $&index probes"
end
echo "search end"
.endc
.end
"""


def control(tap, centre=0.0, span=SPAN, resolution=RESOLUTION, cycles=CYCLES, moves=MOVES, carried=()):
    """Bracket around centre (mV), stepping outwards when needed, then bisection on the last decision.

    Each probe starts the carried taps where the previous probe left them. The ladder's slowest
    mode takes about 30 ns, ten times a probe, so the taps settle over the probes of a search
    instead of starting from their ideal levels every time.
    """
    check_tap(tap)
    times = read_times(cycles)
    measures = []
    for cycle, moment in enumerate(times, 1):
        # the measures must not be named like a tap's T and TB nodes, or they hide them
        measures.append(f"  meas tran t_end{cycle} find v(t{tap}) at={moment * 1e9:.4f}n")
        measures.append(f"  meas tran tb_end{cycle} find v(tb{tap}) at={moment * 1e9:.4f}n")
    levels = " ".join(f"$&t_end{cycle} $&tb_end{cycle}" for cycle in range(1, cycles + 1))
    return SEARCH.format(low=centre - span, high=centre + span, width=2 * span, tap=tap,
                         step_ps=offset.STEP * 1e12, stop_ns=(times[-1] + 0.05e-9) * 1e9,
                         max_step_ps=offset.MAX_STEP * 1e12, measures="\n".join(measures), last=cycles,
                         levels=levels, halvings=halvings(span, resolution), moves=moves,
                         limit=2 + moves + halvings(span, resolution),
                         carried_nodes="".join(f" v(ref{k})" for k in carried),
                         carry_read="".join(f"  let level = v(ref{k})[length(v(ref{k})) - 1]\n"
                                            f"  set end{k} = \"$&level\"\n" for k in carried),
                         carry_set="".join(f"  alterparam start{k} = $end{k}\n" for k in carried))


def ladder_deck(variant, corner, tap, centre=0.0, span=SPAN, resolution=RESOLUTION, cycles=CYCLES, moves=MOVES):
    """Trip point search of one tap with the ladder, all 31 comparators and VIN through its source."""
    check_tap(tap)
    lines = [f"* kickback of 31 comparators on the ladder, trip point of tap {tap} ({tap_voltage(tap):.4f} V), "
             f"{variant.name}, {corner}",
             header(corner).rstrip(), ".include cells.spice", f".option {offset.SPICE_OPTIONS}", ".param offset_mv=0",
             *supplies(), *ladder(variant), *source(variant, f"{{{tap_voltage(tap):.4f} + offset_mv * 1m}}"),
             *presets(carried=True)]
    return "\n".join(lines) + "\n" + control(tap, centre, span, resolution, cycles, moves,
                                             carried=range(1, TAPS + 1))


def ideal_deck(variant, corner, tap, centre=0.0, span=SPAN, resolution=RESOLUTION, cycles=CYCLES, moves=MOVES):
    """Trip point search of the same comparator alone, with ideal VIN and an ideal tap."""
    check_tap(tap)
    level = tap_voltage(tap)
    lines = [f"* trip point of comparator {tap} ({level:.4f} V) alone, ideal VIN and tap, {variant.name}, {corner}",
             header(corner).rstrip(), ".include cells.spice", f".option {offset.SPICE_OPTIONS}", ".param offset_mv=0",
             *supplies(), f"Vtap REF{tap} 0 {level:.4f}", instance(variant, tap, "VIN", f"REF{tap}"),
             *comparator_elements(variant, tap, "VIN", f"REF{tap}"),
             f"Vsrc VIN 0 {{{level:.4f} + offset_mv * 1m}}"]
    return "\n".join(lines) + "\n" + control(tap, centre, span, resolution, cycles, moves)


DISTURBANCE = ("vin_edge", "vin_low", "vin_high", "vin_end", "tap_edge", "tap_low", "tap_high", "tap_end")


def disturbance_deck(variant, corner, tap, offset_mv=0.0, cycles=CYCLES):
    """One probe of the ladder deck that measures VIN and the tap against their sources in the last cycle."""
    edge = FIRST_EDGE + (cycles - 1) * PERIOD
    end = edge + PERIOD - READ_BEFORE_EDGE
    reset = edge + HIGH_TIME + 20e-12
    deck = ladder_deck(variant, corner, tap).split(".control")[0]
    deck = deck.replace(".param offset_mv=0", f".param offset_mv={offset_mv:g}")
    references = {"vin": "v(src)[0]" if variant.input_resistance else "v(vin)[0]",
                  "tap": f"{tap_voltage(tap):.4f}"}
    nodes = {"vin": "v(vin)", "tap": f"v(ref{tap})"}
    lines = [".control", "set num_threads=1",
             f"save v(vin) v(src) v(ref{tap})" if variant.input_resistance else f"save v(vin) v(ref{tap})",
             f"tran {offset.STEP * 1e12:g}p {(end + 0.05e-9) * 1e9:.4f}n 0 {offset.MAX_STEP * 1e12:g}p"]
    for key in DISTURBANCE:
        node, moment = key.split("_")
        how = {"edge": f"find {nodes[node]} at={edge * 1e9:.4f}n",
               "low": f"min {nodes[node]} from={edge * 1e9:.4f}n to={reset * 1e9:.4f}n",
               "high": f"max {nodes[node]} from={reset * 1e9:.4f}n to={end * 1e9:.4f}n",
               "end": f"find {nodes[node]} at={end * 1e9:.4f}n"}[moment]
        lines += [f"meas tran {key} {how}", f"let {key}_mv = 1000 * ({key} - {references[node]})",
                  f'echo "{key}_mv = $&{key}_mv"']
    lines += ['echo "probe end"', ".endc", ".end"]
    return deck + "\n".join(lines) + "\n"


def parse_disturbance(log):
    """VIN and the tap less their sources (mV) at the last rising edge, their extremes and the cycle's end."""
    figures = {}
    for key in DISTURBANCE:
        match = re.search(rf"^{key}_mv = (\S+)\s*$", log, re.M)
        if not match:
            raise StudyError(f"the probe printed no {key}_mv")
        try:
            figures[key] = float(match[1])
        except ValueError:
            raise StudyError(f"{key}_mv = {match[1]!r} is not a number") from None
        if not math.isfinite(figures[key]):
            raise StudyError(f"{key}_mv is not finite")
    if not re.search(r"^probe end\s*$", log, re.M):
        raise StudyError("the probe did not finish")
    return figures


def run_disturbance(variant, corner, tap, offset_mv, cells_text, work, cycles=CYCLES):
    folder = Path(work) / "disturbance" / variant.name / corner / f"tap{tap}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_text)
    (folder / "probe.sp").write_text(disturbance_deck(variant, corner, tap, offset_mv, cycles))
    with (folder / "probe.log").open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                text=True, env=current_tail.environment(folder))
    log = (folder / "probe.log").read_text()
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode}; see {folder / 'probe.log'}")
    if failure := offset.FAILURE.search(log):
        raise StudyError(f"ngspice: {log[failure.start():].splitlines()[0].strip()}; see {folder / 'probe.log'}")
    return parse_disturbance(log)


def run_disturbances(variants, corners, taps, offset_mv, work, processes=PROCESSES, cycles=CYCLES):
    texts = {variant.name: cells({variant.flavour(tap) for tap in range(1, TAPS + 1)}) for variant in variants}
    done = []
    with ProcessPoolExecutor(min(processes, PROCESSES)) as pool:
        futures = {pool.submit(run_disturbance, variant, corner, tap, offset_mv, texts[variant.name], work, cycles):
                   (variant.name, corner, tap) for variant in variants for corner in corners for tap in taps}
        for future in as_completed(futures):
            name, corner, tap = futures[future]
            entry = {"variant": name, "corner": corner, "tap": tap, "offset_mv": offset_mv, "cycles": cycles,
                     "figures": None, "error": None}
            try:
                entry["figures"] = future.result()
            except (StudyError, OSError) as error:
                entry["error"] = str(error)
            done.append(entry)
    return sorted(done, key=lambda entry: (entry["variant"], entry["corner"], entry["tap"]))


def disturbance_report(entries):
    lines = ["\nVIN and the tap less their sources (mV) in the last cycle: at the rising edge, lowest while CLK is "
             "high, highest while it is low, and just before the next edge",
             f"{'variant':<22} {'corner':<6} {'tap':>3} {'offset':>7} {'cycles':>6} "
             + " ".join(f"{key:>9}" for key in DISTURBANCE)]
    for entry in entries:
        head = (f"{entry['variant']:<22} {entry['corner']:<6} {entry['tap']:>3} {entry['offset_mv']:>+7.1f} "
                f"{entry['cycles']:>6} ")
        if entry["error"]:
            lines.append(head + f"failed: {entry['error']}")
        else:
            lines.append(head + " ".join(f"{entry['figures'][key]:>+9.1f}" for key in DISTURBANCE))
    return "\n".join(lines) + "\n"


# JUDGING

NUMBER = offset.NUMBER


class Probe(NamedTuple):
    offset: float           # mV, VIN's source minus the tap
    side: int               # 0 and 1 for the bracket's ends, 2 for a halving
    decision: int           # T above TB at the end of the last cycle
    levels: tuple           # (T, TB) of every cycle, in V


def parse(log, cycles=CYCLES):
    """Probes of a search log, in order; a failed search or a garbled or missing line fails."""
    line_pattern = re.compile(rf"probe (\d+) ([012]) ({NUMBER}) ([01])" + rf" ({NUMBER})" * (2 * cycles))
    probes = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("search failed"):
            raise StudyError(line)
        if not line.startswith("probe"):
            continue
        match = line_pattern.fullmatch(line)
        if not match:
            raise StudyError(f"garbled probe line: {line!r}")
        index = int(match[1])
        if index != len(probes):
            raise StudyError(f"probe {len(probes)} is missing, the next line is {line!r}")
        values = [float(value) for value in match.groups()[4:]]
        probes.append(Probe(float(match[3]), int(match[2]), int(match[4]),
                            tuple(zip(values[0::2], values[1::2]))))
    if not re.search(r"^search end\s*$", log, re.M):
        raise StudyError(f"the search did not finish, after {len(probes)} probe lines")
    return probes


def clean(levels, vdd=sizing.VDD):
    t, tb = levels
    return max(t, tb) > HIGH * vdd and min(t, tb) < LOW * vdd


def judge(probes, resolution=RESOLUTION, vdd=sizing.VDD):
    """Trip point (mV) of one search: the middle of the last bracket, which must hold every probe."""
    if not probes:
        raise StudyError("the log holds no probe lines")
    for index, probe in enumerate(probes):
        t, tb = probe.levels[-1]
        if probe.decision != int(t > tb):
            raise StudyError(f"probe {index} at {probe.offset:+.4f} mV: the deck read {probe.decision}, "
                             f"but T ends at {t:.3f} V and TB at {tb:.3f} V")
    zeros = [probe.offset for probe in probes if probe.decision == 0]
    ones = [probe.offset for probe in probes if probe.decision == 1]
    if not zeros or not ones:
        raise StudyError(f"every probe decided {probes[0].decision}, so no bracket holds the trip point "
                         f"(probes from {min(p.offset for p in probes):+.3f} to {max(p.offset for p in probes):+.3f} mV)")
    below, above = max(zeros), min(ones)
    for index, probe in enumerate(probes):
        if probe.decision == 1 and probe.offset <= below or probe.decision == 0 and probe.offset >= above:
            raise StudyError(f"probe {index} at {probe.offset:+.4f} mV decided {probe.decision}, which no single "
                             f"trip point allows (0 up to {below:+.4f} mV, 1 from {above:+.4f} mV)")
    if above - below > resolution + 1e-9:
        raise StudyError(f"the search ended {above - below:.4f} mV wide, over the {resolution:g} mV resolution")
    trip = (below + above) / 2
    for index, probe in enumerate(probes):
        distance = abs(probe.offset - trip)
        if not clean(probe.levels[-1], vdd) and distance > METASTABLE:
            t, tb = probe.levels[-1]
            raise StudyError(f"the comparator did not decide at {probe.offset:+.4f} mV, {distance:.3f} mV from its "
                             f"trip point (probe {index}: T {t:.3f} V, TB {tb:.3f} V)")
        if len(probe.levels) > 1 and distance > SETTLED:
            earlier = probe.levels[-2]
            if int(earlier[0] > earlier[1]) != probe.decision or not clean(earlier, vdd):
                raise StudyError(f"probe {index} at {probe.offset:+.4f} mV, {distance:.3f} mV from the trip point, "
                                 f"decided {probe.decision} in its last cycle but not in the one before "
                                 f"(T {earlier[0]:.3f} V, TB {earlier[1]:.3f} V)")
    return trip


# RUNNING

def run_search(deck, cells_text, folder, resolution=RESOLUTION, cycles=CYCLES, name="search"):
    """Trip point (mV) and probe count of one search deck, in one ngspice session."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_text)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    # the log is written as the session runs, so that a long search can be followed
    with log_path.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, text=True, env=current_tail.environment(folder))
    log = log_path.read_text()
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode}; see {log_path}")
    if failure := offset.FAILURE.search(log):
        line = log[failure.start():].split("\n", 1)[0].strip()
        raise StudyError(f"ngspice: {line}; see {log_path}")
    try:
        probes = parse(log, cycles)
        return judge(probes, resolution), len(probes)
    except StudyError as error:
        raise StudyError(f"{error}; see {log_path}") from None


@dataclass
class Job:
    variant: Variant
    corner: str
    tap: int
    guess: float = 0.0          # mV, the expected shift, where the ladder search starts
    span: float = SPAN
    resolution: float = RESOLUTION
    cycles: int = CYCLES
    moves: int = MOVES


def run_job(job, cells_text, work):
    """Trip point alone, then with the ladder, of one tap; the shift is their difference."""
    folder = Path(work) / job.variant.name / job.corner / f"tap{job.tap}"
    entry = {"variant": job.variant.name, "corner": job.corner, "tap": job.tap, "flavour": job.variant.flavour(job.tap),
             "guess_mv": job.guess, "ideal_mv": None, "ladder_mv": None, "shift_mv": None, "error": None,
             "probes": [], "seconds": []}
    try:
        for kind, make, centre in (("ideal", ideal_deck, 0.0), ("ladder", ladder_deck, None)):
            start = time.perf_counter()
            if centre is None:
                centre = entry["ideal_mv"] + job.guess
            deck = make(job.variant, job.corner, job.tap, centre, job.span, job.resolution, job.cycles, job.moves)
            trip, count = run_search(deck, cells_text, folder, job.resolution, job.cycles, kind)
            entry[f"{kind}_mv"] = trip
            entry["probes"].append(count)
            entry["seconds"].append(time.perf_counter() - start)
        entry["shift_mv"] = entry["ladder_mv"] - entry["ideal_mv"]
    except (StudyError, OSError) as error:
        entry["error"] = str(error)
    return entry


def guesses(entries, variant, corner, taps, default=0.0):
    """Expected shift (mV) of each tap, interpolated over earlier shifts of the same variant and corner."""
    known = sorted((entry["tap"], entry["shift_mv"]) for entry in entries
                   if entry["variant"] == variant and entry["corner"] == corner and entry.get("shift_mv") is not None)
    result = {}
    for tap in taps:
        if not known:
            result[tap] = default
        elif tap <= known[0][0]:
            result[tap] = known[0][1]
        elif tap >= known[-1][0]:
            result[tap] = known[-1][1]
        else:
            for (left, low), (right, high) in zip(known, known[1:]):
                if left <= tap <= right:
                    result[tap] = low + (high - low) * (tap - left) / (right - left)
                    break
    return result


def run_all(jobs, work, processes=PROCESSES, progress=None):
    flavours_by_variant = {job.variant.name: {job.variant.flavour(tap) for tap in range(1, TAPS + 1)} for job in jobs}
    texts = {name: cells(flavours) for name, flavours in flavours_by_variant.items()}
    done = []
    with ProcessPoolExecutor(min(processes, PROCESSES)) as pool:
        futures = [pool.submit(run_job, job, texts[job.variant.name], work) for job in jobs]
        for future in as_completed(futures):
            entry = future.result()
            done.append(entry)
            if progress:
                progress(done)
            figure = f"shift {entry['shift_mv']:+.2f} mV" if entry["error"] is None else f"FAILED {entry['error']}"
            print(f"  {len(done)}/{len(jobs)} {entry['variant']} {entry['corner']} tap {entry['tap']}: {figure} "
                  f"({sum(entry['seconds']):.0f} s)", file=sys.stderr, flush=True)
    return done


# SUMMARY

def worst_shift(shifts):
    """(tap, shift) of the largest shift in magnitude; every tap must have one."""
    if not shifts:
        raise StudyError("no shifts to pick from")
    if missing := sorted(tap for tap, value in shifts.items() if value is None):
        raise StudyError(f"no shift at tap {', '.join(map(str, missing))}")
    tap = max(shifts, key=lambda each: abs(shifts[each]))
    return tap, shifts[tap]


def steps(shifts):
    """{(k, k + 1): shift difference} of every adjacent pair of taps that both have a shift."""
    return {(tap, tap + 1): shifts[tap + 1] - shifts[tap] for tap in sorted(shifts)
            if tap + 1 in shifts and shifts[tap] is not None and shifts[tap + 1] is not None}


def worst_step(shifts):
    """((k, k + 1), difference) of the largest adjacent difference in magnitude."""
    if missing := sorted(tap for tap, value in shifts.items() if value is None):
        raise StudyError(f"no shift at tap {', '.join(map(str, missing))}")
    differences = steps(shifts)
    if not differences:
        raise StudyError("no two adjacent taps were run")
    pair = max(differences, key=lambda each: abs(differences[each]))
    return pair, differences[pair]


def summary(entries, variant, corner):
    """Shifts by tap, the largest shift and adjacent difference, the boundary pair and failures."""
    chosen = [entry for entry in entries if entry["variant"] == variant.name and entry["corner"] == corner]
    shifts = {entry["tap"]: entry["shift_mv"] for entry in chosen}
    result = {"shifts": dict(sorted(shifts.items())),
              "errors": {entry["tap"]: entry["error"] for entry in chosen if entry["error"]},
              "worst": None, "step": None, "boundary": None}
    if result["errors"] or not shifts:
        return result
    result["worst"] = worst_shift(shifts)
    differences = steps(shifts)
    if differences:
        result["step"] = worst_step(shifts)
    pair = (variant.boundary, variant.boundary + 1)
    if pair in differences:
        result["boundary"] = (pair, differences[pair])
    return result


def report(entries, variants, corners, sizes=None):
    lines = []
    if sizes:
        lines.append("pair, tail source and tail switch (fingers x W/L, um) of the runs:")
        lines.append(describe_sizes(sizes))
    for variant in variants:
        for corner in corners:
            result = summary(entries, variant, corner)
            if not result["shifts"]:
                continue
            _, temperature, _ = CORNERS[corner]
            lines.append(f"\n{variant.name}, {corner} at {temperature:g} C: {variant.lower} at taps 1 to "
                         f"{variant.boundary}, lvt above")
            lines.append(f"{'tap':>4} {'flavour':>8} {'alone (mV)':>11} {'ladder (mV)':>12} {'shift (mV)':>11}")
            for entry in sorted((e for e in entries if e["variant"] == variant.name and e["corner"] == corner),
                                key=lambda e: e["tap"]):
                if entry["error"]:
                    lines.append(f"{entry['tap']:>4} {sizing.SHORT_NAMES[entry['flavour']]:>8}  failed: "
                                 f"{entry['error']}")
                    continue
                lines.append(f"{entry['tap']:>4} {sizing.SHORT_NAMES[entry['flavour']]:>8} {entry['ideal_mv']:>+11.2f} "
                             f"{entry['ladder_mv']:>+12.2f} {entry['shift_mv']:>+11.2f}")
            if result["errors"]:
                lines.append(f"  no summary: {len(result['errors'])} of {len(result['shifts'])} taps failed")
                continue
            tap, value = result["worst"]
            lines.append(f"  largest shift {value:+.2f} mV at tap {tap}")
            if result["step"]:
                (left, right), value = result["step"]
                lines.append(f"  largest adjacent difference {value:+.2f} mV between taps {left} and {right}")
            else:
                lines.append("  largest adjacent difference: no two adjacent taps run")
            if result["boundary"]:
                (left, right), value = result["boundary"]
                lines.append(f"  boundary pair {left} and {right}: {value:+.2f} mV")
            else:
                lines.append(f"  boundary pair {variant.boundary} and {variant.boundary + 1}: not run")
    return "\n".join(lines) + "\n"


def load(paths):
    """Entries of saved runs, a later file's entry replacing an earlier one of the same variant, corner and tap."""
    entries = {}
    for path in paths:
        try:
            saved = json.loads(Path(path).read_text())
            for entry in saved["entries"]:
                for key in ("variant", "corner", "tap", "shift_mv", "error"):
                    entry[key]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise StudyError(f"{path} is not a saved run of {COMMAND}: {error}") from None
        for entry in saved["entries"]:
            entries[(entry["variant"], entry["corner"], entry["tap"])] = entry
    return list(entries.values())


# RECORD

RECORD_COLUMNS = ("variant", "corner", "tap", "measure", "shift_mv", "error")
MEASURES = ("search", "ramp")


def write_record(entries, ramps, path):
    """Shifts of the searches and the ramps' transitions, for the notes and the tests."""
    lines = [f"# generated by {COMMAND} --replay ... --record {Path(path).name}; do not edit", ",".join(RECORD_COLUMNS)]
    for entry in sorted(entries, key=lambda each: (each["variant"], each["corner"], each["tap"])):
        value = "" if entry["shift_mv"] is None else f"{entry['shift_mv']:.3f}"
        error = "failed" if entry["error"] else ""
        lines.append(f"{entry['variant']},{entry['corner']},{entry['tap']},search,{value},{error}")
    # a later ramp of the same variant and corner replaces an earlier one
    latest = {(run["variant"], run["corner"]): run for run in ramps}
    for _, run in sorted(latest.items()):
        for tap, value in ramp_transitions(run).items():
            shown, error = ("", "not reached") if value is None else (f"{value:.3f}", "")
            lines.append(f"{run['variant']},{run['corner']},{tap},ramp,{shown},{error}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """{(variant, corner, tap, measure): shift in mV or None} from a file written by write_record."""
    try:
        rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise StudyError(f"no kickback record {path}: {error}") from None
    if not rows or tuple(rows[0].split(",")) != RECORD_COLUMNS:
        raise StudyError(f"{path} does not start with the columns {','.join(RECORD_COLUMNS)}")
    table = {}
    for row in rows[1:]:
        try:
            variant, corner, tap, measure, value, error = row.split(",")
            key = (variant, corner, int(tap), measure)
            value = float(value) if value else None
        except ValueError:
            raise StudyError(f"{path}: garbled row {row!r}") from None
        if corner not in CORNERS or measure not in MEASURES or key in table:
            raise StudyError(f"{path}: row {row!r} has an unknown corner or measure, or repeats a tap")
        if (value is None) == (not error) or (value is not None and not math.isfinite(value)):
            raise StudyError(f"{path}: row {row!r} needs exactly one of a shift and an error")
        table[key] = value
    return table


def search_against_ramp(table, variant, corner, tap, margin):
    """Search shift less ramp transition (mV) at one tap; over half a ramp step plus margin fails."""
    try:
        search, transition = table[(variant, corner, tap, "search")], table[(variant, corner, tap, "ramp")]
    except KeyError as error:
        raise StudyError(f"the record holds no {error.args[0]}") from None
    if search is None or transition is None:
        raise StudyError(f"{variant}, {corner}, tap {tap}: the record holds no figure of the search or of the ramp")
    # a ramp transition lies within half a ramp step of the true one
    difference = search - transition
    if abs(difference) > RAMP_STEP_MV / 2 + margin:
        raise StudyError(f"{variant}, {corner}, tap {tap}: the search reads {search:+.2f} mV and the ramp "
                         f"{transition:+.2f} mV, more than {RAMP_STEP_MV / 2 + margin:.2f} mV apart")
    return difference


# BENCH AGAINST RAMP

BENCH_COLUMNS = ("corner", "tap", "shift_mv")
BENCH_VARIANT = "cin_30p"       # the study's deck that the kickback bench repeats
# VIN moves this far while a comparator of the ramp evaluates, so a transition may read this
# much beyond its ramp step.
RAMP_MARGIN = 0.3               # mV
BENCH_FIGURE = re.compile(rf"^\s*kick_t(\d+)_mv\s*=\s*({NUMBER})\s*$", re.M)


def bench_corner(name):
    """The study's corner of a sign-off corner name (tt, ss_cold, ff_hot) or of its own."""
    for corner, (_, _, signoff_name) in CORNERS.items():
        if name in (corner, signoff_name):
            return corner
    raise StudyError(f"unknown corner {name!r}, expected one of {[each[2] for each in CORNERS.values()]}")


def read_bench_log(text):
    """{tap: shift in mV} from the figures the kickback bench printed; every tap must be there once."""
    shifts = {}
    for match in BENCH_FIGURE.finditer(text):
        tap, value = int(match[1]), float(match[2])
        if tap in shifts or not 1 <= tap <= TAPS or not math.isfinite(value):
            raise StudyError(f"the bench log repeats T{tap}, or its figure {match[0].strip()!r} is out of range")
        shifts[tap] = value
    if missing := [tap for tap in range(1, TAPS + 1) if tap not in shifts]:
        raise StudyError(f"the bench log holds no shift at T{', T'.join(map(str, missing[:5]))}")
    return shifts


def write_bench_record(runs, path):
    """runs: {corner: {tap: shift}}, written for the note and the tests."""
    lines = [f"# generated by {COMMAND} --bench ... --bench-record {Path(path).name}; do not edit",
             ",".join(BENCH_COLUMNS)]
    for corner in CORNERS:
        for tap, value in sorted(runs.get(corner, {}).items()):
            lines.append(f"{corner},{tap},{value:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_bench_record(path):
    """{(corner, tap): shift in mV} from a file written by write_bench_record."""
    try:
        rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise StudyError(f"no bench record {path}: {error}") from None
    if not rows or tuple(rows[0].split(",")) != BENCH_COLUMNS:
        raise StudyError(f"{path} does not start with the columns {','.join(BENCH_COLUMNS)}")
    table = {}
    for row in rows[1:]:
        try:
            corner, tap, value = row.split(",")
            key, value = (corner, int(tap)), float(value)
        except ValueError:
            raise StudyError(f"{path}: garbled row {row!r}") from None
        if corner not in CORNERS or not 1 <= key[1] <= TAPS or key in table or not math.isfinite(value):
            raise StudyError(f"{path}: row {row!r} has an unknown corner or tap, repeats one, or is not finite")
        table[key] = value
    if not table:
        raise StudyError(f"{path} holds no shifts")
    return table


def ramp_window(table, corner, tap, variant=BENCH_VARIANT):
    """(low, high) in mV where the ramp puts the settled trip point of a tap.

    The ramp's transition lies within half a step of its reading, and VIN lags its source by
    its time constant times the ramp's slope, so the settled trip point lies that much lower.
    """
    value = table.get((variant, corner, tap, "ramp"))
    if value is None:
        raise StudyError(f"the ramp record holds no transition of {variant} at T{tap}, {corner}")
    lag = kickback_bench.INPUT_TIME_CONSTANT * RAMP_STEP_MV / PERIOD
    return value - lag - RAMP_STEP_MV / 2 - RAMP_MARGIN, value - lag + RAMP_STEP_MV / 2 + RAMP_MARGIN


def bench_against_ramp(bench, table, variant=BENCH_VARIANT):
    """Every bench shift must lie in its ramp window; returns the lines of the comparison."""
    lines, outside = [], []
    for (corner, tap), value in sorted(bench.items(), key=lambda item: (list(CORNERS).index(item[0][0]), item[0][1])):
        low, high = ramp_window(table, corner, tap, variant)
        inside = low <= value <= high
        lines.append(f"{corner:<3} T{tap:<3} bench {value:+.2f} mV, ramp {low:+.2f} to {high:+.2f} mV"
                     + ("" if inside else "  OUTSIDE"))
        if not inside:
            outside.append(f"T{tap} at {corner}")
    if outside:
        raise StudyError(f"the bench's shift lies outside the ramp's window at {', '.join(outside)}")
    return lines


# FINE PROBES

# mV, the bench's four among them, and 0.25 mV apart where taps 14 to 17 trip at tt
FINE_PROBES = (-3.0, *(0.25 * step for step in range(13)), 6.0)
FINE_TAPS = (14, 17)            # first and last
FINE_LEVELS = (0.7, 0.6, 0.5)   # of VDD, where the latch difference is read


def fine_deck(corner, plan):
    """The kickback bench's deck with the study's models, for a plan of its own."""
    _, body = kickback_bench.deck(plan).split("\n", 1)
    return "\n".join([f"* kickback bench, probes {' '.join(f'{p:+g}' for p in plan.probes)} mV at T{plan.first} "
                      f"to T{plan.last}, {corner}", header(corner).rstrip(), ".include cells.spice", body])


def crossing(probes):
    """Offset (mV) where the latch difference rises through zero, or None; no decision is checked."""
    ordered = sorted(probes, key=lambda probe: probe.offset)
    for low, high in zip(ordered, ordered[1:]):
        if low.difference <= 0 < high.difference:
            return low.offset + (high.offset - low.offset) * -low.difference / (high.difference - low.difference)
    return None


def decision_bracket(probes):
    """(highest offset that decided 0, lowest that decided 1), in mV."""
    zeros = [probe.offset for probe in probes if probe.decision == 0]
    ones = [probe.offset for probe in probes if probe.decision == 1]
    if not zeros or not ones or max(zeros) > min(ones):
        raise StudyError("the decisions do not change once over the probes")
    return max(zeros), min(ones)


def fine_summary(probes_by_level, coarse=kickback_bench.PROBES):
    """Per tap: the decisions' bracket, the crossing at every level, and the bench's probes alone at its level."""
    result = {}
    for tap, probes in probes_by_level[kickback_measure.LATCH_LEVEL].items():
        chosen = [probe for offset, probe in zip(FINE_PROBES, probes) if offset in coarse]
        result[tap] = {"bracket": decision_bracket(probes),
                       "levels": {level: None if each is None else crossing(each[tap])
                                  for level, each in probes_by_level.items()},
                       "bench": kickback_measure.trip_point(tap, chosen)}
    return result


def fine_lines(summary, corner):
    """Report lines, and how far the bench's probes put a trip point outside the decisions' bracket (mV)."""
    lines = [f"fine probes at {corner}: decisions' bracket, the latch difference's zero at "
             f"{', '.join(f'{level:g}' for level in FINE_LEVELS)} of VDD from all probes, and from the bench's "
             f"{len(kickback_bench.PROBES)} (mV)"]
    worst = 0.0
    for tap, entry in sorted(summary.items()):
        low, high = entry["bracket"]
        zeros = " ".join("-" if value is None else f"{value:+.3f}" for value in entry["levels"].values())
        off = max(low - entry["bench"], entry["bench"] - high, 0.0)
        worst = max(worst, off)
        lines.append(f"  T{tap}: {low:+.2f} to {high:+.2f}, {zeros}, bench {entry['bench']:+.3f}")
    lines.append(f"  the bench's trip points lie at most {worst:.3f} mV outside the decisions' brackets")
    return lines, worst


def run_fine(corner, work, first=FINE_TAPS[0], last=FINE_TAPS[1]):
    plan = kickback_bench.Plan(FINE_PROBES, first, last).check()
    folder = Path(work) / "fine" / corner
    folder.mkdir(parents=True, exist_ok=True)
    variant = variant_named(BENCH_VARIANT)
    (folder / "cells.spice").write_text(cells({variant.flavour(tap) for tap in range(1, TAPS + 1)}))
    (folder / "fine.sp").write_text(fine_deck(corner, plan))
    start = time.perf_counter()
    with (folder / "fine.log").open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "fine.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                text=True, env=current_tail.environment(folder))
    log = (folder / "fine.log").read_text()
    if result.returncode != 0 or not re.search(r"^kick_clocks = \d+\s*$", log, re.M):
        raise StudyError(f"the fine probes did not finish (ngspice exit {result.returncode}); see {folder / 'fine.log'}")
    if failure := offset.FAILURE.search(log):
        raise StudyError(f"ngspice: {log[failure.start():].splitlines()[0].strip()}; see {folder / 'fine.log'}")
    try:
        table = kickback_measure.read_table((folder / kickback_bench.WAVEFORMS).read_text(), plan.taps())
        probes_by_level = {}
        for level in FINE_LEVELS:
            try:
                probes_by_level[level] = kickback_measure.probes(table, plan.schedule(), sizing.VDD, level)
            except kickback_measure.KickbackError:
                # the other levels only show the trend, and at ff the outputs may never reach 0.5 of VDD
                if level == kickback_measure.LATCH_LEVEL:
                    raise
                probes_by_level[level] = None
        summary = fine_summary(probes_by_level)
    except (kickback_measure.KickbackError, OSError) as error:
        raise StudyError(f"fine probes: {error}") from None
    return summary, time.perf_counter() - start


# RAMP

def ramp_deck(variant, corner, samples=RAMP_SAMPLES):
    """A slow ramp through the quantizer, one sample a clock, with the T nodes and VIN written out."""
    step = (VREFP - VREFN) / samples
    start = VREFN
    # VIN's source is at the sample's level at every rising edge
    begin, end = FIRST_EDGE, FIRST_EDGE + (samples - 1) * PERIOD
    stop = FIRST_EDGE + samples * PERIOD - READ_BEFORE_EDGE + 0.05e-9
    final = start + step * (samples - 1) * (stop - begin) / (end - begin)
    wave = f"pwl(0 {start:.6f} {begin * 1e9:.4f}n {start:.6f} {stop * 1e9:.4f}n {final:.6f})"
    nodes = " ".join(f"v(t{k})" for k in range(1, TAPS + 1))
    lines = [f"* slow ramp through 31 comparators on the ladder, {samples} samples, {variant.name}, {corner}",
             header(corner).rstrip(), ".include cells.spice", f".option {offset.SPICE_OPTIONS} interp",
             *supplies(), *ladder(variant), *source(variant, wave), *presets(),
             ".control", "set num_threads=1", f"save v(vin) v(src) {nodes}" if variant.input_resistance else
             f"save v(vin) {nodes}",
             f"tran {RAMP_PRINT_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {offset.MAX_STEP * 1e12:g}p",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata ramp.txt v(vin) {nodes}", 'echo "ramp end"', ".endc", ".end"]
    return "\n".join(lines) + "\n", [start + index * step for index in range(samples)]


def read_words(text, samples, vdd=sizing.VDD):
    """Thermometer word of every sample, read just before the next rising edge, and VIN at its own edge."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0][0].lower() != "time":
        raise StudyError("the ramp's waveform file has no header line")
    names = [name.lower() for name in rows[0]]
    expected = ["time", "v(vin)", *[f"v(t{k})" for k in range(1, TAPS + 1)]]
    if names != expected:
        raise StudyError(f"the ramp's waveform file holds {' '.join(names[:4])} ..., not {' '.join(expected[:4])} ...")
    try:
        table = [[float(value) for value in row] for row in rows[1:]]
    except ValueError as error:
        raise StudyError(f"garbled line in the ramp's waveform file: {error}") from None
    if any(len(row) != len(expected) for row in table):
        raise StudyError("a line of the ramp's waveform file has too few columns")
    times = [row[0] for row in table]

    def row_at(moment, index):
        position = bisect.bisect_left(times, moment)
        nearest = min((each for each in (position - 1, position) if 0 <= each < len(times)),
                      key=lambda each: abs(times[each] - moment))
        if abs(times[nearest] - moment) > RAMP_PRINT_STEP / 2:
            raise StudyError(f"the ramp's waveform file ends before sample {index} ({moment * 1e9:.2f} ns)")
        return table[nearest]

    words, levels = [], []
    for index in range(samples):
        row = row_at(FIRST_EDGE + (index + 1) * PERIOD - READ_BEFORE_EDGE, index)
        levels.append(row_at(FIRST_EDGE + index * PERIOD, index)[1])
        word = []
        for k, level in enumerate(row[2:], 1):
            if level > HIGH * vdd:
                word.append(1)
            elif level < LOW * vdd:
                word.append(0)
            else:
                raise StudyError(f"sample {index}: T{k} is at {level:.3f} V, neither 0 nor 1")
        words.append(word)
    return words, levels


def run_ramp(variant, corner, work, samples=RAMP_SAMPLES):
    folder = Path(work) / "ramp" / variant.name / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells({variant.flavour(tap) for tap in range(1, TAPS + 1)}))
    deck, voltages = ramp_deck(variant, corner, samples)
    (folder / "ramp.sp").write_text(deck)
    start = time.perf_counter()
    with (folder / "ramp.log").open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                text=True, env=current_tail.environment(folder))
    log = (folder / "ramp.log").read_text()
    if result.returncode != 0 or not re.search(r"^ramp end\s*$", log, re.M):
        raise StudyError(f"the ramp did not finish (ngspice exit {result.returncode}); see {folder / 'ramp.log'}")
    if failure := offset.FAILURE.search(log):
        raise StudyError(f"ngspice: {log[failure.start():].splitlines()[0].strip()}; see {folder / 'ramp.log'}")
    words, levels = read_words((folder / "ramp.txt").read_text(), samples)
    codes = [ramp.thermometer_code(word) for word in words]
    return {"variant": variant.name, "corner": corner, "voltages": voltages, "codes": codes,
            "words": ["".join(map(str, word)) for word in words], "vin": levels,
            "seconds": time.perf_counter() - start}


def ramp_transitions(run):
    """Shift (mV) of every transition that the ramp reached from its tap, by counting samples."""
    voltages, codes = run["voltages"], run["codes"]
    step = (voltages[-1] - voltages[0]) / (len(voltages) - 1)
    shifts = {}
    for tap in range(1, TAPS + 1):
        below = sum(code < tap for code in codes)
        shifts[tap] = None if below == len(codes) else 1e3 * (voltages[0] + (below - 0.5) * step - tap_voltage(tap))
    return shifts


def ramp_lines(run):
    """Report lines of one ramp, and whether its DNL and INL could be measured."""
    bubbles = sum(1 for word in run["words"] if word.rstrip("0") != "1" * len(word.rstrip("0")))
    lines = [f"\nramp, {run['variant']}, {run['corner']}: {len(run['codes'])} samples, {run['seconds'] / 60:.1f} min, "
             f"codes {min(run['codes'])} to {max(run['codes'])}, {bubbles} words with a bubble"]
    shifts = ramp_transitions(run)
    lines.append("  transition less its tap (mV), T1 to T31: " + " ".join(
        "-" if value is None else f"{value:+.1f}" for value in shifts.values()))
    if None not in shifts.values():
        step = 1e3 * (run["voltages"][-1] - run["voltages"][0]) / (len(run["voltages"]) - 1)
        tap, value = worst_shift(shifts)
        (left, right), difference = worst_step(shifts)
        boundary = variant_named(run["variant"]).boundary if run["variant"] in NAMES else sizing.BOUNDARY
        lines.append(f"  largest transition shift {value:+.1f} mV at T{tap}, largest adjacent difference "
                     f"{difference:+.1f} mV between T{left} and T{right}, boundary pair "
                     f"{steps(shifts)[(boundary, boundary + 1)]:+.1f} mV (a transition to within "
                     f"{step / 2:.2f} mV, a difference to within {step:.2f} mV)")
    try:
        linearity = ramp.measure(run["voltages"], run["codes"])
    except ramp.RampError as error:
        lines.append(f"  no DNL or INL: {error}")
        return lines, False
    lines += [f"  LSB {linearity.lsb * 1e3:.3f} mV (end-point fit), one step {linearity.step:.4f} LSB",
              f"  DNL peak {ramp.rounded_up(linearity.dnl_peak)} LSB with one step (code {linearity.dnl_code}), "
              f"INL peak {ramp.rounded_up(linearity.inl_peak)} LSB with one step (T{linearity.inl_transition})",
              f"  missing codes: {', '.join(map(str, linearity.missing)) or 'none'}",
              "  DNL (LSB), codes 1 to 30: " + " ".join(f"{value:+.3f}" for value in linearity.dnl),
              "  INL (LSB), T1 to T31: " + " ".join(f"{value:+.3f}" for value in linearity.inl)]
    return lines, True


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="trip-point shift from the kickback of 31 "
                                     "comparators on the ladder and one VIN source, at schematic level")
    parser.add_argument("--variants", nargs="+", default=["baseline"], help=", ".join(v.name for v in VARIANTS))
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=list(CORNERS))
    parser.add_argument("--taps", nargs="+", type=int, default=list(SCREEN_TAPS))
    parser.add_argument("--all-taps", action="store_true", help="every tap from 1 to 31")
    parser.add_argument("--guess", type=float, default=20.0, help="expected shift (mV) where no earlier run tells")
    parser.add_argument("--guess-from", type=Path, nargs="+", default=[],
                        help="saved runs whose shifts of the same variant and corner set where each search starts")
    parser.add_argument("--span", type=float, default=SPAN, help="mV each side of the first guess")
    parser.add_argument("--resolution", type=float, default=RESOLUTION, help="mV")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--processes", type=int, default=PROCESSES, help=f"at most {PROCESSES}")
    parser.add_argument("--work", type=Path, help="folder for decks and logs (default: a temporary one)")
    parser.add_argument("--json", type=Path, help="save the run here, to replay")
    parser.add_argument("--replay", type=Path, nargs="+",
                        help="print the report of saved runs, a later file's taps replacing an earlier one's")
    parser.add_argument("--record", type=Path, help="with --replay, write the shifts and ramp transitions here")
    parser.add_argument("--ramp", action="store_true", help="run the slow ramp of each variant and corner")
    parser.add_argument("--disturbance", action="store_true",
                        help="one probe a tap: VIN and the tap against their sources in the last cycle")
    parser.add_argument("--offset", type=float, default=0.0, help="mV of VIN's source above the tap, --disturbance")
    parser.add_argument("--bench", nargs="+", metavar="CORNER=LOG",
                        help="logs of the kickback bench (signoff sim ... kickback), to hold against the 30 pF ramps")
    parser.add_argument("--bench-record", type=Path, help="with --bench, write its shifts here")
    parser.add_argument("--fine", action="store_true",
                        help=f"the bench's deck with probes 0.25 mV apart at T{FINE_TAPS[0]} to T{FINE_TAPS[1]}")
    arguments = parser.parse_args(argv)
    try:
        variants = [variant_named(name) for name in arguments.variants]
        taps = list(range(1, TAPS + 1)) if arguments.all_taps else arguments.taps
        for tap in taps:
            check_tap(tap)
    except StudyError as error:
        parser.error(str(error))
    if not 1 <= arguments.processes <= PROCESSES:
        parser.error(f"--processes must be from 1 to {PROCESSES}")

    if arguments.bench:
        try:
            runs = {}
            for item in arguments.bench:
                corner, _, path = item.partition("=")
                runs[bench_corner(corner)] = read_bench_log(Path(path).read_text())
            if arguments.bench_record:
                write_bench_record(runs, arguments.bench_record)
            bench = {(corner, tap): value for corner, shifts in runs.items() for tap, value in shifts.items()}
            print("\n".join(bench_against_ramp(bench, read_record(RECORD))))
        except (StudyError, OSError) as error:
            print(f"{COMMAND}: {error}", file=sys.stderr)
            return 1
        return 0

    if arguments.fine:
        failed = False
        with tempfile.TemporaryDirectory(prefix="ladder_kickback_") as scratch:
            for corner in arguments.corners:
                try:
                    summary, seconds = run_fine(corner, arguments.work or Path(scratch))
                except StudyError as error:
                    print(f"fine probes at {corner} failed: {error}")
                    failed = True
                    continue
                lines, worst = fine_lines(summary, corner)
                print("\n".join(lines) + f"\n  {seconds / 60:.1f} min")
                failed |= worst > kickback_measure.AGREE
        return 1 if failed else 0

    if arguments.replay:
        try:
            saved = [json.loads(Path(path).read_text()) for path in arguments.replay]
            entries = load(arguments.replay)
        except (StudyError, OSError, ValueError) as error:
            print(f"{COMMAND}: {error}", file=sys.stderr)
            return 1
        names = list(dict.fromkeys(entry["variant"] for entry in entries))
        replayed = [variant_named(name) for name in names]
        sizes = {key: value for run in saved for key, value in run.get("sizes", {}).items()}
        corners = [corner for corner in CORNERS if any(entry["corner"] == corner for entry in entries)]
        print(report(entries, replayed, corners, sizes), end="")
        measured = True
        for run in saved:
            if run.get("disturbance"):
                print(disturbance_report(run["disturbance"]), end="")
                measured &= not any(entry["error"] for entry in run["disturbance"])
            for each in run.get("ramps", []):
                lines, good = ramp_lines(each)
                measured &= good
                print("\n".join(lines))
        if arguments.record:
            write_record(entries, [each for run in saved for each in run.get("ramps", [])], arguments.record)
        return 1 if any(entry["error"] for entry in entries) or not measured else 0

    flavours = {variant.flavour(tap) for variant in variants for tap in range(1, TAPS + 1)}
    sizes = sizes_of(flavours)
    start = time.perf_counter()
    with tempfile.TemporaryDirectory(prefix="ladder_kickback_") as scratch:
        work = arguments.work or Path(scratch)
        print(f"{COMMAND}: {', '.join(v.name for v in variants)} at {', '.join(arguments.corners)}, work in {work}")
        print(describe_sizes(sizes), flush=True)
        saved = {"command": " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])]),
                 "sizes": sizes, "variants": [v._asdict() for v in variants], "entries": [], "ramps": []}
        failed = False
        if arguments.ramp:
            with ProcessPoolExecutor(min(arguments.processes, len(variants) * len(arguments.corners))) as pool:
                futures = {pool.submit(run_ramp, variant, corner, work): (variant.name, corner)
                           for variant in variants for corner in arguments.corners}
                for future in as_completed(futures):
                    try:
                        run = future.result()
                        saved["ramps"].append(run)
                        lines, good = ramp_lines(run)
                        failed |= not good
                        print("\n".join(lines), flush=True)
                    except (StudyError, ramp.RampError, OSError) as error:
                        failed = True
                        print(f"ramp {' '.join(futures[future])} failed: {error}", flush=True)
        elif arguments.disturbance:
            saved["disturbance"] = run_disturbances(variants, arguments.corners, taps, arguments.offset, work,
                                                    arguments.processes, arguments.cycles)
            print(disturbance_report(saved["disturbance"]), end="")
            failed = any(entry["error"] for entry in saved["disturbance"])
        else:
            earlier = load(arguments.guess_from) if arguments.guess_from else []
            jobs = []
            for variant in variants:
                for corner in arguments.corners:
                    expected = guesses(earlier, variant.name, corner, taps, arguments.guess)
                    jobs += [Job(variant, corner, tap, expected[tap], arguments.span, arguments.resolution,
                                 arguments.cycles) for tap in taps]
            def keep(entries):
                # a run that is stopped keeps the taps it finished
                if arguments.json:
                    arguments.json.write_text(json.dumps(saved | {"entries": entries}, indent=1) + "\n")

            saved["entries"] = run_all(jobs, work, arguments.processes, keep)
            print(report(saved["entries"], variants, arguments.corners, sizes), end="")
            failed = any(entry["error"] for entry in saved["entries"])
        wall = time.perf_counter() - start
        saved["wall_seconds"] = wall
        print(f"\n{wall / 60:.1f} min wall")
        if arguments.json:
            arguments.json.write_text(json.dumps(saved, indent=1) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
