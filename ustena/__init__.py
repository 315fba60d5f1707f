"""Matched SKY130 layout primitives drawn with Magic's device generators and klayout.db."""

from .caparray import CapArray
from .device import Device
from .guardring import GuardRing
from .mirror import Mirror
from .pair import Pair
from .resarray import ResArray
from .route import Route
from .switch import Switch

__all__ = ["Device", "Pair", "Mirror", "CapArray", "ResArray", "Switch", "GuardRing", "Route"]
