import math

import numpy as np
import pytest

from selmora.figures import (FigureError, SmallCorrection, bandwidth, correction_phase, low_frequency_gain,
                             noise_contributions, noise_density, peaking_db, rejection, repeat_error, settle_time,
                             swing, two_tone)

F1, F2 = 200e6, 210e6
LOW, HIGH = 2 * F1 - F2, 2 * F2 - F1
START, LENGTH, POINTS = 100e-9, 100e-9, 4096
END = 200e-9
SWEEP = np.logspace(5, 10, 251)     # 50 points a decade, as the ac bench sweeps


def record(components, end=END, step=5e-12, seed=1):
    """Sum of cosines {frequency: amplitude or complex phasor} on uneven time steps, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(1.2 * end / step))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    times = np.append(times[times < end], end)
    values = np.zeros_like(times)
    for frequency, phasor in components.items():
        values += abs(phasor) * np.cos(2 * np.pi * frequency * times + np.angle(phasor))
    return times, values


def level(db):
    return 10 ** (db / 20)


# frequency response
def test_single_pole_bandwidth():
    pole = 300e6
    gains = 0.04 / np.sqrt(1 + (SWEEP / pole) ** 2)

    # a single pole is 3.0103 dB down at the pole, and 3 dB down a little below it
    assert bandwidth(SWEEP, gains) == pytest.approx(pole * math.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert low_frequency_gain(SWEEP, gains) == pytest.approx(0.04, rel=1e-6)
    assert peaking_db(SWEEP, gains) == 0


def test_bandwidth_just_past_three_db():
    frequencies = np.array([1e6, 1e8, 2e8, 3e8])
    crossing = 10 ** (8 + math.log10(2) * 3 / 3.01)
    assert bandwidth(frequencies, [1, 1, level(-3.01), level(-3.01)]) == pytest.approx(crossing, rel=1e-9)
    with pytest.raises(FigureError, match="never falls"):
        bandwidth(frequencies, [1, 1, level(-2.99), level(-2.99)])


@pytest.mark.parametrize("dips", [(-4, -6), (-6, -4)], ids=["shallow_first", "deep_first"])
def test_bandwidth_takes_the_first_crossing(dips):
    frequencies = np.array([1e6, 1e7, 2e7, 1e8, 2e8, 3e8])
    gains = [1, 1, level(dips[0]), 1, level(dips[1]), 1]
    # the first crossing lies between 10 and 20 MHz whichever dip is deeper
    assert 1e7 < bandwidth(frequencies, gains) < 2e7


def test_bandwidth_interpolates_in_db_against_log_frequency():
    frequencies = [1e6, 1e8, 1e9]
    assert bandwidth(frequencies, [1, level(-2), level(-4)]) == pytest.approx(10 ** 8.5, rel=1e-9)


def test_peaking_known_second_order():
    # two poles with Q = 1 peak at Q / sqrt(1 - 1 / (4 Q^2)), or 1.249 dB
    natural, q = 500e6, 1.0
    s = 1j * SWEEP / natural
    gains = np.abs(1 / (s ** 2 + s / q + 1))
    assert peaking_db(SWEEP, gains) == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), abs=0.01)


@pytest.mark.parametrize("peaks", [(2, 5), (5, 2)], ids=["higher_second", "higher_first"])
def test_peaking_takes_the_largest(peaks):
    frequencies = [1e6, 1e7, 1e8, 1e9, 2e9]
    gains = [1, level(peaks[0]), 1, level(peaks[1]), 0.1]
    assert peaking_db(frequencies, gains) == pytest.approx(5)


@pytest.mark.parametrize("frequencies, gains, message", [
    ([], [], "too few"),
    ([1e6, 1e7], [1, 0.1], "too few"),
    ([1e6, 1e7, 1e8], [1, 0.5], "there are 3"),
    ([1e6, 1e8, 1e7], [1, 0.5, 0.1], "do not rise"),
    ([0, 1e7, 1e8], [1, 0.5, 0.1], "positive"),
    ([1e6, 1e7, 1e8], [1, 0, 0.1], "positive magnitudes"),
    ([1e6, 1e7, 1e8], [1, float("nan"), 0.1], "not finite"),
    ([1e6, 1e7, 1e8], [1, float("inf"), 0.1], "not finite"),
    ([1e6, 1e7, 1e8], ["1", "x", "0.1"], "not numbers"),
    ([[1e6, 1e7, 1e8]], [[1, 0.5, 0.1]], "one row"),
], ids=["empty", "two_points", "unequal", "falling", "zero_frequency", "zero_gain", "nan", "inf", "garbled",
        "two_dimensional"])
@pytest.mark.parametrize("figure", [bandwidth, low_frequency_gain, peaking_db])
def test_response_refuses_bad_input(figure, frequencies, gains, message):
    with pytest.raises(FigureError, match=message):
        figure(frequencies, gains)


# start-up
def ramp_record(final=30e-3, tau=1e-6, delay=1.5e-6, ramp=1e-6, end=20e-6, points=20001):
    """Supply ramp to 3.3 V, and a current that rises as 1 - exp(-(t - delay) / tau)."""
    times = np.linspace(0, end, points)
    supply = 3.3 * np.clip(times / ramp, 0, 1)
    current = final * (1 - np.exp(-np.clip(times - delay, 0, None) / tau))
    return times, supply, current


def test_known_exponential():
    times, supply, current = ramp_record()
    final = current[-1]
    # within 1 % once exp(-(t - delay) / tau) falls to 1 % of the final value, counted from 0.9 us
    expected = 1.5e-6 + 1e-6 * math.log(30e-3 / (0.01 * final)) - 0.9e-6
    assert settle_time(times, supply, current, 30e-3) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("scale, settles", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)],
                         ids=["above_inside", "above_outside", "below_inside", "below_outside"])
def test_final_current_against_op_bias(scale, settles):
    times, supply, current = ramp_record()
    result = settle_time(times, supply, current, current[-1] / scale)
    assert (result is not None) == settles


@pytest.mark.parametrize("excursion, expected", [(0.0099, 0.0), (0.0101, 3.0e-6)], ids=["inside_band", "outside_band"])
def test_one_percent_band(excursion, expected):
    # settled from the start, with one step out at 3.9 us that returns at once
    times = np.linspace(0, 20e-6, 20001)
    supply = 3.3 * np.clip(times / 1e-6, 0, 1)
    current = np.full_like(times, 30e-3)
    current[times >= 3.9e-6 - 1e-12] = 30e-3 * (1 + excursion)
    current[times > 3.9e-6 + 0.5e-9] = 30e-3
    result = settle_time(times, supply, current, 30e-3)
    assert result == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("sign", [1, -1], ids=["overshoot", "undershoot"])
def test_band_on_either_side(sign):
    times = np.linspace(0, 20e-6, 20001)
    supply = 3.3 * np.clip(times / 1e-6, 0, 1)
    current = 30e-3 * (1 + sign * 0.05 * np.exp(-times / 1e-6))
    expected = 1e-6 * math.log(5) - 0.9e-6
    assert settle_time(times, supply, current, 30e-3) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("delay, settles", [(16.5e-6, True), (17.2e-6, False)], ids=["holds_long_enough", "too_late"])
def test_current_must_hold_a_tenth_of_the_record(delay, settles):
    # 19.1 us after the crossing, so the current must stay in the band from 18.09 us on
    times = np.linspace(0, 20e-6, 20001)
    supply = 3.3 * np.clip(times / 1e-6, 0, 1)
    current = np.where(times < delay, 10e-3, 30e-3)
    current = np.where((times > delay) & (times < delay + 1.5e-6), 31e-3, current)
    assert (settle_time(times, supply, current, 30e-3) is not None) == settles


def test_settled_before_the_crossing_reads_zero():
    times, supply, current = ramp_record(tau=0.05e-6, delay=0.1e-6)
    assert settle_time(times, supply, current, 30e-3) == 0.0


def test_current_that_never_starts_gives_none():
    # leakage, steady within 1 % at once: the case that a bare settle time would pass
    times, supply, _ = ramp_record()
    assert settle_time(times, supply, np.full_like(times, 2e-6), 30e-3) is None


@pytest.mark.parametrize("change, message", [
    (lambda t, s, c, b: (t[:19], s[:19], c[:19], b), "too few"),
    (lambda t, s, c, b: (t, s[:-1], c, b), "there are"),
    (lambda t, s, c, b: (t, s, np.where(t > 5e-6, np.nan, c), b), "not finite"),
    (lambda t, s, c, b: (t[::-1], s, c, b), "do not rise"),
    (lambda t, s, c, b: (t, s * 0, c, b), "never came up"),
    (lambda t, s, c, b: (t, s * 0 + 3.3, c, b), "no ramp"),
    (lambda t, s, c, b: (t, s, c, float("nan")), "not a finite"),
    (lambda t, s, c, b: (t, s, c, "thirty"), "must be a number"),
    (lambda t, s, c, b: (t, s, c, -b), "positive"),
    (lambda t, s, c, b: (t, s, c, None), "must be a number"),
], ids=["short", "unequal", "nan", "falling_time", "no_supply", "no_ramp", "nan_bias", "garbled_bias",
        "negative_bias", "missing_bias"])
def test_settle_refuses_bad_input(change, message):
    times, supply, current = ramp_record()
    with pytest.raises(FigureError, match=message):
        settle_time(*change(times, supply, current, 30e-3))


# spurs
def test_known_spur_level():
    times, current = record({200e6: 10e-3, 10e6: 10e-6, 190e6: 3e-6, 210e6: 1e-6})
    result = rejection(times, current, 200e6, (10e6, 190e6, 210e6), START, LENGTH, POINTS)
    assert result["rejection_db"] == pytest.approx(60, abs=0.01)
    assert result["tone"] == pytest.approx(10e-3, rel=1e-3)
    assert result["spurs"][190e6] == pytest.approx(3e-6, rel=1e-2)


@pytest.mark.parametrize("spurs", [(2e-6, 5e-6), (5e-6, 2e-6)], ids=["upper_larger", "lower_larger"])
def test_rejection_takes_the_largest_spur(spurs):
    times, current = record({200e6: 10e-3, 10e6: 1e-6, 190e6: spurs[0], 210e6: spurs[1]})
    result = rejection(times, current, 200e6, (10e6, 190e6, 210e6), START, LENGTH, POINTS)
    assert result["rejection_db"] == pytest.approx(20 * math.log10(10e-3 / 5e-6), abs=0.02)


@pytest.mark.parametrize("arguments, message", [
    (dict(spurs=()), "no spur"),
    (dict(spurs=(10.5e6,)), "between bins"),
    (dict(spurs=(30e9,)), "outside"),
    (dict(start=150e-9), "does not cover"),
], ids=["no_spurs", "off_bin", "past_nyquist", "short_record"])
def test_rejection_refuses_bad_input(arguments, message):
    times, current = record({200e6: 10e-3, 10e6: 1e-6})
    settings = {**dict(tone=200e6, spurs=(10e6,), start=START, length=LENGTH, points=POINTS), **arguments}
    with pytest.raises(FigureError, match=message):
        rejection(times, current, **settings)


def test_rejection_refuses_a_silent_record():
    times = np.linspace(0, END, 10001)
    with pytest.raises(FigureError, match="no amplitude"):
        rejection(times, np.zeros_like(times), 200e6, (10e6,), START, LENGTH, POINTS)


# swing
def test_known_swing():
    times, current = record({0: 30e-3, 200e6: 10e-3})
    pp, peak = swing(times, current, START, LENGTH)
    assert pp == pytest.approx(20e-3, rel=1e-4)
    assert peak == pytest.approx(40e-3, rel=1e-4)


def test_swing_reads_only_its_window():
    times = np.linspace(0, 300e-9, 3001)
    current = np.where((times > 50e-9) & (times < 60e-9), 1.0, 0.0) + np.where(times > 250e-9, -1.0, 0.0)
    current += 1e-3 * np.sin(2 * np.pi * 10e6 * times)
    pp, peak = swing(times, current, 100e-9, 100e-9)
    assert pp == pytest.approx(2e-3, rel=1e-3)
    assert peak == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("start, length, message", [
    (101e-9, 100e-9, "does not cover"),
    (-1e-9, 100e-9, "does not cover"),
    (100e-9, 0, "positive"),
    (100e-9, float("nan"), "not a finite"),
], ids=["past_the_end", "before_the_start", "no_length", "nan_length"])
def test_swing_refuses_bad_window(start, length, message):
    times, current = record({0: 30e-3, 200e6: 10e-3})
    with pytest.raises(FigureError, match=message):
        swing(times, current, start, length)


def test_swing_takes_a_window_that_ends_on_the_last_point():
    times, current = record({0: 30e-3, 200e6: 10e-3})
    assert swing(times, current, 100e-9, 100e-9)[0] == pytest.approx(20e-3, rel=1e-4)


# period to period
def test_repeat_error_of_a_periodic_record_is_small():
    times, current = record({200e6: 10e-3, 210e6: 10e-3})
    assert repeat_error(times, current, START, LENGTH) < 1e-3


def test_repeat_error_sees_a_tone_off_the_grid():
    # 5 % of the tones at 536 MHz, which does not repeat in 100 ns
    times, current = record({200e6: 10e-3, 210e6: 10e-3, 536e6: 1e-3})
    assert repeat_error(times, current, START, LENGTH) == pytest.approx(2 * 1e-3 / 40e-3, rel=0.2)


def test_repeat_error_refuses_a_flat_record():
    times = np.linspace(0, END, 2001)
    with pytest.raises(FigureError, match="does not move"):
        repeat_error(times, np.full_like(times, 30e-3), START, LENGTH)


def test_repeat_error_needs_the_period_before():
    times, current = record({200e6: 10e-3})
    with pytest.raises(FigureError, match="does not cover"):
        repeat_error(times, current, 99e-9, LENGTH)


# two tones
def distorted(im3=(1e-3, 1e-3), im2=(1e-3, 1e-3), seed=1):
    return record({F1: 1.0, F2: 1.0, LOW: im3[0], HIGH: im3[1], F2 - F1: im2[0], F1 + F2: im2[1]}, seed=seed)


@pytest.mark.parametrize("after, worse", [((1e-4, 2e-4), 13.98), ((2e-4, 1e-4), 13.98)],
                         ids=["upper_worse", "lower_worse"])
def test_two_tone_takes_the_worse_product(after, worse):
    zero = distorted()
    coded = distorted(im3=after, im2=after, seed=2)
    result = two_tone(zero, coded, F1, F2, START, LENGTH, POINTS)
    assert result["im3_supp_db"] == pytest.approx(worse, abs=0.02)
    assert result["im2_supp_db"] == pytest.approx(worse, abs=0.02)
    assert result["im3_zero_dbc"] == pytest.approx(-60, abs=0.02)
    assert result["im3_coded_dbc"] == pytest.approx(-73.98, abs=0.02)
    assert result["im2_coded_dbc"] == pytest.approx(-73.98, abs=0.02)


def test_two_tone_worse_after_correction_reads_negative():
    result = two_tone(distorted(), distorted(im3=(2e-3, 1e-3)), F1, F2, START, LENGTH, POINTS)
    assert result["im3_supp_db"] == pytest.approx(-6.02, abs=0.02)
    assert result["im2_supp_db"] == pytest.approx(0, abs=0.02)


def test_two_tone_refuses_a_short_record():
    zero = distorted()
    coded = tuple(row[:row.size // 2] for row in distorted())
    with pytest.raises(FigureError, match="does not cover"):
        two_tone(zero, coded, F1, F2, START, LENGTH, POINTS)


# correction phase
def test_cubic_with_a_known_phase():
    # The correction is -a3 x(t - delay)^3, so at 2 f1 - f2 its phase lags the ideal
    # one by 360 (2 f1 - f2) delay degrees, and by 360 (2 f2 - f1) delay at the other product.
    tone, a3, delay = 6.5e-3, 31.6, 100e-12
    times, x = record({F1: tone, F2: tone})
    late = np.interp(times - delay, times, x)
    zero = x + a3 * x ** 3
    coded = zero - 0.8 * a3 * late ** 3
    error = correction_phase((times, zero), (times, coded), F1, F2, START, LENGTH, POINTS)
    assert error == pytest.approx(-360 * HIGH * delay, abs=0.05)


@pytest.mark.parametrize("angles, expected", [((-10, 25), 25), ((25, -10), 25), ((-40, 25), -40), ((25, -40), -40)],
                         ids=["upper_larger", "lower_larger", "upper_larger_negative", "lower_larger_negative"])
def test_phase_takes_the_larger_error(angles, expected):
    # both products of the zero run at 30 degrees, each correction turned from the ideal 210 degrees
    ideal = np.exp(1j * np.radians(210))
    zero = {F1: 1.0, F2: 1.0, LOW: 1e-3 * np.exp(1j * np.radians(30)), HIGH: 1e-3 * np.exp(1j * np.radians(30))}
    coded = {**zero,
             LOW: zero[LOW] + 0.9e-3 * ideal * np.exp(1j * np.radians(angles[0])),
             HIGH: zero[HIGH] + 0.9e-3 * ideal * np.exp(1j * np.radians(angles[1]))}
    error = correction_phase(record(zero), record(coded), F1, F2, START, LENGTH, POINTS)
    assert error == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("turn, expected", [(170, 170), (190, -170), (179.9, 179.9)],
                         ids=["just_inside", "wraps", "nearly_in_phase"])
def test_phase_wraps_to_plus_minus_180(turn, expected):
    zero = {F1: 1.0, F2: 1.0, LOW: 1e-3, HIGH: 1e-3}
    coded = {**zero, LOW: 1e-3 - 0.5e-3 * np.exp(1j * np.radians(turn)), HIGH: 1e-3 - 0.5e-3}
    error = correction_phase(record(zero), record(coded), F1, F2, START, LENGTH, POINTS)
    assert error == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("size, fails", [(1.05e-3, False), (0.95e-3, True)], ids=["above_floor", "below_floor"])
def test_phase_needs_a_correction_above_the_floor(size, fails):
    zero = {F1: 1.0, F2: 1.0, LOW: 1e-2, HIGH: 1e-2}
    coded = {**zero, LOW: 1e-2 * (1 - size), HIGH: 1e-2 * (1 - size)}
    arguments = (record(zero), record(coded), F1, F2, START, LENGTH, POINTS)
    if fails:
        with pytest.raises(SmallCorrection, match="too small"):
            correction_phase(*arguments)
    else:
        assert correction_phase(*arguments) == pytest.approx(0, abs=0.5)


def test_phase_refuses_a_silent_zero_run():
    times, coded = record({F1: 1.0, F2: 1.0, LOW: 1e-3, HIGH: 1e-3})
    with pytest.raises(FigureError, match="no IM3"):
        correction_phase((times, 0 * coded), (times, coded), F1, F2, START, LENGTH, POINTS)


def test_phase_refuses_an_incoherent_window():
    zero = {F1: 1.0, F2: 1.0, LOW: 1e-3, HIGH: 1e-3}
    with pytest.raises(FigureError, match="between bins"):
        correction_phase(record(zero), record(zero), F1, F2, START, 95e-9, POINTS)


# noise
LISTING = """frequency = 2e8
onoise.m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5 = 3e-10
onoise.m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5.id = 2.9e-10
onoise_r.xdut.xr.rbody = 4e-10
onoise_r.xdut.xr.rbody_thermal = 4e-10
onoise_spectrum = 5e-10
"""


def test_noise_shares_leave_out_generators():
    total, shares = noise_contributions(LISTING)
    assert total == 5e-10
    assert shares == {"m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5": 3e-10, "r.xdut.xr.rbody": 4e-10}
    assert noise_density(total, shares, {}) == (pytest.approx(5e-10), [])


@pytest.mark.parametrize("shares, currents, message", [
    ({"a": 3e-10, "b": -4e-10}, {}, "negative"),
    ({"a": 3e-10, "b": float("inf")}, {}, "infinite"),
    ({"a": 5e-10, "b": float("nan")}, {"b": "leaky"}, "must be a number"),
    ({"a": 5e-10, "b": float("nan")}, {"b": float("nan")}, "not a finite"),
    ({"a": 4.9e-10}, {}, "some are missing"),
], ids=["negative", "infinite", "garbled_current", "nan_current", "short_of_total"])
def test_noise_density_refuses_bad_shares(shares, currents, message):
    with pytest.raises(FigureError, match=message):
        noise_density(5e-10, shares, currents)


@pytest.mark.parametrize("current", [-1.1e-9, 1.1e-9], ids=["negative", "positive"])
def test_nan_share_of_a_device_that_carries_current_fails(current):
    with pytest.raises(FigureError, match="cannot be trusted"):
        noise_density(5e-10, {"a": 5e-10, "b": float("nan")}, {"b": current})
