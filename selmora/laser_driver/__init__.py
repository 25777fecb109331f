"""The predistorting laser-driver output stage, drawn from selmora's primitives."""

from .block import cells, layouts

__all__ = ["cells", "layouts"]
