import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from selmora.fft import FftError, amplitude, read_wrdata, resample, spectrum, spur, suppression, two_tone

F1, F2 = 200e6, 210e6
START, LENGTH, POINTS = 100e-9, 100e-9, 4096
END = 300e-9
TONES = {F1: 1.0, F2: 1.0}
PRODUCTS = {190e6: 1e-3, 220e6: 2e-3, 10e6: 3e-4, 410e6: 5e-4}
SWAPPED = {190e6: 2e-3, 220e6: 1e-3, 10e6: 5e-4, 410e6: 3e-4}
DBC = {1e-3: -60.0, 2e-3: -53.98, 3e-4: -70.46, 5e-4: -66.02}
NAMES = {190e6: "im3_low", 220e6: "im3_high", 10e6: "im2_low", 410e6: "im2_high"}


def record(components, step=5e-12, seed=1):
    """Sum of cosines on random time steps of the given mean, from 0 to END, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(1.2 * END / step))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    times = np.append(times[times < END], END)
    values = sum(size * np.cos(2 * np.pi * frequency * times + 0.7 * index)
                 for index, (frequency, size) in enumerate(components.items()))
    return times, values


def write_wrdata(path, *vectors):
    """A wrdata file of one or more (times, values) pairs, side by side."""
    columns = [column for pair in vectors for column in pair]
    lines = [" ".join(f"{number: .12e}" for number in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def tones():
    return record({**TONES, **PRODUCTS})


# amplitudes and dBc
@pytest.mark.parametrize("products", [PRODUCTS, SWAPPED], ids=["upper_worse", "lower_worse"])
def test_known_amplitudes(products):
    times, values = record({**TONES, **products})
    figures = two_tone(times, values, F1, F2, START, LENGTH, POINTS)

    assert figures["tone1"] == pytest.approx(1.0, rel=1e-3)
    assert figures["tone2"] == pytest.approx(1.0, rel=1e-3)
    for frequency, size in products.items():
        name = NAMES[frequency]
        assert figures[name] == pytest.approx(size, rel=1e-3), name
        assert figures[f"{name}_dbc"] == pytest.approx(DBC[size], abs=0.01), name
    assert figures["im3_dbc"] == pytest.approx(-53.98, abs=0.01)
    assert figures["im2_dbc"] == pytest.approx(-66.02, abs=0.01)


def test_spectrum_of_a_made_up_record():
    # -0.25 DC, 0.5 in bin 5 and 0.125 at Nyquist, on the exact sample grid
    count = 64
    index = np.arange(count)
    samples = -0.25 + 0.5 * np.cos(2 * np.pi * 5 * index / count + 0.3) + 0.125 * np.cos(np.pi * index)
    spec = spectrum(samples, LENGTH)

    hand = np.zeros(count // 2 + 1)
    hand[[0, 5, 32]] = -0.25, 0.5, 0.125
    assert spec.amplitudes == pytest.approx(hand, abs=1e-12)
    assert amplitude(spec, 50e6, LENGTH) == pytest.approx(0.5, abs=1e-12)


def test_cubic_matches_hand_formula():
    # x = A (cos w1 t + cos w2 t) and y = x + a3 x^3. The x^3 term puts 3/4 a3 A^3 at
    # 2 f1 - f2 and at 2 f2 - f1, and 9/4 a3 A^3 on each tone.
    tone = 6.5e-3
    a3 = 31.6               # 3/4 a3 A^2 = 1e-3, near -60 dBc
    times, x = record({F1: tone, F2: tone})
    y = x + a3 * x ** 3
    figures = two_tone(times, y, F1, F2, START, LENGTH, POINTS)

    hand = 3 / 4 * a3 * tone ** 3
    assert figures["im3_low"] == pytest.approx(hand, rel=5e-3)
    assert figures["im3_high"] == pytest.approx(hand, rel=5e-3)
    assert figures["tone1"] == pytest.approx(tone + 9 / 4 * a3 * tone ** 3, rel=5e-3)
    assert figures["im3_dbc"] == pytest.approx(-60, abs=0.1)
    assert figures["im2_dbc"] < -100


def test_square_matches_hand_formula():
    # x = A1 cos w1 t + A2 cos w2 t and y = x + a2 x^2. The x^2 term puts a2 A1 A2 at f2 - f1
    # and at f1 + f2, and nothing on the tones. Unequal tones keep a swapped tone bin visible.
    first, second, a2 = 0.01, 0.03, 0.5
    times, x = record({F1: first, F2: second})
    figures = two_tone(times, x + a2 * x ** 2, F1, F2, START, LENGTH, POINTS)

    assert figures["tone1"] == pytest.approx(0.01, rel=1e-4)
    assert figures["tone2"] == pytest.approx(0.03, rel=1e-4)
    assert figures["im2_low"] == pytest.approx(1.5e-4, rel=1e-4)
    assert figures["im2_high"] == pytest.approx(1.5e-4, rel=1e-4)
    assert figures["im2_dbc"] == pytest.approx(-42.50, abs=0.01)      # 1.5e-4 against the mean tone, 0.02
    assert figures["im3_dbc"] < -100


def test_spur_and_mean():
    times, values = record({F1: 1.0, 10e6: 0.01})
    assert spur(times, values + 0.25, 10e6, START, LENGTH, POINTS) == pytest.approx(0.01, rel=1e-3)

    spec = spectrum(resample(times, values + 0.25, START, LENGTH, POINTS), LENGTH)
    assert amplitude(spec, 0.0, LENGTH) == pytest.approx(0.25, rel=1e-3)
    for frequency in (-10e6, POINTS / LENGTH):
        with pytest.raises(FftError, match="outside"):
            amplitude(spec, frequency, LENGTH)


# record and frequency checks
@pytest.mark.parametrize("change, message", [
    ({"length": 100.5e-9}, "whole number"),
    ({"start": -1e-9}, "does not cover"),
    ({"start": 250e-9}, "does not cover"),
    ({"f1": 210e6}, "below f2"),
    ({"f1": 220e6}, "below f2"),
    ({"points": 82}, "Nyquist"),
    ({"points": 64}, "Nyquist"),
], ids=["not_whole", "early_start", "too_short", "equal_tones", "reversed_tones", "at_nyquist", "above_nyquist"])
def test_bad_record_fails(tones, change, message):
    options = {"f1": F1, "f2": F2, "start": START, "length": LENGTH, "points": POINTS, **change}
    with pytest.raises(FftError, match=message):
        two_tone(*tones, **options)


def test_just_below_nyquist_passes(tones):
    # 410 MHz is bin 41, so 83 points put it just below Nyquist
    figures = two_tone(*tones, F1, F2, START, LENGTH, 83)
    assert figures["im2_high"] == pytest.approx(5e-4, rel=1e-3)
    assert figures["im2_low"] == pytest.approx(3e-4, rel=1e-3)


# suppression
def figures_with(im3_low, im3_high):
    times, values = record({**TONES, 190e6: im3_low, 220e6: im3_high})
    return two_tone(times, values, F1, F2, START, LENGTH, POINTS)


@pytest.mark.parametrize("swap", [False, True], ids=["upper_worst", "lower_worst"])
def test_suppression_worst(swap):
    before, after = (1e-3, 2e-3), (1e-4, 4e-4)       # 20 dB and 13.98 dB
    if swap:
        before, after = before[::-1], after[::-1]
    drops = suppression(figures_with(*before), figures_with(*after))

    worst, best = ("im3_low", "im3_high") if swap else ("im3_high", "im3_low")
    assert drops[best] == pytest.approx(20.0, abs=0.01)
    assert drops[worst] == pytest.approx(13.98, abs=0.01)
    assert drops["worst"] == pytest.approx(13.98, abs=0.01)


@pytest.mark.parametrize("before, after, drops", [
    ((-60.0, -54.0), (-70.0, -56.5), (10.0, 2.5)),
    ((-54.0, -60.0), (-56.5, -70.0), (2.5, 10.0)),
], ids=["upper_worst", "lower_worst"])
def test_suppression_by_hand(before, after, drops):
    names = ("im3_low_dbc", "im3_high_dbc")
    found = suppression(dict(zip(names, before)), dict(zip(names, after)))
    assert found == {"im3_low": drops[0], "im3_high": drops[1], "worst": 2.5}


def test_a_product_that_grows_gives_a_negative_drop():
    drops = suppression({"im3_low_dbc": -60.0}, {"im3_low_dbc": -57.0}, "im3_low")
    assert drops == {"im3_low": -3.0, "worst": -3.0}


@pytest.mark.parametrize("before, after", [
    ({"im3_low_dbc": -60.0}, {"im3_low_dbc": -70.0, "im3_high_dbc": -70.0}),
    ({"im3_low_dbc": -60.0, "im3_high_dbc": -54.0}, {"im3_low_dbc": -70.0}),
    ({"im3_low_dbc": -60.0, "im3_high_dbc": -54.0}, {"im3_low_dbc": -70.0, "im3_high_dbc": -math.inf}),
], ids=["missing_before", "missing_after", "not_finite"])
def test_suppression_fails(before, after):
    with pytest.raises(FftError, match="im3_high_dbc"):
        suppression(before, after)


# wrdata files
def test_read_second_vector(tmp_path):
    times, values = record({F1: 1.0})
    path = write_wrdata(tmp_path / "two.txt", (times, values), (times, 2 * values))
    path.write_text(path.read_text().replace("\n", "\n\n", 3))

    read_times, read_values = read_wrdata(path, column=2)
    assert np.allclose(read_times, times, rtol=1e-10)
    assert np.allclose(read_values, 2 * values, rtol=1e-10, atol=1e-12)
    assert np.allclose(read_wrdata(path)[1], values, rtol=1e-10, atol=1e-12)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("0 1\n1e-9 2\n2e-9 oops\n", "line 3"),
    ("0 1\n2e-9 2\n1e-9 3\n", "does not rise"),
    ("0 1\n1e-9 2\n1e-9 3\n", "does not rise"),
    ("0 1\n1e-9 nan\n2e-9 3\n", "not finite"),
    ("0 1\n", "at least 2"),
], ids=["missing", "garbled", "falling", "repeated", "nan", "one_point"])
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FftError, match=message):
        read_wrdata(path)


# command line
def run(path):
    return subprocess.run(
        [sys.executable, "-m", "selmora.fft", str(path), "--f1", "200e6", "--f2", "210e6",
         "--start", "100e-9", "--length", "100e-9"],
        capture_output=True, text=True, cwd=Path(__file__).parents[1],
    )


def test_command_line(tmp_path, tones):
    result = run(write_wrdata(tmp_path / "tones.txt", tones))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["im3_dbc"]) == pytest.approx(-53.98, abs=0.01)
    assert float(figures["im2_low"]) == pytest.approx(3e-4, rel=1e-3)


def test_command_line_fails_on_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1\n1e-9 2\n2e-9 2 x\n")
    result = run(path)
    assert result.returncode != 0
    assert "line 3" in result.stderr
    assert " = " not in result.stdout
