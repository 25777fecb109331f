"""IM3 suppression of the laser driver over mismatch samples at tt, read from a signoff sim run."""

import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import trim
from .bench import CODES, ROOT, TYPICAL, BenchError, load_codes

NETLIST = ROOT / "build" / "cells" / "laser_driver.spice"
LIMITS = ROOT / "signoff" / "laser_driver.limits.toml"
RUN = ROOT / "build" / "mc"
START = ROOT / "build" / "mc_start.json"
REPORT = ROOT / "trim" / "mc.md"
SOURCES = ("selmora/laser_driver", "sizing", "benches/laser_driver", "models", "trim/codes.toml")

ROW = "im3_suppression_mc"
BENCH = "twotone"
FIGURE = "im3_supp_db"
CURRENT = "imod_pp_ma"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "the block's schematic netlist", "layout": "the extracted layout"}
BIN_DB = 2
BAR = 40


class McError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    name: str
    seed: int
    im3_db: float
    imod_ma: float = None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# limit and provenance
def row_limits(path=LIMITS):
    """The row's least IM3 suppression in dB, and the count of samples that the sign-off run holds to it."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise McError(f"cannot read the limits in {path}: {error}") from None
    for row in table.get("spec", []):
        if row.get("name") == ROW:
            value, samples = row.get("min"), row.get("samples")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise McError(f"{path}: row {ROW} has no finite numeric min")
            if type(samples) is not int or samples < 2:
                raise McError(f"{path}: row {ROW} has no whole number of samples of 2 or more")
            return float(value), samples
    raise McError(f"{path} has no row {ROW}")


def typical_codes(path=CODES):
    try:
        codes = load_codes(path)
    except BenchError as error:
        raise McError(str(error)) from None
    if TYPICAL not in codes:
        raise McError(f"{path} has no codes for corner {TYPICAL}")
    return codes[TYPICAL]


def digest(netlist):
    try:
        return hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise McError(f"cannot read the netlist: {error}") from None


def provenance(netlist, codes_path, samples):
    try:
        origin = trim.provenance(netlist, SOURCES)
    except trim.TrimError as error:
        raise McError(str(error)) from None
    return {
        "netlist": shown(netlist),
        "digest": origin["digest"],
        "commit": origin["commit"],
        "dirty": origin["dirty"],
        "codes_file": shown(codes_path),
        "codes": typical_codes(codes_path),
        "samples": samples,
    }


def read_start(path, netlist, codes_path):
    """What the run started from, after checking that the netlist and tt codes are still the same."""
    text = read_text(path, "; `python3 -m selmora.mc start` writes it before the samples run")
    try:
        start = json.loads(text)
    except json.JSONDecodeError as error:
        raise McError(f"cannot read {path}: {error}") from None
    wanted = ("netlist", "digest", "commit", "dirty", "codes_file", "codes", "samples")
    missing = [key for key in wanted if key not in start]
    if missing:
        raise McError(f"{path} has no {', '.join(missing)}")
    if type(start["samples"]) is not int or start["samples"] < 2:
        raise McError(f"{path}: samples must be a whole number of 2 or more, not {start['samples']!r}")

    # A netlist or codes change during a run of hours would mix two designs in one report.
    now = digest(netlist)
    if now != start["digest"]:
        raise McError(f"{shown(netlist)} changed during the run (sha256 {start['digest']} at the start, {now} now)")
    codes = typical_codes(codes_path)
    if codes != start["codes"]:
        raise McError(f"the {TYPICAL} codes in {shown(codes_path)} changed during the run ({start['codes']} at the "
                      f"start, {codes} now)")
    return start


# reading the run
def sample_folder(run, name):
    # signoff's folder for a point, tt_sample_17 for tt sample 17
    return Path(run) / "spec" / BENCH / re.sub(r"[^\w.+-]", "_", name)


def read_text(path, hint=""):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise McError(f"{path} is not there{hint}") from None
    except OSError as error:
        raise McError(f"cannot read {path}: {error}") from None


def read_values(path):
    """{sample name: (seed, value, netlist kind)} of the mismatch row in signoff's values.csv."""
    text = read_text(path, "; signoff sim writes it at the end of a run")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise McError(f"{path} does not begin with the columns {','.join(COLUMNS)}")

    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise McError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}: {','.join(fields)}")
        row, where, value, _, kind = fields
        if row != ROW:
            continue
        match = re.fullmatch(rf"{TYPICAL} sample (\d+)", where)
        if not match:
            raise McError(f"{path} line {number}: {where!r} is not a sample of {TYPICAL}")
        if where in found:
            raise McError(f"{path} line {number}: {where} appears twice")
        if not value.strip():
            raise McError(f"{path} line {number}: {where} has no value")
        try:
            number_value = float(value)
        except ValueError:
            raise McError(f"{path} line {number}: {where} has the value {value!r}, which is not a number") from None
        if not math.isfinite(number_value):
            raise McError(f"{path} line {number}: {where} is {value}, not a finite number")
        if kind not in NETLISTS:
            raise McError(f"{path} line {number}: netlist {kind!r} is neither {' nor '.join(NETLISTS)}")
        found[where] = (int(match.group(1)), number_value, kind)
    return found


def read_log(path):
    """The im3 and modulation figures that a sample printed, as {name: value}."""
    text = read_text(path)
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*({FIGURE}|{CURRENT})\s*=\s*(.*?)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise McError(f"{path}: {name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise McError(f"{path}: {name} = {value!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise McError(f"{path}: {name} is {value}, not a finite number")
    return figures


def unmeasured(run):
    """Why signoff left the row out of values.csv, from the samples' own logs."""
    folders = sorted((Path(run) / "spec" / BENCH).glob(f"{TYPICAL}_sample_*"))
    if not folders:
        return f"and {shown(Path(run) / 'spec' / BENCH)} holds no {TYPICAL} sample folders"
    lacking = []
    for folder in folders:
        log = folder / "command.log"
        try:
            if FIGURE not in read_log(log):
                lacking.append(shown(log))
        except McError as error:
            lacking.append(str(error))
    if lacking:
        return f"and {len(lacking)} of {len(folders)} samples gave no {FIGURE}: {'; '.join(lacking[:5])}"
    return f"though every sample's log has {FIGURE}; spec/table.md gives signoff's reason"


def collect(run, asked):
    """Every sample of the run, ordered by seed, and the kind of netlist they ran on."""
    run = Path(run)
    values = read_values(run / "spec" / "values.csv")
    if not values:
        raise McError(f"values.csv has no {ROW} values, so signoff judged the row unmeasured, {unmeasured(run)}")
    if len(values) < asked:
        raise McError(f"only {len(values)} of the {asked} samples asked for came back")
    if len(values) > asked:
        raise McError(f"{len(values)} samples came back, more than the {asked} asked for")
    kinds = {kind for _, _, kind in values.values()}
    if len(kinds) > 1:
        raise McError(f"the samples ran on different netlists: {', '.join(sorted(kinds))}")

    samples = []
    for name, (seed, value, _) in sorted(values.items(), key=lambda item: item[1][0]):
        log = sample_folder(run, name) / "command.log"
        printed = read_log(log)
        if FIGURE not in printed:
            raise McError(f"{shown(log)} has no {FIGURE}, though values.csv gives {name} {value}")
        if not math.isclose(printed[FIGURE], value, rel_tol=1e-9, abs_tol=1e-9):
            raise McError(f"{shown(log)} gives {FIGURE} = {printed[FIGURE]}, but values.csv gives {name} {value}")
        samples.append(Sample(name, seed, value, printed.get(CURRENT)))

    # The modulation current is an extra, but a run where only some samples print it is a broken run.
    without = [sample.name for sample in samples if sample.imod_ma is None]
    if without and len(without) < len(samples):
        raise McError(f"{len(without)} of {len(samples)} samples printed no {CURRENT}, the first {without[0]}")
    return samples, kinds.pop()


# statistics
def histogram(values, width=BIN_DB):
    """[(low edge, count)] of bins `width` wide on multiples of it, from the least value's bin to the greatest's."""
    first = math.floor(min(values) / width)
    last = math.floor(max(values) / width)
    counts = {index: 0 for index in range(first, last + 1)}
    for value in values:
        counts[math.floor(value / width)] += 1
    return [(index * width, counts[index]) for index in range(first, last + 1)]


def summarize(samples, limit):
    if len(samples) < 2:
        raise McError(f"a spread needs 2 or more samples, not {len(samples)}")
    values = [sample.im3_db for sample in samples]
    worst = min(samples, key=lambda sample: (sample.im3_db, sample.seed))
    summary = {
        "samples": len(samples),
        "worst": worst,
        "greatest": max(values),
        "mean": statistics.fmean(values),
        "stdev": statistics.stdev(values),
        "below": sum(value < limit for value in values),
        "histogram": histogram(values),
    }
    if samples[0].imod_ma is not None:
        summary["imod_least"] = min(samples, key=lambda sample: (sample.imod_ma, sample.seed))
        summary["imod_mean"] = statistics.fmean(sample.imod_ma for sample in samples)
    return summary


# report
def origin_line(start):
    where = f"commit {start['commit']}"
    if start["dirty"]:
        where += f" with uncommitted changes in {', '.join(start['dirty'])}"
    codes = start["codes"]
    return (f"Generated by `make mc` from {start['netlist']} (sha256 {start['digest']}) at {where}, with the "
            f"{TYPICAL} codes W2 = {codes['w2']} and W3 = {codes['w3']} from {start['codes_file']}, over "
            f"{start['samples']} mismatch samples.")


def figure_table(summary, limit):
    worst = summary["worst"]
    rows = [
        ("Samples", f"{summary['samples']}"),
        ("Worst sample", f"{worst.name} (seed {worst.seed})"),
        ("IM3 suppression, least", f"{worst.im3_db:.2f} dB"),
        ("IM3 suppression, mean", f"{summary['mean']:.2f} dB"),
        ("IM3 suppression, standard deviation", f"{summary['stdev']:.2f} dB"),
        ("IM3 suppression, greatest", f"{summary['greatest']:.2f} dB"),
        (f"Samples below {limit:g} dB", f"{summary['below']}"),
    ]
    if "imod_least" in summary:
        least = summary["imod_least"]
        rows += [("Modulation current, least", f"{least.imod_ma:.2f} mA ({least.name})"),
                 ("Modulation current, mean", f"{summary['imod_mean']:.2f} mA")]
    return ["| Figure | Value |", "|---|---|", *(f"| {name} | {value} |" for name, value in rows)]


def histogram_table(summary, limit):
    most = max(count for _, count in summary["histogram"])
    lines = ["| IM3 suppression (dB) | Samples | |", "|---|---|---|"]
    for low, count in summary["histogram"]:
        bar = "#" * math.ceil(BAR * count / most) if count else ""
        mark = " (below the limit)" if low + BIN_DB <= limit else ""
        lines.append(f"| {low:g} to {low + BIN_DB:g}{mark} | {count} | {bar} |")
    return lines


def write_report(path, summary, start, run, kind, limits):
    limit, signoff_samples = limits
    samples = start["samples"]
    verdict = (f"Every sample holds at least {limit:g} dB." if summary["below"] == 0 else
               f"{summary['below']} of {samples} samples fall below {limit:g} dB, so the block misses the row at "
               f"this count of samples.")
    lines = [
        origin_line(start),
        "",
        "# IM3 suppression over mismatch at tt",
        "",
        f"Each sample is one fixed-seed mismatch draw of the block at {TYPICAL}, simulated on {NETLISTS[kind]} with "
        f"the {BENCH} bench and the {TYPICAL} codes above, with no retrim, from ideal voltage sources at INP and INN. "
        f"The row {ROW} asks for at least {limit:g} dB of IM3 suppression in every sample. The sign-off run checks it over {signoff_samples} samples, "
        f"and this run over {samples}. {verdict}",
        "",
        f"The samples ran with `signoff sim signoff/laser_driver.toml {BENCH} --corner {TYPICAL} --samples {samples}` "
        f"into {shown(run)}. The IM3 figures come from {shown(Path(run) / 'spec' / 'values.csv')} and the modulation "
        f"current from each sample's command.log, which stays with its deck in "
        f"{shown(Path(run) / 'spec' / BENCH)}/{TYPICAL}_sample_N. signoff names every sample after its seed "
        f"({TYPICAL} sample 17 ran with `.option seed=17`).",
        "",
        "Note that `make mc` exits with 0 whenever every sample's figure was read, whatever the figures are. A "
        f"sample under {limit:g} dB is a finding that this report counts, not a failed run.",
        "",
        "## Figures",
        "",
        *figure_table(summary, limit),
        "",
        "The standard deviation is that of the samples (n - 1).",
        "",
        "## Histogram",
        "",
        f"The bins are {BIN_DB} dB wide.",
        "",
        *histogram_table(summary, limit),
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# command line
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m selmora.mc", description=__doc__.splitlines()[0])
    steps = parser.add_subparsers(dest="step", required=True)
    begin = steps.add_parser("start", help="record the netlist, commit and tt codes before the samples run")
    begin.add_argument("--samples", type=int, required=True, help="samples asked of signoff sim")
    report = steps.add_parser("report", help="read the run and write the report")
    report.add_argument("--run", type=Path, default=RUN, help="signoff sim output folder")
    report.add_argument("--report", type=Path, default=REPORT, help="report to write")
    for step in (begin, report):
        step.add_argument("--start", type=Path, default=START, help="record of the run's start")
        step.add_argument("--netlist", type=Path, default=NETLIST, help="block netlist")
        step.add_argument("--codes", type=Path, default=CODES, help="trim codes")
    options = parser.parse_args(arguments)

    try:
        if options.step == "start":
            if options.samples < 2:
                raise McError(f"--samples must be 2 or more, not {options.samples}")
            record = provenance(options.netlist, options.codes, options.samples)
            options.start.parent.mkdir(parents=True, exist_ok=True)
            options.start.write_text(json.dumps(record, indent=2) + "\n")
            print(f"recorded {shown(options.start)}: {record['netlist']} (sha256 {record['digest']}) at commit "
                  f"{record['commit']}, {TYPICAL} codes W2 = {record['codes']['w2']} and W3 = {record['codes']['w3']}")
            return 0
        limits = row_limits()
        limit = limits[0]
        start = read_start(options.start, options.netlist, options.codes)
        samples, kind = collect(options.run, start["samples"])
        summary = summarize(samples, limit)
        write_report(options.report, summary, start, options.run, kind, limits)
    except McError as error:
        print(f"selmora.mc: {error}", file=sys.stderr)
        return 1

    print(origin_line(start))
    print("\n".join(figure_table(summary, limit)))
    print("\n".join(histogram_table(summary, limit)))
    print(f"wrote {shown(options.report)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
