"""Trim codes, deck filling and the ngspice run under the laser driver's command benches."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "laser_driver"
LASER = ROOT / "models" / "laser.spice"
CODES = ROOT / "trim" / "codes.toml"
BITS = 6
TYPICAL = "tt"


class BenchError(RuntimeError):
    pass


def note(text):
    # signoff reads every "name = value" line of a command as a figure, so a note holds no "=".
    print(f"selmora.bench: {text.replace('=', 'is')}", file=sys.stderr)


def codes_path():
    """The codes file of the command benches, SELMORA_CODES when it is set and trim/codes.toml otherwise."""
    chosen = os.environ.get("SELMORA_CODES")
    if chosen is None:
        return CODES
    # An empty path would read the working folder, so it is refused rather than taken for unset.
    if not chosen.strip():
        raise BenchError("SELMORA_CODES is set but empty, so it names no codes file")
    return Path(chosen)


def load_codes(path=None):
    """Signed weight codes for each corner, {corner: {"w2": int, "w3": int}}, from codes_path() by default."""
    path = codes_path() if path is None else Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the trim codes in {path}: {error}") from None
    corners = table.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise BenchError(f"{path} has no [corner.NAME] tables")
    codes = {}
    for corner, entry in corners.items():
        if not isinstance(entry, dict):
            raise BenchError(f"{path}: corner {corner} is not a table")
        codes[corner] = {}
        for weight in ("w2", "w3"):
            value = entry.get(weight)
            if type(value) is not int or not -63 <= value <= 63:
                raise BenchError(f"{path}: corner {corner} {weight} must be a whole number from -63 to 63, "
                                 f"not {value!r}")
            codes[corner][weight] = value
    return codes


def code_bits(code):
    """Sign and magnitude bits, bit 6 the sign: -5 gives 1 000101."""
    if type(code) is not int or not -63 <= code <= 63:
        raise BenchError(f"a weight code must be a whole number from -63 to 63, not {code!r}")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(BITS)] + [1 if code < 0 else 0]


def code_sources(weights=("w2", "w3"), supply=None):
    """One source per code bit, each set by a parameter so that alterparam can change it.

    With a supply net, each bit is a VCVS that follows that net instead of a fixed {vdd}.
    """
    lines = []
    for weight in weights:
        for bit in range(BITS + 1):
            lines.append(f".param {weight}b{bit} = 0")
            if supply is None:
                lines.append(f"V{weight}b{bit} {weight.upper()}[{bit}] VSS {{vdd * {weight}b{bit}}}")
            else:
                lines.append(f"E{weight}b{bit} {weight.upper()}[{bit}] VSS {supply} VSS {{{weight}b{bit}}}")
    return "\n".join(lines)


def alter_codes(codes, weights=("w2", "w3")):
    """alterparam lines that set the bit parameters to the given signed codes."""
    lines = []
    for weight in weights:
        for bit, value in enumerate(code_bits(codes[weight])):
            lines.append(f"alterparam {weight}b{bit} = {value}")
    return "\n".join(lines)


LINE_PLACEHOLDERS = (".include HEADER", ".include NETLIST", ".include LASER", ".include LOAD", "CODES",
                     "SUPPLY_CODES", "ALTER_CODES")


def fill(template, header, netlist, codes, tokens=None):
    """The deck text with its placeholder lines and tokens replaced."""
    lines = {
        ".include HEADER": f".include {header}",
        ".include NETLIST": f".include {netlist}",
        ".include LASER": f".include {LASER}",
        ".include LOAD": f".include {DECKS / 'load.inc'}",
        "CODES": code_sources(),
        "SUPPLY_CODES": code_sources(supply="VDD"),
        "ALTER_CODES": alter_codes(codes),
    }
    text = "\n".join(lines.get(line.strip(), line) for line in template.splitlines()) + "\n"
    tokens = {"W2BUS": " ".join(f"W2[{bit}]" for bit in range(BITS + 1)),
              "W3BUS": " ".join(f"W3[{bit}]" for bit in range(BITS + 1)), **(tokens or {})}
    for token, value in tokens.items():
        text = text.replace(token, str(value))
    left = [line.strip() for line in text.splitlines() if line.strip() in LINE_PLACEHOLDERS]
    if left:
        raise BenchError(f"placeholder {left[0]} is left in the deck")
    return text


def run_ngspice(folder, name, text):
    """Runs a deck in batch mode with one thread and returns what it printed."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    deck = folder / name
    deck.write_text(text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=environment)
    said = done.stdout + done.stderr
    (folder / (deck.stem + ".out")).write_text(said)
    if done.returncode != 0 or any(failure(line) for line in said.splitlines()):
        raise BenchError(f"ngspice failed on {deck}; see {deck.stem}.out")
    return said


# ngspice goes on after these and still exits with 0
FAILURES = ("error", "aborted", "not available", "failed", "timestep too small")
# A failed gmin step is followed by the next method, and an op that no method
# solves ends in "aborted", so these warnings alone are no failure.
RECOVERED = re.compile(r"warning: (dynamic |true )?gmin stepping failed")


def failure(line):
    lowered = line.lower()
    return any(word in lowered for word in FAILURES) and not RECOVERED.search(lowered)


def echoed(said, names):
    """Values of "name = number" lines that the deck echoed; every name must be there once."""
    values = {}
    for line in said.splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_]+) = (\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise BenchError(f"{match.group(1)} is printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    return values
