"""The predistorting laser-driver output stage, drawn from selmora's primitives."""

from .block import cells

__all__ = ["cells"]
