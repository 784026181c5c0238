import sys

from spryflash.sizing import comparator

COLUMNS = (("offset_mv", "offset sigma (mV)", 2), ("noise_mv", "noise (mV rms)", 2),
           ("decision_ns", "decision at 1 mV (ns)", 2), ("energy_fj", "energy (fJ)", 0),
           ("gm_id", "gm/Id (1/V)", 1))


def rows(variant):
    report = comparator.report(variant)
    for corner, taps in report["figures"].items():
        for tap, figures in sorted(taps.items()):
            yield [variant, corner, str(tap)] + [f"{figures[key]:.{digits}f}" for key, _, digits in COLUMNS]


def main(argv=None):
    header = ["pair", "corner", "tap"] + [title for _, title, _ in COLUMNS]
    table = [header] + [row for variant in comparator.VARIANTS for row in rows(variant)]
    widths = [max(len(row[index]) for row in table) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    for index, row in enumerate(table):
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if index == 0:
            print(rule)
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main())
