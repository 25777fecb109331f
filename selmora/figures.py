"""Figures of the laser driver's testbenches, from the records that ngspice writes."""

import cmath
import math

import numpy as np

from . import fft

THREE_DB = 10 ** (-3 / 20)
SETTLE_BAND = 0.01          # the current stays within 1 % of its final value
BIAS_WINDOW = 0.05          # and that value within 5 % of the op bench's laser bias
SETTLE_POINTS = 20          # a start-up record this long at the least
POINTS = 4096


class FigureError(ValueError):
    pass


class SmallCorrection(FigureError):
    pass


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FigureError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise FigureError(f"{name} is {value!r}, not a finite number")
    return number


def _rows(first, second, names, least=2):
    """Two equal rows of finite numbers, the first rising."""
    rows = []
    for values, name in zip((first, second), names):
        try:
            row = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise FigureError(f"the {name} are not numbers") from None
        if row.ndim != 1:
            raise FigureError(f"the {name} must be one row of numbers")
        if not np.all(np.isfinite(row)):
            raise FigureError(f"the {name} hold a value that is not finite")
        rows.append(row)
    if rows[0].shape != rows[1].shape:
        raise FigureError(f"there are {len(rows[0])} {names[0]} and {len(rows[1])} {names[1]}")
    if len(rows[0]) < least:
        raise FigureError(f"{len(rows[0])} points are too few, at least {least} are needed")
    if not np.all(np.diff(rows[0]) > 0):
        raise FigureError(f"the {names[0]} do not rise")
    return rows


# frequency response
def _response(frequencies, gains):
    frequencies, gains = _rows(frequencies, gains, ("frequencies", "gains"), least=3)
    if frequencies[0] <= 0:
        raise FigureError("the frequencies must be positive")
    if np.any(gains <= 0):
        raise FigureError("the gains must be positive magnitudes")
    return frequencies, gains


def low_frequency_gain(frequencies, gains):
    """The gain at the lowest frequency of the sweep."""
    frequencies, gains = _response(frequencies, gains)
    return float(gains[0])


def bandwidth(frequencies, gains):
    """Frequency in Hz where the gain first falls 3 dB below its low-frequency value.

    The crossing is interpolated in dB against log frequency between the two points
    that bracket it.
    """
    frequencies, gains = _response(frequencies, gains)
    level = gains[0] * THREE_DB
    below = np.flatnonzero(gains < level)
    if not below.size:
        raise FigureError(f"the gain never falls 3 dB below its low-frequency value up to {frequencies[-1]:.4g} Hz")
    index = below[0]
    high, low = 20 * np.log10(gains[index - 1:index + 1])
    target = 20 * math.log10(level)
    fraction = (high - target) / (high - low)
    start, stop = np.log10(frequencies[index - 1:index + 1])
    return float(10 ** (start + fraction * (stop - start)))


def peaking_db(frequencies, gains):
    """Largest gain over the low-frequency gain, in dB; 0 for a response that never rises."""
    frequencies, gains = _response(frequencies, gains)
    return float(20 * math.log10(gains.max() / gains[0]))


# start-up
def settle_time(times, supply, current, bias):
    """Seconds from the supply crossing 90 % of its final value until the current stays
    within 1 % of its final value, or None when that final value lies more than 5 % from
    the op bench's laser bias, or the current is still moving when the record ends.

    The final values are the last samples. The current must then stay in its band for at
    least a tenth of the record after the crossing, so that a record cut off while the
    current still drifts gives no settle time.
    """
    times, supply = _rows(times, supply, ("times", "supply voltages"), least=SETTLE_POINTS)
    times, current = _rows(times, current, ("times", "currents"), least=SETTLE_POINTS)
    bias = _number(bias, "the laser bias")
    if not bias > 0:
        raise FigureError(f"the laser bias must be positive, not {bias!r}")
    if not supply[-1] > 0:
        raise FigureError(f"the supply ends at {supply[-1]:.4g} V, so it never came up")

    # supply crossing
    level = 0.9 * supply[-1]
    above = np.flatnonzero(supply >= level)
    first = above[0]
    if first == 0:
        raise FigureError("the supply starts above 90 % of its final value, so the record holds no ramp")
    fraction = (level - supply[first - 1]) / (supply[first] - supply[first - 1])
    crossing = times[first - 1] + fraction * (times[first] - times[first - 1])

    # the bias it settles to
    final = current[-1]
    if abs(final - bias) > BIAS_WINDOW * abs(bias):
        return None

    # last excursion out of the band
    band = SETTLE_BAND * abs(final)
    outside = np.flatnonzero((np.abs(current - final) > band) & (times > crossing))
    if not outside.size:
        return 0.0
    last = outside[-1]
    edge = final + math.copysign(band, current[last] - final)
    fraction = (current[last] - edge) / (current[last] - current[last + 1])
    settled = times[last] + fraction * (times[last + 1] - times[last])
    if times[-1] - settled < 0.1 * (times[-1] - crossing):
        return None
    return float(max(settled - crossing, 0.0))


# spectra
def _phasors(times, values, frequencies, start, length, points):
    """Complex amplitudes (peak, cosine phase) of the given bins of a coherent record."""
    samples = fft.resample(times, values, start, length, points)
    bins = np.fft.rfft(samples)
    result = {}
    for frequency in frequencies:
        index = fft.bin_index(frequency, length)
        if not 0 < index < points / 2:
            raise FigureError(f"{frequency:.6g} Hz lies outside the spectrum of {points} points in {length:.6g} s")
        result[frequency] = 2 * bins[index] / points
    return result


def rejection(times, current, tone, spurs, start, length, points):
    """Tone over the largest spur, in dB, with the amplitudes of the tone and each spur."""
    if not spurs:
        raise FigureError("no spur frequencies given")
    try:
        amplitudes = {frequency: abs(phasor) for frequency, phasor in
                      _phasors(times, current, (tone, *spurs), start, length, points).items()}
    except fft.FftError as error:
        raise FigureError(str(error)) from None
    largest = max(amplitudes[frequency] for frequency in spurs)
    if not largest > 0 or not amplitudes[tone] > 0:
        raise FigureError("the tone or every spur has no amplitude at all, so the record is not a simulation's")
    return {
        "rejection_db": 20 * math.log10(amplitudes[tone] / largest),
        "tone": amplitudes[tone],
        "spurs": {frequency: amplitudes[frequency] for frequency in spurs},
    }


def _window(times, values, start, length):
    times, values = _rows(times, values, ("times", "values"))
    start, length = _number(start, "the start"), _number(length, "the length")
    if not length > 0:
        raise FigureError(f"the length must be positive, not {length!r}")

    # A stop that misses the last time point by rounding alone is taken as that point.
    stop = start + length
    if stop > times[-1] and stop - times[-1] < 1e-9 * length:
        stop = times[-1]
    if start < times[0] or stop > times[-1]:
        raise FigureError(f"the record runs from {times[0]:.6g} s to {times[-1]:.6g} s "
                          f"and does not cover {start:.6g} s to {start + length:.6g} s")
    return times, values, start, stop


def swing(times, values, start, length):
    """Peak to peak and peak of a record from start to start + length."""
    times, values, start, stop = _window(times, values, start, length)
    inside = (times > start) & (times < stop)
    if inside.sum() < 2:
        raise FigureError(f"the record holds {inside.sum()} points from {start:.6g} s to {stop:.6g} s")
    window = np.concatenate([np.interp([start], times, values), values[inside], np.interp([stop], times, values)])
    return float(window.max() - window.min()), float(window.max())


def repeat_error(times, values, start, length, points=POINTS):
    """Largest change from one period to the next, over the peak to peak of the second.

    The period from start to start + length is compared with the one before it. A
    settled, stable circuit repeats within its tolerances, while one that is still
    settling or that oscillates on its own does not.
    """
    times, values, start, stop = _window(times, values, start - length, 2 * length)
    grid = start + length * np.arange(points) / points
    before = np.interp(grid, times, values)
    after = np.interp(grid + length, times, values)
    spread = after.max() - after.min()
    if not spread > 0:
        raise FigureError("the record does not move, so it has no period to compare")
    return float(np.abs(after - before).max() / spread)


# two tones
def two_tone(zero, coded, f1, f2, start, length, points):
    """IM3 and IM2 of the runs at weights zero and at the codes, and their suppression.

    zero and coded are (times, values) of the optical output. Each suppression is the
    worse of its two products.
    """
    try:
        before = fft.two_tone(*zero, f1, f2, start, length, points)
        after = fft.two_tone(*coded, f1, f2, start, length, points)
        im3 = fft.suppression(before, after, ("im3_low", "im3_high"))
        im2 = fft.suppression(before, after, ("im2_low", "im2_high"))
    except fft.FftError as error:
        raise FigureError(str(error)) from None
    return {
        "im3_supp_db": im3["worst"],
        "im2_supp_db": im2["worst"],
        "im3_zero_dbc": before["im3_dbc"],
        "im3_coded_dbc": after["im3_dbc"],
        "im2_zero_dbc": before["im2_dbc"],
        "im2_coded_dbc": after["im2_dbc"],
    }


def correction_phase(zero, coded, f1, f2, start, length, points, floor=1e-3):
    """Phase in degrees of the correction (coded less zero) against the IM3 it must cancel.

    A correction that cancels exactly lies at 180 degrees from the uncorrected IM3, so
    the error is angle(coded - zero) less angle(-zero), wrapped to +-180. The product
    with the larger error is returned, with its sign. A correction below floor times the
    uncorrected IM3 has no phase to speak of, so it fails.
    """
    products = (2 * f1 - f2, 2 * f2 - f1)
    try:
        before = _phasors(*zero, products, start, length, points)
        after = _phasors(*coded, products, start, length, points)
    except fft.FftError as error:
        raise FigureError(str(error)) from None

    errors = []
    for frequency in products:
        correction = after[frequency] - before[frequency]
        if not abs(before[frequency]) > 0:
            raise FigureError(f"the run at weights zero has no IM3 at {frequency / 1e6:.6g} MHz")
        if abs(correction) < floor * abs(before[frequency]):
            size = abs(correction) / abs(before[frequency])
            raise SmallCorrection(f"the correction at {frequency / 1e6:.6g} MHz is {size:.3g} of the IM3 it cancels, "
                                  f"too small to have a phase")
        error = math.degrees(cmath.phase(correction) - cmath.phase(-before[frequency]))
        errors.append((error + 180) % 360 - 180)
    return max(errors, key=abs)


# noise
def noise_contributions(text):
    """Total output noise and each element's share, in units per root hertz, from ngspice's
    `print all` of a noise1 plot at one frequency.

    An element's generators (its thermal, flicker and gate parts) are dropped, because
    they are already in the element's own line. A share that reads nan stays nan.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise FigureError(f"line {number} of the noise listing is not 'name = value': {line.strip()!r}")
        try:
            values[words[0]] = float(words[2])
        except ValueError:
            raise FigureError(f"line {number} of the noise listing has no number: {line.strip()!r}") from None

    if "onoise_spectrum" not in values:
        raise FigureError("the noise listing has no onoise_spectrum")
    total = values.pop("onoise_spectrum")
    if not math.isfinite(total) or total < 0:
        raise FigureError(f"the total output noise reads {total!r}")
    names = {name for name in values if name.startswith("onoise")}
    shares = {}
    for name in names:
        stems = {name.rsplit(mark, 1)[0] for mark in "._" if mark in name}
        if not stems & names:
            shares[name.split(".", 1)[1] if name.startswith("onoise.") else name.split("_", 1)[1]] = values[name]
    if not shares:
        raise FigureError("the noise listing holds no element's share")
    return total, shares


def noise_density(total, shares, currents, leak=1e-9):
    """The root of the sum of the shares that read a number.

    Each share that reads nan must belong to a device whose drain current (in currents)
    is below leak, so that what it leaves out is the noise of a switch that carries
    nothing. The shares must add up to at least the total, since what ngspice took away
    for them can only be negative.
    """
    total = _number(total, "the total noise")
    lost = sorted(name for name, share in shares.items() if math.isnan(share))
    for name in lost:
        if name not in currents:
            raise FigureError(f"{name} reads nan noise and its drain current is not known")
        current = _number(currents[name], f"the drain current of {name}")
        if abs(current) > leak:
            raise FigureError(f"{name} reads nan noise while it carries {current:.3g} A, so .noise cannot be trusted")
    counted = [share for share in shares.values() if not math.isnan(share)]
    if any(share < 0 or not math.isfinite(share) for share in counted):
        raise FigureError("a noise share reads negative or infinite")
    density = math.sqrt(sum(share * share for share in counted))
    if density < total * (1 - 1e-6):
        raise FigureError(f"the shares add up to {density:.6g}, less than the total of {total:.6g}, so some are missing")
    return density, lost
