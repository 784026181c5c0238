import argparse
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from spryflash.benches.decks import comparator_bench
from spryflash.layout.comparator import Comparator
from spryflash.layout.strongarm import BiasLine, StrongArm
from spryflash.measure import montecarlo, offset
from spryflash.sizing import strongarm as sizing
from spryflash.studies.sr_state import StudyError
from spryflash.studies.tail import parse_bench

COMMAND = "python -m spryflash.studies.current_tail"
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "flash5.limits.toml"
TAPS = (1, 4, 7, 10, 16, 31)
BENCH_TAPS = (1, 4, 5, 6, 7, 8, 9, 10, 16, 31)     # with every tap near the flavour boundary
# The study's corners are the CI corners and ss_hot, where a fixed tail current is slowest.
CORNERS = {"tt": ("tt", 27.0), "ss_cold": ("ss", -40.0), "ff_hot": ("ff", 125.0), "ss_hot": ("ss", 125.0)}
SAMPLES = 40
SHIFT = 10e-3                   # V on the gate of latch input device A
SHIFT_SPAN = 50.0               # mV each side of the tap
SHIFT_RESOLUTION = 0.02         # mV
SAMPLE_SPAN = 60.0              # mV each side of the tap, over ten sigma of the largest pair
BIAS_CELL = "comparator_bias"


class CandidateError(ValueError):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    flavour: str = None         # pair flavour of a current-tail cell
    variant: str = None         # "narrow" or "wide" of the bare-tail cells, for reference

    def __post_init__(self):
        if (self.flavour is None) == (self.variant is None):
            raise CandidateError(f"{self.name}: give a pair flavour or a bare-tail variant")

    @property
    def top(self):
        if self.flavour is not None:
            return StrongArm(self.flavour, name=f"cmp_{self.name}")
        return Comparator(self.variant)

    @property
    def cell(self):
        return self.top.name

    @property
    def polarity(self):
        return sizing.polarity(self.flavour) if self.flavour else "n"

    def offset_taps(self):
        """The lowest and highest tap the cell serves, where its offset is largest."""
        if self.flavour is None:
            return (1,) if self.variant == "wide" else (4, 31)
        served = sizing.served_taps(self.flavour)
        return (min(served), max(served))


CANDIDATES = (
    Candidate("lvt", flavour="nfet_01v8_lvt"),
    Candidate("native", flavour="nfet_03v3_nvt"),
    Candidate("plvt", flavour="pfet_01v8_lvt"),
    Candidate("bare_narrow", variant="narrow"),
    Candidate("bare_wide", variant="wide"),
)


def candidate_named(name):
    for candidate in CANDIDATES:
        if candidate.name == name:
            return candidate
    raise CandidateError(f"unknown candidate {name!r}, expected one of {[each.name for each in CANDIDATES]}")


# NETLISTS

SHIFTED = {"latch_in": ("xlatchin", "xlatchn"), "latch_out": ("xlatchout", "xlatchp")}


def netlist(candidate, shift=None, part="latch_in"):
    """Every subcircuit a candidate needs, with the bias line for a current-tail cell.

    shift is a voltage in series with the gate of device A of a latch pair, which moves the
    trip point as a threshold step of minus that voltage on that device would.
    """
    top = candidate.top
    lines = [f".subckt {top.name} {' '.join(top.ports)}"]
    label = SHIFTED[part][0 if candidate.flavour else 1]
    shifted = False
    parts = {part.name: part for part in top.subprimitives()}
    for name, cell, nets in top.instances():
        if shift is not None and name == label:
            gate = parts[cell].ports.index("GA")
            lines.append(f"Vshift SHIFTED {nets[gate]} {shift:.6g}")
            nets = [*nets[:gate], "SHIFTED", *nets[gate + 1:]]
            shifted = True
        lines.append(f"{name} {' '.join(nets)} {cell}")
    lines.append(f".ends {top.name}")
    if shift is not None and not shifted:
        raise CandidateError(f"{candidate.name} has no instance {label} to shift")
    text = "".join(part.spice() for part in top.subprimitives()) + "\n".join(lines) + "\n"
    if candidate.flavour is not None:
        bias = BiasLine(name=BIAS_CELL)
        known = {part.name for part in top.subprimitives()}
        text += "".join(part.spice() for part in bias.subprimitives() if part.name not in known) + bias.spice()
    return text


def bias_lines(candidate, ibias, supply="VDD"):
    """Deck lines that feed the candidate's BIAS node, and the node's name."""
    if candidate.flavour is None:
        return [], {}
    lines = offset.bias_feed(BIAS_CELL, f"{ibias:.6g}", supply)
    return lines, {"BIAS": "IBIAS" if candidate.polarity == "n" else "BIASP"}


def header(corner, seed=None):
    """Models, temperature and supply of a corner, with mismatch for a sample."""
    process, temperature = CORNERS[corner]
    entry = {"name": corner, "process": process, "vdd": sizing.VDD, "temp": temperature}
    if seed is not None:
        return montecarlo.header(entry, seed)
    text = "\n".join(montecarlo.section(library(), process))
    return f"* {corner}, no mismatch\n{text}\n.temp {temperature:g}\n.param vdd={sizing.VDD}\n"


def library():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise StudyError(f"no model library at {path}")
    return path


def environment(folder):
    (folder / ".spiceinit").write_text("\n".join(montecarlo.SPICE_INIT) + "\n")
    return os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}


# a cycle that never decides leaves its delay measure without a target, which the bench expects
EXPECTED = re.compile(r"^Error: measure\s+delay\d+_\d+\s+trig\(TARG\) : out of interval\s*$", re.M)


def ngspice(folder, deck, name="deck.sp"):
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=environment(folder), timeout=3600)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed: {(result.stderr or result.stdout).strip()[-300:]}")
    log = EXPECTED.sub("", result.stdout + result.stderr)
    if failure := offset.FAILURE.search(log):
        raise StudyError(f"ngspice: {log[failure.start():failure.start() + 200].strip().splitlines()[0]}")
    return result.stdout


# BENCH

def bench_deck(candidate, corner, ibias, taps=BENCH_TAPS):
    lines, nets = bias_lines(candidate, ibias, supply="VDDA")
    text = comparator_bench(candidate.cell, taps, {tap: f"{offset.tap_resistance(tap):g}" for tap in taps},
                            f"{offset.INPUT_RESISTANCE:g}", ports=candidate.top.ports, nets=nets, extra_lines=lines)
    title, *body = text.splitlines()
    return "\n".join([title, header(corner).rstrip(), ".include cells.spice", *body]) + "\n"


def bias_energy(candidate, ibias):
    """Energy (fJ) per decision of one comparator's share of the bias line."""
    if candidate.flavour is None:
        return 0.0
    branches = 1 if candidate.polarity == "n" else 2
    return 1e15 * sizing.VDD * ibias * branches * sizing.PERIOD / sizing.COMPARATORS


def run_bench(candidate, corner, ibias, folder):
    (folder / "cells.spice").write_text(netlist(candidate))
    figures = parse_bench(ngspice(folder, bench_deck(candidate, corner, ibias)), BENCH_TAPS)
    for row in figures.values():
        row["energy_fj"] += bias_energy(candidate, ibias)
    return figures


# TRIP POINTS

def trip_point(candidate, tap, corner, ibias, folder, shift=None, seed=None, span=SHIFT_SPAN,
               resolution=SHIFT_RESOLUTION, part="latch_in"):
    """Trip point (mV) of one run of the offset search, VIN through 50 Ohm and the tap through its ladder."""
    cells = folder / "cells.spice"
    cells.write_text(netlist(candidate, shift, part))
    head = folder / "header.spice"
    head.write_text(header(corner, seed))
    lines, nets = bias_lines(candidate, ibias)
    nodes = [{"VSS": "0"}.get(port, nets.get(port, port)) for port in candidate.top.ports]
    return offset.measure(candidate.cell, tap, head, cells, folder, span=span, resolution=resolution,
                          environment=environment(folder), nodes=nodes, extra_lines=lines)


def latch_gain(minus, plus, shift=SHIFT):
    """Latch input pair's mismatch referred to the input: threshold step over the trip point's move.

    A gate step of +v on device A acts as a threshold step of -v, so a working latch moves the
    trip point down as v rises and the gain comes out positive.
    """
    if minus is None or plus is None:
        return None
    moved = plus - minus
    if moved == 0:
        return math.inf
    return -2e3 * shift / moved


# REPLICA

REPLICA = """* replica of the integration phase of {cell} at tap {tap}
{header}
.include cells.spice
Vdd VDD 0 {vdd}
{bias}
Vgate GATE 0 {gate}
Vdrain DRAIN 0 {drain}
Xswitch TAIL {switch_gate} TAIL {switch_gate} N {rail} {switch}
Xsource N BIASNET N BIASNET {rail} {rail} {source}
Xpair DRAIN GATE DRAIN GATE TAIL {rail} {pair}
.control
set num_threads=1
op
let gm = @m.xpair.xa1.msky130_fd_pr__{flavour}[gm]
let id = abs(@m.xpair.xa1.msky130_fd_pr__{flavour}[id])
let gm_id = gm / id
echo "tail_v = $&v(tail)"
echo "current_ua = $&id"
echo "gm_id = $&gm_id"
.endc
.end
"""


def replica_deck(candidate, tap, corner, ibias):
    """The pair, its switch fully on and its source, with both drains held at the far supply."""
    top = candidate.top
    parts = {label: part for label, part, _ in top.parts}
    lines, nets = bias_lines(candidate, ibias)
    n_type = candidate.polarity == "n"
    return REPLICA.format(
        cell=candidate.cell, tap=tap, header=header(corner).rstrip(), vdd=sizing.VDD,
        bias="\n".join(lines + [f"Vbiasnet BIASNET {nets['BIAS']} 0"]), gate=f"{sizing.tap_voltage(tap):.4f}",
        drain=f"{sizing.VDD if n_type else 0.0:g}", switch_gate="VDD" if n_type else "0",
        rail="0" if n_type else "VDD", switch=parts["switch"].name, source=parts["source"].name,
        pair=parts["pair"].name, flavour=candidate.flavour)


def run_replica(candidate, tap, corner, ibias, folder):
    (folder / "cells.spice").write_text(netlist(candidate))
    log = ngspice(folder, replica_deck(candidate, tap, corner, ibias))
    figures = {}
    for key in ("tail_v", "current_ua", "gm_id"):
        match = re.search(rf"^{key} = (\S+)", log, re.M)
        if not match:
            raise StudyError(f"the replica printed no {key}")
        figures[key] = float(match[1])
    figures["current_ua"] *= 1e6
    if candidate.polarity == "p":
        figures["tail_v"] = sizing.VDD - figures["tail_v"]
    return figures


# JOBS

KINDS = ("bench", "gain", "gain_out", "replica", "offset")


def ibias_of(level):
    return {"nominal": sizing.IBIAS, "low": sizing.IBIAS_LOW}[level]


def jobs(candidates, corners, kinds=KINDS, samples=SAMPLES):
    """(kind, candidate, corner, tap, setting) of every run; the setting is the IBIAS level, a shift or a seed."""
    work = []
    for candidate in candidates:
        for corner in corners:
            for level in ("nominal", "low"):
                if "bench" in kinds:
                    work.append(("bench", candidate.name, corner, 0, level))
                for tap in TAPS:
                    for kind in ("gain", "gain_out"):
                        if kind in kinds:
                            work += [(kind, candidate.name, corner, tap, [level, sign * SHIFT]) for sign in (-1, 1)]
                    if "replica" in kinds and candidate.flavour and level == "nominal":
                        work.append(("replica", candidate.name, corner, tap, level))
        if "offset" in kinds and "tt" in corners:
            work += [("offset", candidate.name, "tt", tap, seed)
                     for tap in candidate.offset_taps() for seed in range(1, samples + 1)]
    order = {kind: index for index, kind in enumerate(KINDS)}
    return sorted(work, key=lambda job: order[job[0]])


def run_job(job):
    kind, name, corner, tap, setting = job
    start = time.perf_counter()
    try:
        candidate = candidate_named(name)
        with tempfile.TemporaryDirectory(prefix="current_tail_") as scratch:
            folder = Path(scratch)
            if kind == "bench":
                result = run_bench(candidate, corner, ibias_of(setting), folder)
            elif kind == "replica":
                result = run_replica(candidate, tap, corner, ibias_of(setting), folder)
            elif kind in ("gain", "gain_out"):
                level, shift = setting
                result = trip_point(candidate, tap, corner, ibias_of(level), folder, shift=shift,
                                    part="latch_in" if kind == "gain" else "latch_out")
            else:
                result = trip_point(candidate, tap, corner, sizing.IBIAS, folder, seed=setting,
                                    span=SAMPLE_SPAN, resolution=offset.RESOLUTION)
        error = None
    except (StudyError, offset.MeasureError, subprocess.TimeoutExpired, CandidateError) as failure:
        result, error = None, str(failure).split("; see ")[0]
    return {"job": list(job), "result": result, "error": error, "seconds": time.perf_counter() - start}


def run_all(work, processes=None):
    done = []
    with ProcessPoolExecutor(processes or os.cpu_count()) as pool:
        futures = [pool.submit(run_job, job) for job in work]
        for future in as_completed(futures):
            done.append(future.result())
            entry = done[-1]
            if entry["error"] or entry["job"][0] != "offset" or len(done) % 40 == 0:
                print(f"  {len(done)}/{len(work)} {' '.join(map(str, entry['job']))}: {entry['seconds']:.0f} s"
                      f"{'  ' + entry['error'] if entry['error'] else ''}", file=sys.stderr, flush=True)
    return done


# COLLECTING

def collect(done):
    """Figures by candidate: bench rows by (corner, level, tap), gains, replicas and offset samples."""
    table = {}
    for entry in done:
        kind, name, corner, tap, setting = entry["job"]
        row = table.setdefault(name, {"bench": {}, "gain": {}, "gain_out": {}, "replica": {}, "samples": {},
                                      "errors": []})
        if entry["error"]:
            row["errors"].append(f"{kind} {corner} tap {tap} {setting}: {entry['error']}")
        result = entry["result"]
        if kind == "bench" and result is not None:
            for each, figures in result.items():
                row["bench"][(corner, setting, int(each))] = figures
        elif kind in ("gain", "gain_out"):
            level, shift = setting
            row[kind].setdefault((corner, level, tap), {})[shift] = result
        elif kind == "replica" and result is not None:
            row["replica"][(corner, tap)] = result
        elif kind == "offset":
            row["samples"].setdefault(tap, {})[setting] = result
    return table


def gains(row, kind="gain"):
    """Latch gain by (corner, level, tap), None where a search failed."""
    result = {}
    for key, trips in row[kind].items():
        result[key] = latch_gain(trips.get(-SHIFT), trips.get(SHIFT))
    return result


def offset_sigma(samples):
    """(sigma, mean, failed) in mV of one tap's samples; sigma and mean are None below two results."""
    good = [value for value in samples.values() if value is not None]
    if len(good) < 2:
        return None, None, len(samples) - len(good)
    return statistics.stdev(good), statistics.fmean(good), len(samples) - len(good)


OFFSET_COLUMNS = ("candidate", "tap", "seed", "offset_mv", "error")


def write_offsets(table, path):
    """The offset samples of a run, for the tests that hold the equations to them."""
    lines = [f"# generated by {COMMAND} --offsets {Path(path).name}; do not edit", ",".join(OFFSET_COLUMNS)]
    for name in sorted(table):
        for tap, samples in sorted(table[name]["samples"].items()):
            for seed, value in sorted(samples.items()):
                lines.append(f"{name},{tap},{seed},{'' if value is None else f'{value:.4f}'},"
                             f"{'' if value is not None else 'failed'}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_offsets(path):
    """{(candidate, tap): {seed: offset in mV or None}} from a file written by write_offsets."""
    try:
        rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise StudyError(f"no offset record {path}: {error}") from None
    if not rows or tuple(rows[0].split(",")) != OFFSET_COLUMNS:
        raise StudyError(f"{path} does not start with the columns {','.join(OFFSET_COLUMNS)}")
    table = {}
    for row in rows[1:]:
        fields = row.split(",")
        try:
            name, tap, seed, value, error = fields
            value = float(value) if value else None
            key, seed = (name, int(tap)), int(seed)
        except ValueError:
            raise StudyError(f"{path}: garbled row {row!r}") from None
        if (value is None) == (not error) or (value is not None and not math.isfinite(value)):
            raise StudyError(f"{path}: row {row!r} needs exactly one of an offset and an error")
        table.setdefault(key, {})[seed] = value
    return table


def load(paths):
    done = []
    for path in paths:
        try:
            entries = json.loads(Path(path).read_text())
            for entry in entries:
                if entry["job"][0] == "bench" and entry["result"] is not None:
                    entry["result"] = {int(tap): figures for tap, figures in entry["result"].items()}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise StudyError(f"{path} is not a saved run: {error}") from error
        done += entries
    return done


# BOUNDARY
# The boundary is placed on speed, each flavour at its slowest corner with IBIAS at the low end
# of its range. The decisions at +-1 mV are reported apart: through the ladder and 50 Ohm they
# also hold each cell's own kickback, which the kickback study treats.

def slowest(row, corners, taps, level="low"):
    """Slowest decision (ps) over the taps and corners, inf where a cycle did not decide, None if not run."""
    times = []
    for corner in corners:
        for tap in taps:
            figures = row["bench"].get((corner, level, tap))
            if figures is None:
                return None
            times.append(math.inf if figures["decision_ps"] is None else figures["decision_ps"])
    return max(times) if times else None


def boundary(lower, upper, corners, taps=None, preferred=sizing.BOUNDARY):
    """(highest tap of the lower flavour, slowest decision in ps) that makes the slowest decision least.

    Of equal divisions the one the sizing assumed is kept where it is among them, and the lowest
    otherwise, because the upper flavour draws less energy and kicks less. None where a bench tap
    was not run or no division decides in finite time.
    """
    taps = sorted(taps or BENCH_TAPS)
    found = []
    for index, tap in enumerate(taps[:-1]):
        below, above = slowest(lower, corners, taps[:index + 1]), slowest(upper, corners, taps[index + 1:])
        if below is None or above is None:
            return None
        if math.isfinite(max(below, above)):
            found.append((tap, max(below, above)))
    if not found:
        return None
    least = min(worst for _, worst in found)
    ties = [each for each in found if each[1] == least]
    return next((each for each in ties if each[0] == preferred), ties[0])


# REPORT

def _cell(value, digits=0):
    if value is None:
        return "-"
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float) and math.isinf(value):
        return "inf"
    return f"{value:.{digits}f}"


def report(table, candidates, corners):
    lines = []
    names = [candidate.name for candidate in candidates]
    columns = "".join(f"{tap:>8}" for tap in BENCH_TAPS)
    for key, title, digits in (("decisions", "right decisions of 4 at +1 and -1 mV", 0),
                               ("decision_ps", "decision time at 1 mV (ps), '-' where a cycle did not decide", 0),
                               ("energy_fj", "energy per decision with the clock and the bias share (fJ)", 0),
                               ("aperture_ps", "decision instant of a 0.3 V/ns ramp (ps after the edge)", 0)):
        for corner in corners:
            for level in ("nominal", "low"):
                lines.append(f"\n{title}, {corner}, IBIAS {level}")
                lines.append(f"{'candidate':<14}{columns}")
                for name in names:
                    bench = table.get(name, {}).get("bench", {})
                    cells = [_cell(bench.get((corner, level, tap), {}).get(key), digits) for tap in BENCH_TAPS]
                    lines.append(f"{name:<14}" + "".join(cell.rjust(8) for cell in cells))

    columns = "".join(f"{tap:>8}" for tap in TAPS)
    for kind, title in (("gain", "latch input gain (threshold step over trip point move)"),
                        ("gain_out", "latch output gain")):
        for corner in corners:
            for level in ("nominal", "low"):
                rows = [(name, gains(table[name], kind)) for name in names if name in table and table[name][kind]]
                if not any((corner, level, tap) in found for _, found in rows for tap in TAPS):
                    continue
                lines.append(f"\n{title}, {corner}, IBIAS {level}")
                lines.append(f"{'candidate':<14}{columns}")
                for name, found in rows:
                    lines.append(f"{name:<14}" + "".join(_cell(found.get((corner, level, tap)), 1).rjust(8)
                                                         for tap in TAPS))

    replicas = [(name, table[name]["replica"]) for name in names if name in table and table[name]["replica"]]
    if replicas:
        for corner in corners:
            lines.append(f"\npair gm/Id (1/V) in the replica at the clock edge, {corner}")
            lines.append(f"{'candidate':<14}{columns}")
            for name, found in replicas:
                lines.append(f"{name:<14}" + "".join(_cell(found.get((corner, tap), {}).get("gm_id"), 1).rjust(8)
                                                     for tap in TAPS))

    lines.append("\noffset over the samples at tt (mV)")
    for name in names:
        for tap, samples in sorted(table.get(name, {}).get("samples", {}).items()):
            sigma, mean, failed = offset_sigma(samples)
            lines.append(f"{name:<14} tap {tap:>2}: sigma {_cell(sigma, 2)}, mean {_cell(mean, 2)}, "
                         f"{len(samples)} samples, {failed} failed")

    lines.append("\nslowest decision at any corner with IBIAS 7 uA (ps)")
    lines.append(f"{'candidate':<14}" + "".join(f"{tap:>8}" for tap in BENCH_TAPS))
    for name in names:
        if name in table:
            lines.append(f"{name:<14}" + "".join(_cell(slowest(table[name], corners, (tap,))).rjust(8)
                                                 for tap in BENCH_TAPS))
    for lower in ("native", "plvt"):
        if lower in table and "lvt" in table:
            found = boundary(table[lower], table["lvt"], corners)
            text = "-" if found is None else f"tap {found[0]}, slowest decision {found[1]:.0f} ps"
            lines.append(f"boundary with {lower} below lvt: {text}")
    for name in names:
        for error in table.get(name, {}).get("errors", []):
            lines.append(f"failed: {name} {error}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--candidates", nargs="+", default=[candidate.name for candidate in CANDIDATES])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--kinds", nargs="+", default=["bench", "gain", "replica", "offset"], choices=KINDS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--processes", type=int, default=os.cpu_count())
    parser.add_argument("--json", type=Path, help="write every job's figures and run time here")
    parser.add_argument("--replay", type=Path, nargs="+", help="print the tables of runs saved with --json")
    parser.add_argument("--offsets", type=Path, help="write the offset samples here as CSV")
    arguments = parser.parse_args(argv)
    try:
        candidates = [candidate_named(name) for name in arguments.candidates]
    except CandidateError as error:
        parser.error(str(error))
    if arguments.processes < 1 or arguments.samples < 2:
        parser.error("--processes must be at least 1 and --samples at least 2")
    if arguments.replay:
        table = collect(load(arguments.replay))
        if arguments.offsets:
            write_offsets(table, arguments.offsets)
        print(report(table, candidates, arguments.corners), end="")
        return 0
    work = jobs(candidates, arguments.corners, arguments.kinds, arguments.samples)
    print(f"{COMMAND}: {len(work)} jobs on {arguments.processes} processes", flush=True)
    start = time.perf_counter()
    done = run_all(work, arguments.processes)
    if arguments.json:
        arguments.json.write_text(json.dumps(done, indent=1))
    table = collect(done)
    if arguments.offsets:
        write_offsets(table, arguments.offsets)
    print(report(table, candidates, arguments.corners), end="")
    cpu = sum(entry["seconds"] for entry in done)
    print(f"\n{len(done)} jobs: {(time.perf_counter() - start) / 60:.1f} min wall, {cpu / 60:.1f} min of runs")
    return 1 if any(entry["error"] for entry in done) else 0


if __name__ == "__main__":
    sys.exit(main())
