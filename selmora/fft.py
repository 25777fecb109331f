"""Two-tone figures of an ngspice transient record, by a coherent FFT with no window."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# product -> (m, n) for m * f1 + n * f2
PRODUCTS = {
    "im2_low": (-1, 1),
    "im2_high": (1, 1),
    "im3_low": (2, -1),
    "im3_high": (-1, 2),
}
PERIOD_TOLERANCE = 1e-6     # periods a frequency may miss a whole number by


class FftError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    """Single-sided peak amplitude of every bin, bin k at k / length."""

    amplitudes: np.ndarray
    length: float

    @property
    def frequencies(self):
        return np.arange(len(self.amplitudes)) / self.length


def read_wrdata(path, column=1):
    """Times and values of one vector of a wrdata file, the vectors counted from 1."""
    if isinstance(column, bool) or not isinstance(column, int) or column < 1:
        raise FftError(f"column must be a whole number from 1, not {column!r}")
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FftError(f"cannot read {path}: {error}") from None

    # rows of time and value
    rows, lines, width = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"line {number} of {path}"
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FftError(f"{where} is not a row of numbers ({line.strip()!r})") from None
        if width is None:
            width = len(row)
            if width % 2:
                raise FftError(f"{where} has {width} columns, not pairs of time and value")
            if 2 * column > width:
                raise FftError(f"{path} holds {width // 2} vectors, so it has no column {column}")
        elif len(row) != width:
            raise FftError(f"{where} has {len(row)} columns where the first line has {width}")
        rows.append(row[2 * column - 2:2 * column])
        lines.append(number)

    if len(rows) < 2:
        raise FftError(f"{path} holds {len(rows)} points, and a record needs at least 2")
    times, values = np.array(rows).T
    finite = np.isfinite(times) & np.isfinite(values)
    if not finite.all():
        raise FftError(f"line {lines[np.argmin(finite)]} of {path} has a value that is not finite")
    rising = np.diff(times) > 0
    if not rising.all():
        raise FftError(f"line {lines[np.argmin(rising) + 1]} of {path} has a time that does not rise")
    return times, values


def check_points(points):
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 2:
        raise FftError(f"points must be a whole number of at least 2, not {points!r}")


def resample(times, values, start, length, points):
    """Samples at start + k * length / points for k = 0 to points - 1, by linear interpolation."""
    check_points(points)
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise FftError("times and values must be two rows of the same length, at least 2")
    if not np.all(np.diff(times) > 0):
        raise FftError("the times do not rise")
    if not (math.isfinite(start) and math.isfinite(length) and length > 0):
        raise FftError(f"start and length must be finite and the length positive, not {start!r} and {length!r}")

    # the last sample falls one step short of start + length
    last = start + length - length / points
    if start < times[0] or last > times[-1]:
        raise FftError(f"the record runs from {times[0]:.6g} s to {times[-1]:.6g} s "
                       f"and does not cover the samples from {start:.6g} s to {last:.6g} s")
    grid = start + length * np.arange(points) / points
    return np.interp(grid, times, values)


def spectrum(samples, length):
    """Peak amplitude of every bin of a record of the given length; the DC bin holds the mean."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 or not np.all(np.isfinite(samples)):
        raise FftError("the samples must be one row of at least 2 finite numbers")
    if not (math.isfinite(length) and length > 0):
        raise FftError(f"length must be finite and positive, not {length!r}")

    count = len(samples)
    bins = np.fft.rfft(samples)
    amplitudes = 2 * np.abs(bins) / count
    amplitudes[0] = bins[0].real / count
    if count % 2 == 0:
        amplitudes[-1] = np.abs(bins[-1]) / count
    return Spectrum(amplitudes, float(length))


def bin_index(frequency, length):
    periods = frequency * length
    if not math.isfinite(periods):
        raise FftError(f"frequency and length must be finite, not {frequency!r} and {length!r}")
    index = round(periods)
    if abs(periods - index) > PERIOD_TOLERANCE:
        raise FftError(f"{frequency:.6g} Hz runs {periods:.9g} periods in {length:.6g} s, "
                       f"not a whole number, so it falls between bins")
    return index


def amplitude(spec, frequency, length):
    """Amplitude in the bin of a frequency that runs a whole number of periods in the record."""
    if not math.isclose(length, spec.length, rel_tol=1e-9):
        raise FftError(f"the spectrum is of a {spec.length:.6g} s record, not {length:.6g} s")
    index = bin_index(frequency, length)
    if not 0 <= index < len(spec.amplitudes):
        nyquist = (len(spec.amplitudes) - 1) / length
        raise FftError(f"{frequency:.6g} Hz lies outside the spectrum, which runs from 0 Hz to {nyquist:.6g} Hz")
    return float(spec.amplitudes[index])


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def two_tone(times, values, f1, f2, start, length, points):
    """Tones, IM2 and IM3 products as amplitudes and in dBc against the mean of the two tones."""
    if not f1 < f2:
        raise FftError(f"f1 must lie below f2, not {f1:.6g} Hz against {f2:.6g} Hz")
    check_points(points)

    # every tone and product on a bin below Nyquist
    frequencies = {"tone1": f1, "tone2": f2}
    frequencies.update({name: m * f1 + n * f2 for name, (m, n) in PRODUCTS.items()})
    for name, frequency in frequencies.items():
        if not frequency > 0:
            raise FftError(f"{name} falls at {frequency:.6g} Hz, not above 0 Hz")
        if 2 * bin_index(frequency, length) >= points:
            raise FftError(f"{name} at {frequency:.6g} Hz lies at or above the Nyquist frequency "
                           f"of {points} points in {length:.6g} s ({points / length / 2:.6g} Hz)")

    spec = spectrum(resample(times, values, start, length, points), length)
    figures = {name: amplitude(spec, frequency, length) for name, frequency in frequencies.items()}

    # dBc against the mean tone
    reference = (figures["tone1"] + figures["tone2"]) / 2
    if not reference > 0:
        raise FftError("the two tones have no amplitude in the record")
    for name in PRODUCTS:
        figures[f"{name}_dbc"] = decibels(figures[name] / reference)
    figures["im2_dbc"] = max(figures["im2_low_dbc"], figures["im2_high_dbc"])
    figures["im3_dbc"] = max(figures["im3_low_dbc"], figures["im3_high_dbc"])
    return figures


def spur(times, values, frequency, start, length, points):
    """Amplitude at one frequency, such as a supply ripple tone."""
    spec = spectrum(resample(times, values, start, length, points), length)
    return amplitude(spec, frequency, length)


def suppression(before, after, products=("im3_low", "im3_high")):
    """Drop in dB of every product from before to after, and the worst (smallest) drop.

    We take the drop from the dBc figures, so a change of tone level between the two
    runs does not count as suppression.
    """
    if isinstance(products, str):
        products = (products,)
    if not products:
        raise FftError("no products to compare")

    drops = {}
    for product in products:
        key = f"{product}_dbc"
        for name, figures in (("before", before), ("after", after)):
            if key not in figures:
                raise FftError(f"the {name} figures have no {key}")
            try:
                finite = math.isfinite(figures[key])
            except TypeError:
                finite = False
            if not finite:
                raise FftError(f"{key} of the {name} figures is {figures[key]!r}, not a finite number")
        drops[product] = before[key] - after[key]
    drops["worst"] = min(drops.values())
    return drops


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m selmora.fft", description=__doc__)
    parser.add_argument("file", type=Path, help="ngspice wrdata file")
    parser.add_argument("--f1", type=float, required=True, help="lower tone in Hz")
    parser.add_argument("--f2", type=float, required=True, help="upper tone in Hz")
    parser.add_argument("--start", type=float, required=True, help="start of the record in s")
    parser.add_argument("--length", type=float, required=True, help="length of the record in s")
    parser.add_argument("--points", type=int, default=4096, help="samples in the record (default 4096)")
    parser.add_argument("--column", type=int, default=1, help="vector in the file, from 1 (default 1)")
    options = parser.parse_args(arguments)

    try:
        times, values = read_wrdata(options.file, options.column)
        figures = two_tone(times, values, options.f1, options.f2, options.start, options.length, options.points)
    except FftError as error:
        print(f"selmora.fft: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
