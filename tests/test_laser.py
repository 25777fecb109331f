import numpy as np
import pytest

from selmora.laser import THESIS, LaserError, compare, peak_frequency, run_bench, threshold_and_slope


# threshold and slope
def test_line_fit_recovers_threshold_and_slope():
    currents = np.linspace(0, 50e-3, 201)
    powers = np.where(currents > 7.9e-3, 0.0575 * (currents - 7.9e-3), 1e-7 * currents)
    threshold, slope = threshold_and_slope(currents, powers)
    assert threshold == pytest.approx(7.9e-3, rel=1e-9)
    assert slope == pytest.approx(0.0575, rel=1e-9)


@pytest.mark.parametrize("currents, powers", [
    ([], []),
    ([1, 2, 3], [1, 2]),
    ([0.02, 0.03, float("nan")], [1, 2, 3]),
    ([0.001, 0.002, 0.003], [1, 2, 3]),
    ([0.02, 0.03, 0.04], [3, 2, 1]),
])
def test_line_fit_refuses_bad_data(currents, powers):
    with pytest.raises(LaserError):
        threshold_and_slope(currents, powers)


# relaxation peak
def resonance(frequencies, peak, quality):
    ratio = frequencies / peak
    return 1 / np.sqrt((1 - ratio ** 2) ** 2 + (ratio / quality) ** 2)


@pytest.mark.parametrize("first, second", [(2e9, 8e9), (8e9, 2e9)])
def test_larger_of_two_peaks_wins_in_both_orders(first, second):
    frequencies = np.logspace(8, 10.5, 800)
    gains = 1.0 * resonance(frequencies, first, 4) + 0.9 * resonance(frequencies, second, 3)
    assert peak_frequency(frequencies, gains) == pytest.approx(first, rel=0.02)


def test_peak_at_an_end_is_refused():
    frequencies = np.logspace(8, 9, 50)
    with pytest.raises(LaserError, match="end"):
        peak_frequency(frequencies, 1 / frequencies)


# thesis comparison
def figures(**changes):
    values = {name: target for name, (target, _) in THESIS.items()}
    values.update(changes)
    return values


@pytest.mark.parametrize("name", list(THESIS))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_and_just_past_each_tolerance(name, sign):
    target, tolerance = THESIS[name]
    assert compare(figures(**{name: target * (1 + sign * tolerance * 0.99)})) == []
    missed = compare(figures(**{name: target * (1 + sign * tolerance * 1.01)}))
    assert len(missed) == 1 and name in missed[0]


def test_missing_figure_is_a_miss():
    values = figures()
    del values["slope_w_per_a"]
    assert compare(values) == ["slope_w_per_a is missing"]


# the model itself
def test_model_reproduces_the_thesis(tmp_path):
    result = run_bench(tmp_path)
    assert compare(result) == [], result
