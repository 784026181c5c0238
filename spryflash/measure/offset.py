import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

LADDER_BOTTOM = 0.55        # V
LSB = 0.025                 # V
TAPS = 31
PERIOD = 4e-9               # s, 250 MHz
EVALUATION = 2e-9           # s, CLK high
FIRST_EDGE = 1e-9           # s
SEGMENT_RESISTANCE = 100.0  # Ohm, between adjacent taps
TAP_CAPACITANCE = 3e-12     # F
INPUT_RESISTANCE = 50.0     # Ohm, the largest VIN source the quantizer accepts
NODES = ("VIN", "VREF", "CLK", "T", "TB", "VDD", "0")
BIASED_NODES = ("VIN", "VREF", "CLK", "IBIAS", "T", "TB", "VDD", "0")   # a BIAS port on the bias line's IBIAS
IBIAS = "10u"               # A into the bias line

# SEARCH
# The bracket is the widest round span that keeps VIN inside the supply at tap 31 (1.725 V).
# The wide cell at tap 31, which it does not serve, trips up to 350 mV from the tap in 500
# samples. Thirteen halvings take the bracket to 0.098 mV.
SPAN = 400.0                # mV each side of the tap
RESOLUTION = 0.1            # mV
CYCLES = 4                  # clock cycles a probe
# A 100 ps step limit with these tolerances moves the trip point by 0.2 to 0.4 mV, nearly the
# same in every sample, against a search with a 10 ps limit and ten cycles a probe. It takes a
# quarter of the time.
STEP = 10e-12               # s, transient print step
MAX_STEP = 100e-12          # s
SPICE_OPTIONS = "reltol=1e-4 trtol=1"
# The search integrates with Gear, because with the trapezoidal rule and signoff's start-up file
# 5 of 160 searches of the current-tail cells at tt stalled at the end of a falling clock edge
# and one stopped with a time step too small. Gear moved the other trip points by at most one
# step of the search (0.1 mV).
SEARCH_OPTIONS = f"{SPICE_OPTIONS} method=gear"
HIGH = 0.9                  # of VDD, a settled 1
LOW = 0.1                   # of VDD, a settled 0
FELL = 0.5                  # of VDD, an SR input that set the latch
# A probe within 1 mV of the trip point may leave the SR latch unset, because the decision
# time is only specified from 1 mV of overdrive on.
METASTABLE = 1.0            # mV

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CURRENT = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[munpf]?", re.I)
PROBE = re.compile(rf"probe (\d+) ({NUMBER}) ([01])" + rf" ({NUMBER})" * 6)
FAILURE = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                     r"no such (?:command|vector)|Undefined parameter|Unable to open input file", re.M)

DECK = """\
* input-referred offset of {cell} at tap {tap} ({tap_v:.3f} V), binary search on VIN
.include "{header}"
.include "{netlist}"
.option {options}
.param tap_v={tap_v:.4f} offset_mv=0 vref_start={tap_v:.4f}
Xdut {nodes} {cell}
Vdd VDD 0 {{vdd}}
Vclk CLK 0 pulse(0 {{vdd}} {first_ns:g}n 20p 20p 1.98n {period_ns:g}n)
Vtap TAP 0 {{tap_v}}
Rtap TAP VREF {tap_resistance:g}
Ctap VREF 0 {tap_capacitance:g}
Vin SRC 0 {{tap_v + offset_mv * 1m}}
Rin SRC VIN {input_resistance:g}
{extra}.ic v(VREF)={{vref_start}}
.control
set num_threads=1
let low = {low:g}
let high = {high:g}
let probes = {probes}
let step = 0
while step lt probes
  if step eq 0
    let probe = low
  end
  if step eq 1
    let probe = high
  end
  if step gt 1
    let probe = (low + high) / 2
  end
  alterparam offset_mv = $&probe
  reset
  save v(t) v(tb) v(vdd) v(vref) v(xdut.sa) v(xdut.sb) v(xdut.oa) v(xdut.ob)
  tran {step_ps:g}p {stop_ns:g}n 0 {max_step_ps:g}p
  meas tran sa_min min v(xdut.sa) from={edge_ns:g}n to={stop_ns:g}n
  meas tran sb_min min v(xdut.sb) from={edge_ns:g}n to={stop_ns:g}n
  meas tran oa_end find v(xdut.oa) at={fall_ns:g}n
  meas tran ob_end find v(xdut.ob) at={fall_ns:g}n
  let last = length(v(t)) - 1
  let supply = v(vdd)[last]
  let t_end = v(t)[last] / supply
  let tb_end = v(tb)[last] / supply
  let sa_low = sa_min / supply
  let sb_low = sb_min / supply
  let oa_level = oa_end / supply
  let ob_level = ob_end / supply
  let decided = oa_end lt ob_end
  let set_t = sa_low lt {fell}
  let fallen = set_t + (sb_low lt {fell})
  let latched = t_end gt tb_end
  let clean = ((t_end gt {one}) and (tb_end lt {zero})) or ((tb_end gt {one}) and (t_end lt {zero}))
  let settled = clean and (fallen eq 1) and (set_t eq latched) and (set_t eq decided)
  let vref_end = v(vref)[last]
  echo "probe $&step $&probe $&decided $&t_end $&tb_end $&sa_low $&sb_low $&oa_level $&ob_level"
  set decision = "$&decided"
  set settled = "$&settled"
  set vref_end = "$&vref_end"
  setplot const
  destroy all
  let decision = $decision
  let settled = $settled
  if step eq 0
    let first = decision
    let first_settled = settled
  end
  if step gt 1
    if decision eq 1
      let high = probe
    else
      let low = probe
    end
  end
  if step eq 1
    if (first eq 1) or (decision eq 0) or (first_settled eq 0) or (settled eq 0)
      let step = probes
    end
  end
  alterparam vref_start = $vref_end
  let step = step + 1
end
echo "search end"
.endc
.end
"""


class MeasureError(RuntimeError):
    pass


def check_tap(tap):
    if isinstance(tap, bool) or not isinstance(tap, int) or not 1 <= tap <= TAPS:
        raise MeasureError(f"tap must be an integer from 1 to {TAPS}, got {tap!r}")


def tap_voltage(tap):
    check_tap(tap)
    return LADDER_BOTTOM + tap * LSB


def tap_resistance(tap):
    """Thevenin resistance (Ohm) of the ladder at a tap."""
    check_tap(tap)
    return SEGMENT_RESISTANCE * tap * (TAPS + 1 - tap) / (TAPS + 1)


def instance(nodes=NODES, extra_lines=()):
    """The instance's node list, checked against the nets of the deck and its extra lines."""
    nodes, extra_lines = list(nodes), list(extra_lines)
    if garbled := [node for node in nodes if not isinstance(node, str) or not re.fullmatch(r"\w+", node)]:
        raise MeasureError(f"{', '.join(map(repr, garbled))} is not a node name")
    if len(set(map(str.upper, nodes))) != len(nodes):
        raise MeasureError(f"the node list {' '.join(nodes)} repeats a node")
    if missing := [node for node in NODES if node.upper() not in map(str.upper, nodes)]:
        raise MeasureError(f"the node list {' '.join(nodes)} lacks {', '.join(missing)}")
    if broken := [line for line in extra_lines if not isinstance(line, str) or "\n" in line or not line.strip()]:
        raise MeasureError(f"{broken[0]!r} is not a single deck line")
    fed = {token.upper() for line in extra_lines for token in line.split()[1:]}
    if unfed := [node for node in nodes if node.upper() not in NODES and node.upper() not in fed]:
        raise MeasureError(f"no extra deck line feeds {', '.join(unfed)}")
    return " ".join(nodes)


def bias_feed(cell, ibias=IBIAS, supply="VDD", source="0"):
    """Deck lines that drive ibias from source into the IBIAS port of one bias line cell.

    The cell's ports are IBIAS BIASP VDD VSS, and IBIAS is the line that an nfet comparator's
    BIAS port takes. ibias is a positive SPICE value (10u) or a brace expression ({ibias}).
    """
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z_]\w*", cell):
        raise MeasureError(f"{cell!r} is not a subcircuit name")
    text = str(ibias).strip()
    if not (CURRENT.fullmatch(text) and float(re.sub(r"[munpf]$", "", text, flags=re.I)) > 0
            or re.fullmatch(r"\{\w+\}", text)):
        raise MeasureError(f"{ibias!r} is not a positive current")
    for node in (supply, source):
        if not isinstance(node, str) or not re.fullmatch(r"\w+", node):
            raise MeasureError(f"{node!r} is not a node name")
    return [f"Ibias {source} IBIAS {text}", f"Xbias IBIAS BIASP {supply} 0 {cell}"]


def halvings(span=SPAN, resolution=RESOLUTION):
    """Halvings that bring a bracket of +-span within the resolution."""
    if not span > 0 or not resolution > 0:
        raise MeasureError(f"span and resolution must be positive, got {span!r} and {resolution!r}")
    return max(math.ceil(math.log2(2 * span / resolution) - 1e-9), 0)


def deck(cell, tap, header, netlist, span=SPAN, resolution=RESOLUTION, cycles=CYCLES, nodes=NODES,
         extra_lines=()):
    if not re.fullmatch(r"[A-Za-z_]\w*", cell):
        raise MeasureError(f"{cell!r} is not a subcircuit name")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, got {cycles!r}")
    edge = FIRST_EDGE + (cycles - 1) * PERIOD
    # Each probe ends one reset phase before where its next rising edge would be, so the next
    # probe can take up the tap's ripple where this one left it.
    stop = cycles * PERIOD
    return DECK.format(
        cell=cell, tap=tap, tap_v=tap_voltage(tap), header=header, netlist=netlist, options=SEARCH_OPTIONS,
        first_ns=FIRST_EDGE * 1e9, period_ns=PERIOD * 1e9, tap_resistance=tap_resistance(tap),
        tap_capacitance=TAP_CAPACITANCE, input_resistance=INPUT_RESISTANCE, nodes=instance(nodes, extra_lines),
        extra="".join(line + "\n" for line in extra_lines), low=-span, high=span,
        probes=2 + halvings(span, resolution),
        step_ps=STEP * 1e12, stop_ns=stop * 1e9, max_step_ps=MAX_STEP * 1e12, edge_ns=edge * 1e9,
        fall_ns=(edge + EVALUATION) * 1e9, fell=FELL, one=HIGH, zero=LOW)


# JUDGING

class Probe(NamedTuple):
    offset: float           # mV, VIN minus the tap
    decision: int           # the side the latch took by the end of the evaluation phase
    settled: bool           # only that side's SR input fell after the last rising edge, and T and TB followed
    levels: str


def parse(log):
    """Every probe of a log, in order."""
    probes = []
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("probe"):
            continue
        match = PROBE.fullmatch(line)
        if not match:
            raise MeasureError(f"garbled probe line: {line!r}")
        index, offset, decision = int(match[1]), float(match[2]), int(match[3])
        t_end, tb_end, sa_low, sb_low, oa_level, ob_level = map(float, match.groups()[3:])
        where = f"probe {index} at {offset:+.4f} mV"
        if index != len(probes):
            raise MeasureError(f"probe {len(probes)} is missing, the next line is {line!r}")
        if decision != int(oa_level < ob_level):
            raise MeasureError(f"{where}: the decision {decision} disagrees with OA at {oa_level:.3f} "
                               f"and OB at {ob_level:.3f} of VDD")
        fell = sa_low < FELL
        clean = max(t_end, tb_end) > HIGH and min(t_end, tb_end) < LOW
        settled = clean and fell != (sb_low < FELL) and int(fell) == int(t_end > tb_end) == decision
        levels = (f"SA and SB fell to {sa_low:.3f} and {sb_low:.3f} of VDD, "
                  f"T and TB end at {t_end:.3f} and {tb_end:.3f} of VDD")
        probes.append(Probe(offset, decision, settled, levels))
    if not re.search(r"^search end\s*$", log, re.M):
        raise MeasureError(f"the search did not finish, after {len(probes)} probe lines")
    return probes


def judge(probes, span=SPAN, resolution=RESOLUTION):
    """Trip point (mV) from the probes of one search."""
    if len(probes) < 2:
        raise MeasureError(f"the log holds {len(probes)} probe lines, and the bracket alone needs 2")
    low, high = probes[:2]
    if not (math.isclose(low.offset, -span, abs_tol=1e-6) and math.isclose(high.offset, span, abs_tol=1e-6)):
        raise MeasureError(f"the bracket ends are {low.offset:+g} and {high.offset:+g} mV, "
                           f"not {-span:+g} and {span:+g} mV")
    for index, probe in enumerate(probes[:2]):
        if not probe.settled:
            raise MeasureError(f"the comparator did not decide at the bracket end {probe.offset:+g} mV "
                               f"(probe {index}: {probe.levels})")
    ends = (low.decision, high.decision)
    if ends == (0, 0):
        raise MeasureError(f"both bracket ends decide 0: the trip point lies above {span:+g} mV, "
                           "or the comparator never flips")
    if ends == (1, 1):
        raise MeasureError(f"both bracket ends decide 1: the trip point lies below {-span:+g} mV, "
                           "or the comparator always says 1")
    if ends == (1, 0):
        raise MeasureError(f"the comparator flips the wrong way, 1 at {-span:+g} mV and 0 at {span:+g} mV")
    expected = 2 + halvings(span, resolution)
    if len(probes) != expected:
        raise MeasureError(f"the log holds {len(probes)} probe lines, not {expected}")
    below = max(probe.offset for probe in probes if probe.decision == 0)
    above = min(probe.offset for probe in probes if probe.decision == 1)
    for index, probe in enumerate(probes):
        if probe.decision == 1 and probe.offset <= below or probe.decision == 0 and probe.offset >= above:
            raise MeasureError(f"probe {index} at {probe.offset:+.4f} mV decided {probe.decision}, which no single "
                               f"trip point allows (0 up to {below:+.4f} mV, 1 from {above:+.4f} mV)")
    if above - below > resolution + 1e-9:
        raise MeasureError(f"the search ended {above - below:.4f} mV wide, over the {resolution:g} mV resolution")
    trip = (below + above) / 2
    for index, probe in enumerate(probes):
        if not probe.settled and abs(probe.offset - trip) > METASTABLE:
            raise MeasureError(f"the comparator did not decide at {probe.offset:+.4f} mV, "
                               f"{probe.offset - trip:+.4f} mV from its trip point (probe {index}: {probe.levels})")
    return trip


# RUN

def measure(cell, tap, header, netlist, folder, span=SPAN, resolution=RESOLUTION, cycles=CYCLES, environment=None,
            nodes=NODES, extra_lines=()):
    """Trip point (mV) of one sample, from one ngspice run in folder."""
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"no file {path}")
    path = folder / "offset.sp"
    path.write_text(deck(cell, tap, Path(header).resolve(), Path(netlist).resolve(), span, resolution, cycles,
                         nodes, extra_lines))
    log_path = folder / "offset.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {log_path}")
    if failure := FAILURE.search(log):
        line = log[failure.start():].split("\n", 1)[0].strip()
        raise MeasureError(f"ngspice: {line}; see {log_path}")
    try:
        return judge(parse(result.stdout), span, resolution)
    except MeasureError as error:
        raise MeasureError(f"{error}; see {log_path}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spryflash.measure.offset")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--tap", type=int, required=True)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--span", type=float, default=SPAN, help="mV each side of the tap")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--nodes", nargs="+", help="the instance's nodes in port order")
    parser.add_argument("--line", action="append", default=[], help="an extra deck line, such as a bias source")
    parser.add_argument("--bias", metavar="CELL", help="feed the BIAS port from one instance of this bias line")
    parser.add_argument("--ibias", default=os.environ.get("SIGNOFF_IBIAS", IBIAS), help="current into the bias line")
    arguments = parser.parse_args(argv)
    if not arguments.header or not arguments.netlist:
        parser.error("give --header and --netlist, or run under signoff")
    nodes = arguments.nodes or list(BIASED_NODES if arguments.bias else NODES)
    try:
        lines = [*arguments.line, *(bias_feed(arguments.bias, arguments.ibias) if arguments.bias else [])]
        trip = measure(arguments.cell, arguments.tap, arguments.header, arguments.netlist, arguments.dir,
                       span=arguments.span, cycles=arguments.cycles, nodes=nodes, extra_lines=lines)
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {trip:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
