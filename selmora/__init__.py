"""Selmora: SKY130 thick-oxide layout primitives and the laser-driver output stage."""

from .cell import Cell, Device
from .dac import binary_array
from .isolation import deep_nwell, isolated_pair
from .mirror import mirror
from .mos import mos
from .pair import pair
from .ring import nwell_ring, ptap_ring

__all__ = ["Cell", "Device", "binary_array", "deep_nwell", "isolated_pair", "mirror", "mos", "nwell_ring", "pair",
           "ptap_ring"]
