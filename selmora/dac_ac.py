"""Step and phase of each weight-DAC code at the tone, from an AC run of one DAC netlist.

`python3 -m selmora.dac_ac NETLIST CELL` runs ngspice once over the codes 0, each single bit and
63, with an AC current into Y and X held at a fixed level, and prints each bit's step against
the mean LSB of the full code, in size and phase.
"""

import argparse
import cmath
import math
import re
import subprocess
import tempfile
from pathlib import Path

from .corners import library

CODES = [0, 1, 2, 4, 8, 16, 32, 63]
FREQUENCY = 205e6
INPUT_DC = {"square_dac": 107e-6, "cube_dac": 188e-6}     # Y's DC at tt, from the block's op point
LEVELS = {"X": 1.1, "VCI": 2.8, "VDD": 3.3}


def deck(netlist, cell, codes=CODES, bits=6):
    """One ngspice deck that steps through the codes; after each it prints the code and the
    AC current into X, real and imaginary."""
    for code in codes:
        if not 0 <= code < 2 ** bits:
            raise ValueError(f"code {code} is out of range for {bits} bits")
    current = INPUT_DC[cell]
    lines = [
        f"* {cell}: AC current into X at each code",
        f".lib {library()} tt",
        f".include {netlist}",
        ".temp 27",
        f"Vdd vdd 0 {LEVELS['VDD']}",
        f"Iy vdd y dc {current} ac 1",
        f"Iyr vdd yr dc {current}",
        f"Vx x 0 {LEVELS['X']}",
        f"Vci vci 0 {LEVELS['VCI']}",
        f"Xd y yr x {' '.join(f'w{bit}' for bit in range(bits))} vci vdd 0 {cell}",
        *[f"Vw{bit} w{bit} 0 0" for bit in range(bits)],
        ".control",
    ]
    for code in codes:
        lines += [f"alter vw{bit} dc = {LEVELS['VDD'] if code >> bit & 1 else 0}" for bit in range(bits)]
        lines += ["op", f"ac lin 1 {FREQUENCY} {FREQUENCY}", "let ix = -i(vx)", f"echo code {code}",
                  "print real(ix) imag(ix)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(output, codes=CODES):
    """The complex AC current printed after each code; anything missing or garbled fails."""
    parts = re.split(r"(?m)^code (\d+)\s*$", output)
    found = {}
    for index in range(1, len(parts), 2):
        found[int(parts[index])] = read_current(parts[index + 1])
    missing = [code for code in codes if code not in found]
    if missing:
        raise ValueError(f"the run printed no current for codes {missing}")
    return found


def read_current(output):
    """The complex AC current that one code printed; anything else fails."""
    found = [re.findall(rf"(?m)^{name}\(ix\) = (\S+)$", output) for name in ("real", "imag")]
    if any(len(values) != 1 for values in found):
        raise ValueError("the run printed no single real(ix) and imag(ix)")
    try:
        current = complex(float(found[0][0]), float(found[1][0]))
    except ValueError:
        raise ValueError(f"garbled current {found[0][0]!r}, {found[1][0]!r}") from None
    if not cmath.isfinite(current):
        raise ValueError(f"the current {found[0][0]}, {found[1][0]} is not finite")
    return current


def steps(currents):
    """Each single-bit code's step, per unit, over the mean LSB of code 63, and the zero code's
    current in LSB. Both as (size, degrees)."""
    missing = [code for code in CODES if code not in currents]
    if missing:
        raise ValueError(f"no current for codes {missing}")
    lsb = (currents[63] - currents[0]) / 63
    if abs(lsb) == 0:
        raise ValueError("code 63 gives the same current as code 0")
    result = {}
    for code in CODES[1:-1]:
        step = (currents[code] - currents[0]) / lsb / code
        result[code] = (abs(step), math.degrees(cmath.phase(step)))
    zero = currents[0] / lsb
    return result, (abs(zero), math.degrees(cmath.phase(zero)))


def worst(result):
    """The code whose step lies farthest from one LSB at zero degrees."""
    return max(result, key=lambda code: abs(result[code][0] * cmath.exp(1j * math.radians(result[code][1])) - 1))


def run(netlist, cell, folder):
    path = Path(folder) / f"{cell}_codes.sp"
    path.write_text(deck(Path(netlist).resolve(), cell))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600)
    if done.returncode:
        raise RuntimeError(f"ngspice failed on {path}: {done.stderr[-500:]}")
    return steps(read_currents(done.stdout))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("cell", choices=sorted(INPUT_DC))
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        result, zero = run(arguments.netlist, arguments.cell, folder)
    print(f"{arguments.cell} {arguments.netlist}: zero code {zero[0]:.2f} LSB at {zero[1]:+.1f} degrees")
    for code, (size, degrees) in result.items():
        print(f"code {code:2d}: {size:.2f} LSB a unit at {degrees:+.1f} degrees")
    code = worst(result)
    print(f"worst code {code}: {result[code][0]:.2f} LSB at {result[code][1]:+.1f} degrees")


if __name__ == "__main__":
    main()
