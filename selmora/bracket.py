"""Bracket sweep of the laser driver's weight codes: each code stepped by 2 and 4 LSB on both sides."""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners as corner_table
from . import figures, trim
from .bench import CODES, ROOT, BenchError, code_bits, load_codes, note, run_ngspice
from .fft import FftError
from .stimulus import TRANSIENTS, Transient

WORK = ROOT / "build" / "bracket_sweep"
STEPS = (-4, -2, 2, 4)
SPAN = range(-4, 5)
TOLERANCE = 1               # chosen code to the swept best, in LSB
# The best code is the nearest code to the crossing, so it lies within TOLERANCE while the
# crossing lies within TOLERANCE + 0.5.
REACH_LSB = TOLERANCE + 0.5
MOST_JOBS = 4
WEIGHTS = ("w3", "w2")


class BracketError(ValueError):
    pass


# passes
def passes(codes):
    """Weights zero first, then W3 and W2 stepped with the other at its code; steps off the range are left out."""
    for weight in WEIGHTS:
        code_bits(codes[weight])
    planned = [{"w2": 0, "w3": 0}]
    for weight in WEIGHTS:
        for step in STEPS:
            if -trim.RANGE <= codes[weight] + step <= trim.RANGE:
                planned.append({**codes, weight: codes[weight] + step})
    return planned


def offsets(run, codes, weight):
    return run.codes[weight] - codes[weight], run.codes[trim.OTHER[weight]] - codes[trim.OTHER[weight]]


# judging
@dataclass(frozen=True)
class Verdict:
    weight: str
    code: int
    best: float | None      # where the measured in-phase residual crosses zero, None if it does not
    turns: bool
    residuals: dict         # stepped offset -> in-phase residual of the worse product, over it at weights zero
    worse: dict             # stepped offset -> that product
    lines: dict             # product -> fitted Line over (own offset, other offset)
    zero: dict              # product -> phasor at weights zero

    @property
    def figure(self):
        spare = -TOLERANCE if self.best is None else REACH_LSB - abs(self.best)
        return spare if self.turns else min(spare, -TOLERANCE)

    def fitted_residual(self, offset):
        """In-phase residual of the worse product from the fit alone, over that product at weights zero."""
        product = max(self.lines, key=lambda name: abs(self.lines[name].at(offset)) / abs(self.zero[name]))
        return self.lines[product].in_phase(offset) / abs(self.zero[product])


def suppression_db(zero, residual):
    return math.inf if residual == 0 else 20 * math.log10(abs(zero) / abs(residual))


def fit(stepped, codes, weight):
    """Each product of the weight as zero + own d + bend d^2 + other e over the stepped passes."""
    rows = []
    for run in stepped:
        own, other = offsets(run, codes, weight)
        rows.append([1, own, own * own, other])
    matrix = np.array(rows, dtype=float)
    if len(rows) < matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BracketError(f"the passes at {[run.codes for run in stepped]} do not determine the curve of {weight}")
    lines = {}
    for product in trim.TRIMS[weight]:
        values = np.array([run.phasors[product] for run in stepped], dtype=complex)
        zero, own, bend, other = np.linalg.lstsq(matrix, values, rcond=None)[0]
        lines[product] = trim.Line(complex(zero), complex(own), complex(other), complex(bend))
    return lines


def check_direction(lines, zero, weight):
    """Each product needs a correction that moves it, by the rule trim uses to call a correction flat."""
    for product, line in lines.items():
        if not abs(zero[product]) > 0:
            raise BracketError(f"the pass at weights zero has no {product}, so {weight} has nothing to cancel")
        full = max(abs(line.slope(offset)) for offset in SPAN) * trim.RANGE
        if not full >= trim.REACH * abs(zero[product]):
            raise BracketError(f"{weight} moves {product} by {full / abs(zero[product]):.3g} of itself over the "
                               f"full range, below {trim.REACH}, so its curve is flat and has no direction")


def judge(runs, codes, weight):
    zero_run, stepped = runs[0], runs[1:]
    if any(zero_run.codes[name] for name in WEIGHTS):
        raise BracketError(f"the first pass must be at weights zero, not at {zero_run.codes}")
    zero = {product: zero_run.phasors[product] for product in trim.TRIMS[weight]}
    lines = fit(stepped, codes, weight)
    check_direction(lines, zero, weight)

    # measured residual of each own step, along the fitted direction
    residuals, worse = {}, {}
    for run in stepped:
        own, other = offsets(run, codes, weight)
        if other or not own:
            continue
        product = min(lines, key=lambda name: suppression_db(zero[name], run.phasors[name]))
        slope = lines[product].slope(own)
        residuals[own] = (run.phasors[product] * slope.conjugate()).real / abs(slope) / abs(zero[product])
        worse[own] = product

    turns = (all(step in residuals for step in STEPS)
             and all(residuals[step] < 0 for step in STEPS if step < 0)
             and all(residuals[step] > 0 for step in STEPS if step > 0))
    best = crossing(residuals)
    return Verdict(weight, codes[weight], best, turns, residuals, worse, lines, zero)


def crossing(residuals):
    """Where the measured residual rises through zero, interpolated between the steps either side.

    The magnitude of a product is flat near its best code when the correction is far off in
    phase, so we place the best code by the signed residual, which keeps its slope.
    """
    steps = sorted(residuals)
    found = [low - residuals[low] * (high - low) / (residuals[high] - residuals[low])
             for low, high in zip(steps, steps[1:]) if residuals[low] < 0 <= residuals[high]]
    return min(found, key=abs) if found else None


def judge_corner(runs, codes):
    return {weight: judge(runs, codes, weight) for weight in WEIGHTS}


def margin(verdicts):
    return min(verdict.figure for verdict in verdicts.values())


def step_name(step):
    return f"{'minus' if step < 0 else 'plus'}{abs(step)}"


def figures_of(verdicts):
    found = {"bracket_margin_lsb": margin(verdicts)}
    for weight, verdict in verdicts.items():
        if verdict.best is not None:
            found[f"{weight}_best_lsb"] = verdict.best
        found[f"{weight}_turns"] = int(verdict.turns)
        for step in STEPS:
            if step in verdict.residuals:
                found[f"{weight}_residual_{step_name(step)}_pct"] = 100 * verdict.residuals[step]
    return found


# simulation
def simulate(folder, header, netlist, planned, transient, title):
    folder = Path(folder)
    for number in range(1, len(planned) + 1):
        (folder / f"pass{number}.txt").unlink(missing_ok=True)
    text = trim.deck(header, netlist, planned, transient, title)
    run_ngspice(folder, "bracket.sp", text)
    return [trim.read_run(folder / f"pass{number}.txt", codes, transient) for number, codes in enumerate(planned, 1)]


def repeat_pct(runs, transient):
    return 100 * max(figures.repeat_error(*run.record, transient.settle, transient.record) for run in runs)


def bracket(setting, codes, transient=None):
    transient = transient or TRANSIENTS["twotone"]
    planned = passes(codes)
    runs = simulate(setting["SIGNOFF_DIR"], setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], planned,
                    transient, f"bracket at {setting.get('SIGNOFF_CORNER', 'one corner')}")
    verdicts = judge_corner(runs, codes)
    for weight, verdict in verdicts.items():
        lost = [step for step in STEPS if step not in verdict.residuals]
        if lost:
            note(f"{weight} {verdict.code} cannot be stepped by {', '.join(f'{step:+d}' for step in lost)} LSB "
                 f"inside -63 to 63, so it cannot show the turn on that side")
    return {**figures_of(verdicts), "repeat_pct": repeat_pct(runs, transient)}


# command
@dataclass
class Corner:
    name: str
    folder: Path
    header: Path
    netlist: Path
    codes: dict


def bracket_corner(corner, transient):
    planned = passes(corner.codes)
    runs = simulate(corner.folder, corner.header, corner.netlist, planned, transient, f"bracket at {corner.name}")
    return judge_corner(runs, corner.codes), repeat_pct(runs, transient)


def percent(value):
    return "off the range" if value is None else f"{100 * value:+.2f}"


def table(names, results, failures):
    lines = ["| Corner | Weight | Code | -4 (%) | -2 (%) | -1 fit (%) | +1 fit (%) | +2 (%) | +4 (%) | Best (LSB) | "
             "Turns | Figure (LSB) | Margin (LSB) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        if name in failures:
            lines.append("| " + " | ".join([name, f"failed: {failures[name]}"] + [""] * 11) + " |")
            continue
        verdicts, _ = results[name]
        for weight, verdict in verdicts.items():
            cells = [percent(verdict.residuals.get(step)) for step in STEPS[:2]]
            cells += [percent(verdict.fitted_residual(offset)) if -trim.RANGE <= verdict.code + offset <= trim.RANGE
                      else percent(None) for offset in (-1, 1)]
            cells += [percent(verdict.residuals.get(step)) for step in STEPS[2:]]
            first = weight == WEIGHTS[0]
            lines.append(f"| {name if first else ''} | {weight.upper()} | {verdict.code} | {' | '.join(cells)} | "
                         f"{'none' if verdict.best is None else f'{verdict.best:+.2f}'} | "
                         f"{'yes' if verdict.turns else 'no'} | {verdict.figure:+.2f} | "
                         f"{f'{margin(verdicts):+.2f}' if first else ''} |")
    return lines


def prepare(names, netlist, codes_path, work, limits):
    codes = load_codes(codes_path)
    frozen, folders = trim.stage(names, netlist, work, limits)
    missing = [name for name in names if name not in codes]
    if missing:
        raise BracketError(f"{codes_path} has no codes for corner {', '.join(missing)}")
    return [Corner(name, folder, header, frozen, codes[name]) for name, (folder, header) in folders.items()]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m selmora.bracket", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=trim.NETLIST, help="block netlist (default: the schematic)")
    parser.add_argument("--codes", type=Path, default=CODES, help="codes file to bracket")
    parser.add_argument("--corners", help="comma-separated corners (default: every corner of the limits)")
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="time step over the twotone bench's, above 0 and at most 1")
    parser.add_argument("--jobs", type=int, default=1, help=f"corners at once, 1 to {MOST_JOBS}")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for decks, records and the table")
    options = parser.parse_args(arguments)

    limits = corner_table.LIMITS
    base = TRANSIENTS["twotone"]
    try:
        if not 1 <= options.jobs <= MOST_JOBS:
            raise BracketError(f"--jobs must lie from 1 to {MOST_JOBS}, not {options.jobs}")
        if not 0 < options.step_scale <= 1:
            raise BracketError(f"--step-scale must lie above 0 and at most 1, not {options.step_scale}")
        names = options.corners.split(",") if options.corners else list(corner_table.load_corners(limits))
        corners = prepare(names, options.netlist, options.codes, options.work, limits)
        origin = trim.provenance(corners[0].netlist)
    except (BracketError, BenchError, trim.TrimError, corner_table.CornerError, OSError) as error:
        print(f"selmora.bracket: {error}", file=sys.stderr)
        return 1
    transient = Transient(step=base.step * options.step_scale, settle=base.settle, record=base.record)

    # Every run reads the kit's ngspice settings from the first corner's .spiceinit.
    os.environ["SPICE_USERINIT_DIR"] = str(corners[0].folder)

    begun = time.monotonic()
    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {corner.name: pool.submit(bracket_corner, corner, transient) for corner in corners}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BracketError, trim.TrimError, BenchError, figures.FigureError, FftError, OSError) as error:
                failures[name] = str(error).replace("|", "/")
    minutes = (time.monotonic() - begun) / 60

    command = "python3 -m selmora.bracket " + " ".join(arguments if arguments is not None else sys.argv[1:])
    lines = [
        "# Bracket sweep",
        "",
        f"`{command.strip()}` on {trim.source_line(options.netlist, origin)}, with the codes of {options.codes.name}, "
        f"a time step of {transient.step * 1e12:g} ps and up to {1 + 2 * len(STEPS)} passes per corner, "
        f"{minutes:.0f} minutes. Residuals are the worse product's in-phase residual in percent of that product "
        "at weights zero, measured at the steps and fitted at -1 and +1.",
        "",
        *table(names, results, failures),
    ]
    if results:
        settling = max(repeat for _, repeat in results.values())
        lines += ["", f"Settling over every pass: {settling:.3f} % at most."]
    (options.work / "bracket.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    if failures:
        print(f"selmora.bracket: {len(failures)} of {len(names)} corners failed", file=sys.stderr)
        return 1
    short = [name for name in names if margin(results[name][0]) < 0]
    if short:
        print(f"selmora.bracket: the margin lies below 0 at {', '.join(short)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
