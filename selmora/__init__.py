"""Selmora: SKY130 thick-oxide layout primitives and the laser-driver output stage."""

from .cell import Cell, Device
from .mos import mos
from .pair import pair
from .ring import ptap_ring

__all__ = ["Cell", "Device", "mos", "pair", "ptap_ring"]
