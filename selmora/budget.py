"""Distortion-budget study: the laser alone, the driver into a resistor, and the driver into the laser."""

import argparse
import cmath
import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import corners as corner_table
from . import figures, fft_check
from .bench import CODES, DECKS, ROOT, BenchError, alter_codes, echoed, fill, load_codes, run_ngspice
from .fft import FftError, read_wrdata
from .stimulus import TRANSIENTS
from .trim import NETLIST, TrimError, phasors, provenance, source_line, stage

CASES = [
    (30e-3, 6.5e-3),
    (30e-3, 5.0e-3),
    (20e-3, 6.5e-3),
    (20e-3, 5.0e-3),
]
PRODUCTS = ["im2_low_dbc", "im2_high_dbc", "im3_low_dbc", "im3_high_dbc"]
ORDER = ("im2_low", "im2_high", "im3_low", "im3_high")

CORNERS = ("tt", "ss_hot")
WORK = ROOT / "build" / "budget_driver"
MOST_JOBS = 2
MATCH = 1e-3            # volts between OUT with the resistor and with the laser, weights zero
CASCODE = "@m.xdut.xsummer.xmsc.msky130_fd_pr__nfet_g5v0d10v5"


class BudgetError(ValueError):
    pass


# the laser alone
def laser_alone():
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for index, (bias, amplitude) in enumerate(CASES):
            found = fft_check.run(Path(folder) / str(index), cubic=0.0, bias=bias, amplitude=amplitude)
            rows.append((bias, amplitude, [found[product] for product in PRODUCTS]))
    return rows


def print_laser_alone():
    print("| Bias (mA) | Tones (mA peak to peak) | IM2 at 10 MHz (dBc) | IM2 at 410 MHz (dBc) "
          "| IM3 at 190 MHz (dBc) | IM3 at 220 MHz (dBc) |")
    print("|---|---|---|---|---|---|")
    for bias, amplitude, values in laser_alone():
        cells = " | ".join(f"{value:.1f}" for value in values)
        print(f"| {bias * 1e3:g} | {4 * amplitude * 1e3:g} | {cells} |")


# the driver's loads
@dataclass(frozen=True)
class Load:
    name: str
    current: str            # vector of the load current, from VDD into OUT
    signals: tuple          # (label, vector) pairs whose products we read

    @property
    def vectors(self):
        return [vector for _, vector in self.signals] + ["v(out)", f"{CASCODE}[vds]", f"{CASCODE}[vdsat]"]

    def column(self, vector):
        return self.vectors.index(vector) + 1


RESISTOR = Load("resistor", "i(vload)", (("resistor current", "i(vload)"),))
LASER = Load("laser", "i(vlaser)", (("optical output", "v(optical)"), ("laser current", "i(vlaser)")))
LOADS = (RESISTOR, LASER)


def load_resistor(supply_v, out_v, load_ma):
    """Resistor from VDD to OUT whose load line runs through the laser's operating point."""
    values = (supply_v, out_v, load_ma)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BudgetError(f"the laser's operating point is not three numbers: {values!r}")
    if not load_ma > 0:
        raise BudgetError(f"the laser carries {load_ma:.6g} mA at its operating point, so no resistor matches it")
    drop = supply_v - out_v
    if not drop > 0:
        raise BudgetError(f"OUT sits at {out_v:.6g} V, not below VDD at {supply_v:.6g} V")
    return drop / (load_ma * 1e-3)


def check_match(resistor_out_v, laser_out_v, limit=MATCH):
    gap = abs(resistor_out_v - laser_out_v)
    if not gap <= limit:
        raise BudgetError(f"OUT sits at {resistor_out_v:.6g} V with the resistor and {laser_out_v:.6g} V with the "
                          f"laser, {1e3 * gap:.3g} mV apart, more than the {1e3 * limit:g} mV allowed")


def corner_codes(name, table):
    if name not in table:
        raise BudgetError(f"{CODES.name} has no codes for corner {name}")
    return table[name]


# decks
def deck(load, header, netlist, passes, transient, resistor=None, title="budget"):
    """The twotone bench's circuit into the given load, with an op and a transient for each set of codes."""
    template = (DECKS / "twotone.sp").read_text()
    circuit, found, _ = template.partition("\n.control\n")
    if not found:
        raise BudgetError(f"{DECKS / 'twotone.sp'} has no .control block to replace")

    # the laser and its pad swapped for a plain resistor
    if load is RESISTOR:
        if resistor is None or not resistor > 0:
            raise BudgetError(f"the resistor deck needs a positive resistor, not {resistor!r}")
        kept = [line for line in circuit.splitlines() if line.strip() not in (".include LASER", ".include LOAD")]
        if len(kept) != len(circuit.splitlines()) - 2:
            raise BudgetError(f"{DECKS / 'twotone.sp'} does not include the laser and its load once each")
        kept.append(f"Rload VDD LOAD_N {resistor:.9g}")
        kept.append("Vload LOAD_N OUT 0")
        circuit = "\n".join(kept)
    circuit = fill(circuit, Path(header).resolve(), Path(netlist).resolve(), {"w2": 0, "w3": 0})

    tokens = transient.tokens()
    vectors = " ".join(load.vectors)
    lines = [".control"]
    for number, codes in enumerate(passes, 1):
        prefix = f"pass{number}"
        lines += [
            f"* pass {number}: w2 {codes['w2']}, w3 {codes['w3']}",
            alter_codes(codes),
            "reset",
            f"save v(vdd) {vectors}",
            "op",
            f"let {prefix}_supply_v = v(vdd)",
            f"let {prefix}_out_v = v(out)",
            f"let {prefix}_load_ma = 1000 * {load.current}",
            f'echo "{prefix}_supply_v = $&{prefix}_supply_v"',
            f'echo "{prefix}_out_v = $&{prefix}_out_v"',
            f'echo "{prefix}_load_ma = $&{prefix}_load_ma"',
            "destroy all",
            f"tran {tokens['TRAN_STEP']} {tokens['TRAN_STOP']} {tokens['TRAN_START']} {tokens['TRAN_STEP']}",
            f"wrdata {load.name}{number}.txt {vectors}",
            "destroy all",
            "",
        ]
    lines += [".endc", ".end"]
    return f"* {title}\n" + circuit + "\n" + "\n".join(lines) + "\n"


# records
@dataclass(frozen=True)
class Pass:
    weights: str            # zero or codes
    codes: dict
    supply_v: float
    out_v: float
    load_ma: float
    phasors: dict           # signal label -> {product: phasor over the mean tone}
    out_low_v: float        # over the record
    margin_v: float         # least VDS - vdsat of the summer cascode over the record
    settling_pct: float


def lowest(times, values, start, length):
    spread, peak = figures.swing(times, values, start, length)
    return peak - spread


def read_pass(folder, load, number, weights, codes, said, transient):
    """Operating point and two-tone figures of one pass, from what ngspice echoed and its record."""
    prefix = f"pass{number}"
    try:
        point = echoed(said, tuple(f"{prefix}_{name}" for name in ("supply_v", "out_v", "load_ma")))
    except BenchError as error:
        raise BudgetError(f"{load.name} deck: {error}") from None
    path = Path(folder) / f"{load.name}{number}.txt"
    window = (transient.settle, transient.record)
    try:
        columns = {vector: read_wrdata(path, load.column(vector)) for vector in load.vectors}
        found = {label: phasors(*columns[vector], *window) for label, vector in load.signals}
        times, vds = columns[f"{CASCODE}[vds]"]
        _, vdsat = columns[f"{CASCODE}[vdsat]"]
        margin = lowest(times, vds - vdsat, *window)
        out_low = lowest(*columns["v(out)"], *window)
        settling = figures.repeat_error(*columns[load.signals[0][1]], *window)
    except (FftError, TrimError, figures.FigureError) as error:
        raise BudgetError(f"{path.name}: {error}") from None

    for label, values in found.items():
        for product, value in values.items():
            if not (cmath.isfinite(value) and abs(value) > 0):
                raise BudgetError(f"{path.name}: {product} of the {label} reads {value}")
    return Pass(weights, dict(codes), point[f"{prefix}_supply_v"], point[f"{prefix}_out_v"], point[f"{prefix}_load_ma"],
                found, out_low, margin, 100 * settling)


# corners
@dataclass
class Corner:
    name: str
    folder: Path
    header: Path
    netlist: Path
    codes: dict


@dataclass(frozen=True)
class Result:
    corner: str
    codes: dict
    resistor: float         # ohms
    passes: dict            # load name -> [Pass at weights zero, Pass at the codes]


def simulate(corner, load, resistor=None, transient=TRANSIENTS["twotone"]):
    passes = [("zero", {"w2": 0, "w3": 0}), ("codes", corner.codes)]
    text = deck(load, corner.header, corner.netlist, [codes for _, codes in passes], transient, resistor,
                f"budget: the driver into the {load.name} at {corner.name}")
    try:
        said = run_ngspice(corner.folder, f"{load.name}.sp", text)
    except BenchError as error:
        raise BudgetError(f"{corner.name}: {error}") from None
    return [read_pass(corner.folder, load, number, weights, codes, said, transient)
            for number, (weights, codes) in enumerate(passes, 1)]


def run_corner(corner):
    """The laser deck first, because its operating point sets the resistor."""
    laser = simulate(corner, LASER)
    zero = laser[0]
    resistor = load_resistor(zero.supply_v, zero.out_v, zero.load_ma)
    loaded = simulate(corner, RESISTOR, resistor)
    check_match(loaded[0].out_v, zero.out_v)
    return Result(corner.name, dict(corner.codes), resistor, {"resistor": loaded, "laser": laser})


def prepare(names, netlist, work, codes_path=CODES, limits=corner_table.LIMITS):
    """Per-corner folders with their headers, and a frozen copy of the netlist."""
    table = load_codes(codes_path)
    codes = {name: corner_codes(name, table) for name in names}
    frozen, folders = stage(names, netlist, work, limits)
    return [Corner(name, folder, header, frozen, codes[name]) for name, (folder, header) in folders.items()]


# tables
def difference(first, second):
    return {product: first[product] - second[product] for product in ORDER}


def product_rows(result):
    """Load, weights, signal and phasors of every row, the two differences last."""
    resistor, laser = result.passes["resistor"], result.passes["laser"]
    rows = [("resistor", measured.weights, "resistor current", measured.phasors["resistor current"])
            for measured in resistor]
    rows += [("laser", measured.weights, label, measured.phasors[label])
             for measured in laser for label in ("optical output", "laser current")]

    # what the laser adds, and what the load changes in the driver
    rows += [("laser", measured.weights, "optical less laser current",
              difference(measured.phasors["optical output"], measured.phasors["laser current"]))
             for measured in laser]
    rows += [("resistor and laser", alone.weights, "resistor less laser current",
              difference(alone.phasors["resistor current"], loaded.phasors["laser current"]))
             for alone, loaded in zip(resistor, laser)]
    return rows


def decibels(phasor):
    size = abs(phasor)
    return "-inf" if size == 0 else f"{20 * math.log10(size):.1f}"


def products_table(results):
    lines = [
        "| Corner | Load | Weights | Signal | IM2 at 10 MHz (dBc) | IM2 at 410 MHz (dBc) | IM3 at 190 MHz (dBc) "
        "| IM3 at 220 MHz (dBc) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for load, weights, label, values in product_rows(result):
            cells = " | ".join(decibels(values[product]) for product in ORDER)
            lines.append(f"| {result.corner} | {load} | {weights} | {label} | {cells} |")
    return lines


def operating_table(results):
    lines = [
        "| Corner | Load | Weights | W2 | W3 | Resistor (ohm) | VDD (V) | OUT at the op (V) | Load current (mA) "
        "| OUT lowest (V) | Cascode margin (V) | Settling (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for load in LOADS:
            resistor = f"{result.resistor:.2f}" if load is RESISTOR else "none"
            for measured in result.passes[load.name]:
                lines.append(f"| {result.corner} | {load.name} | {measured.weights} | {measured.codes['w2']} | "
                             f"{measured.codes['w3']} | {resistor} | {measured.supply_v:.3f} | {measured.out_v:.4f} | "
                             f"{measured.load_ma:.3f} | {measured.out_low_v:.3f} | {measured.margin_v:.3f} | "
                             f"{measured.settling_pct:.3f} |")
    return lines


# command
def driver(options):
    try:
        if not 1 <= options.jobs <= MOST_JOBS:
            raise BudgetError(f"--jobs must lie from 1 to {MOST_JOBS}, not {options.jobs}")
        corners = prepare(CORNERS, options.netlist, options.work)
        origin = provenance(corners[0].netlist)
    except (BudgetError, BenchError, TrimError, corner_table.CornerError, OSError) as error:
        print(f"selmora.budget: {error}", file=sys.stderr)
        return 1

    # Every run reads the kit's ngspice settings from the first corner's .spiceinit.
    os.environ["SPICE_USERINIT_DIR"] = str(corners[0].folder)

    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {corner.name: pool.submit(run_corner, corner) for corner in corners}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BudgetError, BenchError, OSError) as error:
                failures[name] = str(error)
    if failures:
        for name, text in failures.items():
            print(f"{name}: failed: {text}", file=sys.stderr)
        print(f"selmora.budget: {len(failures)} of {len(corners)} corners failed", file=sys.stderr)
        return 1

    ordered = [results[corner.name] for corner in corners]
    print("\n".join(products_table(ordered)))
    print()
    print("\n".join(operating_table(ordered)))
    print()
    print(f"Netlist {source_line(options.netlist, origin)}.")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m selmora.budget", description=__doc__.splitlines()[0])
    parser.add_argument("part", nargs="?", choices=("laser", "driver"), default="laser",
                        help="laser: the laser alone (default); driver: the block into a resistor and the laser")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="block netlist (default: the schematic)")
    parser.add_argument("--jobs", type=int, default=1, help=f"corners at once, 1 to {MOST_JOBS}")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for decks and records")
    options = parser.parse_args(arguments)
    if options.part == "driver":
        return driver(options)
    print_laser_alone()
    return 0


if __name__ == "__main__":
    sys.exit(main())
