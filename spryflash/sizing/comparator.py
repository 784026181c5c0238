import math
from dataclasses import asdict, dataclass, fields, replace
from functools import lru_cache

import numpy as np
from scipy.linalg import eigh_tridiagonal
from scipy.optimize import brentq

from .devices import FLAVOURS, WMIN, Device
from .kit import BOLTZMANN, avt_mv_um, check_flavour, device_model

# OPERATING CONDITIONS
VDD = 1.8                       # V
CLOCK = 250e6                   # Hz
EVALUATION = 2e-9               # s, CLK high
RESET = 2e-9                    # s, CLK low
LADDER_BOTTOM = 0.55            # V
LSB = 0.025                     # V
TAPS = 31
CORNERS = ("tt", "ss", "ff")
REPORT_TAPS = (1, 16, 31)

# TARGETS
OFFSET_TARGET = 3e-3            # V, sigma at the worst tap
DECISION_TARGET = 1.5e-9        # s, at OVERDRIVE
OVERDRIVE = 1e-3                # V
OFFSET_CORNER = "tt"
DECISION_CORNER = "ss"
WIDE_TAPS = 3                   # lowest taps, served by the wide variant

# EQUATION CONSTANTS
INTEGRATION_SWING = 0.4         # V, nominal fall of X and Y before M3/M4 conduct
ROUTING_CAPACITANCE = 1e-15     # F per internal node, pre-layout allowance
TAIL_CURRENT_LOSS = 0.1         # share of the tap 1 pair current the wide tail may cost
SWITCH_SETTLING = 10            # precharge time constants within the reset phase
DECISION_SHORTFALL = 0.1        # accepted excess over the best reachable decision time

# GRIDS AND LIMITS
PAIR_LENGTH = 0.5               # um
LATCH_LENGTH = 0.15             # um
SWITCH_LENGTH = 0.15            # um
MAX_FINGER_WIDTH = 5.5          # um, a short row keeps the drain buses short
WIDTH_GRID = 0.5                # um, total width of a device
MANUFACTURING_GRID = 0.01       # um, finger widths; the layout centres every finger on the 5 nm grid
MAX_PAIR_WIDTH = 64.0           # um
NAND_N_WIDTH = 1.0              # um
NAND_P_WIDTH = 1.0              # um
BUFFER_N_WIDTH = 1.0            # um
BUFFER_P_WIDTH = 1.0            # um
LATCH_SHARES = (0.3, 0.4, 0.5, 0.6, 0.7)   # latch sigma over the offset target
TAIL_WIDTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0)   # um
SETTLE_STEPS = 12

VARIANTS = ("narrow", "wide")


# CHECKS

def check_tap(tap):
    if isinstance(tap, bool) or not isinstance(tap, (int, np.integer)) or not 1 <= tap <= TAPS:
        raise ValueError(f"tap must be an integer from 1 to {TAPS}, got {tap!r}")


def check_corner(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {CORNERS}")


def check_variant(variant):
    if variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant!r}, expected one of {VARIANTS}")


def check_positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value!r}")


def check_device(part):
    check_flavour(part.flavour)
    check_positive(w=part.w, l=part.l)
    if part.w < WMIN - 1e-9:
        raise ValueError(f"finger width {part.w} um is below the minimum {WMIN} um")
    if part.l < FLAVOURS[part.flavour]["lmin"] - 1e-9:
        raise ValueError(f"length {part.l} um is below the minimum of {part.flavour}")
    fingers = part.fingers
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers must be an even integer of at least 2, got {part.fingers!r}")


@dataclass(frozen=True)
class ComparatorSizes:
    input_pair: Device          # M1/M2
    tail: Device                # M0
    latch_n: Device             # M3/M4
    latch_p: Device             # M5/M6
    precharge_out: Device       # M7/M8
    precharge_int: Device       # M9/M10
    nand_n: Device
    nand_p: Device
    buffer_n: Device            # two inverters on each output, ahead of the SR latch
    buffer_p: Device

    def __post_init__(self):
        for field in fields(self):
            check_device(getattr(self, field.name))


def tap_voltage(tap):
    check_tap(tap)
    return LADDER_BOTTOM + tap * LSB


def device(flavour, width, l):
    """Device of at least the given total width (um), in the fewest even fingers that fit.

    The finger width is rounded up to the grid, and the length (um) is raised to the
    flavour's minimum where it is shorter.
    """
    check_flavour(flavour)
    check_positive(width=width, l=l)
    l = max(l, FLAVOURS[flavour]["lmin"])
    width = max(math.ceil(width / WIDTH_GRID - 1e-9) * WIDTH_GRID, 2 * WMIN)
    fingers = 2
    while True:
        finger = math.ceil(width / fingers / MANUFACTURING_GRID - 1e-9) * MANUFACTURING_GRID
        if finger < WMIN - 1e-9:
            width += WIDTH_GRID
            fingers = 2
            continue
        if finger <= MAX_FINGER_WIDTH + 1e-9:
            return Device(flavour, round(finger, 4), l, fingers)
        fingers += 2


# PAIR OPERATING POINT

def pair_current(tap, corner, width=1.0, source_v=0.0):
    """Drain current (A) of one pair device of the given width (um), its drain mid-integration."""
    check_corner(corner)
    check_positive(width=width)
    model = device_model("nfet_01v8_lvt", corner, PAIR_LENGTH)
    gate = tap_voltage(tap)
    drain = VDD - INTEGRATION_SWING / 2
    return float(model.current(gate - source_v, drain - source_v, source_v, width))


def pair_gm_id(tap, corner, source_v=0.0):
    """gm/Id (1/V) of the pair at a tap with its source at source_v (V)."""
    check_corner(corner)
    model = device_model("nfet_01v8_lvt", corner, PAIR_LENGTH)
    gate = tap_voltage(tap)
    drain = VDD - INTEGRATION_SWING / 2
    return float(model.gm_id(gate - source_v, drain - source_v, source_v))


@lru_cache(maxsize=None)
def _operating_point(sizes, tap, corner):
    tail = device_model(sizes.tail.flavour, corner, sizes.tail.l)

    def balance(source):
        pair = 2 * pair_current(tap, corner, sizes.input_pair.width, source)
        return pair - float(tail.current(VDD, source, 0.0, sizes.tail.width))

    source = brentq(balance, 0.0, tap_voltage(tap), xtol=1e-7)
    return {
        "tail_v": source,
        "current_a": pair_current(tap, corner, sizes.input_pair.width, source),
        "gm_id": pair_gm_id(tap, corner, source),
    }


def operating_point(sizes, tap, corner):
    """Tail node voltage (V), current of one pair device (A) and its gm/Id (1/V) while integrating."""
    check_tap(tap)
    check_corner(corner)
    return dict(_operating_point(sizes, tap, corner))


@lru_cache(maxsize=None)
def _phase_swings(sizes, tap, corner):
    current = _operating_point(sizes, tap, corner)["current_a"]
    latch_n = device_model(sizes.latch_n.flavour, corner, sizes.latch_n.l)
    latch_p = device_model(sizes.latch_p.flavour, corner, sizes.latch_p.l)

    def n_excess(node):
        return float(latch_n.current(VDD - node, VDD - node, node, sizes.latch_n.width)) - current

    def p_excess(node):
        return float(latch_p.current(VDD - node, VDD - node, 0.0, sizes.latch_p.width)) - current

    swings = {}
    for name, excess in (("integration_v", n_excess), ("output_v", p_excess)):
        swings[name] = VDD if excess(0.0) < 0 else VDD - brentq(excess, 0.0, VDD, xtol=1e-6)
    return swings


def phase_swings(sizes, tap, corner):
    """Fall (V) of X/Y until M3/M4 carry the pair current, and of the outputs until M5/M6 do."""
    check_tap(tap)
    check_corner(corner)
    return dict(_phase_swings(sizes, tap, corner))


def integration_gain(gm_id, swing=INTEGRATION_SWING):
    """A_int from the pair's gm/Id (1/V) and the integration swing (V)."""
    check_positive(gm_id=gm_id, swing=swing)
    return gm_id * swing


def pair_integration_gain(sizes, tap, corner):
    # Use the swing from the fitted devices, not INTEGRATION_SWING. M3/M4 carry the pair
    # current only once X/Y are a threshold with body effect below VDD, which is 1.1 V or
    # more at every tap and corner, and the same swing sets the first phase of a decision.
    point = _operating_point(sizes, tap, corner)
    return integration_gain(point["gm_id"], _phase_swings(sizes, tap, corner)["integration_v"])


# CAPACITANCES

@lru_cache(maxsize=None)
def _node_capacitances(sizes, corner):
    def model(part):
        return device_model(part.flavour, corner, part.l)

    def drain(part):
        return model(part).drain_capacitance(part.width)

    def gate(part):
        return model(part).gate_capacitance(part.width, part.l)

    pair = sizes.input_pair
    source_stripes = (pair.fingers + 2) / pair.fingers
    integration = drain(pair) + drain(sizes.latch_n) + drain(sizes.precharge_int) + ROUTING_CAPACITANCE
    output = (drain(sizes.latch_n) + drain(sizes.latch_p) + drain(sizes.precharge_out)
              + gate(sizes.latch_n) + gate(sizes.latch_p) + gate(sizes.buffer_n) + gate(sizes.buffer_p)
              + ROUTING_CAPACITANCE)
    tail = 2 * drain(pair) * source_stripes + drain(sizes.tail) + ROUTING_CAPACITANCE
    clock = gate(sizes.tail) + 2 * gate(sizes.precharge_out) + 2 * gate(sizes.precharge_int)
    buffer = (drain(sizes.buffer_n) + drain(sizes.buffer_p) + gate(sizes.buffer_n) + gate(sizes.buffer_p)
              + ROUTING_CAPACITANCE)
    return {"integration_f": integration, "output_f": output, "tail_f": tail, "clock_f": clock,
            "buffer_f": buffer}


def node_capacitances(sizes, corner):
    """Capacitance (F) of one integration node, one output node, the tail node and the clock load."""
    check_corner(corner)
    return dict(_node_capacitances(sizes, corner))


# OFFSET

def pair_offset(avt, w, l):
    """Sigma (V) of the difference of a matched pair, from the per-device A_VT (mV um) of the kit."""
    check_positive(avt=avt, w=w, l=l)
    return math.sqrt(2) * avt * 1e-3 / math.sqrt(w * l)


def offset_terms(sizes, tap, corner=OFFSET_CORNER):
    """Input-referred offset sigma (V) of the pair and of each latch pair at a tap."""
    check_tap(tap)
    check_corner(corner)
    gain = pair_integration_gain(sizes, tap, corner)
    terms = {}
    for name in ("input_pair", "latch_n", "latch_p"):
        part = getattr(sizes, name)
        sigma = pair_offset(avt_mv_um(part.flavour), part.width, part.l)
        terms[name] = sigma if name == "input_pair" else sigma / gain
    return terms


def offset_sigma(sizes, tap, corner=OFFSET_CORNER):
    """Input-referred offset sigma (V) at a tap."""
    return math.sqrt(sum(value ** 2 for value in offset_terms(sizes, tap, corner).values()))


# NOISE

def pair_gamma(tap, corner, source_v=0.0):
    """Channel noise factor of the pair, from n/2 in weak to 2n/3 in strong inversion."""
    model = device_model("nfet_01v8_lvt", corner, PAIR_LENGTH)
    ratio = 1 / (model.n * model.thermal_voltage * pair_gm_id(tap, corner, source_v))
    inversion = max(ratio * (ratio - 1), 0.0)
    return model.n * (0.5 + inversion / (6 * (1 + inversion)))


def integration_noise(gm_id, capacitance, swing=INTEGRATION_SWING, gamma=2 / 3, temperature_c=27.0):
    """Input-referred rms noise (V) of the pair integrating onto X and Y."""
    check_positive(gm_id=gm_id, capacitance=capacitance, swing=swing, gamma=gamma)
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(4 * kt * gamma / (gm_id * capacitance * swing))


def precharge_noise(capacitance, gain, temperature_c=27.0):
    """kT/C left on X and Y by their precharge switches, referred to the input (V rms)."""
    check_positive(capacitance=capacitance, gain=gain)
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(2 * kt / capacitance) / gain


def latch_noise(capacitance, gain, gamma=1.0, temperature_c=27.0):
    """Noise of the regenerating outputs, referred to the input (V rms)."""
    check_positive(capacitance=capacitance, gain=gain, gamma=gamma)
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(2 * gamma * kt / capacitance) / gain


def noise_terms(sizes, tap, corner=OFFSET_CORNER):
    """Input-referred rms noise (V) of integration, precharge and latch at a tap."""
    point = operating_point(sizes, tap, corner)
    nodes = node_capacitances(sizes, corner)
    swing = phase_swings(sizes, tap, corner)["integration_v"]
    temperature = device_model("nfet_01v8_lvt", corner, PAIR_LENGTH).temperature_c
    gamma = pair_gamma(tap, corner, point["tail_v"])
    gain = integration_gain(point["gm_id"], swing)
    return {
        "integration": integration_noise(point["gm_id"], nodes["integration_f"], swing, gamma, temperature),
        "precharge": precharge_noise(nodes["integration_f"], gain, temperature),
        "latch": latch_noise(nodes["output_f"], gain, temperature_c=temperature),
    }


def noise_rms(sizes, tap, corner=OFFSET_CORNER):
    """Input-referred rms noise (V) at a tap."""
    return math.sqrt(sum(value ** 2 for value in noise_terms(sizes, tap, corner).values()))


# DECISION TIME

def gm_at_current(part, corner, current):
    """Transconductance (S) of a device carrying the given current (A) in saturation."""
    check_positive(current=current)
    model = device_model(part.flavour, corner, part.l)
    drain = VDD / 2

    def excess(vgs):
        return float(model.current(vgs, drain, 0.0, part.width)) - current

    vgs = VDD if excess(VDD) < 0 else brentq(excess, -0.5, VDD, xtol=1e-6)
    return model.gm_id(vgs, drain) * float(model.current(vgs, drain, 0.0, part.width))


def decision_terms(sizes, tap, corner, overdrive=OVERDRIVE):
    """Integration, output fall and regeneration times (s) at an overdrive (V)."""
    check_positive(overdrive=overdrive)
    point = operating_point(sizes, tap, corner)
    nodes = node_capacitances(sizes, corner)
    swings = phase_swings(sizes, tap, corner)
    current = point["current_a"]
    gain = integration_gain(point["gm_id"], swings["integration_v"])
    gm_latch = gm_at_current(sizes.latch_n, corner, current) + gm_at_current(sizes.latch_p, corner, current)
    return {
        "integration": nodes["integration_f"] * swings["integration_v"] / current,
        # X and Y follow the outputs down through M3/M4, so both nodes discharge
        "output_fall": (nodes["integration_f"] + nodes["output_f"]) * swings["output_v"] / current,
        "regeneration": nodes["output_f"] / gm_latch * max(math.log(VDD / 2 / (gain * overdrive)), 0.0),
    }


def decision_time(sizes, tap, corner, overdrive=OVERDRIVE):
    """Time (s) from the rising clock edge until the outputs part by VDD/2."""
    return sum(decision_terms(sizes, tap, corner, overdrive).values())


# ENERGY

def energy_terms(sizes, tap, corner=OFFSET_CORNER):
    """Energy (J) drawn from VDD per decision by the nodes, the tail node, the pair channel and the clock."""
    nodes = node_capacitances(sizes, corner)
    point = operating_point(sizes, tap, corner)
    swing = phase_swings(sizes, tap, corner)["output_v"]
    regeneration = decision_terms(sizes, tap, corner)["regeneration"]
    pair = device_model("nfet_01v8_lvt", corner, PAIR_LENGTH)

    # the losing output falls with the winner until the latch parts them
    dip = min(swing + point["current_a"] * regeneration / nodes["output_f"], VDD)
    tail_rise = max(tap_voltage(tap) - pair.vt0, 0.0)
    overdrive = max(tap_voltage(tap) - pair.vt0 - pair.n * point["tail_v"], 0.0)
    channel = 2 * pair.cox * sizes.input_pair.width * sizes.input_pair.l * 1e-12 * overdrive
    return {
        "nodes": VDD * (2 * nodes["integration_f"] * VDD + nodes["output_f"] * (VDD + dip)),
        "tail": VDD * nodes["tail_f"] * tail_rise,
        "channel": VDD * channel,
        "clock": VDD ** 2 * nodes["clock_f"],
        "buffers": 2 * VDD ** 2 * nodes["buffer_f"],   # both buffer nodes of the deciding side
    }


def energy(sizes, tap, corner=OFFSET_CORNER, clock=True):
    """Energy (J) per decision from VDD, with or without the clock gate load."""
    terms = energy_terms(sizes, tap, corner)
    if not clock:
        terms.pop("clock")
    return sum(terms.values())


# LADDER

def _check_segments(segments):
    if isinstance(segments, bool) or not isinstance(segments, (int, np.integer)) or segments < 2:
        raise ValueError(f"segments must be an integer of at least 2, got {segments!r}")


def ladder_time_constant(r_segment, c_tap, segments=32):
    """Slowest time constant (s) of the decoupled ladder, R_total C_total / pi^2."""
    check_positive(r_segment=r_segment, c_tap=c_tap)
    _check_segments(segments)
    return r_segment * segments * c_tap * (segments - 1) / math.pi ** 2


def ladder_time_constant_exact(r_segment, c_tap, segments=32):
    """Slowest time constant (s) of the ladder from the eigenvalues of its RC network."""
    check_positive(r_segment=r_segment, c_tap=c_tap)
    _check_segments(segments)
    taps = segments - 1
    rate = 1 / (r_segment * c_tap)
    if taps == 1:
        return 1 / (2 * rate)
    diagonal = np.full(taps, 2 * rate)
    off_diagonal = np.full(taps - 1, -rate)
    slowest = eigh_tridiagonal(diagonal, off_diagonal, eigvals_only=True, select="i", select_range=(0, 0))
    return float(1 / slowest[0])


# SWITCHES

def on_resistance(flavour, corner, width, l=SWITCH_LENGTH):
    """Resistance (Ohm) of a fully driven switch of the given width (um) at a small drain voltage."""
    check_positive(width=width)
    model = device_model(flavour, corner, l)
    step = 0.01
    conductance = (model.current(VDD, 2 * step, 0.0, width) - model.current(VDD, step, 0.0, width)) / step
    return 1 / float(conductance)


def switch_width(flavour, capacitance, l=SWITCH_LENGTH):
    """Width (um) of a precharge switch that settles its node well within the reset phase at ss."""
    check_positive(capacitance=capacitance)
    resistance_um = on_resistance(flavour, DECISION_CORNER, 1.0, l)
    return max(resistance_um * capacitance * SWITCH_SETTLING / RESET, 2 * WMIN)


# SIZING

def served_taps(variant):
    check_variant(variant)
    return range(1, WIDE_TAPS + 1) if variant == "wide" else range(WIDE_TAPS + 1, TAPS + 1)


def worst_offset_tap(sizes, taps, corner=OFFSET_CORNER):
    return max(taps, key=lambda tap: offset_sigma(sizes, tap, corner))


def latch_widths(sizes, tap, share):
    """Latch widths (um) that hold the latch share of offset at a tap with the least gate area."""
    gain = pair_integration_gain(sizes, tap, OFFSET_CORNER)
    budget = share * OFFSET_TARGET * 1e3
    n_term = math.sqrt(2) * avt_mv_um("nfet_01v8") / gain
    p_term = math.sqrt(2) * avt_mv_um("pfet_01v8") / gain
    # for a fixed quadrature sum the total area is least with each area in proportion to its term
    n_area = n_term * (n_term + p_term) / budget ** 2
    p_area = p_term * (n_term + p_term) / budget ** 2
    return n_area / LATCH_LENGTH, p_area / LATCH_LENGTH


def pair_width_for_offset(sizes, tap):
    """Smallest pair width (um) on the grid that meets the offset target at a tap."""
    width = sizes.input_pair.width
    for _ in range(4):
        trial = replace(sizes, input_pair=device("nfet_01v8_lvt", width, PAIR_LENGTH))
        terms = offset_terms(trial, tap)
        latch = math.hypot(terms["latch_n"], terms["latch_p"])
        if latch >= OFFSET_TARGET:
            raise ValueError(f"the latch alone exceeds the offset target at tap {tap}")
        sigma = math.sqrt(OFFSET_TARGET ** 2 - latch ** 2)
        width = 2 * (avt_mv_um("nfet_01v8_lvt") * 1e-3 / sigma) ** 2 / PAIR_LENGTH
    while width <= MAX_PAIR_WIDTH:
        trial = replace(sizes, input_pair=device("nfet_01v8_lvt", width, PAIR_LENGTH))
        if offset_sigma(trial, tap) <= OFFSET_TARGET:
            return trial.input_pair.width
        width = trial.input_pair.width + WIDTH_GRID
    raise ValueError(f"no pair width up to {MAX_PAIR_WIDTH} um meets the offset target at tap {tap}")


def pair_width_for_decision(sizes, tap=1):
    """Smallest pair width (um) on the grid that decides within the target, or nearly the fastest."""
    widths = np.arange(2 * WIDTH_GRID, MAX_PAIR_WIDTH + 1e-9, WIDTH_GRID)
    times = []
    for width in widths:
        trial = replace(sizes, input_pair=device("nfet_01v8_lvt", width, PAIR_LENGTH))
        trial = replace(trial, tail=device("nfet_01v8", tail_width_for_drop(trial), SWITCH_LENGTH))
        times.append(decision_time(trial, tap, DECISION_CORNER))
        if times[-1] <= DECISION_TARGET:
            return float(width)
    # Above a few tens of um the pair's own drain capacitance grows as fast as its current,
    # so no width reaches the target. Take the smallest within the shortfall of the best.
    limit = min(times) * (1 + DECISION_SHORTFALL)
    return float(next(width for width, time in zip(widths, times) if time <= limit))


def tail_width_for_drop(sizes, tap=1):
    """Tail width (um) whose drop at a tap, ss, -40 C, costs TAIL_CURRENT_LOSS of the pair current."""
    model = device_model(sizes.tail.flavour, DECISION_CORNER, sizes.tail.l)
    # in weak inversion the pair current falls as exp(-V_S / U_T)
    drop = -model.thermal_voltage * math.log(1 - TAIL_CURRENT_LOSS)
    current = 2 * pair_current(tap, DECISION_CORNER, sizes.input_pair.width, drop)
    return current / float(model.current(VDD, drop, 0.0, 1.0))


def _start(tail_width=8.0):
    minimum = 2 * WMIN
    return ComparatorSizes(
        input_pair=device("nfet_01v8_lvt", 13.0, PAIR_LENGTH),
        tail=device("nfet_01v8", tail_width, SWITCH_LENGTH),
        latch_n=device("nfet_01v8", minimum, LATCH_LENGTH),
        latch_p=device("pfet_01v8", minimum, LATCH_LENGTH),
        precharge_out=device("pfet_01v8", minimum, SWITCH_LENGTH),
        precharge_int=device("pfet_01v8", minimum, SWITCH_LENGTH),
        nand_n=device("nfet_01v8", NAND_N_WIDTH, SWITCH_LENGTH),
        nand_p=device("pfet_01v8", NAND_P_WIDTH, SWITCH_LENGTH),
        buffer_n=device("nfet_01v8", BUFFER_N_WIDTH, SWITCH_LENGTH),
        buffer_p=device("pfet_01v8", BUFFER_P_WIDTH, SWITCH_LENGTH),
    )


def _settle(sizes, variant, share):
    taps = served_taps(variant)
    worst = max(taps)
    seen = []
    for _ in range(SETTLE_STEPS):
        n_width, p_width = latch_widths(sizes, worst, share)
        sizes = replace(sizes, latch_n=device("nfet_01v8", n_width, LATCH_LENGTH),
                        latch_p=device("pfet_01v8", p_width, LATCH_LENGTH))

        nodes = node_capacitances(sizes, DECISION_CORNER)
        sizes = replace(
            sizes,
            precharge_int=device("pfet_01v8", switch_width("pfet_01v8", nodes["integration_f"]), SWITCH_LENGTH),
            precharge_out=device("pfet_01v8", switch_width("pfet_01v8", nodes["output_f"]), SWITCH_LENGTH))

        width = pair_width_for_offset(sizes, worst)
        if variant == "wide":
            width = max(width, pair_width_for_decision(sizes))
        sizes = replace(sizes, input_pair=device("nfet_01v8_lvt", width, PAIR_LENGTH))
        if variant == "wide":
            sizes = replace(sizes, tail=device("nfet_01v8", tail_width_for_drop(sizes), SWITCH_LENGTH))

        if sizes in seen:
            return sizes
        seen.append(sizes)
    raise ValueError(f"the {variant} sizing did not settle")


def _candidates(variant):
    for share in LATCH_SHARES:
        for tail in TAIL_WIDTHS if variant == "narrow" else (8.0,):
            try:
                yield _settle(_start(tail), variant, share)
            except ValueError:
                continue


@lru_cache(maxsize=None)
def design(variant):
    """Device sizes of the "narrow" or "wide" comparator."""
    check_variant(variant)
    taps = served_taps(variant)
    candidates = list(_candidates(variant))
    if variant == "narrow":
        # A small tail limits the current at the top taps, where the latch share of offset
        # and the noise are worst, so only the decision target at the lowest tap bounds it.
        candidates = [sizes for sizes in candidates
                      if decision_time(sizes, min(taps), DECISION_CORNER) <= DECISION_TARGET]
    if not candidates:
        raise ValueError(f"no {variant} comparator meets the targets")
    chosen = min(candidates, key=lambda sizes: sum(energy(sizes, tap) for tap in taps))
    if offset_sigma(chosen, worst_offset_tap(chosen, taps)) > OFFSET_TARGET * (1 + 1e-6):
        raise ValueError(f"the {variant} comparator misses the offset target at a tap below its top")
    return chosen


# REPORT

def report(variant):
    """Sizes and figures of a variant at taps 1, 16 and 31 and every corner, for the documents."""
    sizes = design(variant)
    taps = served_taps(variant)
    figures = {}
    for corner in CORNERS:
        figures[corner] = {}
        for tap in REPORT_TAPS:
            point = operating_point(sizes, tap, corner)
            figures[corner][tap] = {
                "current_ua": point["current_a"] * 1e6,
                "gm_id": point["gm_id"],
                "integration_gain": pair_integration_gain(sizes, tap, corner),
                "offset_mv": offset_sigma(sizes, tap, corner) * 1e3,
                "noise_mv": noise_rms(sizes, tap, corner) * 1e3,
                "decision_ns": decision_time(sizes, tap, corner) * 1e9,
                "energy_fj": energy(sizes, tap, corner) * 1e15,
                "energy_without_clock_fj": energy(sizes, tap, corner, clock=False) * 1e15,
                "power_uw": energy(sizes, tap, corner) * CLOCK * 1e6,
            }
    worst = worst_offset_tap(sizes, taps)
    lowest = min(taps)
    slowest = decision_time(sizes, lowest, DECISION_CORNER)
    return {
        "variant": variant,
        "taps": [lowest, max(taps)],
        "sizes": {field.name: asdict(getattr(sizes, field.name)) for field in fields(sizes)},
        "capacitances_ff": {name: value * 1e15 for name, value in node_capacitances(sizes, "tt").items()},
        "worst_offset_tap": worst,
        "worst_offset_mv": offset_sigma(sizes, worst) * 1e3,
        "lowest_tap_decision_ns": slowest * 1e9,
        "meets_decision_target": slowest <= DECISION_TARGET,
        "decides_within_evaluation": slowest <= EVALUATION,
        "figures": figures,
    }
