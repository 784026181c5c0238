import argparse
import csv
import math
import os
import re
import resource
import statistics
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from spryflash.sizing.comparator import served_taps

from . import offset

LIMITS = Path("signoff/flash5.limits.toml")
OUTPUT = Path("doc/offset_mc.csv")
VARIANTS = ("narrow", "wide")
TAPS = (1, 16, 31)
SAMPLES = {"tt": 500, "ss_cold": 40, "ff_hot": 40}
COLUMNS = ("cell", "corner", "tap", "seed", "offset_mv", "error")
COMMAND = "make mc (python -m spryflash.measure.montecarlo)"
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

def points(variants=VARIANTS, taps=TAPS, samples=SAMPLES):
    return [(variant, corner, tap, seed) for variant in variants for corner, count in samples.items()
            for tap in taps for seed in range(1, count + 1)]


def run_one(point, corner, build, environment):
    variant, corner_name, tap, seed = point
    cell = f"comparator_{variant}"
    folder = build / "mc" / cell / corner_name / f"tap{tap}" / f"sample{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, seed))
    try:
        trip = offset.measure(cell, tap, folder / "header.spice", build / "extracted" / f"{cell}.spice", folder,
                              environment=environment)
        return point, trip, ""
    except offset.MeasureError as error:
        return point, None, str(error).split("; see ")[0]


def run(chosen, build=Path("build"), limits=LIMITS, jobs=None):
    defined = corners(limits)
    for name in {corner for _, corner, _, _ in chosen}:
        if name not in defined:
            raise MonteCarloError(f"{limits} defines no corner {name}")
    for variant in {variant for variant, _, _, _ in chosen}:
        netlist = build / "extracted" / f"comparator_{variant}.spice"
        if not netlist.is_file():
            raise MonteCarloError(f"no {netlist}; run signoff extract signoff/flash5.toml first")
    init = build / "mc"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(init.resolve()), "OMP_NUM_THREADS": "1",
                                "OPENBLAS_NUM_THREADS": "1"}
    results = {}
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        futures = [pool.submit(run_one, point, defined[point[1]], build, environment) for point in chosen]
        for done, future in enumerate(as_completed(futures), 1):
            point, trip, error = future.result()
            results[point] = (trip, error)
            if done % 100 == 0 or done == len(futures):
                print(f"{done} of {len(futures)} samples", file=sys.stderr, flush=True)
    return results


# RECORD AND SUMMARY

def write_csv(results, path=OUTPUT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {COMMAND}; do not edit\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for (variant, corner, tap, seed), (trip, error) in sorted(results.items()):
            writer.writerow([f"comparator_{variant}", corner, tap, seed, "" if trip is None else f"{trip:.4f}", error])


def read_csv(path=OUTPUT):
    """{(variant, corner, tap): {seed: offset in mV or None}} from a recorded run."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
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
    """Sort key of a point for offset: its sigma, and above every sigma where there is none."""
    _, _, _, sigma = statistics_of(list(table[(variant, corner, tap)].values()))
    return (sigma is None, sigma or 0.0)


def worst(table, variant, taps, corner="tt"):
    """The tap of the largest sigma at a corner, or None where none of the taps was run."""
    candidates = [tap for tap in taps if (variant, corner, tap) in table]
    return max(candidates, key=lambda tap: badness(table, variant, tap, corner), default=None)


def served(variant, taps=TAPS):
    return tuple(tap for tap in taps if tap in served_taps(variant))


def describe(table, variant, tap, corner="tt"):
    samples, failed, mean, sigma = statistics_of(list(table[(variant, corner, tap)].values()))
    text = f"tap {tap}, sigma {sigma:.2f} mV, mean {mean:+.2f} mV" if sigma is not None else f"tap {tap}, no sigma"
    return text + (f", {failed} of {samples} samples failed" if failed else "")


def summary(table):
    lines = [f"{'cell':<18} {'corner':<8} {'tap':>3} {'samples':>7} {'failed':>6} {'mean (mV)':>10} "
             f"{'sigma (mV)':>10}"]
    for variant, corner, tap in sorted(table):
        samples, failed, mean, sigma = statistics_of(list(table[(variant, corner, tap)].values()))
        numbers = f"{mean:>10.2f} {sigma:>10.2f}" if sigma is not None else f"{'-':>10} {'-':>10}"
        lines.append(f"comparator_{variant:<7} {corner:<8} {tap:>3} {samples:>7} {failed:>6} {numbers}")
    chosen = []
    for variant in sorted({variant for variant, _, _ in table}):
        tap = worst(table, variant, served(variant))
        if tap is not None:
            chosen.append((variant, tap))
            lines.append(f"worst served tap of comparator_{variant} at tt: {describe(table, variant, tap)}")
    if chosen:
        variant, tap = max(chosen, key=lambda choice: badness(table, *choice))
        lines.append(f"worst over all at tt: comparator_{variant}, {describe(table, variant, tap)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spryflash.measure.montecarlo")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--variants", nargs="+", default=list(VARIANTS), choices=VARIANTS)
    parser.add_argument("--taps", nargs="+", type=int, default=list(TAPS))
    parser.add_argument("--corners", nargs="+", default=list(SAMPLES), choices=list(SAMPLES))
    parser.add_argument("--samples", type=int, help="samples at every corner, in place of 500 and 40")
    arguments = parser.parse_args(argv)
    counts = {corner: arguments.samples or SAMPLES[corner] for corner in arguments.corners}
    started = time.monotonic()
    try:
        results = run(points(arguments.variants, arguments.taps, counts), arguments.build)
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    write_csv(results, arguments.out)
    print(summary(read_csv(arguments.out)))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(results)} samples in {time.monotonic() - started:.0f} s wall, "
          f"{children.ru_utime + children.ru_stime:.0f} s CPU, {os.cpu_count()} parallel runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
