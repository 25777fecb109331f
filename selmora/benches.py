"""The laser driver's testbenches, each a function of signoff's setting and the corner's codes."""

import importlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import figures
from .bench import DECKS, BenchError, echoed, fill, run_ngspice
from .fft import read_wrdata

F1, F2 = 200e6, 210e6
TONE = 200e6
RIPPLE = 10e6
SPURS = (10e6, 190e6, 210e6)
RECORD = 100e-9             # one period of 10 MHz
POINTS = 4096
NOISE_FREQUENCY = 200e6


@dataclass(frozen=True)
class Transient:
    step: float             # largest time step, also the print step
    settle: float           # time before the record starts
    record: float = RECORD

    @property
    def stop(self):
        return self.settle + self.record

    def tokens(self):
        # We store a little more than one period ahead of the record, so that the record
        # can be held against the period before it. ngspice stores its first point a
        # step or so after the start it is given.
        start = max(self.settle - 1.02 * self.record, 0.0)
        return {"TRAN_STEP": f"{self.step:.6g}", "TRAN_STOP": f"{self.stop:.6g}", "TRAN_START": f"{start:.6g}"}


@dataclass(frozen=True)
class Startup:
    ramp: float
    after: float            # simulated time after the ramp ends
    step: float             # largest time step

    def tokens(self):
        return {"RAMP_TIME": f"{self.ramp:.6g}", "TRAN_STOP": f"{self.ramp + self.after:.6g}",
                "TRAN_STEP": f"{self.step / 10:.6g}", "TRAN_MAX": f"{self.step:.6g}"}


# The steps and settling times were chosen against runs at a quarter of the step and
# twice the settling, on a stable copy of the block at tt. The twotone step went from 20 to
# 40 ps to keep CI within the hour: at tt on the sized schematic the IM3 suppression moved by
# 0.08 dB and the swing by less than 1 uA (doc/sizing.rst).
TRANSIENTS = {
    "op": Transient(step=20e-12, settle=40e-9, record=10e-9),
    "twotone": Transient(step=40e-12, settle=200e-9),
    "ripple": Transient(step=40e-12, settle=200e-9),
}
STARTUP = Startup(ramp=1e-6, after=12e-6, step=10e-9)
STARTUP_SLOW = Startup(ramp=1e-3, after=12e-6, step=50e-9)


def note(text):
    # signoff reads every "name = value" line of a command as a figure, so a note holds no "=".
    print(f"selmora.bench: {text.replace('=', 'is')}", file=sys.stderr)


def run(setting, name, codes, tokens=None):
    """Fills benches/laser_driver/NAME.sp, runs it in SIGNOFF_DIR and returns what ngspice said."""
    template = (DECKS / f"{name}.sp").read_text()
    text = fill(template, setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], codes, tokens)
    left = re.search(r"\b(TRAN_[A-Z]+|RAMP_TIME|NOISE_FREQUENCY|DEVICE_[A-Z]+)\b", text)
    if left:
        raise BenchError(f"{name}.sp still holds {left.group(1)} after filling")
    return run_ngspice(setting["SIGNOFF_DIR"], f"{name}.sp", text)


def record(setting, name, column=1):
    return read_wrdata(Path(setting["SIGNOFF_DIR"]) / name, column)


def op(setting, codes, transient=None):
    transient = transient or TRANSIENTS["op"]
    said = run(setting, "op", codes, transient.tokens())
    points = echoed(said, ("zero_laser_ma", "zero_iq_ma", "coded_laser_ma", "coded_iq_ma"))
    _, peak = figures.swing(*record(setting, "peak.txt"), transient.settle, transient.record)
    return {
        "iq_ma": max(points["zero_iq_ma"], points["coded_iq_ma"]),
        "laser_bias_ma": points["coded_laser_ma"],
        "laser_peak_ma": 1e3 * peak,
        **points,
    }


def ac(setting, codes):
    run(setting, "ac", codes)
    frequencies, gains = record(setting, "ac.txt")
    return {
        "bw_mhz": figures.bandwidth(frequencies, gains) / 1e6,
        "gain_ms": 1e3 * figures.low_frequency_gain(frequencies, gains),
        "peaking_db": figures.peaking_db(frequencies, gains),
    }


def twotone(setting, codes, transient=None):
    transient = transient or TRANSIENTS["twotone"]
    run(setting, "twotone", codes, transient.tokens())
    window = (F1, F2, transient.settle, transient.record, POINTS)
    zero = record(setting, "zero.txt", 1)
    coded = record(setting, "coded.txt", 1)
    result = figures.two_tone(zero, coded, *window)

    # laser current of each run
    swings = [figures.swing(*record(setting, name, 2), transient.settle, transient.record)
              for name in ("zero.txt", "coded.txt")]
    result["imod_pp_ma"] = 1e3 * swings[1][0]
    result["laser_peak_ma"] = 1e3 * max(peak for _, peak in swings)
    result["repeat_pct"] = 100 * max(figures.repeat_error(*run, transient.settle, transient.record)
                                     for run in (zero, coded))

    # With every code at zero the two runs are the same circuit, so there is no correction to measure.
    if not (codes["w2"] or codes["w3"]):
        note("every code of this corner is zero, so the correction has no phase")
        return result
    try:
        result["im3_phase_deg"] = figures.correction_phase(zero, coded, *window)
    except figures.SmallCorrection as error:
        note(f"no im3_phase_deg, because {error}")
    return result


def ripple(setting, codes, transient=None):
    transient = transient or TRANSIENTS["ripple"]
    run(setting, "ripple", codes, transient.tokens())
    times, current = record(setting, "ripple.txt")
    result = figures.rejection(times, current, TONE, SPURS, transient.settle, transient.record, POINTS)
    return {
        "rejection_db": result["rejection_db"],
        "tone_ma": 1e3 * result["tone"],
        **{f"spur_{frequency / 1e6:.0f}_ua": 1e6 * size for frequency, size in result["spurs"].items()},
        "repeat_pct": 100 * figures.repeat_error(times, current, transient.settle, transient.record),
    }


def startup(setting, codes, timing=STARTUP):
    said = run(setting, "startup", codes, timing.tokens())
    bias = echoed(said, ("bias_ma",))["bias_ma"]
    times, supply = record(setting, "startup.txt", 1)
    _, current = record(setting, "startup.txt", 2)
    settle = figures.settle_time(times, supply, current, 1e-3 * bias)
    result = {"bias_ma": bias, "final_ma": 1e3 * current[-1]}
    if settle is None:
        note(f"no settle_us, because the laser current ends {1e3 * current[-1]:.4g} mA against an op bias of "
             f"{bias:.4g} mA, or is still moving when the record ends")
    else:
        result["settle_us"] = 1e6 * settle
    return result


def startup_slow(setting, codes):
    return startup(setting, codes, STARTUP_SLOW)


def noise(setting, codes):
    run(setting, "noise", codes, {"NOISE_FREQUENCY": f"{NOISE_FREQUENCY:.6g}"})
    try:
        text = (Path(setting["SIGNOFF_DIR"]) / "noise.txt").read_text()
    except OSError as error:
        raise BenchError(f"the noise deck wrote no listing: {error}") from None
    total, shares = figures.noise_contributions(text)

    # drain current of every device whose share reads nan
    currents = {}
    lost = sorted(name for name, share in shares.items() if math.isnan(share))
    if lost:
        tokens = {"DEVICE_SAVES": "\n".join(f"save @{name}[id]" for name in lost),
                  "DEVICE_PRINTS": "\n".join(f"print @{name}[id]" for name in lost)}
        said = run(setting, "noise_check", codes, tokens)
        for line in said.splitlines():
            match = re.fullmatch(r"\s*@(\S+)\[id\] = (\S+)\s*", line)
            if match:
                currents[match.group(1)] = match.group(2)

    density, lost = figures.noise_density(total, shares, currents)
    return {"in_pa_rthz": 1e12 * density, "total_pa_rthz": 1e12 * total, "nan_devices": len(lost)}


BENCHES = {
    "op": op,
    "ac": ac,
    "twotone": twotone,
    "ripple": ripple,
    "startup": startup,
    "startup_slow": startup_slow,
    "noise": noise,
    # Imported on use, because selmora.bracket builds on selmora.trim, which imports this module.
    "bracket": lambda setting, codes: importlib.import_module("selmora.bracket").bracket(setting, codes),
}
