"""Laser bench: threshold, slope and relaxation frequency against the hand results of Xu (2010), Sections 2.3.1 and 2.3.2."""

from pathlib import Path

import numpy as np

from .fft import FftError, read_wrdata
from .spice import SpiceError, run_deck

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "laser.spice"
BENCH = ROOT / "benches" / "laser.sp"

# hand results of the predistortion thesis: equations 2.3.14, 2.3.15 and 2.3.29
THESIS = {
    "threshold_ma": (7.9, 0.03),
    "slope_w_per_a": (0.0575, 0.03),
    "relaxation_ghz": (8.35, 0.10),
}


class LaserError(ValueError):
    pass


def _arrays(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 3:
        raise LaserError("need two equal lists of at least three numbers")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise LaserError("the data hold a value that is not finite")
    return first, second


def threshold_and_slope(currents, powers, low=15e-3, high=45e-3):
    """Straight-line fit of power (W) against current (A) from low to high.

    Returns the threshold in A, where the line crosses zero power, and the slope in W/A.
    """
    currents, powers = _arrays(currents, powers)
    chosen = (currents >= low) & (currents <= high)
    if chosen.sum() < 3:
        raise LaserError(f"fewer than three points between {low} and {high} A")
    slope, intercept = np.polyfit(currents[chosen], powers[chosen], 1)
    if slope <= 0:
        raise LaserError("the power does not rise with the current")
    return -intercept / slope, slope


def peak_frequency(frequencies, gains):
    """Frequency of the largest gain, refined by a parabola through its neighbours on a log axis."""
    frequencies, gains = _arrays(frequencies, gains)
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise LaserError("frequencies must be positive and rising")
    index = int(np.argmax(gains))
    if index in (0, len(gains) - 1):
        raise LaserError("the largest gain lies at an end of the sweep, so there is no peak")
    x = np.log(frequencies[index - 1:index + 2])
    y = gains[index - 1:index + 2]
    curve = np.polyfit(x, y, 2)
    return float(np.exp(-curve[1] / (2 * curve[0])))


def compare(figures):
    """Lines naming every figure that misses its thesis value by more than its tolerance."""
    misses = []
    for name, (target, tolerance) in THESIS.items():
        if name not in figures or not np.isfinite(figures[name]):
            misses.append(f"{name} is missing")
            continue
        error = abs(figures[name] / target - 1)
        if error > tolerance:
            misses.append(f"{name} = {figures[name]:.4g} is {100 * error:.1f} % from {target}")
    return misses


def run_bench(folder):
    """Runs benches/laser.sp in `folder` and returns its figures."""
    try:
        folder = run_deck(folder, "laser.sp", BENCH.read_text().replace(".include MODEL", f".include {MODEL}"))
    except SpiceError as error:
        raise LaserError(str(error)) from None

    try:
        currents, optical = read_wrdata(folder / "laser_dc.txt")
        frequencies, gains = read_wrdata(folder / "laser_ac.txt")
    except FftError as error:
        raise LaserError(str(error)) from None
    threshold, slope = threshold_and_slope(currents, optical * 1e-3)
    return {
        "threshold_ma": threshold * 1e3,
        "slope_w_per_a": slope,
        "relaxation_ghz": peak_frequency(frequencies, gains) * 1e-9,
    }


def main():
    import tempfile

    with tempfile.TemporaryDirectory() as folder:
        figures = run_bench(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    misses = compare(figures)
    for miss in misses:
        print(f"miss: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    raise SystemExit(main())
