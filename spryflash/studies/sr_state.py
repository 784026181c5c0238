import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from spryflash.layout.comparator import Comparator

DECK = """* SR latch state against a 1 mV decision, schematic level
.lib {library} {corner}
.include cells.spice
Xc VIN VREF CLK T TB VDD 0 {cell}
Vdd VDD 0 1.8
Vclk CLK 0 pulse(0 1.8 1n 20p 20p 1.98n 4n)
Vref VREF 0 {reference}
Vin VIN 0 {input}
.ic v(T)={t_start} v(TB)={tb_start}
.control
set num_threads=1
save v(T) v(TB)
tran 2p 3n
meas tran t_end find v(T) at=2.9n
meas tran tb_end find v(TB) at=2.9n
.endc
.end
"""
TAP16 = 0.95


class StudyError(RuntimeError):
    pass


def netlist(top, direct):
    """The comparator's netlist, or with the NAND inputs taken straight from the latch outputs."""
    parts = {part.name: part for part in top.subprimitives()}
    lines = [f".subckt {top.name} {' '.join(top.ports)}"]
    used = set()
    for name, cell, nets in top.instances():
        if direct and name.startswith("xbuf"):
            continue
        if direct and name in ("xnandt", "xnandtb"):
            nets = [{"SA": "OA", "SB": "OB"}.get(net, net) for net in nets]
        lines.append(f"{name} {' '.join(nets)} {cell}")
        used.add(cell)
    lines.append(f".ends {top.name}")
    return "".join(parts[cell].spice() for cell in sorted(used)) + "\n".join(lines) + "\n"


def parse(log):
    values = {}
    for key in ("t_end", "tb_end"):
        match = re.search(rf"^{key}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise StudyError(f"ngspice printed no {key}")
        try:
            values[key] = float(match.group(1))
        except ValueError as error:
            raise StudyError(f"{key} is not a number: {match.group(1)}") from error
    high, low = values["t_end"], values["tb_end"]
    if not ((high > 1.5 and low < 0.3) or (high < 0.3 and low > 1.5)):
        raise StudyError(f"T and TB are not complementary: {high} V and {low} V")
    return 1 if high > 1.5 else 0


def run_case(folder, top, direct, start, overdrive, corner="tt"):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise StudyError(f"no model library at {library}")
    (folder / "cells.spice").write_text(netlist(top, direct))
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(library=library, corner=corner, cell=top.name, reference=TAP16,
                                input=TAP16 + overdrive, t_start=1.8 * start, tb_start=1.8 * (1 - start)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed: {result.stderr.strip()[-300:]}")
    return parse(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spryflash.studies.sr_state")
    parser.add_argument("--variant", default="narrow")
    arguments = parser.parse_args(argv)
    top = Comparator(arguments.variant)
    print(f"{top.name}, tt, reference at tap 16 ({TAP16} V), T read 1.9 ns after the first rising edge")
    print(f"{'SR inputs':<10} {'T before':>8} {'overdrive':>10} {'T after':>8}  result")
    with tempfile.TemporaryDirectory() as scratch:
        for direct in (True, False):
            for start in (0, 1):
                for overdrive in (1e-3, -1e-3):
                    decided = run_case(Path(scratch), top, direct, start, overdrive)
                    right = decided == (1 if overdrive > 0 else 0)
                    print(f"{'direct' if direct else 'buffered':<10} {start:>8} {overdrive * 1e3:>+8.0f}mV "
                          f"{decided:>8}  {'right' if right else 'WRONG'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
