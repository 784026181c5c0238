from .devicepair import DevicePair
from .ladder import LadderArray
from .mim import MimArray
from .mirror import Mirror
from .pnp import PnpCentroid
from .logiccell import LogicCell
from .guardring import GuardRing, RingedDevice
from .mos import ParameterError

__all__ = ["DevicePair", "GuardRing", "LadderArray", "LogicCell", "MimArray", "Mirror", "ParameterError", "PnpCentroid",
           "RingedDevice"]
