import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from spryflash.layout.comparator import Comparator
from spryflash.studies.sr_state import StudyError, netlist, parse

DECK = """* comparator trip point with source impedances on both inputs
.lib {library} {corner}
.include cells.spice
Xc VIN VREF CLK T TB VDD 0 {cell}
Vdd VDD 0 1.8
Vclk CLK 0 pulse(0 1.8 1n 20p 20p 1.98n 4n)
Vtap TAP 0 {tap}
Rtap TAP VREF {tap_resistance}
{tap_capacitor}
Vsig SIG 0 {input}
Rsig SIG VIN {input_resistance}
.ic v(VREF)={tap} v(T)=0 v(TB)=1.8
.control
set num_threads=1
save v(T) v(TB)
tran 5p {stop}n
meas tran t_end find v(T) at={read}n
meas tran tb_end find v(TB) at={read}n
.endc
.end
"""
CYCLES = 10
SEARCH_SPAN = 0.08        # V each side of the tap
RESOLUTION = 1e-4         # V


def decide(folder, top, tap, offset, input_resistance, tap_resistance, tap_capacitance, corner="tt"):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise StudyError(f"no model library at {library}")
    stop = 4 * CYCLES + 1
    capacitor = f"Ctap VREF 0 {tap_capacitance}" if tap_capacitance else ""
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(
        library=library, corner=corner, cell=top.name, tap=tap, input=tap + offset,
        input_resistance=max(input_resistance, 1e-3), tap_resistance=max(tap_resistance, 1e-3),
        tap_capacitor=capacitor, stop=stop, read=stop - 2.1))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed: {result.stderr.strip()[-300:]}")
    return parse(result.stdout)


def trip_point(folder, top, tap, span=SEARCH_SPAN, **sources):
    """Input minus tap at which the last of CYCLES decisions turns from 0 to 1, by bisection."""
    low, high = -span, span
    if decide(folder, top, tap, low, **sources) != 0 or decide(folder, top, tap, high, **sources) != 1:
        raise StudyError(f"the trip point lies outside {low * 1e3:+.0f} to {high * 1e3:+.0f} mV")
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if decide(folder, top, tap, middle, **sources):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spryflash.studies.kickback")
    parser.add_argument("--variant", default="narrow")
    parser.add_argument("--tap", type=int, default=16)
    parser.add_argument("--input-resistance", type=float, nargs="+", default=[0.0, 50.0, 500.0, 1550.0])
    parser.add_argument("--tap-resistance", type=float, nargs="+", default=[2000.0])
    parser.add_argument("--tap-capacitance", type=float, default=3e-12, help="F; 0 for an ideal tap")
    parser.add_argument("--netlist", help="file holding the comparator's subcircuit; default: its schematic")
    parser.add_argument("--span", type=float, default=SEARCH_SPAN, help="V each side of the tap")
    arguments = parser.parse_args(argv)
    top = Comparator(arguments.variant)
    tap = 0.55 + 0.025 * arguments.tap
    source = arguments.netlist or "schematic"
    print(f"{top.name} ({source}), tt, tap {arguments.tap} ({tap:.3f} V), last of {CYCLES} decisions")
    print(f"{'tap source (Ohm)':>16} {'input source (Ohm)':>18} {'trip point (mV)':>16}")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        cells = Path(arguments.netlist).read_text() if arguments.netlist else netlist(top, False)
        (folder / "cells.spice").write_text(cells)
        for tap_resistance in arguments.tap_resistance:
            for resistance in arguments.input_resistance:
                trip = trip_point(folder, top, tap, arguments.span, input_resistance=resistance,
                                  tap_resistance=tap_resistance, tap_capacitance=arguments.tap_capacitance)
                print(f"{tap_resistance:>16.0f} {resistance:>18.0f} {trip * 1e3:>16.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
