import argparse
import csv
import math
import os
import re
import resource
import shlex
import statistics
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from spryflash.sizing import strongarm as sizing

from . import offset

LIMITS = Path("signoff/flash5.limits.toml")
OUTPUT = Path("doc/comparator_offset_mc.csv")
REPORT = Path("doc/comparator_offset_mc.rst")
FLAVOURS = {"native": "nfet_03v3_nvt", "lvt": "nfet_01v8_lvt"}
BIAS_CELL = "comparator_bias"
SAMPLES = {"tt": 500, "ss_cold": 40, "ff_hot": 40}
COLUMNS = ("cell", "corner", "tap", "seed", "offset_mv", "error")
COMMAND = "python -m spryflash.measure.montecarlo"
NETLISTS = {"extracted": "extracted", "schematic": "spice"}     # folder under the build of each kind
# The start-up file that signoff gives ngspice, so that these runs match the offset bench.
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


class MonteCarloError(RuntimeError):
    pass


# CORNERS AND HEADERS

def corners(limits=LIMITS):
    try:
        entries = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"no corners in {limits}: {error}") from None
    return {entry["name"]: entry for entry in entries}


def section(library, name):
    """The cards of one section of a model library, with whole paths and called sections written out."""
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise MonteCarloError(f"{library} has no section {name}")
    lines = []
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(corner, seed, pdk_root=None):
    """Models with mismatch, seed, temperature and supply of one sample at a corner."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise MonteCarloError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise MonteCarloError(f"no model library at {library}")
    text = "\n".join(section(library, f"{corner['process']}_mm"))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if (res == "typ") != (cap == "typ"):
        raise MonteCarloError(f"corner {corner['name']} sets only one of res and cap")
    if res != "typ":
        # The kit's mismatch sections pair every transistor corner with nominal passives,
        # so the resistor and capacitor corner is swapped in, as signoff does for its header.
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise MonteCarloError(f"section {corner['process']}_mm names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    for path in re.findall(r"(?m)^\.include (\S+)", text):
        if not Path(path).is_file():
            raise MonteCarloError(f"corner {corner['name']}: no model file {path}")
    lines = [f"* {corner['name']}, sample {seed}", text, f".option seed={seed}", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


# RUNS

def end_taps(variant):
    """The lowest and highest tap that a flavour serves, where its offset is largest."""
    if variant not in FLAVOURS:
        raise MonteCarloError(f"unknown cell comparator_{variant}, expected one of {', '.join(FLAVOURS)}")
    served = sizing.served_taps(FLAVOURS[variant])
    return (min(served), max(served))


def points(variants=tuple(FLAVOURS), samples=SAMPLES):
    return [(variant, corner, tap, seed) for variant in variants for corner, count in samples.items()
            for tap in end_taps(variant) for seed in range(1, count + 1)]


def cells_netlist(variant, build, kind):
    """One netlist with the comparator and the bias line, joined from the build."""
    folder = build / NETLISTS[kind]
    parts = [folder / f"comparator_{variant}.spice", folder / f"{BIAS_CELL}.spice"]
    for path in parts:
        if not path.is_file():
            command = "signoff extract signoff/flash5.toml" if kind == "extracted" else "make netlists"
            raise MonteCarloError(f"no {path}; run {command} first")
    joined = build / "mc" / kind / f"comparator_{variant}.spice"
    joined.parent.mkdir(parents=True, exist_ok=True)
    joined.write_text("".join(path.read_text().rstrip("\n") + "\n" for path in parts))
    return joined


def run_one(point, corner, build, netlist, environment):
    variant, corner_name, tap, seed = point
    cell = f"comparator_{variant}"
    folder = build / "mc" / cell / corner_name / f"tap{tap}" / f"sample{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, seed))
    try:
        trip = offset.measure(cell, tap, folder / "header.spice", netlist, folder, environment=environment,
                              nodes=offset.BIASED_NODES, extra_lines=offset.bias_feed(BIAS_CELL))
        return point, trip, ""
    except offset.MeasureError as error:
        return point, None, str(error).split("; see ")[0]


def run(chosen, build=Path("build"), limits=LIMITS, jobs=None, kind="extracted"):
    defined = corners(limits)
    for name in {corner for _, corner, _, _ in chosen}:
        if name not in defined:
            raise MonteCarloError(f"{limits} defines no corner {name}")
    netlists = {variant: cells_netlist(variant, build, kind) for variant in sorted({point[0] for point in chosen})}
    init = build / "mc"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(init.resolve()), "OMP_NUM_THREADS": "1",
                                "OPENBLAS_NUM_THREADS": "1"}
    results = {}
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        futures = [pool.submit(run_one, point, defined[point[1]], build, netlists[point[0]], environment)
                   for point in chosen]
        for done, future in enumerate(as_completed(futures), 1):
            point, trip, error = future.result()
            results[point] = (trip, error)
            if done % 100 == 0 or done == len(futures):
                print(f"{done} of {len(futures)} samples", file=sys.stderr, flush=True)
    return results


# RECORD AND SUMMARY

def write_csv(results, path=OUTPUT, origin=COMMAND):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {origin}; do not edit\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for (variant, corner, tap, seed), (trip, error) in sorted(results.items()):
            writer.writerow([f"comparator_{variant}", corner, tap, seed, "" if trip is None else f"{trip:.4f}", error])


def read_csv(path=OUTPUT):
    """{(variant, corner, tap): {seed: offset in mV or None}} from a recorded run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MonteCarloError(f"no record {path}: {error}") from None
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise MonteCarloError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    table = {}
    for row in csv.DictReader(lines):
        try:
            key = (row["cell"].removeprefix("comparator_"), row["corner"], int(row["tap"]))
            value = float(row["offset_mv"]) if row["offset_mv"] else None
            seed = int(row["seed"])
        except (TypeError, ValueError) as error:
            raise MonteCarloError(f"{path}: garbled row {row}: {error}") from None
        if value is None and not row["error"]:
            raise MonteCarloError(f"{path}: row {row} has neither an offset nor an error")
        if value is not None and not math.isfinite(value):
            raise MonteCarloError(f"{path}: row {row} has no finite offset")
        if seed in table.get(key, {}):
            raise MonteCarloError(f"{path}: sample {seed} of {row['cell']} at {row['corner']}, tap {key[2]} "
                                  "is recorded twice")
        table.setdefault(key, {})[seed] = value
    return table


def statistics_of(values):
    """(samples, failed, mean, sigma) in mV; mean and sigma are None unless two samples succeeded."""
    good = [value for value in values if value is not None]
    failed = len(values) - len(good)
    if len(good) < 2:
        return len(values), failed, None, None
    return len(values), failed, statistics.fmean(good), statistics.stdev(good)


def badness(table, variant, tap, corner="tt"):
    """Sort key of a point for offset: its sigma, and above every sigma where a sample failed or there is none."""
    _, failed, _, sigma = statistics_of(list(table[(variant, corner, tap)].values()))
    return (sigma is None or failed > 0, sigma or 0.0)


def worst(table, corner="tt"):
    """(variant, tap) of the largest sigma at a corner, or None where nothing was run there."""
    candidates = [(variant, tap) for variant, name, tap in table if name == corner]
    return max(sorted(candidates), key=lambda point: badness(table, *point, corner), default=None)


def describe(table, variant, tap, corner="tt"):
    samples, failed, mean, sigma = statistics_of(list(table[(variant, corner, tap)].values()))
    text = f"tap {tap}, sigma {sigma:.2f} mV, mean {mean:+.2f} mV" if sigma is not None else f"tap {tap}, no sigma"
    return text + (f", {failed} of {samples} samples failed" if failed else "")


def rows(table):
    """(cell, corner, tap, samples, failed, mean, sigma) of every point, corners in the order of SAMPLES."""
    order = {name: index for index, name in enumerate(SAMPLES)}
    keys = sorted(table, key=lambda key: (key[0], order.get(key[1], len(order)), key[1], key[2]))
    return [(f"comparator_{variant}", corner, tap, *statistics_of(list(table[(variant, corner, tap)].values())))
            for variant, corner, tap in keys]


def summary(table):
    lines = [f"{'cell':<18} {'corner':<8} {'tap':>3} {'samples':>7} {'failed':>6} {'mean (mV)':>10} "
             f"{'sigma (mV)':>10}"]
    for cell, corner, tap, samples, failed, mean, sigma in rows(table):
        numbers = f"{mean:>10.2f} {sigma:>10.2f}" if sigma is not None else f"{'-':>10} {'-':>10}"
        lines.append(f"{cell:<18} {corner:<8} {tap:>3} {samples:>7} {failed:>6} {numbers}")
    if found := worst(table):
        lines.append(f"worst at tt: comparator_{found[0]}, {describe(table, *found)}")
    return "\n".join(lines)


def report(table, origin, csv_name=OUTPUT.name):
    """The short note in doc/ on a recorded run."""
    title = "Offset of the current-tail comparators in Monte Carlo"
    text = (f"Each sample in {csv_name} is the trip point that the offset search finds with VIN through 50 Ohm, "
            f"the tap through its Thevenin resistance and 3 pF, and the bias line fed with {sizing.IBIAS * 1e6:g} uA. "
            "Seeds count from 1 at every point. A failed sample makes its point the worst, whatever the sigma of "
            "the others.")
    lines = [f".. generated by {origin}; do not edit", "", title, "=" * len(title), "", *textwrap.wrap(text, 96), "",
             ".. list-table:: Offset by cell, corner and tap", "   :header-rows: 1", ""]
    table_rows = [("cell", "corner", "tap", "samples", "failed", "mean (mV)", "sigma (mV)")]
    for cell, corner, tap, samples, failed, mean, sigma in rows(table):
        table_rows.append((cell, corner, tap, samples, failed, "-" if mean is None else f"{mean:+.2f}",
                           "-" if sigma is None else f"{sigma:.2f}"))
    for row in table_rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    if found := worst(table):
        lines += ["", f"The worst point at tt is comparator_{found[0]}, {describe(table, *found)}."]
    return "\n".join(lines) + "\n"


def origin(argv, kind):
    """The command line and the commit it ran on."""
    arguments = " ".join(shlex.quote(word) for word in argv)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, changed = "an unknown commit", ""
    where = f"commit {commit}" + (" with uncommitted changes" if changed else "")
    return f"{COMMAND}{' ' + arguments if arguments else ''} on the {kind} netlists, {where}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--cells", nargs="+", default=list(FLAVOURS), choices=list(FLAVOURS))
    parser.add_argument("--corners", nargs="+", default=list(SAMPLES), choices=list(SAMPLES))
    parser.add_argument("--samples", type=int, help="samples at every corner, in place of 500 and 40")
    parser.add_argument("--schematic", action="store_true", help="the schematic netlists of make netlists")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    if arguments.samples is not None and arguments.samples < 2 or arguments.jobs < 1:
        parser.error("--samples must be at least 2 and --jobs at least 1")
    kind = "schematic" if arguments.schematic else "extracted"
    counts = {corner: arguments.samples or SAMPLES[corner] for corner in arguments.corners}
    started = time.monotonic()
    try:
        results = run(points(arguments.cells, counts), arguments.build, jobs=arguments.jobs, kind=kind)
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    made_by = origin(argv, kind)
    write_csv(results, arguments.out, made_by)
    table = read_csv(arguments.out)
    arguments.report.write_text(report(table, made_by, arguments.out.name))
    print(summary(table))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(results)} samples in {time.monotonic() - started:.0f} s wall, "
          f"{children.ru_utime + children.ru_stime:.0f} s CPU, {arguments.jobs} parallel runs")
    return 1 if any(trip is None for trip, _ in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
