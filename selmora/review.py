"""Runs that settle the design review's findings R1 to R4 on the block's schematic."""

import argparse
import cmath
import hashlib
import math
import os
import re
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
from .bench import DECKS, ROOT, BenchError, alter_codes, echoed, failure, fill, load_codes
from .fft import FftError, read_wrdata
from .laser_driver.sizing import SizingError
from .laser_driver.sizing import load as load_sizing
from .stimulus import F1, F2, POINTS, TRANSIENTS

REVIEW_DECKS = DECKS / "review"
NETLIST = ROOT / "build" / "cells" / "laser_driver.spice"
CONFIG = ROOT / "signoff" / "laser_driver.toml"
WORK = ROOT / "build" / "review"
MOST_JOBS = 3
SOURCES = ("selmora/laser_driver", "sizing", "trim/codes.toml", "benches/laser_driver", "models", "signoff",
           "selmora/benches.py", "selmora/figures.py", "selmora/bench.py", "selmora/stimulus.py")
OWN = ("benches/laser_driver/review",)

# limits of the findings
MODULATION_MA = 20.0            # modulation_current row, every corner
MODULATION_SS_HOT_MA = 22.0     # R1's full scale at ss_hot
DC_SHIFT_MA = 1.0
REACH = 3.0
PHASE_SPREAD_DEG = 10.0
FLOOR_DB = 15.0
POLE_HZ = 800e6
POLE_MOVE = 0.2
METHOD_DEG = 3.0                # ac against time domain, R3's method check

# stimulus and codes
INPUT_PP = 0.4                  # full-scale differential input, V peak to peak
HAND_FREQUENCY = 205e6
IM3 = {"im3_low": 2 * F1 - F2, "im3_high": 2 * F2 - F1}
STEPS = (-63, -32, -16, 0, 16, 32, 63)
DAC_CODES = (4, 16, 32, 63)
REACH_CODES = (63, -63)
CROSS_CODE = 16                 # second cube code of the twotone passes, for R3's method check
CORNERS = {"R1": ("ss_hot", "sf_hot", "tt"), "R2": ("ss_hot", "ff_cold"), "R3": ("ss_hot", "ff_cold"),
           "R4": ("ss_hot",)}
TRANSIENT = TRANSIENTS["twotone"]


class ReviewError(ValueError):
    pass


# figures
def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ReviewError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ReviewError(f"{name} is {number}, not a finite number")
    return number


def wrap(degrees):
    """An angle in degrees wrapped to -180 up to 180."""
    return (degrees + 180) % 360 - 180


def gain_at(frequencies, gains, frequency):
    """Magnitude of a response at one frequency, interpolated in log gain against log frequency."""
    try:
        frequencies = np.asarray(frequencies, dtype=float)
        gains = np.asarray(gains, dtype=float)
    except (TypeError, ValueError):
        raise ReviewError("the response is not rows of numbers") from None
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or len(frequencies) < 2:
        raise ReviewError("the response needs two equal rows of at least two points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise ReviewError("the response holds a value that is not finite")
    if not (frequencies[0] > 0 and np.all(np.diff(frequencies) > 0)):
        raise ReviewError("the frequencies must be positive and rising")
    if np.any(gains <= 0):
        raise ReviewError("the gains must be positive magnitudes")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ReviewError(f"{frequency:.6g} Hz lies outside the sweep from {frequencies[0]:.6g} to "
                          f"{frequencies[-1]:.6g} Hz")
    return float(np.exp(np.interp(math.log(frequency), np.log(frequencies), np.log(gains))))


def hand_swing_ma(frequencies, gains):
    """Laser current peak to peak in mA that the small-signal gain at 205 MHz gives at full-scale input."""
    return 1e3 * gain_at(frequencies, gains, HAND_FREQUENCY) * INPUT_PP


def dc_shifts(currents):
    """Laser DC shift from weights zero for every setting, and the setting with the largest shift.

    currents maps (w2, w3) to the laser DC current; (0, 0) must be among them.
    """
    if (0, 0) not in currents:
        raise ReviewError("there is no laser current at weights zero to shift from")
    if len(currents) < 2:
        raise ReviewError("there is no setting besides weights zero")
    zero = _finite(currents[(0, 0)], "the laser current at weights zero")
    shifts = {setting: _finite(value, f"the laser current at {setting}") - zero for setting, value in currents.items()
              if setting != (0, 0)}
    worst = max(shifts, key=lambda setting: abs(shifts[setting]))
    return shifts, worst


def phasors(times, values, frequencies, start=TRANSIENT.settle, length=TRANSIENT.record, points=POINTS):
    """Complex amplitudes of a coherent record: values = sum of |p| cos(2 pi f t + angle(p))."""
    try:
        found = figures._phasors(times, values, frequencies, start, length, points)
    except (FftError, figures.FigureError) as error:
        raise ReviewError(str(error)) from None

    # Sampling starts at `start`, so the phase is turned back to time zero.
    return {frequency: phasor * cmath.exp(-2j * math.pi * frequency * start) for frequency, phasor in found.items()}


def im3(times, values, start=TRANSIENT.settle, length=TRANSIENT.record, points=POINTS):
    """Each IM3 product of a two-tone record: phasor, dBc against the mean tone, and phase in degrees
    against the axis of a memoryless nonlinearity (2 angle(tone1) - angle(tone2) for 2 f1 - f2).

    A memoryless cubic puts its IM3 on that axis, at 0 degrees when it expands and at
    180 when it compresses. Memory turns it off the axis, which a real weight cannot follow.
    """
    found = phasors(times, values, (F1, F2, *IM3.values()), start, length, points)
    tone = (abs(found[F1]) + abs(found[F2])) / 2
    if not tone > 0:
        raise ReviewError("the two tones have no amplitude in the record")
    axes = {"im3_low": 2 * cmath.phase(found[F1]) - cmath.phase(found[F2]),
            "im3_high": 2 * cmath.phase(found[F2]) - cmath.phase(found[F1])}
    result = {"tone": tone, "tone1": found[F1], "tone2": found[F2]}
    for product, frequency in IM3.items():
        phasor = found[frequency]
        if not abs(phasor) > 1e-12 * tone:
            raise ReviewError(f"the record has no {product} at {frequency / 1e6:.6g} MHz")
        result[product] = {"phasor": phasor, "dbc": 20 * math.log10(abs(phasor) / tone),
                           "phase_deg": wrap(math.degrees(cmath.phase(phasor) - axes[product]))}
    return result


def reach(zero, coded):
    """Change of a product from weights zero to a code, over the product at weights zero."""
    if not abs(zero) > 0:
        raise ReviewError("the product at weights zero is nil, so there is nothing to reach")
    return abs(coded - zero) / abs(zero)


def least_reach(zero, runs):
    """Least reach over products and codes: zero maps product to phasor, runs maps code to such a map."""
    if not runs:
        raise ReviewError("no coded runs")
    values = {(code, product): reach(zero[product], run[product]) for code, run in runs.items() for product in zero}
    worst = min(values, key=values.get)
    return values, worst


def phase_spread(phases):
    """Spread in degrees of a set of phases, each taken against the first and wrapped."""
    values = [_finite(phase, "a phase") for phase in phases]
    if len(values) < 2:
        raise ReviewError("a spread needs at least two phases")
    turned = [wrap(value - values[0]) for value in values]
    return max(turned) - min(turned)


def correction_turn(zero, first, second):
    """Phase in degrees of the correction at the second code less that at the first, for one product."""
    corrections = [first - zero, second - zero]
    if not all(abs(correction) > 0 for correction in corrections):
        raise ReviewError("a code changes nothing, so its correction has no phase")
    return wrap(math.degrees(cmath.phase(corrections[1]) - cmath.phase(corrections[0])))


def pole_move(poles):
    """Spread of the leg pole over the swing, over the pole at the quiescent current (key 0)."""
    if 0 not in poles or len(poles) < 2:
        raise ReviewError("the pole at the quiescent current and at least one other are needed")
    values = {shift: _finite(pole, f"the pole at shift {shift}") for shift, pole in poles.items()}
    if not values[0] > 0:
        raise ReviewError("the pole at the quiescent current is not positive")
    return (max(values.values()) - min(values.values())) / values[0]


def floor_margins(pair, mirror):
    """dB by which each IM3 product of the pair lies above the mirror's, and the product with the least."""
    missing = [product for product in IM3 if product not in pair or product not in mirror]
    if missing:
        raise ReviewError(f"no {missing[0]} to compare")
    margins = {product: _finite(pair[product], f"the pair's {product}")
               - _finite(mirror[product], f"the mirror's {product}") for product in IM3}
    return margins, min(margins, key=margins.get)


# netlists and decks
def probe_netlist(text, name, extra, split=None, drop=None):
    """The block's top cell under another name, with inner nets as extra ports.

    split = (instance, net, new) gives that instance the net `new` in place of `net`,
    so that an element can sit between the two. drop leaves an instance out.
    """
    match = re.search(r"^\.subckt laser_driver[ \t]+(.*?)$(.*?)^\.ends\b", text, re.M | re.S)
    if not match:
        raise ReviewError("the netlist holds no .subckt laser_driver")
    ports = match.group(1).split()
    body, nets, seen = [], set(), set()
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") or not words[0].upper().startswith("X"):
            raise ReviewError(f"the top cell holds a line that is not one instance: {line.strip()!r}")
        label = words[0].upper()
        seen.add(label)
        if drop and label == drop.upper():
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if split and label == split[0].upper():
            if split[1] not in nodes:
                raise ReviewError(f"instance {words[0]} has no net {split[1]}")
            words = [split[2] if word == split[1] else word for word in words]
            nodes = [split[2] if node == split[1] else node for node in nodes]
        nets.update(nodes)
        body.append(" ".join(words))
    for label in (split[0] if split else None, drop):
        if label and label.upper() not in seen:
            raise ReviewError(f"the top cell has no instance {label}")
    for net in extra:
        if net in ports:
            raise ReviewError(f"{net} is already a port of the block")
        if net not in nets:
            raise ReviewError(f"the top cell has no net {net}")
    return "\n".join([f".subckt {name} {' '.join([*ports, *extra])}", *body, f".ends {name}"]) + "\n"


def probes(text):
    """review_probe has the leg input split into X (block side) and XS (summer side); review_pair has no summer."""
    return (probe_netlist(text, "review_probe", ("X", "XS", "Y2", "Y3"), split=("XSUMMER", "X", "XS"))
            + "\n" + probe_netlist(text, "review_pair", ("X", "Y2", "Y3"), drop="XSUMMER"))


LEFT = re.compile(r"\b(TRAN_[A-Z]+|LEG_[A-Z0-9]+|PASSES|PROBE|HEADER|NETLIST|W[23]BUS)\b")


def build_deck(template, header, netlist, probe=None, passes="", tokens=None):
    """A deck from a template: the fill of selmora.bench, the probe cells and the control passes."""
    text = template.replace(".include PROBE", f".include {probe}" if probe else "* no probe cells")
    text = "\n".join(passes if line.strip() == "PASSES" else line for line in text.splitlines())
    try:
        text = fill(text, Path(header).resolve(), Path(netlist).resolve(), {"w2": 0, "w3": 0}, tokens)
    except BenchError as error:
        raise ReviewError(str(error)) from None
    left = LEFT.search(text)
    if left:
        raise ReviewError(f"the deck still holds {left.group(1)} after filling")
    return text


def bench_circuit(name):
    """The circuit of one of the block's bench decks, without its control block."""
    path = DECKS / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise ReviewError(f"cannot read {path}: {error}") from None
    circuit, found, _ = text.partition("\n.control\n")
    if not found:
        raise ReviewError(f"{path} has no .control block to replace")
    return circuit + "\n.control\nPASSES\n.endc\n.end\n"


def label(codes):
    return f"w2 {codes['w2']}, w3 {codes['w3']}"


def op_passes(settings):
    lines = []
    for number, codes in enumerate(settings, 1):
        lines += [f"* pass {number}: {label(codes)}", alter_codes(codes), "reset", "save i(vlaser)", "op",
                  "let laser_ma = 1000 * i(vlaser)", f'echo "pass{number}_laser_ma = $&laser_ma"', "destroy all", ""]
    return "\n".join(lines)


def tran_line():
    tokens = TRANSIENT.tokens()
    return f"tran {tokens['TRAN_STEP']} {tokens['TRAN_STOP']} {tokens['TRAN_START']} {tokens['TRAN_STEP']}"


def twotone_passes(settings):
    lines = []
    for number, codes in enumerate(settings, 1):
        lines += [f"* pass {number}: {label(codes)}", alter_codes(codes), "reset", "save v(optical) i(vlaser)",
                  tran_line(), f"wrdata pass{number}.txt v(optical) i(vlaser)", "destroy all", ""]
    return "\n".join(lines)


def dac_passes(settings):
    """settings are (dac, code); each pass puts the ac on that DAC's input."""
    lines = []
    for number, (dac, code) in enumerate(settings, 1):
        codes = {"w2": code if dac == 2 else 0, "w3": code if dac == 3 else 0}
        lines += [f"* pass {number}: ac into Y{dac}, {label(codes)}", alter_codes(codes),
                  f"alterparam inject{dac} = 1", f"alterparam inject{5 - dac} = 0", "reset", "save i(vlaser)",
                  "ac lin 31 190meg 220meg", "let real_part = real(i(vlaser))", "let imaginary_part = imag(i(vlaser))",
                  f"wrdata pass{number}.txt real_part imaginary_part", "destroy all", ""]
    return "\n".join(lines)


def pole_passes(shifts):
    lines = []
    for number, shift in enumerate(shifts, 1):
        lines += [f"* pole pass {number}: leg input moved by {shift:.6g} A", f"alterparam shift = {shift:.6g}", "reset",
                  "save i(vlaser)", "ac dec 50 10meg 10g", "let gain = mag(i(vlaser))",
                  f"wrdata pole{number}.txt gain", "destroy all", ""]
    return "\n".join(lines)


def complex_record(path):
    """Frequencies and complex values of a wrdata file of real and imaginary parts."""
    try:
        frequencies, real = read_wrdata(path, 1)
        again, imaginary = read_wrdata(path, 2)
    except FftError as error:
        raise ReviewError(str(error)) from None
    if not np.array_equal(frequencies, again):
        raise ReviewError(f"{path}: the two parts have different frequencies")
    return frequencies, real + 1j * imaginary


def value_at(frequencies, values, frequency):
    index = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
    if len(index) != 1:
        raise ReviewError(f"the sweep has no point at {frequency / 1e6:.6g} MHz")
    return values[index[0]]


def read_column(path, column):
    try:
        return read_wrdata(path, column)
    except FftError as error:
        raise ReviewError(str(error)) from None


# runs
@dataclass
class Setup:
    work: Path
    netlist: Path           # frozen copy
    probe: Path
    codes: dict
    ratio: int
    headers: dict = field(default_factory=dict)
    config: Path = CONFIG

    def header(self, corner):
        if corner not in self.headers:
            self.headers[corner] = corner_table.write_header(self.work / "headers" / corner, corner)
        return self.headers[corner]

    def folder(self, name):
        path = self.work / name
        if path.exists():
            shutil.rmtree(path)
        path.mkdir(parents=True)
        return path


STEPPING = re.compile(r"warning: source stepping failed")


def failed(said):
    """The first line of ngspice's output that voids the run, or None.

    When gmin and source stepping both fail, ngspice 45 finds the operating point by a
    transient from zero instead, and says so. The source stepping warning is then no
    failure once that transient op has finished.
    """
    pending = None
    for line in said.splitlines():
        lowered = line.lower()
        if "transient op finished successfully" in lowered:
            pending = None
        elif STEPPING.search(lowered):
            pending = pending or line.strip()
        elif failure(line):
            return line.strip()
    return pending


def simulate(setup, name, corner, template, probe=False, passes="", tokens=None):
    folder = setup.folder(name)
    text = build_deck(template, setup.header(corner), setup.netlist, setup.probe if probe else None, passes, tokens)
    (folder / "deck.sp").write_text(f"* review {name} at {corner}\n" + text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    said = done.stdout + done.stderr
    (folder / "deck.out").write_text(said)
    line = failed(said)
    if done.returncode != 0 or line:
        where = (folder / "deck.out").relative_to(setup.work)
        raise ReviewError(f"ngspice failed on {name} at {corner} ({line or f'exit {done.returncode}'}); see {where}")
    return folder, said


def read_template(name):
    path = REVIEW_DECKS / f"{name}.sp"
    try:
        return path.read_text()
    except OSError as error:
        raise ReviewError(f"cannot read {path}: {error}") from None


def signoff_figures(setup, name, needs, corner):
    """Runs benches of signoff/laser_driver.toml at one corner on the schematic and reads each bench's figures.

    needs maps each bench to the figures it must print. signoff sim exits 1 when a row
    is missed, so its exit status alone does not tell a missed row from a failed run.
    """
    benches = list(needs)
    if shutil.which("signoff") is None:
        raise ReviewError("signoff is not on PATH")
    folder = setup.folder(name)
    command = ["signoff", "sim", str(setup.config.relative_to(ROOT)), *benches, "--schematic", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    # signoff writes its own .spiceinit, so it must not see ours
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    (folder / "signoff.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    result = {"folder": folder}
    for bench in benches:
        log = folder / "spec" / bench / corner / "command.log"
        try:
            text = log.read_text()
        except OSError:
            raise ReviewError(f"{name}: signoff sim left no {log.relative_to(ROOT)} (exit {done.returncode}); "
                              f"see {folder.relative_to(ROOT)}/signoff.log") from None
        try:
            result[bench] = printed(text, needs[bench])
        except ReviewError as error:
            raise ReviewError(f"{name}: the {bench} bench at {corner}: {error} (signoff sim exit "
                              f"{done.returncode}); see {log.relative_to(ROOT)}") from None
    return result


def printed(text, needs):
    """The "name = number" figures of a command bench's log, which must hold every name in needs."""
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if found:
            values[found.group(1)] = _finite(found.group(2), found.group(1))
    missing = [figure for figure in needs if figure not in values]
    if missing:
        raise ReviewError(f"it printed no {', '.join(missing)}")
    return values


def same_header(setup, folder, corner):
    """Whether signoff loaded the corner as our headers do, line by line and blanks aside."""
    path = folder / "header.spice"
    try:
        theirs = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise ReviewError(f"signoff left no {path}") from None
    ours = [line.strip() for line in setup.header(corner).read_text().splitlines() if line.strip()]
    return theirs == ours


def settings_r2(trimmed):
    settings = [{"w2": 0, "w3": 0}]
    settings += [{"w2": code, "w3": 0} for code in STEPS if code]
    settings += [{"w2": 0, "w3": code} for code in STEPS if code]
    settings += [{"w2": w2, "w3": w3} for w2 in (-63, 63) for w3 in (-63, 63)]
    settings.append(dict(trimmed))
    return settings


def job_op_codes(setup, corner):
    settings = settings_r2(setup.codes[corner])
    folder, said = simulate(setup, f"op_codes/{corner}", corner, bench_circuit("op"), passes=op_passes(settings))
    try:
        values = echoed(said, [f"pass{number}_laser_ma" for number in range(1, len(settings) + 1)])
    except BenchError as error:
        raise ReviewError(f"op_codes at {corner}: {error}") from None
    return [(codes, values[f"pass{number}_laser_ma"]) for number, codes in enumerate(settings, 1)]


def twotone_settings():
    return [{"w2": 0, "w3": 0}, *({"w2": 0, "w3": code} for code in REACH_CODES), {"w2": 0, "w3": CROSS_CODE}]


def job_twotone_codes(setup, corner):
    settings = twotone_settings()
    folder, _ = simulate(setup, f"twotone_codes/{corner}", corner, bench_circuit("twotone"),
                         passes=twotone_passes(settings))
    runs = {}
    for number, codes in enumerate(settings, 1):
        path = folder / f"pass{number}.txt"
        runs[codes["w3"]] = {"optical": read_column(path, 1), "laser": read_column(path, 2)}
    return runs


def job_dac_ac(setup, corner):
    settings = [(dac, code) for dac in (2, 3) for code in (0, *DAC_CODES)]
    folder, _ = simulate(setup, f"dac_ac/{corner}", corner, read_template("dac_ac"), probe=True,
                         passes=dac_passes(settings))
    result = {}
    for number, setting in enumerate(settings, 1):
        frequencies, values = complex_record(folder / f"pass{number}.txt")
        result[setting] = {product: value_at(frequencies, values, frequency) for product, frequency in IM3.items()}
    return result


def job_leg(setup, corner):
    # the block with its leg input measured
    folder, said = simulate(setup, f"leg/{corner}/block", corner, read_template("leg_block"), probe=True,
                            tokens=TRANSIENT.tokens())
    try:
        levels = echoed(said, ("x_volts", "leg_input_amps", "laser_amps"))
    except BenchError as error:
        raise ReviewError(f"leg_block at {corner}: {error}") from None
    block = {"laser": read_column(folder / "leg_block.txt", 1), "input": read_column(folder / "leg_block.txt", 2)}
    tones = phasors(*block["input"], (F1, F2))

    # ideal tones into the real leg, and the leg's pole over the swing
    peak = abs(tones[F1]) + abs(tones[F2])
    shifts = (-peak, 0.0, peak)
    tokens = {**TRANSIENT.tokens(),
              "LEG_AMPLITUDE1": f"{abs(tones[F1]):.9g}", "LEG_AMPLITUDE2": f"{abs(tones[F2]):.9g}",
              # a sine's phase is the cosine's plus 90 degrees
              "LEG_PHASE1": f"{math.degrees(cmath.phase(tones[F1])) + 90:.6f}",
              "LEG_PHASE2": f"{math.degrees(cmath.phase(tones[F2])) + 90:.6f}"}
    folder, _ = simulate(setup, f"leg/{corner}/ideal_input", corner, read_template("leg_ideal_input"), probe=True,
                         passes=pole_passes(shifts), tokens=tokens)
    ideal = {"laser": read_column(folder / "leg_ideal_input.txt", 1),
             "input": read_column(folder / "leg_ideal_input.txt", 2)}
    poles = {}
    for number, shift in enumerate(shifts, 1):
        try:
            response = read_column(folder / f"pole{number}.txt", 1)
            poles[round(shift / peak) if shift else 0] = figures.bandwidth(*response)
        except figures.FigureError as error:
            raise ReviewError(f"leg pole at a shift of {shift:.4g} A: {error}") from None

    # the pair into an ideal mirror
    tokens = {**TRANSIENT.tokens(), "LEG_LEVEL": f"{levels['x_volts']:.9g}", "LEG_RATIO": str(setup.ratio)}
    folder, _ = simulate(setup, f"leg/{corner}/pair", corner, read_template("pair_ideal_mirror"), probe=True,
                         tokens=tokens)
    pair = {"load": read_column(folder / "pair_ideal_mirror.txt", 1),
            "input": read_column(folder / "pair_ideal_mirror.txt", 2)}
    return {"levels": levels, "tones": tones, "peak": peak, "block": block, "ideal": ideal, "pair": pair,
            "poles": poles}


# findings
@dataclass
class Finding:
    name: str
    title: str
    lines: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    @property
    def holds(self):
        return not self.misses

    def text(self):
        verdict = "holds" if self.holds else "fails: " + "; ".join(self.misses)
        return "\n".join([f"{self.name}: {self.title}", *self.lines, f"{self.name} {verdict}"]) + "\n"


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header, *rows]]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return ["", *lines, ""]


def finding_r1(setup, results):
    finding = Finding("R1", "modulation current at 200 and 210 MHz against the ac hand estimate")
    rows = []
    for corner in CORNERS["R1"]:
        run = results[("signoff", corner)]
        folder = run["folder"]
        if not same_header(setup, folder / "spec" / "ac" / corner, corner):
            raise ReviewError(f"signoff's header at {corner} differs from selmora.corners'")
        frequencies, gains = read_column(folder / "spec" / "ac" / corner / "ac.txt", 1)
        hand = hand_swing_ma(frequencies, gains)
        low = 1e3 * gains[0] * INPUT_PP
        measured = run["twotone"]["imod_pp_ma"]
        rows.append([corner, f"{low:.2f}", f"{gain_at(frequencies, gains, HAND_FREQUENCY) * 1e3:.2f}", f"{hand:.2f}",
                     f"{measured:.2f}", f"{measured / hand:.3f}"])
        if measured < MODULATION_MA:
            finding.misses.append(f"imod_pp_ma {measured:.2f} mA at {corner} is below {MODULATION_MA:g} mA")
        elif corner == "ss_hot" and measured < MODULATION_SS_HOT_MA:
            finding.misses.append(f"imod_pp_ma {measured:.2f} mA at ss_hot is below R1's "
                                  f"{MODULATION_SS_HOT_MA:g} mA")
    finding.lines += table(["corner", "low-freq pp (mA)", "|gain| 205 MHz (mS)", "hand pp (mA)", "imod_pp_ma",
                            "twotone/hand"], rows)
    finding.lines.append(f"limit: imod_pp_ma >= {MODULATION_MA:g} mA at every corner, >= {MODULATION_SS_HOT_MA:g} mA "
                         f"at ss_hot; hand pp = |gain(205 MHz)| x {INPUT_PP:g} V pp")
    return finding


def finding_r2(setup, results):
    finding = Finding("R2", "laser DC shift over the codes, and the reach of the cube DAC")
    rows, reach_rows = [], []
    for corner in CORNERS["R2"]:
        points = results[("op_codes", corner)]
        trimmed = setup.codes[corner]
        sweep = {(codes["w2"], codes["w3"]): value for codes, value in points[:-1]}
        shifts, worst = dc_shifts(sweep)
        for (w2, w3), shift in shifts.items():
            rows.append([corner, w2, w3, f"{sweep[(w2, w3)]:.4f}", f"{shift:+.4f}"])
        if abs(shifts[worst]) > DC_SHIFT_MA:
            finding.misses.append(f"the laser DC moves {shifts[worst]:+.3f} mA at w2 {worst[0]}, w3 {worst[1]} "
                                  f"at {corner}")

        # the op bench at the trimmed codes, as a second simulation of the shift
        bench = results[("signoff_op", corner)]["op"]
        ours = points[-1][1] - sweep[(0, 0)]
        theirs = bench["coded_laser_ma"] - bench["zero_laser_ma"]
        finding.lines.append(f"{corner}: at the trimmed codes ({label(trimmed)}) the shift is {ours:+.4f} mA here "
                             f"and {theirs:+.4f} mA in the op bench (zero {sweep[(0, 0)]:.4f} against "
                             f"{bench['zero_laser_ma']:.4f} mA)")
        if not math.isclose(ours, theirs, abs_tol=1e-3) or not math.isclose(sweep[(0, 0)], bench["zero_laser_ma"],
                                                                             abs_tol=1e-3):
            finding.misses.append(f"the op passes at {corner} disagree with the op bench by more than 1 uA")

        runs = results[("twotone_codes", corner)]
        zero = {product: value["phasor"] for product, value in im3(*runs[0]["laser"]).items() if product in IM3}
        coded = {code: {product: value["phasor"] for product, value in im3(*runs[code]["laser"]).items()
                        if product in IM3} for code in REACH_CODES}
        values, least = least_reach(zero, coded)
        for product in IM3:
            cells = [corner, product, f"{1e6 * abs(zero[product]):.2f}"]
            for code in REACH_CODES:
                cells += [f"{1e6 * abs(coded[code][product] - zero[product]):.2f}", f"{values[(code, product)]:.2f}"]
            reach_rows.append(cells)
        if values[least] < REACH:
            finding.misses.append(f"w3 {least[0]:+d} reaches {values[least]:.2f} times {least[1]} at {corner}")
        for code in REACH_CODES:
            optical = (runs[0]["optical"], runs[code]["optical"])
            try:
                phase = figures.correction_phase(*optical, F1, F2, TRANSIENT.settle, TRANSIENT.record, POINTS)
            except figures.FigureError as error:
                raise ReviewError(f"im3_phase_deg at {corner}, w3 {code}: {error}") from None
            finding.lines.append(f"{corner}: im3_phase_deg at w3 {code:+d} is {phase:+.1f} degrees")

    finding.lines += table(["corner", "w2", "w3", "laser (mA)", "shift (mA)"], rows)
    header = ["corner", "product", "IM3 at zero (uA)"]
    for code in REACH_CODES:
        header += [f"change at w3 {code:+d} (uA)", "reach"]
    finding.lines += table(header, reach_rows)
    finding.lines.append(f"limit: |shift| <= {DC_SHIFT_MA:g} mA for every setting; reach >= {REACH:g} for both "
                         f"IM3 products and both signs; laser current, weights zero against full code")
    return finding


def finding_r3(setup, results):
    finding = Finding("R3", "phase of each DAC's correction across its magnitude")
    rows, check_rows = [], []
    for corner in CORNERS["R3"]:
        responses = results[("dac_ac", corner)]
        for dac in (2, 3):
            for product, frequency in IM3.items():
                # The correction is what a code adds to the response at code 0, as in twotone.
                corrections = [responses[(dac, code)][product] - responses[(dac, 0)][product] for code in DAC_CODES]
                phases = [math.degrees(cmath.phase(correction)) for correction in corrections]
                spread = phase_spread(phases)
                per_lsb = [abs(correction) / code for correction, code in zip(corrections, DAC_CODES)]
                feedthrough = abs(responses[(dac, 0)][product]) / per_lsb[-1]
                rows.append([corner, f"W{dac}", f"{frequency / 1e6:.0f}",
                             *(f"{wrap(phase - phases[-1]):+.2f}" for phase in phases), f"{spread:.2f}",
                             f"{1e3 * min(per_lsb):.1f}-{1e3 * max(per_lsb):.1f}", f"{feedthrough:.2f}"])
                if spread > PHASE_SPREAD_DEG:
                    finding.misses.append(f"W{dac} spreads {spread:.1f} degrees at {frequency / 1e6:.0f} MHz "
                                          f"at {corner}")

        # method check: the turn of the twotone correction from code 16 to 63 against the ac's
        runs = results[("twotone_codes", corner)]
        levels = {code: im3(*runs[code]["laser"]) for code in (0, CROSS_CODE, 63)}
        for product, frequency in IM3.items():
            measured = correction_turn(*(levels[code][product]["phasor"] for code in (0, CROSS_CODE, 63)))
            small = responses[(3, CROSS_CODE)][product] - responses[(3, 0)][product]
            large = responses[(3, 63)][product] - responses[(3, 0)][product]
            expected = wrap(math.degrees(cmath.phase(large) - cmath.phase(small)))
            check_rows.append([corner, f"{frequency / 1e6:.0f}", f"{expected:+.2f}", f"{measured:+.2f}"])
            if abs(wrap(measured - expected)) > METHOD_DEG:
                finding.misses.append(f"method check at {corner}, {frequency / 1e6:.0f} MHz: the twotone correction "
                                      f"turns {measured:+.2f} degrees from w3 {CROSS_CODE} to 63, the ac "
                                      f"{expected:+.2f}")

    finding.lines += table(["corner", "DAC", "MHz", *(f"code {code} (deg)" for code in DAC_CODES), "spread (deg)",
                            "per code (mA/A)", "code 0 (codes)"], rows)
    finding.lines.append(f"correction = response at the code less that at code 0, phases against code 63; "
                         f"code 0 is the response at code 0 in codes at 63; limit: spread <= {PHASE_SPREAD_DEG:g} "
                         f"degrees")
    finding.lines += table(["corner", "MHz", f"ac turn {CROSS_CODE} to 63 (deg)", "twotone turn (deg)"], check_rows)
    finding.lines.append(f"method check: the two turns agree within {METHOD_DEG:g} degrees")
    return finding


def finding_r4(setup, results):
    finding = Finding("R4", "IM3 of the leg mirror against that of the pair")
    rows = []
    for corner in CORNERS["R4"]:
        leg = results[("leg", corner)]
        measured = {}
        for case, key, signal in (("block, laser", "block", "laser"), ("block, leg input", "block", "input"),
                                  ("ideal input, real leg: laser", "ideal", "laser"),
                                  ("ideal input, real leg: leg input", "ideal", "input"),
                                  ("pair, ideal mirror: load", "pair", "load")):
            figures_of = im3(*leg[key][signal])
            measured[(key, signal)] = figures_of
            rows.append([corner, case, f"{1e3 * figures_of['tone']:.4f}",
                         *(f"{figures_of[product]['dbc']:.1f}" for product in IM3),
                         *(f"{figures_of[product]['phase_deg']:+.1f}" for product in IM3)])
        margins, least = floor_margins({product: measured[("pair", "load")][product]["dbc"] for product in IM3},
                                       {product: measured[("ideal", "laser")][product]["dbc"] for product in IM3})
        finding.lines.append(f"{corner}: leg input X at {leg['levels']['x_volts']:.4f} V carrying "
                             f"{1e3 * leg['levels']['leg_input_amps']:.4f} mA, tones of "
                             f"{1e3 * abs(leg['tones'][F1]):.4f} and {1e3 * abs(leg['tones'][F2]):.4f} mA")
        finding.lines.append(f"{corner}: the pair's IM3 lies " + ", ".join(
            f"{margins[product]:.1f} dB" for product in IM3) + " above the mirror's (190, 220 MHz)")
        if margins[least] < FLOOR_DB:
            finding.misses.append(f"the pair's {least} lies only {margins[least]:.1f} dB above the mirror's "
                                  f"at {corner}")
        poles = leg["poles"]
        move = pole_move(poles)
        finding.lines.append(f"{corner}: leg pole {poles[-1] / 1e6:.0f}, {poles[0] / 1e6:.0f} and "
                             f"{poles[1] / 1e6:.0f} MHz "
                             f"with the leg input at -{1e3 * leg['peak']:.3f}, 0 and +{1e3 * leg['peak']:.3f} mA from "
                             f"its quiescent current, a move of {100 * move:.1f} %")
        if poles[0] < POLE_HZ:
            finding.misses.append(f"the leg pole is {poles[0] / 1e6:.0f} MHz at {corner}")
        if move > POLE_MOVE:
            finding.misses.append(f"the leg pole moves {100 * move:.1f} % over the swing at {corner}")
    finding.lines += table(["corner", "case", "tone (mA)", "IM3 190 (dBc)", "IM3 220 (dBc)", "phase 190 (deg)",
                            "phase 220 (deg)"], rows)
    finding.lines.append(f"limits: the pair's IM3 >= {FLOOR_DB:g} dB above the mirror's for each product; leg pole "
                         f">= {POLE_HZ / 1e6:.0f} MHz, moving <= {100 * POLE_MOVE:.0f} % over the swing")
    return finding


FINDINGS = {"R1": finding_r1, "R2": finding_r2, "R3": finding_r3, "R4": finding_r4}


def jobs_for(names):
    """(kind, corner) of every run the findings need, the longest first."""
    wanted = []
    for name in names:
        if name == "R1":
            wanted += [("signoff", corner) for corner in CORNERS["R1"]]
        if name == "R2":
            wanted += [("twotone_codes", corner) for corner in CORNERS["R2"]]
            wanted += [("op_codes", corner) for corner in CORNERS["R2"]]
            wanted += [("signoff_op", corner) for corner in CORNERS["R2"]]
        if name == "R3":
            wanted += [("twotone_codes", corner) for corner in CORNERS["R3"]]
            wanted += [("dac_ac", corner) for corner in CORNERS["R3"]]
        if name == "R4":
            wanted += [("leg", corner) for corner in CORNERS["R4"]]
    order = ("leg", "twotone_codes", "signoff", "signoff_op", "dac_ac", "op_codes")
    return sorted(dict.fromkeys(wanted), key=lambda job: order.index(job[0]))


def run_job(setup, job):
    kind, corner = job
    if kind == "signoff":
        return signoff_figures(setup, f"signoff/{corner}", {"ac": ("bw_mhz",), "twotone": ("imod_pp_ma",)}, corner)
    if kind == "signoff_op":
        return signoff_figures(setup, f"signoff_op/{corner}", {"op": ("zero_laser_ma", "coded_laser_ma")}, corner)
    return {"op_codes": job_op_codes, "twotone_codes": job_twotone_codes, "dac_ac": job_dac_ac,
            "leg": job_leg}[kind](setup, corner)


# provenance
def provenance(netlist):
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:12]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES, *(f":!{path}" for path in OWN)],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReviewError(f"git cannot name the commit: {error}") from None
    dirty = sorted(line[3:] for line in changed.splitlines() if line.strip())
    where = f"commit {commit}" + (f" with uncommitted changes in {', '.join(dirty)}" if dirty else "")
    return digest, where


def prepare(work):
    if not NETLIST.is_file():
        raise ReviewError(f"{NETLIST.relative_to(ROOT)} is not there; build it with "
                          "`python3 -m selmora.build --out build/cells laser_driver`")
    work.mkdir(parents=True, exist_ok=True)
    frozen = work / "netlist" / "laser_driver.spice"
    frozen.parent.mkdir(exist_ok=True)
    shutil.copyfile(NETLIST, frozen)
    probe = frozen.parent / "probe.spice"
    probe.write_text(probes(frozen.read_text()))

    # signoff's configuration with the frozen copy as the schematic, so that a rebuild
    # during the run cannot reach the runs of R1
    schematic = f'schematic = "{NETLIST.relative_to(ROOT)}"'
    text = CONFIG.read_text()
    if text.count(schematic) != 1:
        raise ReviewError(f"{CONFIG.relative_to(ROOT)} does not name the schematic exactly once as {schematic}")
    config = frozen.parent / CONFIG.name
    config.write_text(text.replace(schematic, f'schematic = "{frozen.relative_to(ROOT)}"'))
    try:
        ratio = load_sizing().table("summer").whole("ratio")
    except SizingError as error:
        raise ReviewError(str(error)) from None
    try:
        codes = load_codes()
    except BenchError as error:
        raise ReviewError(str(error)) from None
    missing = [corner for corner in CORNERS["R2"] if corner not in codes]
    if missing:
        raise ReviewError(f"trim/codes.toml has no codes for {', '.join(missing)}")
    return Setup(work, frozen, probe, codes, ratio, config=config)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m selmora.review", description=__doc__.splitlines()[0])
    parser.add_argument("findings", nargs="*", default=list(FINDINGS), help="R1 to R4 (default: all)")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"ngspice runs at once, 1 to {MOST_JOBS}")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for runs and figures")
    options = parser.parse_args(arguments)

    try:
        unknown = [name for name in options.findings if name not in FINDINGS]
        if unknown:
            raise ReviewError(f"no finding {', '.join(unknown)}; the runs cover {', '.join(FINDINGS)}")
        if not 1 <= options.jobs <= MOST_JOBS:
            raise ReviewError(f"--jobs must lie from 1 to {MOST_JOBS}")
        if not options.work.resolve().is_relative_to(ROOT):
            raise ReviewError("--work must lie inside the project, where signoff finds its configuration")
        setup = prepare(options.work.resolve())
        digest, where = provenance(setup.netlist)
        for corner in {corner for name in options.findings for corner in CORNERS[name]}:
            setup.header(corner)
    except (ReviewError, corner_table.CornerError) as error:
        print(f"selmora.review: {error}", file=sys.stderr)
        return 1

    # Every run reads the kit's ngspice settings from one .spiceinit.
    init = setup.work / "headers"
    (init / ".spiceinit").write_text(corner_table.SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(init)

    begun = time.monotonic()
    jobs = jobs_for(options.findings)
    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {job: pool.submit(run_job, setup, job) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except (ReviewError, BenchError, figures.FigureError, FftError, corner_table.CornerError, OSError) as error:
                failures[job] = str(error)
    minutes = (time.monotonic() - begun) / 60

    lines = [f"selmora.review on build/cells/laser_driver.spice (sha256 {digest}) at {where}, "
             f"{len(jobs)} runs in {minutes:.1f} minutes", ""]
    if hashlib.sha256(NETLIST.read_bytes()).hexdigest()[:12] != digest:
        lines.append(f"note: {NETLIST.relative_to(ROOT)} was rebuilt during the run; every run used the copy "
                     f"taken at the start")
    status = 0
    for job, message in failures.items():
        lines.append(f"run {job[0]} {job[1]} failed: {message}")
        status = 1
    for name in options.findings:
        try:
            lost = [f"{kind} {corner}" for kind, corner in jobs_for([name]) if (kind, corner) in failures]
            if lost:
                raise ReviewError(f"run {', '.join(lost)} failed")
            text = FINDINGS[name](setup, results).text()
            holds = text.rstrip().endswith(f"{name} holds")
        except (ReviewError, figures.FigureError, FftError, KeyError) as error:
            text, holds = f"{name}: could not be judged: {error}\n", False
        (setup.work / f"{name}.txt").write_text(lines[0] + "\n\n" + text)
        lines += ["", text]
        status = status or (0 if holds else 1)
    report = "\n".join(lines).rstrip() + "\n"
    (setup.work / "review.txt").write_text(report)
    print(report, end="")
    return status


if __name__ == "__main__":
    sys.exit(main())
