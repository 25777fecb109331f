"""Weight codes of the laser driver at every corner, from the signed in-phase IM3 and IM2 residuals."""

import argparse
import cmath
import hashlib
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners as corner_table
from . import figures
from .bench import CODES, DECKS, ROOT, BenchError, alter_codes, fill, run_ngspice
from .fft import FftError, read_wrdata
from .stimulus import F1, F2, POINTS, TRANSIENTS

NETLIST = ROOT / "build" / "cells" / "laser_driver.spice"
REPORT = ROOT / "trim" / "report.md"
NETLIST_NOTE = {NETLIST: "The block has no layout to extract yet, so this netlist is its schematic and every figure "
                         "here is a schematic figure."}
OTHER_NETLIST = "Every figure here belongs to that netlist."
CODES_HOLD = ("A code is trimmed at the process, supply and temperature where the part runs. The codes "
              "of this table are claimed only at their own corners, and a code kept from 27 C to -40 C can "
              "miss the IM3 row. The passes drive INP and INN from ideal voltage sources.")
WORK = ROOT / "build" / "trim"

RANGE = 63
TRIAL = 32
MOST_RUNS = 12
MOST_JOBS = 7
MARGIN = 0.03       # confirmation against prediction, as a fraction of the product at weights zero
REACH = 0.1         # full-scale correction, as a fraction of the product it must cancel
LOCAL_STEP = 4      # LSB, the bracket sweep's outer step
SLACK_DB = 1.0      # IM3 suppression the local codes may give up to another confirmed pair

PRODUCTS = {
    "im3_low": 2 * F1 - F2,
    "im3_high": 2 * F2 - F1,
    "im2_low": F2 - F1,
    "im2_high": F1 + F2,
}
# weight -> the products it trims, and the other weight
TRIMS = {"w3": ("im3_low", "im3_high"), "w2": ("im2_low", "im2_high")}
OTHER = {"w3": "w2", "w2": "w3"}
PASS_VECTORS = "v(optical) i(vlaser)"
SOURCES = ("selmora/laser_driver", "sizing", "benches/laser_driver", "models")


class TrimError(ValueError):
    pass


# model of one product
@dataclass(frozen=True)
class Line:
    """A product against the codes: zero + own c + bend c^2 + other d, for own code c and other code d."""

    zero: complex
    own: complex
    other: complex = 0j
    bend: complex = 0j

    def at(self, code, other_code=0):
        return self.zero + self.own * code + self.bend * code * code + self.other * other_code

    def slope(self, code):
        return self.own + 2 * self.bend * code

    def in_phase(self, code, other_code=0):
        """The part of the residual along the correction's own direction; it rises through zero at the best code."""
        slope = self.slope(code)
        if slope == 0:
            raise TrimError("the correction has no direction at this code")
        return (self.at(code, other_code) * slope.conjugate()).real / abs(slope)

    def suppression_db(self, code, other_code=0):
        residual = abs(self.at(code, other_code))
        return math.inf if residual == 0 else 20 * math.log10(abs(self.zero) / residual)


def check_reach(lines, weight):
    """Every product must be present at weights zero and moved by its code over the range."""
    for product, line in lines.items():
        if not abs(line.zero) > 0:
            raise TrimError(f"the run at weights zero has no {product}, so {weight} has nothing to cancel")
        full = max(abs(line.slope(code)) for code in (-RANGE, 0, RANGE)) * RANGE
        if not full >= REACH * abs(line.zero):
            raise TrimError(f"{weight} at full scale moves {product} by {full / abs(line.zero):.3g} of itself, "
                            f"below {REACH}, so its correction is flat and no code can be fitted")


def worst(lines, code, other_code):
    """The smaller suppression of the products in dB, and that product."""
    return min((line.suppression_db(code, other_code), product) for product, line in lines.items())


def signed(lines, code, other_code=0):
    """In-phase residual of the product that is worse at the code."""
    return lines[worst(lines, code, other_code)[1]].in_phase(code, other_code)


def choose(lines, weight, other_code=0):
    """The code next to where the worse product's in-phase residual rises through zero.

    Of the two codes either side of a crossing, and of every crossing, we keep the one with
    the larger worst-product suppression; a tie goes to the smaller code. Near quadrature the
    suppression is flat over many codes, while the signed residual still places the best one,
    which is what the bracket sweep checks. With no crossing inside the range the best code
    lies beyond it, and the end with the larger suppression is kept.
    """
    check_reach(lines, weight)
    codes = range(-RANGE, RANGE + 1)
    values = {code: signed(lines, code, other_code) for code in codes}
    candidates = [near for code in codes[:-1] if values[code] < 0 <= values[code + 1] for near in (code, code + 1)]
    return max(candidates or codes, key=lambda code: (worst(lines, code, other_code)[0], -abs(code), code))


def solve(models):
    """W3 on IM3 and W2 on IM2, each at the other's code, until neither moves."""
    codes = {"w2": 0, "w3": 0}
    for _ in range(8):
        before = dict(codes)
        for weight in ("w3", "w2"):
            codes[weight] = choose(models[weight], weight, codes[OTHER[weight]])
        if codes == before:
            return codes
    raise TrimError(f"the codes do not settle; they last moved from {before} to {codes}")


def neighbours(code):
    return [value for value in (code - 1, code, code + 1) if -RANGE <= value <= RANGE]


def residuals(lines, code, other_code):
    """In-phase residual of every product at the code and its neighbours, each over the product at weights zero."""
    return {product: {value: line.in_phase(value, other_code) / abs(line.zero) for value in neighbours(code)}
            for product, line in lines.items()}


def crosses(lines, code, other_code):
    """Whether the in-phase residual of the worse product turns from negative below the code to positive above it.

    At an end of the range the code itself stands in for the neighbour beyond it.
    """
    signs = []
    for value in (max(code - 1, -RANGE), min(code + 1, RANGE)):
        product = worst(lines, value, other_code)[1]
        signs.append(lines[product].in_phase(value, other_code))
    return signs[0] <= 0 <= signs[1]


def correction_phase(zero, coded):
    """Phase of the correction (coded less zero) against the product it cancels, in degrees, wrapped to +-180."""
    correction = coded - zero
    if correction == 0 or zero == 0:
        raise TrimError("no correction or no product to measure a phase against")
    error = math.degrees(cmath.phase(correction) - cmath.phase(-zero))
    return (error + 180) % 360 - 180


def phases(zero, coded, codes):
    """Phase error of every product's correction, None where the weight that trims it is at code 0."""
    return {product: correction_phase(zero.phasors[product], coded.phasors[product]) if codes[weight] else None
            for weight, products in TRIMS.items() for product in products}


# fitting
@dataclass(frozen=True)
class Run:
    codes: dict
    phasors: dict           # product -> phasor over the mean tone
    record: tuple           # times and optical output


def fit_weight(runs, weight, bend=False):
    """Least-squares model of the products that one weight trims, {product: Line}.

    The columns are 1, the own code, the other code and, with bend, the own code squared.
    The runs must determine every column, otherwise we fail.
    """
    rows = [[1, run.codes[weight], run.codes[OTHER[weight]]] + ([run.codes[weight] ** 2] if bend else [])
            for run in runs]
    matrix = np.array(rows, dtype=float)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        shape = "curved" if bend else "straight"
        raise TrimError(f"the runs at {[run.codes for run in runs]} do not determine a {shape} model of {weight}")
    lines = {}
    for product in TRIMS[weight]:
        values = np.array([run.phasors[product] for run in runs], dtype=complex)
        solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
        lines[product] = Line(*(complex(value) for value in solution))
    return lines


def fit(runs):
    return {weight: fit_weight(runs, weight) for weight in TRIMS}


def refit(runs):
    """Every run, with the own code's curvature where the runs can show it and straight where not."""
    models, kinds = {}, {}
    for weight in TRIMS:
        try:
            models[weight], kinds[weight] = fit_weight(runs, weight, bend=True), "curved"
        except TrimError:
            models[weight], kinds[weight] = fit_weight(runs, weight), "straight"
    return models, kinds


def predict(models, codes):
    return {product: line.at(codes[weight], codes[OTHER[weight]])
            for weight, lines in models.items() for product, line in lines.items()}


def misses(models, codes, measured):
    """Error of the prediction for every product, over the product at weights zero."""
    predicted = predict(models, codes)
    return {product: abs(measured[product] - predicted[product]) / abs(models[weight][product].zero)
            for weight, products in TRIMS.items() for product in products}


def predicted_suppression(models, codes):
    drops = {product: line.suppression_db(codes[weight], codes[OTHER[weight]])
             for weight, lines in models.items() for product, line in lines.items()}
    drops["im3_supp_db"] = min(drops[product] for product in TRIMS["w3"])
    drops["im2_supp_db"] = min(drops[product] for product in TRIMS["w2"])
    return drops


# records
def phasors(times, values, settle, record):
    """Every product over the mean of the two tones, as complex amplitudes."""
    try:
        found = figures._phasors(times, values, (F1, F2, *PRODUCTS.values()), settle, record, POINTS)
    except (FftError, figures.FigureError) as error:
        raise TrimError(str(error)) from None
    tone = (abs(found[F1]) + abs(found[F2])) / 2
    if not tone > 0:
        raise TrimError("the two tones have no amplitude in the record")
    return {product: found[frequency] / tone for product, frequency in PRODUCTS.items()}


def read_run(path, codes, transient):
    try:
        times, values = read_wrdata(path, 1)
    except FftError as error:
        raise TrimError(f"pass at {codes}: {error}") from None
    return Run(dict(codes), phasors(times, values, transient.settle, transient.record), (times, values))


def measured_suppression(zero, coded, transient):
    """Suppression of every product from the phasors, and the twotone bench's worst figures from the records."""
    drops = {product: 20 * math.log10(abs(zero.phasors[product]) / abs(coded.phasors[product]))
             for product in PRODUCTS}
    try:
        bench = figures.two_tone(zero.record, coded.record, F1, F2, transient.settle, transient.record, POINTS)
    except figures.FigureError as error:
        raise TrimError(str(error)) from None
    drops["im3_supp_db"], drops["im2_supp_db"] = bench["im3_supp_db"], bench["im2_supp_db"]
    return drops


# decks
def deck(header, netlist, passes, transient, title="trim"):
    """The twotone bench's circuit with one alterparam pass for each set of codes, pass N writing passN.txt."""
    template = (DECKS / "twotone.sp").read_text()
    circuit, found, _ = template.partition("\n.control\n")
    if not found:
        raise TrimError(f"{DECKS / 'twotone.sp'} has no .control block to replace")
    circuit = fill(circuit, Path(header).resolve(), Path(netlist).resolve(), {"w2": 0, "w3": 0})
    tokens = transient.tokens()
    lines = [".control"]
    for number, codes in enumerate(passes, 1):
        lines += [f"* pass {number}: w2 {codes['w2']}, w3 {codes['w3']}", alter_codes(codes), "reset",
                  f"save {PASS_VECTORS}",
                  f"tran {tokens['TRAN_STEP']} {tokens['TRAN_STOP']} {tokens['TRAN_START']} {tokens['TRAN_STEP']}",
                  f"wrdata pass{number}.txt {PASS_VECTORS}", "destroy all", ""]
    lines += [".endc", ".end"]
    return f"* {title}\n" + circuit + "\n" + "\n".join(lines) + "\n"


@dataclass
class Corner:
    name: str
    folder: Path
    header: Path
    netlist: Path
    transient: object
    runs: list = field(default_factory=list)
    decks: int = 0

    def simulate(self, passes):
        if len(self.runs) + len(passes) > MOST_RUNS:
            raise TrimError(f"{self.name}: {len(passes)} more runs would pass the budget of {MOST_RUNS}")
        self.decks += 1
        folder = self.folder / f"deck{self.decks}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        text = deck(self.header, self.netlist, passes, self.transient, f"trim passes at {self.name}")
        try:
            run_ngspice(folder, "passes.sp", text)
        except BenchError as error:
            raise TrimError(f"{self.name}: {error}") from None
        found = [read_run(folder / f"pass{number}.txt", codes, self.transient)
                 for number, codes in enumerate(passes, 1)]
        self.runs += found
        return found


@dataclass
class Result:
    corner: str
    codes: dict             # kept codes
    models: dict            # the fit that chose them
    kinds: dict             # straight or curved, per weight
    predicted: dict
    confirmed: dict
    phase_deg: dict
    miss: dict              # of the kept prediction
    first_codes: dict
    first_miss: dict
    refit_codes: dict | None
    local_codes: dict | None
    runs: int
    settling_pct: float


def trim_corner(corner):
    """Trial runs, fit, choice and confirmation at one corner."""
    transient = corner.transient
    zero, _, _ = corner.simulate([{"w2": 0, "w3": 0}, {"w2": 0, "w3": TRIAL}, {"w2": TRIAL, "w3": 0}])
    models, kinds = fit(corner.runs), dict.fromkeys(TRIMS, "straight")
    codes = solve(models)
    first = corner.simulate([codes])[0]
    first_miss = misses(models, codes, first.phasors)
    kept = [(codes, models, kinds, first)]

    # one refit when the confirmation misses
    refit_codes = None
    if max(first_miss.values()) > MARGIN:
        models, kinds = refit(corner.runs)
        refit_codes = solve(models)
        if refit_codes == codes:
            kept = [(codes, models, kinds, first)]
        else:
            kept.append((refit_codes, models, kinds, corner.simulate([refit_codes])[0]))

    # A straight or curved fit over the whole range can miss the local slope of a product,
    # most of all IM2, whose correction lies far off in phase. Two more passes step each code
    # from the better confirmed pair, and a straight fit through the three places the codes
    # again where the bracket sweep will look.
    scored = [(measured_suppression(zero, entry[3], transient), entry) for entry in kept]
    _, (codes, _, _, run) = better_pair(scored)
    stepped = corner.simulate(local_passes(codes))
    local = {weight: fit_weight([run, *stepped], weight) for weight in TRIMS}
    try:
        local_codes = solve(local)
    except TrimError:
        # Over 4 LSB a weak correction can look flat; the fit over the range then stands.
        local_codes = None
    else:
        local_run = run if local_codes == codes else corner.simulate([local_codes])[0]
        kept.append((local_codes, local, dict.fromkeys(TRIMS, "local"), local_run))
        scored.append((measured_suppression(zero, local_run, transient), kept[-1]))

    confirmed, (codes, models, kinds, run) = kept_pair(scored)
    settling = max(figures.repeat_error(*entry.record, transient.settle, transient.record) for entry in corner.runs)
    return Result(
        corner=corner.name, codes=codes, models=models, kinds=kinds,
        predicted=predicted_suppression(models, codes), confirmed=confirmed,
        phase_deg=phases(zero, run, codes),
        miss=misses(models, codes, run.phasors), first_codes=kept[0][0], first_miss=first_miss,
        refit_codes=refit_codes, local_codes=local_codes, runs=len(corner.runs),
        settling_pct=100 * settling)


def better_pair(scored):
    """Of (confirmed suppression, pair) items, the most IM3 suppression to 0.1 dB, then the most IM2."""
    return max(scored, key=lambda item: (round(item[0]["im3_supp_db"], 1), item[0]["im2_supp_db"]))


def kept_pair(scored):
    """The last item within SLACK_DB of the most IM3 suppression.

    The local pair comes last, so it is kept unless another confirmed pair suppresses IM3
    by more than SLACK_DB more.
    """
    best = max(item[0]["im3_supp_db"] for item in scored)
    return next(item for item in reversed(scored) if item[0]["im3_supp_db"] >= best - SLACK_DB)


def local_passes(codes):
    """Each code stepped by LOCAL_STEP with the other at its code, inwards at an end of the range."""
    passes = []
    for weight in ("w3", "w2"):
        step = LOCAL_STEP if codes[weight] + LOCAL_STEP <= RANGE else -LOCAL_STEP
        passes.append({**codes, weight: codes[weight] + step})
    return passes


# provenance
def provenance(netlist, sources=SOURCES):
    """Digest of the netlist, the commit, and the files among sources that differ from it."""
    try:
        digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise TrimError(f"cannot read the netlist: {error}") from None
    if shutil.which("git") is None:
        raise TrimError("git is not on PATH, so the commit cannot be named")
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *sources], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout
    except subprocess.CalledProcessError as error:
        raise TrimError(f"git failed: {error.stderr.strip()}") from None
    dirty = sorted(line[3:] for line in changed.splitlines() if line.strip())
    return {"digest": digest, "commit": commit, "dirty": dirty}


def source_line(netlist, origin):
    where = f"commit {origin['commit']}"
    if origin["dirty"]:
        where += f" with uncommitted changes in {', '.join(origin['dirty'])}"
    path = Path(netlist).resolve()
    name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return f"{name} (sha256 {origin['digest']}) at {where}"


# writers
def write_codes(path, results, netlist, origin, report=REPORT):
    shown = Path(report).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    lines = [
        f"# Generated by selmora.trim from {source_line(netlist, origin)}; method: twotone passes at weights zero "
        f"and at code {TRIAL} of each DAC give the IM3 and IM2 phasors and their change per LSB, each code is "
        "set on its own pair, W2 on the IM2 pair and W3 on the IM3 pair, next to where the in-phase residual "
        "of the pair's worse product turns from negative to positive, and both are confirmed by a pass at the "
        "chosen codes.",
        f"# Signed codes, bit 6 of W2 and W3 the sign and bits 5 to 0 the magnitude. {shown} has the figures.",
    ]
    for result in results:
        lines += ["", f"[corner.{result.corner}]", f"w2 = {result.codes['w2']}", f"w3 = {result.codes['w3']}"]
    Path(path).write_text("\n".join(lines) + "\n")


def percent(value):
    return f"{100 * value:+.1f}"


def local_text(result):
    if result.local_codes is None:
        return "none, a correction is flat over 4 LSB"
    return f"({result.local_codes['w2']}, {result.local_codes['w3']})"


def decibels(value):
    return "inf" if math.isinf(value) else f"{value:.1f}"


def phase_limit(degrees):
    """Best suppression in dB that a real weight reaches against a correction this far off its product."""
    size = abs(math.sin(math.radians(degrees)))
    return math.inf if size == 0 else 20 * math.log10(1 / size)


def level_dbc(phasor):
    return 20 * math.log10(abs(phasor))


def write_report(path, results, netlist, origin, started, minutes, jobs=MOST_JOBS):
    transient = TRANSIENTS["twotone"]
    lines = [
        "# Trim codes of the laser driver",
        "",
        f"These are the weight codes that selmora.trim found on {source_line(netlist, origin)}, in a run started "
        f"{started}. {NETLIST_NOTE.get(Path(netlist).resolve(), OTHER_NETLIST)}",
        "",
        "We trim on phasors of the optical output at the IM3 products (190 and 220 MHz) and the IM2 products "
        "(10 and 410 MHz). Each corner gets one deck of three twotone passes, at weights zero, at "
        f"W3 = {TRIAL} alone and at W2 = {TRIAL} alone, with the bench's own stimulus, tolerances and transient "
        f"({transient.step * 1e12:.0f} ps steps, a {transient.record * 1e9:.0f} ns record after "
        f"{transient.settle * 1e9:.0f} ns). The coherent FFT of each pass gives every product over the mean tone, "
        "and the three passes give each product's value z at weights zero and its change k per LSB of either "
        "code. The residual at code c is then z + c k. The in-phase part of a residual, Re((z + c k) conj(k)) "
        "/ |k|, rises through zero at that product's least-squares code. W3 is set on the two IM3 products: of "
        "the codes either side of where the worse product's in-phase residual turns from negative to positive, "
        "it is the one at which the worse product is suppressed more, and the worse product is the one that "
        "the twotone bench reports as im3_supp_db. W2 is set the same way on the two IM2 products, each code "
        "at the other's. We place the code by the signed residual, not by the largest suppression alone, "
        "because near quadrature the suppression hardly changes over many codes while the residual keeps its "
        "slope, and the bracket sweep judges the same residual.",
        "",
        f"A pass at the chosen codes confirms the prediction. When any product misses its prediction by more "
        f"than {MARGIN:g} of its value at weights zero (30 dB below it, which moves a 10 dB suppression by at "
        "most 1.5 dB), we refit once from every pass, with the curvature of each code where the passes show it, "
        "and confirm the new codes if they differ. From the better confirmed pair two more passes step W3 and "
        f"then W2 by {LOCAL_STEP} LSB, and a straight fit through those three passes places both codes again, "
        "with a confirming pass when they move. That local fit sees the slope that the bracket sweep measures, "
        "which a fit over the whole range can miss for IM2. Where a correction moves its product too little "
        "over those 4 LSB to be fitted, the fit over the range stands. We keep the local pair unless another confirmed "
        f"pair suppresses IM3 by more than {SLACK_DB:g} dB more. A run is one transient pass, and a corner may "
        f"use at most {MOST_RUNS}.",
        "",
        "## Codes and suppression",
        "",
        "The levels at weights zero are the worse product of each pair. The predicted suppression comes from the "
        "fit that chose the codes, and the confirmed one from the confirming pass against the pass at weights "
        "zero, computed as the twotone bench computes it.",
        "",
        "| Corner | W2 | W3 | IM3 at zero (dBc) | IM3 supp. predicted (dB) | IM3 supp. confirmed (dB) | "
        "IM2 at zero (dBc) | IM2 supp. predicted (dB) | IM2 supp. confirmed (dB) | Runs |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        im3 = max(level_dbc(result.models["w3"][product].zero) for product in TRIMS["w3"])
        im2 = max(level_dbc(result.models["w2"][product].zero) for product in TRIMS["w2"])
        lines.append(f"| {result.corner} | {result.codes['w2']} | {result.codes['w3']} | {im3:.1f} | "
                     f"{decibels(result.predicted['im3_supp_db'])} | {result.confirmed['im3_supp_db']:.1f} | "
                     f"{im2:.1f} | {decibels(result.predicted['im2_supp_db'])} | "
                     f"{result.confirmed['im2_supp_db']:.1f} | {result.runs} |")
    short = [result.corner for result in results if result.confirmed["im3_supp_db"] < 10]
    lines += ["", "The specification asks for at least 10 dB of IM3 suppression at every corner after extraction, "
              "and for 10 dB of IM2 suppression as a stretch row. " +
              (f"On this netlist the confirmed IM3 suppression falls short of 10 dB at {', '.join(short)}."
               if short else "On this netlist the confirmed IM3 suppression reaches 10 dB at every corner."),
              "", CODES_HOLD]

    lines += [
        "",
        "## Residuals at the chosen code",
        "",
        "Each in-phase residual is in percent of the product at weights zero, one code below the chosen code, "
        "at it and one code above, from the fit that chose the code. The last column says whether the worse "
        "product's in-phase residual turns from negative to positive across the chosen code.",
        "",
        "| Corner | Code | Product | c - 1 (%) | c (%) | c + 1 (%) | Turns |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for weight in ("w3", "w2"):
            code, other = result.codes[weight], result.codes[OTHER[weight]]
            lines_of = result.models[weight]
            table = residuals(lines_of, code, other)
            if crosses(lines_of, code, other):
                turns = "yes"
            else:
                turns = "no, the best code lies beyond the range" if abs(code) >= RANGE else "no"
            for index, product in enumerate(TRIMS[weight]):
                values = [percent(table[product][value]) if value in table[product] else "beyond the range"
                          for value in (code - 1, code, code + 1)]
                corner = result.corner if index == 0 and weight == "w3" else ""
                label = f"{weight.upper()} = {code}" if index == 0 else ""
                lines.append(f"| {corner} | {label} | {product} | {' | '.join(values)} | "
                             f"{turns if index == 0 else ''} |")

    lines += [
        "",
        "## Phase of the correction",
        "",
        "The correction is the kept confirming pass less the pass at weights zero. It cancels best at 180 "
        "degrees from the product, and the table gives its error against that. A real weight can at best "
        "suppress a product by 1 / sin of that error, which the last two columns give for the worse product of "
        "each pair.",
        "",
        "| Corner | IM3 190 MHz (deg) | IM3 220 MHz (deg) | IM2 10 MHz (deg) | IM2 410 MHz (deg) | "
        "IM3 limit (dB) | IM2 limit (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        phase = result.phase_deg
        cells = [f"{phase[product]:+.1f}" if phase[product] is not None else "no correction" for product in PRODUCTS]
        for weight in ("w3", "w2"):
            angles = [phase[product] for product in TRIMS[weight]]
            cells.append("no correction" if None in angles else decibels(min(map(phase_limit, angles))))
        lines.append(f"| {result.corner} | {' | '.join(cells)} |")

    lines += [
        "",
        "## Fit and confirmation",
        "",
        "A miss is the largest error of a prediction over the four products, in percent of each product at "
        "weights zero. Settling is the largest change from one period to the next over every pass, as the "
        "twotone bench measures it.",
        "",
        "| Corner | First codes (W2, W3) | First miss (%) | Refit (W2, W3) | Local (W2, W3) | Kept fit (W2, W3) | "
        "Kept miss (%) | Settling (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        first = result.first_codes
        refit_text = "none needed" if result.refit_codes is None else \
            f"({result.refit_codes['w2']}, {result.refit_codes['w3']})"
        lines.append(f"| {result.corner} | ({first['w2']}, {first['w3']}) | "
                     f"{100 * max(result.first_miss.values()):.1f} | {refit_text} | "
                     f"{local_text(result)} | "
                     f"{result.kinds['w2']}, {result.kinds['w3']} | {100 * max(result.miss.values()):.1f} | "
                     f"{result.settling_pct:.3f} |")

    lines += [
        "",
        "## How it was run",
        "",
        "`make trim` rebuilt the netlist with `python3 -m selmora.build --out build/cells laser_driver` and ran "
        f"`python3 -m selmora.trim`, which took {minutes:.0f} minutes. Each corner's header loads the kit's "
        "models from $PDK_ROOT for its process and passives, with its temperature and supply, as the sign-off "
        "command's headers do. Every ngspice run used one thread, and the corners ran in parallel on at most "
        f"{jobs} cores. The decks and records stay in build/trim. Neither the bracket sweep nor the "
        "sign-off run was part of this run.",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# command
def stage(names, netlist, work, limits):
    """A fresh work folder: a copy of the netlist that no rebuild can change mid-run, and a folder with
    its header for every corner, as (copy, {name: (folder, header)})."""
    table = corner_table.load_corners(limits)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise TrimError(f"no corner {', '.join(unknown)} in {limits}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TrimError(f"{netlist} is not there; build it with `python3 -m selmora.build --out build/cells "
                        f"laser_driver`")
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    frozen = work / netlist.name
    shutil.copyfile(netlist, frozen)
    folders = {name: (work / name, corner_table.write_header(work / name, name, limits=limits)) for name in names}
    return frozen, folders


def prepare(names, netlist, work, limits):
    frozen, folders = stage(names, netlist, work, limits)
    return [Corner(name, folder, header, frozen, TRANSIENTS["twotone"]) for name, (folder, header) in folders.items()]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m selmora.trim", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="block netlist (default: the schematic)")
    parser.add_argument("--corners", help="comma-separated corners (default: every corner of the limits)")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"corners at once, 1 to {MOST_JOBS}")
    parser.add_argument("--codes", type=Path, default=CODES, help="codes file to write")
    parser.add_argument("--report", type=Path, default=REPORT, help="report to write")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for decks and records")
    options = parser.parse_args(arguments)

    limits = corner_table.LIMITS
    try:
        if not 1 <= options.jobs <= MOST_JOBS:
            raise TrimError(f"--jobs must lie from 1 to {MOST_JOBS}, not {options.jobs}")
        everything = list(corner_table.load_corners(limits))
        names = options.corners.split(",") if options.corners else everything
        if set(names) != set(everything) and (options.codes == CODES or options.report == REPORT):
            raise TrimError("a subset of the corners would drop the others from trim/codes.toml; "
                            "give --codes and --report elsewhere")
        corners = prepare(names, options.netlist, options.work, limits)
        origin = provenance(corners[0].netlist)
    except (TrimError, corner_table.CornerError) as error:
        print(f"selmora.trim: {error}", file=sys.stderr)
        return 1

    # Every run reads the kit's ngspice settings from the first corner's .spiceinit.
    os.environ["SPICE_USERINIT_DIR"] = str(corners[0].folder)

    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    begun = time.monotonic()
    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {corner.name: pool.submit(trim_corner, corner) for corner in corners}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (TrimError, BenchError, figures.FigureError, FftError, OSError) as error:
                failures[name] = str(error)
    minutes = (time.monotonic() - begun) / 60

    for name in names:
        if name in failures:
            print(f"{name}: failed: {failures[name]}", file=sys.stderr)
            continue
        result = results[name]
        print(f"{name}: w2 = {result.codes['w2']}, w3 = {result.codes['w3']}, im3 suppression "
              f"{result.confirmed['im3_supp_db']:.2f} dB (predicted {result.predicted['im3_supp_db']:.2f}), "
              f"im2 suppression {result.confirmed['im2_supp_db']:.2f} dB "
              f"(predicted {result.predicted['im2_supp_db']:.2f}), {result.runs} runs")
    if failures:
        print(f"selmora.trim: {len(failures)} of {len(names)} corners failed, so nothing was written", file=sys.stderr)
        return 1

    ordered = [results[name] for name in names]
    write_codes(options.codes, ordered, options.netlist, origin, options.report)
    write_report(options.report, ordered, options.netlist, origin, started, minutes, options.jobs)
    print(f"wrote {options.codes} and {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
