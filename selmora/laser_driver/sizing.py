"""The one parameter set of the laser-driver block: sizing/laser_driver.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "sizing" / "laser_driver.toml"


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    width: float
    length: float
    fingers: int

    def times(self, factor):
        fingers = self.fingers * factor
        if fingers != int(fingers) or fingers < 1:
            raise SizingError(f"{self.fingers} fingers times {factor} is not a whole number of fingers")
        return Size(self.width, self.length, int(fingers))


class Sizing:
    """Read access to one table of the sizing file, with errors that name the key."""

    def __init__(self, tables, where="sizing"):
        self.tables = tables
        self.where = where

    def table(self, name):
        if name not in self.tables or not isinstance(self.tables[name], dict):
            raise SizingError(f"{self.where} has no table [{name}]")
        return Table(self.tables[name], f"{self.where} [{name}]")


class Table:
    def __init__(self, values, where):
        self.values = values
        self.where = where

    def _get(self, key):
        if key not in self.values:
            raise SizingError(f"{self.where} has no key {key}")
        return self.values[key]

    def device(self, key):
        value = self._get(key)
        if (not isinstance(value, list) or len(value) != 3
                or not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value[:2])
                or type(value[2]) is not int or value[2] < 1 or min(value[:2]) <= 0):
            raise SizingError(f"{self.where} {key} must be [width, length, fingers], not {value!r}")
        return Size(float(value[0]), float(value[1]), value[2])

    def pair(self, key):
        value = self._get(key)
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0 for item in value)):
            raise SizingError(f"{self.where} {key} must be [width, length], not {value!r}")
        return float(value[0]), float(value[1])

    def number(self, key, least=0.0):
        value = self._get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= least:
            raise SizingError(f"{self.where} {key} must be a number above {least}, not {value!r}")
        return float(value)

    def whole(self, key, least=1):
        value = self._get(key)
        if type(value) is not int or value < least:
            raise SizingError(f"{self.where} {key} must be a whole number of at least {least}, not {value!r}")
        return value


def load(path=SIZING):
    path = Path(path)
    try:
        tables = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    return Sizing(tables, str(path))
