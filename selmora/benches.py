"""The laser driver's testbenches, each a function of signoff's setting and the corner's codes.

signoff calls `python3 -m selmora.benches NAME` once for each corner and mismatch
sample, from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_CORNER set. The deck benches/laser_driver/NAME.sp is filled in and run
by ngspice in SIGNOFF_DIR, and the figures are printed as "name = number".
"""

import math
import os
import re
import sys
from pathlib import Path

from . import bracket, figures
from .bench import DECKS, BenchError, codes_path, echoed, fill, load_codes, note, run_ngspice
from .fft import read_wrdata
from .stimulus import F1, F2, NOISE_FREQUENCY, POINTS, SPURS, STARTUP, STARTUP_SLOW, TONE, TRANSIENTS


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
    "bracket": bracket.bracket,
}


# command
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    return {name: os.environ[name] for name in names}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m selmora.benches NAME, NAME one of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        setting = environment()
        codes = load_codes()
        corner = setting["SIGNOFF_CORNER"]
        if corner not in codes:
            raise BenchError(f"{codes_path()} has no codes for corner {corner}")
        found = BENCHES[arguments[0]](setting, codes[corner])
        for name, value in found.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} came out as {value}")
    except (BenchError, ValueError, OSError) as error:
        note(str(error))
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
