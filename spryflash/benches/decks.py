import argparse
import re
import sys
from pathlib import Path

import jinja2

from spryflash.layout.strongarm import PORTS as BIASED_PORTS
from spryflash.measure import offset
from spryflash.sizing import strongarm as sizing
from spryflash.sizing.comparator import tap_voltage

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("spryflash.benches", "templates"),
    trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
    undefined=jinja2.StrictUndefined)

REPORT_TAPS = (1, 16, 31)
PORTS = ("VIN", "VREF", "CLK", "T", "TB", "VDD", "VSS")
BENCH = dict(overdrive="1m", ramp_span=0.3, tap_capacitance="3p", earliest="-300p", latest="1700p", steps=11)
FLAVOURS = ("nfet_03v3_nvt", "nfet_01v8_lvt")    # the pairs of the quantizer, lowest taps first
BIAS_CELL = "comparator_bias"
BIAS_SUPPLY = "Vddb"


def instance_nodes(tap, ports=PORTS, nets=None):
    """Nodes of the decision and the aperture instance at a tap, in the order of the cell's ports.

    Every port of PORTS takes its own bench net. A further port (BIAS, say) takes the net that nets
    gives it, which the caller must feed with extra deck lines.
    """
    nets = dict(nets or {})
    if len(set(ports)) != len(ports):
        raise ValueError(f"the port list {' '.join(ports)} repeats a port")
    if missing := [port for port in PORTS if port not in ports]:
        raise ValueError(f"the port list {' '.join(ports)} lacks {', '.join(missing)}")
    if renamed := [port for port in nets if port in PORTS]:
        raise ValueError(f"{', '.join(renamed)} take the bench's own nets and cannot be given one")
    if unfed := [port for port in ports if port not in PORTS and port not in nets]:
        raise ValueError(f"no net given for {', '.join(unfed)}")
    if unused := [port for port in nets if port not in ports]:
        raise ValueError(f"a net is given for {', '.join(unused)}, which is not in the port list")
    if garbled := [net for net in nets.values() if not re.fullmatch(r"\w+", str(net))]:
        raise ValueError(f"{', '.join(map(repr, garbled))} is not a node name")
    decision = dict(VIN=f"IN{tap}", VREF=f"REF{tap}", CLK=f"CLK{tap}", T=f"T{tap}", TB=f"TB{tap}",
                    VDD=f"VDD{tap}", VSS="0")
    aperture = dict(VIN=f"INA{tap}", VREF=f"REFA{tap}", CLK=f"CLKA{tap}", T=f"TA{tap}", TB=f"TBA{tap}",
                    VDD="VDDA", VSS="0")
    return {"decision": [(decision | nets)[port] for port in ports],
            "aperture": [(aperture | nets)[port] for port in ports]}


def comparator_bench(cell, taps, tap_resistance, input_resistance, ports=PORTS, nets=None, extra_lines=(),
                     shared=None, overall=False, **settings):
    """The comparator bench, each tap through tap_resistance[tap] and VIN through input_resistance.

    cell is one cell for every tap, or a cell for each tap. An input resistance of None leaves VIN
    ideal, as the tail study had it. shared names a supply source of the extra lines and the number
    of comparators that share it in the quantizer, and each tap's energy takes that share. overall
    adds the average energy and the spread of the decision instant over the taps.
    """
    taps = list(taps)
    if missing := [tap for tap in taps if tap not in tap_resistance]:
        raise ValueError(f"no tap resistance for tap {', '.join(map(str, missing))}")
    if isinstance(cell, str):
        cells = {tap: cell for tap in taps}
        title = f"{cell}: decisions, decision time, energy and aperture at taps {', '.join(map(str, taps))}"
    else:
        cells = dict(cell)
        if missing := [tap for tap in taps if tap not in cells]:
            raise ValueError(f"no cell for tap {', '.join(map(str, missing))}")
        if extra := [tap for tap in cells if tap not in taps]:
            raise ValueError(f"a cell is given for tap {', '.join(map(str, extra))}, which the bench does not run")
        groups = {}
        for tap in taps:
            groups.setdefault(cells[tap], []).append(str(tap))
        title = " and ".join(f"{name} at taps {', '.join(served)}" for name, served in groups.items())
        title += ": decisions, decision time, energy and aperture"
    if garbled := [name for name in cells.values() if not re.fullmatch(r"[A-Za-z_]\w*", str(name))]:
        raise ValueError(f"{', '.join(map(repr, garbled))} is not a subcircuit name")
    if shared is not None:
        source, comparators = shared.get("source"), shared.get("comparators")
        if not re.fullmatch(r"[Vv]\w+", str(source)):
            raise ValueError(f"the shared supply {source!r} is not a voltage source name")
        if not any(line.split()[:1] == [source] for line in extra_lines):
            raise ValueError(f"no extra deck line defines the shared supply {source}")
        if isinstance(comparators, bool) or not isinstance(comparators, int) or comparators < 1:
            raise ValueError(f"the shared supply needs a positive whole number of comparators, got {comparators!r}")
    return TEMPLATES.get_template("comparator.sp.j2").render(
        title=title, cells=cells, taps=taps, voltage={tap: f"{tap_voltage(tap):.3f}" for tap in taps},
        tap_resistance=tap_resistance, input_resistance=input_resistance,
        nodes={tap: instance_nodes(tap, ports, nets) for tap in taps}, extra_lines=list(extra_lines),
        shared=shared, overall=overall, **(BENCH | settings))


# QUANTIZER'S COMPARATORS

def bench_cells(flavours=FLAVOURS):
    """{tap: cell} of the bench: each flavour's lowest and highest served tap, and the report taps it serves."""
    cells = {}
    for flavour in flavours:
        served = sizing.served_taps(flavour)
        for tap in sorted({min(served), max(served), *(tap for tap in REPORT_TAPS if tap in served)}):
            if tap in cells:
                raise ValueError(f"tap {tap} is served by both {cells[tap]} and {cell_name(flavour)}")
            cells[tap] = cell_name(flavour)
    return dict(sorted(cells.items()))


def cell_name(flavour):
    return f"comparator_{sizing.SHORT_NAMES[flavour]}"


def bias_lines(ibias=sizing.IBIAS):
    return [
        f".param ibias = {ibias * 1e6:g}u",
        "* The bias line draws IBIAS and its mirror from a supply of its own, because in the",
        f"* quantizer it feeds {sizing.COMPARATORS} comparators and each decision pays for one share of it.",
        f"{BIAS_SUPPLY} VDDB 0 {{vdd}}",
        *offset.bias_feed(BIAS_CELL, "{ibias}", supply="VDDB", source="VDDB"),
        "* The energy of a decision counts what the cell draws from VDD (latch, buffers and the SR",
        "* latch toggling every cycle), the charge a clock driver takes from its supply to raise",
        "* CLK (the falling edge returns charge to ground, not to the supply), and the share of",
        "* the bias line. VIN and the ladder, which the quantizer's own budget carries, are left out.",
    ]


def comparator_deck(ibias=sizing.IBIAS):
    cells = bench_cells()
    taps = list(cells)
    return comparator_bench(cells, taps, {tap: f"{offset.tap_resistance(tap):g}" for tap in taps},
                            f"{offset.INPUT_RESISTANCE:g}", ports=BIASED_PORTS, nets={"BIAS": "IBIAS"},
                            extra_lines=bias_lines(ibias),
                            shared={"source": BIAS_SUPPLY, "comparators": sizing.COMPARATORS}, overall=True)


def comparator_may_fail():
    """Measures that find nothing when a cycle never decides."""
    return [f"delay{cycle}_{tap}" for tap in bench_cells() for cycle in (2, 3, 4, 5)]


DECKS = {"comparator.sp": comparator_deck}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spryflash.benches.decks")
    parser.add_argument("--out", default="benches")
    arguments = parser.parse_args(argv)
    for name, make in DECKS.items():
        (Path(arguments.out) / name).write_text(make())
    return 0


if __name__ == "__main__":
    sys.exit(main())
