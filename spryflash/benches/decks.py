import argparse
import sys
from pathlib import Path

import jinja2

from spryflash.sizing.comparator import served_taps, tap_voltage

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("spryflash.benches", "templates"),
    trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
    undefined=jinja2.StrictUndefined)

REPORT_TAPS = (1, 16, 31)


def comparator_taps(variant):
    """The lowest tap a width serves, where it is slowest, and the report taps it serves."""
    served = served_taps(variant)
    return sorted({min(served), *(tap for tap in REPORT_TAPS if tap in served)})


def comparator_deck(variant):
    taps = comparator_taps(variant)
    return TEMPLATES.get_template("comparator.sp.j2").render(
        cell=f"comparator_{variant}", taps=taps, voltage={tap: f"{tap_voltage(tap):.3f}" for tap in taps},
        overdrive="1m", ramp_span=0.3, tap_resistance="2k", tap_capacitance="3p",
        earliest="-300p", latest="1700p", steps=11)


def comparator_may_fail(variant):
    """Measures that find nothing when a cycle never decides."""
    return [f"delay{cycle}_{tap}" for tap in comparator_taps(variant) for cycle in (2, 3, 4, 5)]


DECKS = {f"comparator_{variant}.sp": (comparator_deck, variant) for variant in ("narrow", "wide")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spryflash.benches.decks")
    parser.add_argument("--out", default="benches")
    arguments = parser.parse_args(argv)
    for name, (make, variant) in DECKS.items():
        (Path(arguments.out) / name).write_text(make(variant))
    return 0


if __name__ == "__main__":
    sys.exit(main())
