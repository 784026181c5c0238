from .devicepair import DevicePair
from .logiccell import LogicCell
from .guardring import GuardRing, RingedDevice
from .mos import ParameterError

__all__ = ["DevicePair", "GuardRing", "LogicCell", "RingedDevice", "ParameterError"]
