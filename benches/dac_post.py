#!/usr/bin/env python3
"""Linearity and phase figures of the 6-bit binary-weighted DAC array, from its testbench log."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

CODES = range(64)
PHASE_CODES = range(1, 64)
INTEGER = re.compile(r"[-+]?\d+")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PostError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


def read_points(text, keyword, codes):
    """The values of the lines 'keyword code value', in code order."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lstrip().startswith(keyword):
            continue
        where = f"line {number} of the log ({line.strip()!r})"
        words = line.split()
        if len(words) != 3 or words[0] != keyword:
            raise PostError(f"{where} is not '{keyword} code value'")
        if not INTEGER.fullmatch(words[1]):
            raise PostError(f"{where} has a code that is not an integer")
        code = int(words[1])
        try:
            value = float(words[2])
        except ValueError:
            raise PostError(f"{where} has a value that is not a number") from None
        if not math.isfinite(value):
            raise PostError(f"{where} has a value that is not finite")
        if not NUMBER.fullmatch(words[2]):
            raise PostError(f"{where} has a value that is not a plain number")
        if code not in codes:
            raise PostError(f"{where} has code {code}, outside {codes[0]} to {codes[-1]}")
        if code in found:
            raise PostError(f"{where} repeats code {code}")
        found[code] = value

    missing = [code for code in codes if code not in found]
    if missing:
        shown = " ".join(map(str, missing[:8])) + (" and more" if len(missing) > 8 else "")
        raise PostError(f"the log has no {keyword} line for code {shown}")
    return [found[code] for code in codes]


def linearity(currents):
    """DNL and INL in LSB against the endpoint line, with the codes of the worst of each."""
    last = len(currents) - 1
    lsb = (currents[last] - currents[0]) / last
    if not (math.isfinite(lsb) and lsb > 0):
        raise PostError(f"full scale is not positive (code {last} gives {currents[last]:.6g} A, "
                        f"code 0 gives {currents[0]:.6g} A)")

    steps = {code: currents[code] - currents[code - 1] for code in range(1, last + 1)}
    dnl = {code: step / lsb - 1 for code, step in steps.items()}
    inl = {code: (current - currents[0]) / lsb - code for code, current in enumerate(currents)}
    if not all(map(math.isfinite, [*dnl.values(), *inl.values()])):
        raise PostError("the currents give a DNL or INL that is not finite")

    # first code wins a tie, as max keeps the earliest
    dnl_code = max(dnl, key=lambda code: abs(dnl[code]))
    inl_code = max(inl, key=lambda code: abs(inl[code]))
    return {
        "dnl_lsb": abs(dnl[dnl_code]),
        "inl_lsb": abs(inl[inl_code]),
        "monotonic": int(all(step > 0 for step in steps.values())),
        "lsb_ua": lsb * 1e6,
        "dnl_code": dnl_code,
        "inl_code": inl_code,
    }


def unwrap(phases):
    unwrapped = [phases[0]]
    for before, after in zip(phases, phases[1:]):
        unwrapped.append(unwrapped[-1] + (after - before + 180) % 360 - 180)
    return unwrapped


def phase_spread(phases):
    unwrapped = unwrap(phases)
    return {
        "phase_spread_deg": max(unwrapped) - min(unwrapped),
        "phase_mean_deg": math.fsum(unwrapped) / len(unwrapped),
    }


MODES = {
    "linearity": ("dac_code", CODES, linearity),
    "phase": ("dac_phase", PHASE_CODES, phase_spread),
}


def log_path(given):
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set and no --log was given")
    return Path(folder) / "run.log"


def figure_lines(figures):
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.12g}"
            for name, value in figures.items()]


def main(argv=None):
    parser = Parser(prog="dac_post.py", description="DAC array figures from an ngspice log")
    parser.add_argument("mode", help="linearity or phase")
    parser.add_argument("--log", help="log to read in place of $SIGNOFF_DIR/run.log")
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
        if args.mode not in MODES:
            raise PostError(f"unknown mode {args.mode!r}, expected linearity or phase")
        keyword, codes, figures_of = MODES[args.mode]

        path = log_path(args.log)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise PostError(f"cannot read {path} ({error.strerror or error})") from None

        lines = figure_lines(figures_of(read_points(text, keyword, codes)))
    except PostError as error:
        # The sign-off tool reads stderr together with stdout. We keep '=' out of the
        # message to avoid any part of it reading as a figure.
        print(f"dac_post: error: {str(error).replace('=', ' equals ')}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
