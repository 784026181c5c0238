import json
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .devices import FLAVOURS

KIT = "sky130A"
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"
MISMATCH_FILES = {
    "combined": "libs.tech/combined/continuous/models_global.spice",
    "ngspice": "libs.tech/ngspice/parameters/invariant.spice",
}
MISMATCH_PARAMETERS = {
    "combined": "sw_mm_vth0_sky130_fd_pr__{flavour}",
    "ngspice": "sky130_fd_pr__{flavour}__vth0_slope",
}
TABLE = Path(__file__).with_name("device_table.json")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(RuntimeError):
    pass


def check_flavour(flavour):
    if flavour not in FLAVOURS:
        raise ValueError(f"unknown device flavour {flavour!r}, expected one of {sorted(FLAVOURS)}")


def kit_root(pdk_root=None, kit=KIT):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set and no PDK root was given")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"no kit {kit!r} under PDK root {root}")
    return path


def model_library(pdk_root=None, kit=KIT):
    path = kit_root(pdk_root, kit) / MODEL_LIBRARY
    if not path.is_file():
        raise KitError(f"model library {path} is missing")
    return path


# MISMATCH
# The models add this parameter times a unit Gaussian over sqrt(l*w*mult), l and w in
# um, to the threshold of each device separately. It is therefore A_VT per device in
# V um, and the difference of a matched pair has sqrt(2) times that sigma. The ngspice
# tree gives 13.89 mV um for pfet_01v8_lvt against 10.89 in the combined tree, and the
# combined tree is read by default because we simulate with it.

def avt_mv_um(flavour, pdk_root=None, kit=KIT, tree="combined"):
    """Per-device A_VT (mV um) of a flavour, read from the kit's mismatch model."""
    check_flavour(flavour)
    if tree not in MISMATCH_FILES:
        raise ValueError(f"unknown model tree {tree!r}, expected one of {sorted(MISMATCH_FILES)}")
    path = kit_root(pdk_root, kit) / MISMATCH_FILES[tree]
    if not path.is_file():
        raise KitError(f"mismatch file {path} is missing")
    name = MISMATCH_PARAMETERS[tree].format(flavour=flavour)
    return _read_parameter(str(path), path.stat().st_mtime_ns, name) * 1e3


@lru_cache(maxsize=None)
def _read_parameter(path, modified, name):
    text = Path(path).read_text(errors="replace")
    pattern = re.compile(rf"^\+?\s*(?:\.param\s+)?{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise KitError(f"parameter {name} not found in {path}")
    if len(found) > 1:
        raise KitError(f"parameter {name} is defined {len(found)} times in {path}")
    if not re.fullmatch(NUMBER, found[0]):
        raise KitError(f"parameter {name} in {path} is not a plain number: {found[0]!r}")
    value = float(found[0])
    if not 1e-4 < value < 0.1:
        raise KitError(f"parameter {name} in {path} is {value:g} V um, outside any sensible range")
    return value


# FITTED DEVICE TABLE

def load_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"device table {path} is missing, run python -m spryflash.sizing.fit")
    try:
        contents = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"device table {path} is unreadable: {error}") from None
    if not isinstance(contents, dict) or "devices" not in contents:
        raise KitError(f"device table {path} has no devices")
    return contents


@lru_cache(maxsize=1)
def table():
    return load_table()


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def ekv_current(vg, vs, vd, vt0, n, kp, theta, dibl, w_over_l, temperature_c):
    """Drain current in A of an nfet with every voltage taken from the bulk (a pfet's mirrored)."""
    ut = thermal_voltage(temperature_c)
    vp = (vg - vt0 + dibl * abs(vd - vs)) / n
    forward = _softplus((vp - vs) / (2 * ut)) ** 2
    reverse = _softplus((vp - vd) / (2 * ut)) ** 2
    specific = 2 * n * kp * w_over_l * ut ** 2
    overdrive = 2 * n * ut * forward ** 0.5
    return specific * (forward - reverse) / (1 + theta * overdrive)


def _softplus(x):
    return np.logaddexp(0.0, x)


@dataclass(frozen=True)
class DeviceModel:
    flavour: str
    corner: str
    l: float                # um
    temperature_c: float
    vt0: float              # V
    n: float
    kp: float               # A/V2, mobility times Cox
    theta: float            # 1/V
    dibl: float
    cox: float              # F/m2
    c_gate_width: float     # F/m of width, overlaps less the channel shortening
    c_drain: float          # F/m of width, junction of a shared drain
    c_overlap: float        # F/m of width, gate-drain overlap

    def current(self, vgs, vds, vsb=0.0, w=1.0):
        """Drain current (A) for voltages from the source, magnitudes for a pfet, w in um."""
        return ekv_current(vgs + vsb, vsb, vds + vsb, self.vt0, self.n, self.kp,
                           self.theta, self.dibl, w / self.l, self.temperature_c)

    def gm_id(self, vgs, vds, vsb=0.0, step=1e-4):
        high = self.current(vgs + step, vds, vsb)
        low = self.current(vgs - step, vds, vsb)
        return (math.log(high) - math.log(low)) / (2 * step)

    def gate_capacitance(self, w, l):
        return self.cox * w * l * 1e-12 + self.c_gate_width * w * 1e-6

    def drain_capacitance(self, w):
        return (self.c_drain + self.c_overlap) * w * 1e-6

    @property
    def thermal_voltage(self):
        return thermal_voltage(self.temperature_c)


def device_model(flavour, corner, l, source=None):
    """EKV parameters of a flavour at a corner, interpolated to the length l (um)."""
    if source is None:
        return _cached_model(flavour, corner, float(l))
    return _build_model(flavour, corner, l, source)


@lru_cache(maxsize=None)
def _cached_model(flavour, corner, l):
    return _build_model(flavour, corner, l, table())


def _build_model(flavour, corner, l, source):
    check_flavour(flavour)
    if l < FLAVOURS[flavour]["lmin"] - 1e-9:
        raise ValueError(f"length {l} um is below the minimum {FLAVOURS[flavour]['lmin']} um of {flavour}")
    data = source["devices"]
    if flavour not in data or corner not in data[flavour]:
        raise ValueError(f"no fitted parameters for {flavour} at corner {corner!r}")
    entry = data[flavour][corner]
    # interpolate in 1/L and hold the end values outside the fitted lengths
    fits = sorted(entry["fits"], key=lambda fit: -fit["l"])
    inverse = [1 / fit["l"] for fit in fits]
    values = {key: float(np.interp(1 / l, inverse, [fit[key] for fit in fits]))
              for key in ("vt0", "n", "kp", "theta", "dibl")}

    return DeviceModel(flavour=flavour, corner=corner, l=l, temperature_c=entry["temperature_c"],
                       cox=entry["cox"], c_gate_width=entry["c_gate_width"], c_drain=entry["c_drain"],
                       c_overlap=entry["c_overlap"], **values)
