"""Sizing of the laser driver on its schematic: Optuna's TPE sampler over a few devices, at the corners that bind."""

import argparse
import logging
import math
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import optuna
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import benches
from . import corners as corner_table
from . import figures, trim
from .bench import ROOT, BenchError, failure
from .fft import FftError, read_wrdata
from .laser_driver import block
from .laser_driver.sizing import Sizing, SizingError

HAND = ROOT / "sizing" / "laser_driver.hand.toml"
OUTPUT = ROOT / "sizing" / "laser_driver.toml"
REPORT = ROOT / "sizing" / "report.md"
WORK = ROOT / "build" / "size"
CONFIG = ROOT / "signoff" / "laser_driver.toml"

SEARCH_CORNERS = ("ss_hot", "sf_hot", "ff_cold")
TRIALS = 24
BATCH = 6
STARTUP_TRIALS = 6      # the hand sizing and five drawn at random, then TPE
SEED = 11
FINALISTS = 3
IQ_WEIGHT = 0.02        # second aim: the worst margin less this much per full-scale quiescent current

# row -> the trial's figure
ROWS = {
    "modulation_current": "imod_pp_ma",
    "bandwidth": "bw_mhz",
    "im3_suppression": "im3_supp_db",
    "ripple_rejection": "rejection_db",
    "quiescent_current": "iq_ma",
    "laser_bias": "laser_bias_ma",
}
TRIAL_PASSES = ({"w2": 0, "w3": 0}, {"w2": trim.TRIAL, "w3": trim.TRIAL})


class SizeError(ValueError):
    pass


# search space
@dataclass(frozen=True)
class Variable:
    """One searched size. kind: length (fingers scale with it), fingers, resistor_length or capacitor_side."""

    name: str
    table: str
    key: str
    kind: str
    low: float
    high: float
    step: float
    follower: str = ""      # a device whose fingers keep their ratio to this one's

    def hand(self, tables):
        value = tables[self.table][self.key]
        return value[{"length": 1, "fingers": 2, "resistor_length": 1, "capacitor_side": 0}[self.kind]]

    def suggest(self, trial):
        if self.kind == "fingers":
            return trial.suggest_int(self.name, int(self.low), int(self.high), step=int(self.step))
        return trial.suggest_float(self.name, self.low, self.high, step=self.step)

    def apply(self, tables, value, hand_tables):
        """Sets this size in tables from the hand sizing's entry."""
        base = hand_tables[self.table][self.key]
        table = tables[self.table]
        if self.kind == "length":
            width, length, fingers = base
            table[self.key] = [width, round(value, 4), max(1, round(fingers * value / length))]
        elif self.kind == "fingers":
            table[self.key] = [base[0], base[1], int(value)]
            if self.follower:
                width, length, fingers = hand_tables[self.table][self.follower]
                table[self.follower] = [width, length, max(1, round(fingers * value / base[2]))]
        elif self.kind == "resistor_length":
            table[self.key] = [base[0], round(value, 4)]
        elif self.kind == "capacitor_side":
            table[self.key] = [round(value, 4), round(value, 4), base[2]]
        else:
            raise SizeError(f"{self.name}: unknown kind {self.kind}")


VARIABLES = (
    Variable("fold_length", "linear", "fold", "length", 0.5, 1.0, 0.1),
    Variable("helper_length", "summer", "helper_source", "length", 0.5, 1.0, 0.1),
    Variable("bias_source_fingers", "linear", "bias_source", "fingers", 104, 132, 4, follower="bias_cascode"),
    Variable("reference_resistor_length", "bias", "reference_resistor", "resistor_length", 12.5, 14.5, 0.25),
    Variable("delay_capacitor_side", "linear", "delay_capacitor", "capacitor_side", 15.0, 19.0, 0.5),
    Variable("degeneration_length", "linear", "degeneration", "resistor_length", 0.5, 1.0, 0.05),
)


def read_tables(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"cannot read {path}: {error}") from None


def hand_values(tables, variables=VARIABLES):
    """The hand sizing's value of every variable; each must lie on its own grid."""
    values = {}
    for variable in variables:
        try:
            value = variable.hand(tables)
        except (KeyError, IndexError, TypeError):
            raise SizeError(f"the hand sizing has no usable [{variable.table}] {variable.key}") from None
        steps = (value - variable.low) / variable.step
        if not variable.low <= value <= variable.high or abs(steps - round(steps)) > 1e-6:
            raise SizeError(f"{variable.name}: the hand value {value} is off the grid {variable.low} to "
                            f"{variable.high} in steps of {variable.step}")
        values[variable.name] = int(value) if variable.kind == "fingers" else float(value)
    return values


def copy_tables(tables):
    """A copy whose tables can be changed without touching the original's."""
    return {name: dict(table) if isinstance(table, dict) else table for name, table in tables.items()}


def sized(hand_tables, values, variables=VARIABLES):
    """A copy of the hand sizing with the variables set."""
    tables = copy_tables(hand_tables)
    for variable in variables:
        if variable.name not in values:
            raise SizeError(f"no value for {variable.name}")
        variable.apply(tables, values[variable.name], hand_tables)
    return tables


# limits
def limits(config=CONFIG, rows=ROWS):
    """{row: (min, max)} of every row that the trials judge, from the configuration and the file it includes."""
    found = {}
    paths = [Path(config)]
    while paths:
        path = paths.pop()
        table = read_tables(path)
        if isinstance(table.get("include"), str):
            paths.append(ROOT / table["include"])
        for row in table.get("spec", []):
            if row.get("name") in rows and not row.get("stretch"):
                found[row["name"]] = (row.get("min"), row.get("max"))
    missing = [row for row in rows if row not in found]
    if missing:
        raise SizeError(f"{config} and its include hold no row {', '.join(missing)}")
    return found


def margin(value, low, high):
    """Normalised margin of a figure: positive inside the limits, negative outside."""
    if not math.isfinite(value):
        raise SizeError(f"a figure came out as {value}")
    sides = []
    if low is not None:
        sides.append((value - low) / abs(low))
    if high is not None:
        sides.append((high - value) / abs(high))
    if not sides:
        raise SizeError("a row has neither min nor max")
    return min(sides)


def worst(results, bounds, rows=ROWS):
    """(margin, row, corner) of the smallest margin over every row and corner."""
    if not results:
        raise SizeError("no corner to judge")
    found = []
    for corner, values in results.items():
        for row, figure in rows.items():
            if figure not in values:
                raise SizeError(f"{corner} has no {figure}")
            found.append((margin(values[figure], *bounds[row]), row, corner))
    return min(found)


def score(results, bounds, rows=ROWS):
    """The trial's objective: worst margin, less a little for the largest quiescent current."""
    least = worst(results, bounds, rows)[0]
    iq_limit = bounds["quiescent_current"][1]
    largest = max(values["iq_ma"] for values in results.values())
    return least - IQ_WEIGHT * largest / iq_limit


# one corner of one trial
def straight_fit(zero, coded):
    """Each product against its own code from a pass at weights zero and one with both codes set.

    W2 hardly moves IM3 and W3 hardly moves IM2, so the other code's share is left in the slope.
    """
    models = {}
    for weight, products in trim.TRIMS.items():
        step = coded.codes[weight] - zero.codes[weight]
        if step == 0 or zero.codes[trim.OTHER[weight]] != 0 or zero.codes[weight] != 0:
            raise SizeError(f"the passes at {zero.codes} and {coded.codes} do not give a slope of {weight}")
        models[weight] = {product: trim.Line(zero.phasors[product], (coded.phasors[product] - zero.phasors[product]) / step)
                          for product in products}
    return models


NGspiceSimulator.set_compatibility_mode("")     # the kit's .spiceinit sets ngbehavior


def spicelib_run(folder, name, text):
    """Runs a deck in batch mode through spicelib and returns what ngspice said."""
    if not NGspiceSimulator.is_available():
        raise SizeError("spicelib finds no ngspice")
    deck = (Path(folder) / name).resolve()
    deck.write_text(text)
    code = NGspiceSimulator.run(deck, cwd=deck.parent, exe_log=True)
    said = "".join(path.read_text(errors="replace") for path in (deck.with_suffix(".log"),
                                                                   deck.with_suffix(".exe.log")) if path.exists())
    if code != 0 or any(failure(line) for line in said.splitlines()):
        raise SizeError(f"ngspice failed on {deck}; see {deck.stem}.log")
    return said


def corner_setting(name, netlist, folder, limits_path):
    """A fresh folder with the corner's header, as the setting that selmora.benches reads."""
    folder, netlist = Path(folder).resolve(), Path(netlist).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    header = corner_table.write_header(folder, name, limits=limits_path)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)}


def evaluate_corner(name, netlist, folder, limits_path=corner_table.LIMITS):
    """Trial figures at one corner: codes from a straight fit of two twotone passes, then op, ac and ripple."""
    setting = corner_setting(name, netlist, folder, limits_path)
    folder, header, netlist = Path(setting["SIGNOFF_DIR"]), setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"]
    transient = benches.TRANSIENTS["twotone"]
    spicelib_run(folder, "passes.sp", trim.deck(header, netlist, TRIAL_PASSES, transient, f"size passes at {name}"))
    runs = [trim.read_run(folder / f"pass{number}.txt", codes, transient)
            for number, codes in enumerate(TRIAL_PASSES, 1)]
    models = straight_fit(*runs)
    codes, flat = trial_codes(models)
    predicted = trim.predicted_suppression(models, codes)
    swing, _ = figures.swing(*read_wrdata(folder / "pass1.txt", 2), transient.settle, transient.record)
    for number in range(1, len(TRIAL_PASSES) + 1):
        (folder / f"pass{number}.txt").unlink()

    op = benches.op(setting, codes)
    ac = benches.ac(setting, codes)
    ripple = benches.ripple(setting, codes)
    for record in ("peak.txt", "ac.txt", "ripple.txt"):
        (folder / record).unlink(missing_ok=True)
    return {
        "w2": codes["w2"], "w3": codes["w3"],
        "im3_supp_db": predicted["im3_supp_db"], "im2_supp_db": predicted["im2_supp_db"],
        "imod_pp_ma": 1e3 * swing,
        "bw_mhz": ac["bw_mhz"],
        "rejection_db": ripple["rejection_db"],
        "iq_ma": op["iq_ma"], "laser_bias_ma": op["laser_bias_ma"],
        "w2_flat": flat,
    }


def trial_codes(models):
    """W3 on the IM3 pair, and W2 on the IM2 pair unless its correction is flat, when it stays at 0.

    IM2 is a stretch row and gates nothing, so a flat W2 must not void a trial.
    """
    codes = {"w3": trim.choose(models["w3"], "w3"), "w2": 0}
    try:
        codes["w2"] = trim.choose(models["w2"], "w2")
    except trim.TrimError:
        return codes, 1
    return codes, 0


# writing the sizing file
def render(hand_text, tables, header):
    """The hand file's text with every changed entry rewritten and its comment dropped, under a new header."""
    lines, section = [], None
    body = hand_text.splitlines()
    while body and body[0].startswith("#"):
        body.pop(0)
    for line in body:
        heading = re.fullmatch(r"\[(\w+)\]\s*", line)
        entry = re.match(r"(\w+)(\s*=\s*)(\[[^\]]*\]|\S+)(\s*#.*)?$", line)
        if heading:
            section = heading.group(1)
        elif entry and section is not None:
            key = entry.group(1)
            old = tomllib.loads(f"v = {entry.group(3)}")["v"]
            new = tables[section][key]
            if new != old:
                line = f"{key}{entry.group(2)}{toml_value(new)}"
        lines.append(line)
    text = "\n".join(header + lines) + "\n"
    if tomllib.loads(text) != tables:
        raise SizeError("the written sizing does not read back as the chosen tables")
    return text


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        return repr(value)
    return str(value)


# the search
@dataclass
class Tally:
    decks: int = 0
    passes: int = 0

    def add_corner(self):
        # the twotone passes in one deck, then op (two op and one transient), ac and ripple
        self.decks += 4
        self.passes += len(TRIAL_PASSES) + 2


def write_netlist(tables, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cells = block.cells(Sizing(tables, "trial sizing"))
    except (SizingError, ValueError) as error:
        raise SizeError(str(error)) from None
    path = folder / "laser_driver.spice"
    path.write_text(cells["laser_driver"].spice())
    return path


def run_trials(entries, names, pool, work, tally, limits_path):
    """Every (number, tables) at every corner, {number: {corner: figures} or an error}."""
    jobs = {}
    for number, tables in entries:
        folder = Path(work) / f"trial_{number:03d}"
        try:
            netlist = write_netlist(tables, folder)
        except SizeError as error:
            jobs[number] = error
            continue
        jobs[number] = {name: pool.submit(evaluate_corner, name, netlist, folder / name, limits_path)
                        for name in names}
        for _ in names:
            tally.add_corner()
    results = {}
    for number, futures in jobs.items():
        if isinstance(futures, Exception):
            results[number] = str(futures)
            continue
        found = {}
        for name, future in futures.items():
            try:
                found[name] = future.result()
            except (SizeError, trim.TrimError, BenchError, figures.FigureError, FftError, OSError) as error:
                found = f"{name}: {error}"
                break
        results[number] = found
    return results


def search(options, hand_tables, bounds):
    storage = f"sqlite:///{(Path(options.work) / 'study.db').resolve()}"
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    # The constant liar keeps the trials of one batch apart while their results are pending.
    sampler = optuna.samplers.TPESampler(seed=options.seed, n_startup_trials=STARTUP_TRIALS, constant_liar=True)
    study = optuna.create_study(study_name="laser_driver", storage=storage, direction="maximize", sampler=sampler)
    study.enqueue_trial(hand_values(hand_tables))
    tally, records = Tally(), {}

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        told = 0
        while told < options.trials:
            batch = [study.ask() for _ in range(min(options.batch, options.trials - told))]
            entries = []
            for trial in batch:
                values = {variable.name: variable.suggest(trial) for variable in VARIABLES}
                entries.append((trial.number, sized(hand_tables, values)))
                records[trial.number] = {"values": values}
            results = run_trials(entries, SEARCH_CORNERS, pool, options.work, tally, options.limits)
            for trial in batch:
                found = results[trial.number]
                record = records[trial.number]
                if isinstance(found, str):
                    record["error"] = found
                    study.tell(trial, state=optuna.trial.TrialState.FAIL)
                else:
                    record["corners"] = found
                    record["score"] = score(found, bounds)
                    record["worst"] = worst(found, bounds)
                    study.tell(trial, record["score"])
                print(f"trial {trial.number}: " + (f"failed: {record['error']}" if "error" in record else
                      f"score {record['score']:+.4f}, worst {record['worst'][1]} at {record['worst'][2]} "
                      f"{record['worst'][0]:+.4f}"), flush=True)
            told += len(batch)

        # the best few and the hand sizing at every corner
        ranked = sorted((number for number, record in records.items() if "score" in record),
                        key=lambda number: (-records[number]["score"], number))
        if 0 not in ranked:
            raise SizeError(f"the hand sizing failed: {records[0].get('error')}")
        finalists = []
        for number in ranked:
            if records[number]["values"] not in [records[other]["values"] for other in finalists]:
                finalists.append(number)
            if len(finalists) == options.finalists:
                break
        if 0 not in finalists:
            finalists.append(0)
        rest = [name for name in options.all_corners if name not in SEARCH_CORNERS]
        entries = [(number, sized(hand_tables, records[number]["values"])) for number in finalists]
        results = run_trials(entries, rest, pool, Path(options.work) / "final", tally, options.limits)
    for number in finalists:
        record = records[number]
        if isinstance(results[number], str):
            record["final_error"] = results[number]
            continue
        record["all"] = {**record["corners"], **results[number]}
        record["final_score"] = score(record["all"], bounds)
        record["final_worst"] = worst(record["all"], bounds)
    return records, finalists, best_finalist(records, finalists), tally


def best_finalist(records, finalists):
    """The finalist with the highest score at every corner; a tie goes to the earlier trial."""
    judged = [number for number in finalists if "final_score" in records[number]]
    if not judged:
        raise SizeError("no finalist ran at every corner")
    return max(judged, key=lambda number: (records[number]["final_score"], -number))


# centring of the laser bias
CENTRE_SLACK = 0.01     # worst margin the centred sizing may give up


def centre_fingers(biases, fingers, bounds, spread=0.25):
    """Bias-source fingers that put the laser bias deepest inside its window, the bias taken as proportional to them.

    biases holds the laser bias of every corner at the present fingers; a tie goes to the
    count nearer the present one.
    """
    if not biases:
        raise SizeError("no laser bias to centre")
    low, high = bounds["laser_bias"]
    counts = range(max(1, math.ceil(fingers * (1 - spread))), math.floor(fingers * (1 + spread)) + 1)
    return max(counts, key=lambda count: (min(margin(bias * count / fingers, low, high) for bias in biases.values()),
                                          -abs(count - fingers), -count))


def with_fingers(tables, fingers):
    """A copy of the sizing with the bias source at this many fingers and its cascode in proportion."""
    changed = copy_tables(tables)
    linear = changed["linear"]
    width, length, present = linear["bias_source"]
    linear["bias_source"] = [width, length, fingers]
    width, length, cascode = linear["bias_cascode"]
    linear["bias_cascode"] = [width, length, max(1, round(cascode * fingers / present))]
    return changed


def zero_bias(name, netlist, folder, limits_path=corner_table.LIMITS):
    """Laser bias at weights zero from the op bench."""
    setting = corner_setting(name, netlist, folder, limits_path)
    return benches.op(setting, {"w2": 0, "w3": 0})["zero_laser_ma"]


def centre(options, tables, bounds):
    """The searched sizing and its centred copy at every corner; returns both with their figures."""
    tally = Tally()
    work = Path(options.work)
    netlist = write_netlist(tables, work / "searched")
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {name: pool.submit(zero_bias, name, netlist, work / "searched" / f"op_{name}", options.limits)
                   for name in options.all_corners}
        biases = {}
        for name, future in futures.items():
            try:
                biases[name] = future.result()
            except (BenchError, figures.FigureError, FftError, OSError) as error:
                raise SizeError(f"{name}: {error}") from None
        tally.decks += len(biases)
        tally.passes += len(biases)
        present = tables["linear"]["bias_source"][2]
        count = centre_fingers(biases, present, bounds)
        centred = with_fingers(tables, count)
        results = run_trials([(0, tables), (1, centred)], options.all_corners, pool, work / "centre", tally,
                             options.limits)
    for number in (0, 1):
        if isinstance(results[number], str):
            raise SizeError(f"{'centred' if number else 'searched'} sizing: {results[number]}")
    searched = {"tables": tables, "all": results[0], "score": score(results[0], bounds),
                "worst": worst(results[0], bounds), "fingers": present}
    moved = {"tables": centred, "all": results[1], "score": score(results[1], bounds),
             "worst": worst(results[1], bounds), "fingers": count}
    return searched, moved, biases, tally


def bias_margin(results, bounds):
    """The least laser-bias margin over the corners."""
    if not results:
        raise SizeError("no corner to judge the laser bias at")
    missing = [corner for corner, values in results.items() if "laser_bias_ma" not in values]
    if missing:
        raise SizeError(f"{', '.join(missing)} has no laser_bias_ma")
    return min(margin(values["laser_bias_ma"], *bounds["laser_bias"]) for values in results.values())


def keep_centred(searched, moved, bounds):
    """True when the centred sizing gives up no more than CENTRE_SLACK of score and gains laser-bias margin."""
    return (moved["score"] >= searched["score"] - CENTRE_SLACK
            and bias_margin(moved["all"], bounds) > bias_margin(searched["all"], bounds))


# report
def write_report(path, options, records, finalists, chosen, tally, bounds, started, minutes, origin):
    names = [variable.name for variable in VARIABLES]
    lines = [
        f"# Sizing of the laser driver (generated by `make size`, {origin})",
        "",
        f"`python3 -m selmora.size --trials {options.trials} --seed {options.seed} --batch {options.batch} "
        f"--finalists {options.finalists}` started {started} and took {minutes:.0f} minutes on {options.jobs} "
        f"workers. It ran {tally.decks} ngspice decks holding {tally.passes} transient passes. Trial 0 is the hand "
        f"sizing (sizing/laser_driver.hand.toml). Each trial runs at {', '.join(SEARCH_CORNERS)}; its codes come "
        "from a straight fit of two twotone passes (weights zero, and W2 = W3 = 32), its IM3 suppression is the "
        "fit's prediction at those codes, its modulation current is the swing of the pass at weights zero, and op, "
        "ac and ripple run at the fitted codes. Every bench drives INP and INN from ideal voltage sources. "
        "The score is the worst normalised margin over the rows below, less "
        f"{IQ_WEIGHT} times the largest quiescent current over its limit.",
        "",
        "| Row | Figure | Min | Max |",
        "|---|---|---|---|",
    ]
    for row, figure in ROWS.items():
        low, high = bounds[row]
        lines.append(f"| {row} | {figure} | {'' if low is None else low} | {'' if high is None else high} |")
    lines += ["", "## Trials", "", "| Trial | " + " | ".join(names) + " | Score | Worst row | Corner | Margin |",
              "|" + "---|" * (len(names) + 5)]
    for number, record in sorted(records.items()):
        values = " | ".join(f"{record['values'][name]:g}" for name in names)
        if "error" in record:
            lines.append(f"| {number} | {values} | failed | {record['error'][:80]} | | |")
        else:
            margin_value, row, corner = record["worst"]
            lines.append(f"| {number} | {values} | {record['score']:+.4f} | {row} | {corner} | {margin_value:+.4f} |")
    lines += ["", "## Finalists at every corner", "",
              "| Trial | Score | Worst row | Corner | Margin |", "|---|---|---|---|---|"]
    for number in finalists:
        record = records[number]
        if "final_error" in record:
            lines.append(f"| {number} | failed | {record['final_error'][:80]} | | |")
            continue
        margin_value, row, corner = record["final_worst"]
        mark = " (chosen)" if number == chosen else ""
        lines.append(f"| {number}{mark} | {record['final_score']:+.4f} | {row} | {corner} | {margin_value:+.4f} |")
    lines += ["", "## Figures of the hand sizing and the chosen trial", "",
              "| Trial | Corner | W2 | W3 | " + " | ".join(ROWS.values()) + " |", "|" + "---|" * (len(ROWS) + 4)]
    for number in dict.fromkeys((0, chosen)):
        for corner, values in records[number].get("all", records[number].get("corners", {})).items():
            cells = " | ".join(f"{values[figure]:.2f}" for figure in ROWS.values())
            w2 = f"{values['w2']}{' (flat)' if values.get('w2_flat') else ''}"
            lines.append(f"| {number} | {corner} | {w2} | {values['w3']} | {cells} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m selmora.size", description=__doc__.splitlines()[0])
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--batch", type=int, default=BATCH, help="trials asked and run at once")
    parser.add_argument("--jobs", type=int, default=BATCH, help="ngspice runs at once")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--finalists", type=int, default=FINALISTS)
    parser.add_argument("--hand", type=Path, default=HAND)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--centre", action="store_true",
                        help="centre the laser bias of the sizing in --out by the bias source's fingers, and keep it "
                             "when no margin is lost")
    options = parser.parse_args(arguments)
    options.limits = corner_table.LIMITS
    logging.getLogger("spicelib").setLevel(logging.ERROR)
    if options.centre:
        return main_centre(options)
    try:
        if options.trials < 1 or options.batch < 1 or options.jobs < 1 or options.finalists < 1:
            raise SizeError("--trials, --batch, --jobs and --finalists must be at least 1")
        options.all_corners = list(corner_table.load_corners(options.limits))
        hand_text = options.hand.read_text()
        hand_tables = read_tables(options.hand)
        bounds = limits()
        hand_values(hand_tables)
        if options.work.exists():
            shutil.rmtree(options.work)
        options.work.mkdir(parents=True)
        os.environ["OMP_NUM_THREADS"] = "1"
        corner_table.write_header(options.work / "init", "tt", limits=options.limits)
        os.environ["SPICE_USERINIT_DIR"] = str((options.work / "init").resolve())
        origin = trim.source_line(options.hand, trim.provenance(options.hand))
        started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
        begun = time.monotonic()
        records, finalists, chosen, tally = search(options, hand_tables, bounds)
        minutes = (time.monotonic() - begun) / 60
    except (SizeError, trim.TrimError, corner_table.CornerError, OSError) as error:
        print(f"selmora.size: {error}", file=sys.stderr)
        return 1

    values = records[chosen]["values"]
    header = [
        f"# Generated by `make size` (python3 -m selmora.size --trials {options.trials} --seed {options.seed}), "
        f"from {origin}.",
        f"# Trial {chosen} of {options.trials} was kept: " +
        ", ".join(f"{name} {value:g}" for name, value in values.items()) + ". sizing/report.md has the runs.",
        "# Each device is [width per finger in um, length in um, fingers]. The hand sizing is in "
        "sizing/laser_driver.hand.toml.",
        "",
    ]
    text = render(hand_text, sized(hand_tables, values), header)
    options.out.write_text(text)
    write_report(options.report, options, records, finalists, chosen, tally, bounds, started, minutes, origin)
    record = records[chosen]
    print(f"kept trial {chosen}: score {record['final_score']:+.4f}, worst {record['final_worst'][1]} at "
          f"{record['final_worst'][2]} {record['final_worst'][0]:+.4f}; hand sizing "
          f"{records[0].get('final_score', math.nan):+.4f}; {tally.decks} decks, {tally.passes} transient passes")
    print(f"wrote {options.out} and {options.report}")
    return 0


def main_centre(options):
    try:
        if options.jobs < 1:
            raise SizeError("--jobs must be at least 1")
        options.all_corners = list(corner_table.load_corners(options.limits))
        hand_text = options.hand.read_text()
        text = options.out.read_text()
        tables = tomllib.loads(text)
        bounds = limits()
        work = Path(options.work) / "centre"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        options.work = work
        os.environ["OMP_NUM_THREADS"] = "1"
        corner_table.write_header(work / "init", "tt", limits=options.limits)
        os.environ["SPICE_USERINIT_DIR"] = str((work / "init").resolve())
        begun = time.monotonic()
        searched, moved, biases, tally = centre(options, tables, bounds)
        minutes = (time.monotonic() - begun) / 60
        better = keep_centred(searched, moved, bounds)
    except (SizeError, trim.TrimError, corner_table.CornerError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"selmora.size: {error}", file=sys.stderr)
        return 1

    kept = moved if better else searched
    header = [line for line in text.splitlines() if line.startswith("#")]
    header = [line for line in header if not line.startswith("# Then ")]
    header.insert(2, f"# Then `python3 -m selmora.size --centre` {'set' if better else 'kept'} the bias source at "
                     f"{kept['fingers']} fingers ({searched['fingers']} searched, {moved['fingers']} centred).")
    options.out.write_text(render(hand_text, kept["tables"], header + [""]))

    lines = ["", "## Centring of the laser bias", "",
             f"`python3 -m selmora.size --centre` took {minutes:.0f} minutes on {options.jobs} workers and ran "
             f"{tally.decks} decks holding {tally.passes} transient passes. The op at weights zero gave the laser "
             "bias of the searched sizing at every corner, and the bias source's fingers were set where the bias, "
             "taken as proportional to them, lies deepest inside its window. Both sizings then ran at every corner "
             f"as a trial does. The centred one is kept when its score is no more than {CENTRE_SLACK} below the "
             "searched one's and its laser-bias margin is larger.", "",
             "| Sizing | Bias source fingers | Score | Worst row | Corner | Margin | Laser-bias margin |",
             "|---|---|---|---|---|---|---|"]
    for label, entry in (("searched", searched), ("centred", moved)):
        mark = " (kept)" if entry is kept else ""
        margin_value, row, corner = entry["worst"]
        lines.append(f"| {label}{mark} | {entry['fingers']} | {entry['score']:+.4f} | {row} | {corner} | "
                     f"{margin_value:+.4f} | {bias_margin(entry['all'], bounds):+.4f} |")
    lines += ["", "| Sizing | Corner | W2 | W3 | " + " | ".join(ROWS.values()) + " |", "|" + "---|" * (len(ROWS) + 4)]
    for label, entry in (("searched", searched), ("centred", moved)):
        for corner, values in entry["all"].items():
            w2 = f"{values['w2']}{' (flat)' if values.get('w2_flat') else ''}"
            cells = " | ".join(f"{values[figure]:.2f}" for figure in ROWS.values())
            lines.append(f"| {label} | {corner} | {w2} | {values['w3']} | {cells} |")
    report = options.report.read_text() if options.report.exists() else ""
    report = report.split("\n## Centring of the laser bias\n")[0].rstrip("\n") + "\n"
    options.report.write_text(report + "\n".join(lines) + "\n")
    print(f"{'centred' if better else 'kept'}: bias source {kept['fingers']} fingers, score {kept['score']:+.4f}, "
          f"worst {kept['worst'][1]} at {kept['worst'][2]} {kept['worst'][0]:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
