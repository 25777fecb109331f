import importlib
import os

import selmora.bottom
from . import middle
from .sub.leaf import LEAF


def side():
    return importlib.import_module("selmora.side")
