"""The block's corners from its limits file, and the ngspice header that loads each one."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "laser_driver.limits.toml"
KIT = "sky130"
LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")

# The settings that the sign-off command gives ngspice for this kit. The models need the
# hsa behaviour, and a run must stay on one thread.
SPICEINIT = "\n".join([
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]) + "\n"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def load_corners(path=LIMITS):
    """Corners of a limits file in the order it lists them, {name: Corner}."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners in {path}: {error}") from None
    kit = table.get("kit")
    if kit != KIT:
        raise CornerError(f"{path} names the kit {kit!r}; we only write headers for {KIT}")

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path} has no [[corner]] entries")
    corners = {}
    for entry in entries:
        corner = _corner(entry, path)
        if corner.name in corners:
            raise CornerError(f"{path} lists corner {corner.name} twice")
        corners[corner.name] = corner
    return corners


def _corner(entry, path):
    if not isinstance(entry, dict):
        raise CornerError(f"{path}: a [[corner]] entry is not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z]\w*", name):
        raise CornerError(f"{path}: a corner has the name {name!r}")
    process = entry.get("process")
    if process not in PROCESSES:
        raise CornerError(f"{path}: corner {name} has process {process!r}, not one of {', '.join(PROCESSES)}")
    values = {}
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CornerError(f"{path}: corner {name} needs a number for {key}, not {value!r}")
        values[key] = float(value)
    if not values["vdd"] > 0:
        raise CornerError(f"{path}: corner {name} has vdd {values['vdd']}")
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    for key, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise CornerError(f"{path}: corner {name} has {key} {value!r}, not one of {', '.join(PASSIVES)}")

    # The kit's passive corners come in low-low and high-high pairs only.
    if (res == "typ") != (cap == "typ"):
        raise CornerError(f"{path}: corner {name} sets only one of res and cap; {KIT} moves them together")
    return Corner(name, process, values["vdd"], values["temp"], res, cap)


def corner(name, path=LIMITS):
    corners = load_corners(path)
    if name not in corners:
        raise CornerError(f"there is no corner {name!r} in {path}; it lists {', '.join(corners)}")
    return corners[name]


def library(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise CornerError(f"the kit's model library {path} is not there")
    return path


def section(path, name):
    """Dot cards of one .lib section with whole include paths, nested sections written out."""
    text = path.read_text()
    match = re.search(rf"^\.lib[ \t]+{re.escape(name)}[ \t]*$(.*?)^\.endl\b", text, re.M | re.S)
    if not match:
        raise CornerError(f"{path} has no section {name}")
    cards = []
    for line in match.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not words[0].startswith("."):
            continue
        if words[0].lower() == ".include":
            cards.append(f".include {path.parent / words[1]}")
        elif words[0].lower() == ".lib":
            cards.extend(section(path.parent / words[1], words[2]))
        else:
            cards.append(line.strip())
    return cards


def header(corner, seed=None, pdk_root=None):
    """Models, seed, temperature and supply of one corner; a seed draws one mismatch sample."""
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise CornerError(f"a mismatch seed must be a whole number from 1, not {seed!r}")
    path = library(pdk_root)
    cards = section(path, corner.process + ("_mm" if seed is not None else ""))

    # The kit's process sections carry typical passives, so we swap in the corner's own.
    if corner.res != "typ":
        swaps = {"res_nom": f"res_{corner.res}", "cap_nom": f"cap_{corner.cap}",
                 "res_typical__cap_typical": f"res_{corner.res}__cap_{corner.cap}"}
        for old, new in swaps.items():
            if not any(old in card for card in cards):
                raise CornerError(f"section {corner.process} of {path} names no {old} to replace")
            cards = [card.replace(old, new) for card in cards]

    missing = [card.split(None, 1)[1] for card in cards
               if card.startswith(".include") and not Path(card.split(None, 1)[1]).is_file()]
    if missing:
        raise CornerError(f"corner {corner.name} includes {missing[0]}, which is not in the kit")
    lines = [f"* {corner.name}" + (f", mismatch sample {seed}" if seed is not None else ""), *cards,
             f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def write_header(folder, name, seed=None, limits=LIMITS, pdk_root=None):
    """Writes header.spice and the kit's .spiceinit into folder and returns the header's path."""
    text = header(corner(name, limits), seed, pdk_root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "header.spice"
    path.write_text(text)
    return path
