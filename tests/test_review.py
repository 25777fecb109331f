import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from selmora import review
from selmora.stimulus import F1, F2, POINTS, TRANSIENTS
from selmora.review import IM3, ReviewError, Setup

ROOT = Path(__file__).resolve().parents[1]
REVIEW_DECKS = sorted((ROOT / "benches" / "laser_driver" / "review").glob("*.sp"))
TRANSIENT = TRANSIENTS["twotone"]
LOW, HIGH = IM3["im3_low"], IM3["im3_high"]
TOP = """* laser_driver
.subckt bias VDD VSS
.ends bias

.subckt laser_driver VDD VSS VSSA INP INN OUT W2[0] W3[0]
XBIAS VDD VSS VSSA VBP VCASC VCI bias
XLIN INP INN X VBP VDD VSSA linear_transconductor
XSUMMER X SUM OUT VCASC VCI VDD VSS current_summer
XSQ INP INN W2[0] Y2 VDD VSSA square_path
XCU INP INN W3[0] Y3 VDD VSSA cube_path
XDAC3 Y3 X W3[0] VCI VDD VSSA cube_dac
.ends laser_driver
"""


def record(components, start=TRANSIENT.settle, length=TRANSIENT.record, points=POINTS):
    """Sum of cosines {frequency: phasor} sampled on the FFT's own grid, a little beyond the window."""
    times = start + length * np.arange(-points // 8, points + points // 8) / points
    values = sum(abs(phasor) * np.cos(2 * math.pi * frequency * times + cmath.phase(phasor))
                 for frequency, phasor in components.items())
    return times, values


def two_tone(low, high, tone=5e-3):
    return record({F1: tone, F2: tone * cmath.exp(0.3j), LOW: low, HIGH: high})


@pytest.fixture
def setup(tmp_path):
    headers = {}
    for corner in ("ss_hot", "sf_hot", "tt", "ff_cold"):
        path = tmp_path / "headers" / corner / "header.spice"
        path.parent.mkdir(parents=True)
        path.write_text(f"* {corner}\n.temp 27\n")
        headers[corner] = path
    codes = {"ss_hot": {"w2": -54, "w3": -21}, "ff_cold": {"w2": -40, "w3": -16}}
    return Setup(tmp_path, tmp_path / "netlist.spice", tmp_path / "probe.spice", codes, 10, headers)


# phasors and IM3, checked against a hand calculation
def test_a_cubic_with_memory_gives_its_phase():
    # y = x + a3 x(t - delay)^3 on two tones of amplitude a: each IM3 product is 3/4 a3 a^3 turned by its
    # own frequency times the delay, and each tone is a + 9/4 a3 a^3 turned by its frequency.
    a, a3, delay = 1.0, -0.02, 0.2e-9
    start, length = TRANSIENT.settle, TRANSIENT.record
    times = start + length * np.arange(-64, POINTS + 64) / POINTS

    def x(t):
        return a * np.cos(2 * math.pi * F1 * t) + a * np.cos(2 * math.pi * F2 * t)

    values = x(times) + a3 * x(times - delay) ** 3
    found = review.im3(times, values)

    def turned(frequency):
        return cmath.exp(-2j * math.pi * frequency * delay)

    tones = [a + 9 / 4 * a3 * a ** 3 * turned(frequency) for frequency in (F1, F2)]
    for product, (first, second) in {"im3_low": (0, 1), "im3_high": (1, 0)}.items():
        product_phasor = 3 / 4 * a3 * a ** 3 * turned(IM3[product])
        axis = 2 * cmath.phase(tones[first]) - cmath.phase(tones[second])
        phase = review.wrap(math.degrees(cmath.phase(product_phasor) - axis))
        level = 20 * math.log10(abs(product_phasor) / ((abs(tones[0]) + abs(tones[1])) / 2))
        assert found[product]["phase_deg"] == pytest.approx(phase, abs=1e-6)
        assert found[product]["dbc"] == pytest.approx(level, abs=1e-6)
        assert found[product]["phasor"] == pytest.approx(product_phasor, abs=1e-9)

    # without memory a compressing cubic lies on the axis, at 180 degrees
    plain = review.im3(times, x(times) + a3 * x(times) ** 3)
    for product in IM3:
        assert abs(plain[product]["phase_deg"]) == pytest.approx(180, abs=1e-6)


def test_phasors_take_time_zero_as_reference():
    # 215 MHz runs 21.5 periods in the record, so it falls between bins and must fail
    times, values = record({F1: 2 * cmath.exp(1j)})
    assert review.phasors(times, values, (F1,))[F1] == pytest.approx(2 * cmath.exp(1j))
    with pytest.raises(ReviewError, match="not a whole number"):
        review.phasors(times, values, (215e6,))


def test_a_record_too_short_or_without_tones_fails():
    times, values = record({F1: 1.0, F2: 1.0})
    with pytest.raises(ReviewError, match="does not cover"):
        review.im3(times[:POINTS // 2], values[:POINTS // 2])
    with pytest.raises(ReviewError, match="no amplitude"):
        review.im3(times, 0 * values)
    with pytest.raises(ReviewError, match="no im3_low"):
        review.im3(times, values)


def test_correction_turn_matches_the_angles_given():
    zero = 1e-5 * cmath.exp(2j)
    first = zero + 3e-6 * cmath.exp(1j * math.radians(170))
    second = zero + 12e-6 * cmath.exp(1j * math.radians(-175))
    assert review.correction_turn(zero, first, second) == pytest.approx(15)
    assert review.correction_turn(zero, second, first) == pytest.approx(-15)
    with pytest.raises(ReviewError, match="changes nothing"):
        review.correction_turn(zero, zero, second)


# small figures
def test_gain_at_interpolates_a_power_law_exactly():
    frequencies = np.logspace(5, 10, 251)
    gains = 0.05 * (1e8 / frequencies) ** 0.5
    assert review.gain_at(frequencies, gains, 205e6) == pytest.approx(0.05 * (1e8 / 205e6) ** 0.5, rel=1e-9)
    assert review.hand_swing_ma(frequencies, 0 * gains + 0.05) == pytest.approx(20.0)


@pytest.mark.parametrize("frequencies, gains, message", [
    ([1e5, 1e8], [0.05, 0.05], "outside the sweep"),
    ([1e5, 1e10], [0.05, -0.05], "positive magnitudes"),
    ([1e10, 1e5], [0.05, 0.05], "rising"),
    ([1e5, 1e10], [0.05, math.nan], "not finite"),
    ([1e5, 1e10], [0.05], "two equal rows"),
    ([1e5, 1e10], ["a", "b"], "not rows of numbers"),
], ids=["below_the_sweep", "negative", "falling", "nan", "unequal", "text"])
def test_gain_at_refuses_bad_responses(frequencies, gains, message):
    with pytest.raises(ReviewError, match=message):
        review.gain_at(frequencies, gains, 205e6)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_dc_shift_picks_the_largest_either_sign(order):
    currents = {(0, 0): 20.0, (63, 0): 19.1, (0, 63): 20.5, (63, 63): 20.8}
    items = list(currents.items())[::order]
    shifts, worst = review.dc_shifts(dict(items))
    assert worst == (63, 0)
    assert shifts[(63, 0)] == pytest.approx(-0.9)
    assert shifts[(63, 63)] == pytest.approx(0.8)


def test_dc_shift_needs_weights_zero_and_numbers():
    with pytest.raises(ReviewError, match="weights zero"):
        review.dc_shifts({(63, 0): 19.0, (0, 63): 19.5})
    with pytest.raises(ReviewError, match="besides weights zero"):
        review.dc_shifts({(0, 0): 19.0})
    with pytest.raises(ReviewError, match="not a finite number"):
        review.dc_shifts({(0, 0): 19.0, (63, 0): math.nan})


@pytest.mark.parametrize("swap", [False, True], ids=["low_first", "high_first"])
def test_least_reach_over_products_and_codes(swap):
    zero = {"im3_low": 1e-5, "im3_high": 2e-5j}
    runs = {63: {"im3_low": 1e-5 - 4e-5, "im3_high": 2e-5j - 5e-5j}, -63: {"im3_low": 1e-5 + 3.5e-5, "im3_high": 9e-5j}}
    if swap:
        zero = dict(reversed(zero.items()))
        runs = {code: dict(reversed(run.items())) for code, run in reversed(runs.items())}
    values, least = review.least_reach(zero, runs)
    assert least == (63, "im3_high")
    assert values[least] == pytest.approx(2.5)
    assert values[(-63, "im3_low")] == pytest.approx(3.5)
    with pytest.raises(ReviewError, match="nothing to reach"):
        review.least_reach({"im3_low": 0j}, {63: {"im3_low": 1e-5}})


@pytest.mark.parametrize("phases, spread", [
    ([10, 12, 15, 11], 5), ([15, 11, 10, 12], 5), ([178, -179, 176], 5), ([-179, 178, 176], 5)],
    ids=["rising", "falling", "across_180", "across_180_other_order"])
def test_phase_spread(phases, spread):
    assert review.phase_spread(phases) == pytest.approx(spread)


def test_phase_spread_needs_two_phases():
    with pytest.raises(ReviewError, match="two phases"):
        review.phase_spread([3.0])
    with pytest.raises(ReviewError, match="not a number"):
        review.phase_spread([3.0, "a"])


@pytest.mark.parametrize("poles, move", [
    ({-1: 900e6, 0: 1000e6, 1: 1080e6}, 0.18), ({-1: 1080e6, 0: 1000e6, 1: 900e6}, 0.18),
    ({-1: 1000e6, 0: 1100e6, 1: 1220e6}, 0.2)], ids=["rising", "falling", "nominal_in_the_middle"])
def test_pole_move(poles, move):
    assert review.pole_move(poles) == pytest.approx(move)


def test_pole_move_needs_the_quiescent_pole():
    with pytest.raises(ReviewError, match="quiescent"):
        review.pole_move({-1: 1e9, 1: 1.1e9})


@pytest.mark.parametrize("swap", [False, True], ids=["low_first", "high_first"])
def test_floor_margin_picks_the_least(swap):
    pair = {"im3_low": -46.0, "im3_high": -47.0}
    mirror = {"im3_low": -65.0, "im3_high": -60.0}
    if swap:
        pair, mirror = dict(reversed(pair.items())), dict(reversed(mirror.items()))
    margins, least = review.floor_margins(pair, mirror)
    assert least == "im3_high" and margins[least] == pytest.approx(13.0)
    with pytest.raises(ReviewError, match="no im3_high"):
        review.floor_margins({"im3_low": -46.0}, mirror)


def test_printed_figures():
    text = "selmora.bench: a note\nimod_pp_ma = 20.137\nbw_mhz = 781.28\n"
    assert review.printed(text, ("imod_pp_ma",)) == {"imod_pp_ma": 20.137, "bw_mhz": 781.28}
    with pytest.raises(ReviewError, match="no coded_laser_ma"):
        review.printed(text, ("coded_laser_ma",))
    with pytest.raises(ReviewError, match="not a number"):
        review.printed("imod_pp_ma = 2o.1\n", ("imod_pp_ma",))
    with pytest.raises(ReviewError, match="not a finite"):
        review.printed("imod_pp_ma = nan\n", ("imod_pp_ma",))


# netlists and decks
def test_probe_cell_splits_the_leg_input():
    text = review.probe_netlist(TOP, "review_probe", ("X", "XS", "Y3"), split=("XSUMMER", "X", "XS"))
    lines = text.splitlines()
    assert lines[0] == ".subckt review_probe VDD VSS VSSA INP INN OUT W2[0] W3[0] X XS Y3"
    assert "XSUMMER XS SUM OUT VCASC VCI VDD VSS current_summer" in lines
    assert "XLIN INP INN X VBP VDD VSSA linear_transconductor" in lines
    assert lines[-1] == ".ends review_probe"
    pair = review.probe_netlist(TOP, "review_pair", ("X",), drop="XSUMMER")
    assert "current_summer" not in pair and "XLIN" in pair


@pytest.mark.parametrize("arguments, message", [
    ({"extra": ("Y9",)}, "no net Y9"),
    ({"extra": ("OUT",)}, "already a port"),
    ({"extra": (), "split": ("XLEG", "X", "XS")}, "no instance XLEG"),
    ({"extra": (), "split": ("XSUMMER", "Y3", "XS")}, "has no net Y3"),
    ({"extra": (), "drop": "XNONE"}, "no instance XNONE"),
], ids=["unknown_net", "port_twice", "unknown_instance", "net_not_on_instance", "drop_unknown"])
def test_probe_cell_refuses_what_is_not_there(arguments, message):
    with pytest.raises(ReviewError, match=message):
        review.probe_netlist(TOP, "review_probe", **arguments)


def test_probe_cell_needs_the_block():
    with pytest.raises(ReviewError, match="no .subckt laser_driver"):
        review.probe_netlist(TOP.replace("laser_driver", "other"), "review_probe", ("X",))
    with pytest.raises(ReviewError, match="not one instance"):
        review.probe_netlist(TOP.replace("XCU INP", "+ XCU INP"), "review_probe", ("X",))


def filled_decks():
    tokens = {**TRANSIENT.tokens(), "LEG_AMPLITUDE1": "1m", "LEG_AMPLITUDE2": "1m", "LEG_PHASE1": "0",
              "LEG_PHASE2": "0", "LEG_LEVEL": "1.0", "LEG_RATIO": "10"}
    passes = {"dac_ac": review.dac_passes([(2, 0), (3, 63)]), "leg_ideal_input": review.pole_passes([-1e-3, 0, 1e-3]),
              "op": review.op_passes(review.settings_r2({"w2": -54, "w3": -21})),
              "twotone": review.twotone_passes(review.twotone_settings())}
    decks = {path.stem: review.build_deck(path.read_text(), "header.spice", "cells.spice", "probe.spice",
                                          passes.get(path.stem, ""), tokens) for path in REVIEW_DECKS}
    for name in ("op", "twotone"):
        decks[name] = review.build_deck(review.bench_circuit(name), "header.spice", "cells.spice", None, passes[name],
                                        tokens)
    return decks


def test_review_decks_fill():
    decks = filled_decks()
    assert {"dac_ac", "leg_block", "leg_ideal_input", "pair_ideal_mirror", "op", "twotone"} <= set(decks)
    for name, text in decks.items():
        assert text.startswith("* "), name
        assert f".include {Path('header.spice').resolve()}" in text


@pytest.mark.parametrize("name", ["dac_ac", "leg_block", "leg_ideal_input", "pair_ideal_mirror", "op", "twotone"])
def test_review_decks_save_what_they_read_and_destroy_each_plot(name):
    lines = [line.strip() for line in filled_decks()[name].split(".control", 1)[1].splitlines()]
    analyses, saved = 0, False
    for line in lines:
        if line == "reset":
            saved = False
        elif line.startswith("save "):
            saved = True
        elif re.match(r"(op|tran|ac)\b", line):
            analyses += 1
            assert saved, f"{line!r} runs with no save since the last reset"
    assert analyses
    assert lines.count("destroy all") == analyses


def test_a_deck_with_a_token_left_fails():
    with pytest.raises(ReviewError, match="LEG_LEVEL"):
        review.build_deck((REVIEW_DECKS[0].parent / "pair_ideal_mirror.sp").read_text(), "h", "n", "p", "",
                          TRANSIENT.tokens())


@pytest.mark.parametrize("name", ["leg_block", "pair_ideal_mirror"])
def test_study_decks_keep_the_twotone_stimulus(name):
    def stimulus(text):
        return [line for line in text.splitlines() if line.startswith((".options", ".param tone", "Vinp", "Vinn"))]

    bench = stimulus((ROOT / "benches" / "laser_driver" / "twotone.sp").read_text())
    assert len(bench) == 6
    assert stimulus((ROOT / "benches" / "laser_driver" / "review" / f"{name}.sp").read_text()) == bench


@pytest.mark.parametrize("said, line", [
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
     "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n", None),
    ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n",
     "Warning: source stepping failed"),
    ("Warning: source stepping failed\nNote: Transient op finished successfully\nError: no such vector foo\n",
     "Error: no such vector foo"),
    ("Warning: Dynamic gmin stepping failed\ndoAnalyses: TRAN:  Timestep too small\n",
     "doAnalyses: TRAN:  Timestep too small"),
    ("Note: Transient op finished successfully\n", None),
], ids=["recovered_by_transient_op", "never_recovered", "error_after_recovery", "timestep", "clean"])
def test_ngspice_failures(said, line):
    assert review.failed(said) == line


# findings, just past each limit
def signoff_run(setup, corner, imod, gain=0.055):
    folder = setup.work / "signoff" / corner
    spec = folder / "spec" / "ac" / corner
    spec.mkdir(parents=True)
    frequencies = np.logspace(5, 10, 251)
    np.savetxt(spec / "ac.txt", np.column_stack([frequencies, gain + 0 * frequencies]))
    shutil.copyfile(setup.headers[corner], spec / "header.spice")
    return {"folder": folder, "ac": {"bw_mhz": 800.0}, "twotone": {"imod_pp_ma": imod}}


@pytest.mark.parametrize("imods, misses", [
    ({"ss_hot": 22.01, "sf_hot": 20.01, "tt": 20.01}, 0),
    ({"ss_hot": 21.99, "sf_hot": 20.01, "tt": 20.01}, 1),
    ({"ss_hot": 22.01, "sf_hot": 19.99, "tt": 20.01}, 1),
    ({"ss_hot": 19.99, "sf_hot": 20.01, "tt": 19.99}, 2),
], ids=["holds", "ss_hot_below_the_plan", "sf_hot_below_the_row", "two_below_the_row"])
def test_r1_limits(setup, imods, misses):
    results = {("signoff", corner): signoff_run(setup, corner, imod) for corner, imod in imods.items()}
    finding = review.finding_r1(setup, results)
    assert len(finding.misses) == misses
    assert any("22.00" in line for line in finding.lines)    # 55 mS times 0.4 V


def test_r1_refuses_another_header_or_a_garbled_sweep(setup):
    results = {("signoff", corner): signoff_run(setup, corner, 25.0) for corner in review.CORNERS["R1"]}
    spec = results[("signoff", "tt")]["folder"] / "spec" / "ac" / "tt"
    (spec / "header.spice").write_text("* tt\n.temp 85\n")
    with pytest.raises(ReviewError, match="header"):
        review.finding_r1(setup, results)
    shutil.copyfile(setup.headers["tt"], spec / "header.spice")
    (spec / "ac.txt").write_text("1e5 0.05\n1e6 o.05\n")
    with pytest.raises(ReviewError, match="not a row of numbers"):
        review.finding_r1(setup, results)


def r2_results(setup, shift=0.5, reach=4.0):
    results = {}
    for corner in review.CORNERS["R2"]:
        settings = review.settings_r2(setup.codes[corner])
        points = [(codes, 20.0 + (shift if codes == {"w2": 63, "w3": -63} else 0.1 * codes["w3"] / 63))
                  for codes in settings]
        results[("op_codes", corner)] = points
        results[("signoff_op", corner)] = {"op": {"zero_laser_ma": 20.0, "coded_laser_ma": points[-1][1]}}
        results[("twotone_codes", corner)] = twotone_runs(reach)
    return results


def twotone_runs(reach, turn=0.0):
    """Passes at w3 0, 63, -63 and 16; each code moves IM3 by code / 63 of `reach` times itself."""
    zero = {"im3_low": 20e-6 * cmath.exp(2.5j), "im3_high": 25e-6 * cmath.exp(-2.0j)}
    runs = {}
    for code in (0, 63, -63, review.CROSS_CODE):
        products = {}
        for product, phasor in zero.items():
            angle = cmath.exp(1j * math.radians(turn)) if code == review.CROSS_CODE else 1
            products[product] = phasor * (1 - reach * code / 63 * angle)
        values = two_tone(products["im3_low"], products["im3_high"])
        runs[code] = {"optical": values, "laser": values}
    return runs


@pytest.mark.parametrize("shift, reach, misses", [
    (0.999, 3.01, 0), (-1.001, 3.01, 1), (1.001, 3.01, 1), (0.5, 2.99, 1)],
    ids=["holds", "shift_just_past_below", "shift_just_past_above", "reach_just_short"])
def test_r2_limits(setup, shift, reach, misses):
    finding = review.finding_r2(setup, r2_results(setup, shift, reach))
    assert len(finding.misses) == 2 * misses
    assert all(corner in " ".join(finding.misses) for corner in review.CORNERS["R2"] if misses)


def test_r2_dc_shift_is_the_difference_from_weights_zero(setup):
    # 20.8 - 20.0 by hand, and the trimmed pass held against the op bench
    finding = review.finding_r2(setup, r2_results(setup, 0.8, 4.0))
    assert any(re.search(r"ss_hot\s+63\s+-63\s+20\.8000\s+\+0\.8000", line) for line in finding.lines)
    results = r2_results(setup, 0.8, 4.0)
    results[("signoff_op", "ff_cold")]["op"]["coded_laser_ma"] += 0.002
    assert any("disagree with the op bench" in miss for miss in review.finding_r2(setup, results).misses)


def r3_results(spread, turn=None):
    """Cube and square DAC responses whose correction turns by `spread` degrees from code 4 to 63."""
    results = {}
    for corner in review.CORNERS["R3"]:
        responses = {}
        for dac in (2, 3):
            for code in (0, *review.DAC_CODES):
                angle = math.radians(150 + spread * (63 - code) / 59) if code else 0
                leak = 0.3 * cmath.exp(0.4j)
                responses[(dac, code)] = {product: leak + 0.24 * code * cmath.exp(1j * angle) for product in IM3}
        results[("dac_ac", corner)] = responses
        expected = spread * (63 - review.CROSS_CODE) / 59
        results[("twotone_codes", corner)] = twotone_runs(4.0, expected if turn is None else turn)
    return results


@pytest.mark.parametrize("spread, misses", [(9.99, 0), (10.01, 8)], ids=["holds", "just_past"])
def test_r3_limits(setup, spread, misses):
    finding = review.finding_r3(setup, r3_results(spread))
    assert len(finding.misses) == misses, finding.misses


def test_r3_method_check_fails_when_twotone_and_ac_disagree(setup):
    # the ac turns 6.37 degrees from code 16 to 63, and the twotone by 2.9 or 9.9
    for turn in (6.37 - 3.5, 6.37 + 3.5):
        misses = review.finding_r3(setup, r3_results(8.0, turn)).misses
        assert len(misses) == 4 and all("method check" in miss for miss in misses)
    assert not review.finding_r3(setup, r3_results(8.0, 6.37 + 2.5)).misses


def r4_results(margin, pole=1e9, move=0.1):
    tones = {F1: 0.55e-3, F2: 0.55e-3}
    mirror = 10 ** (-62 / 20) * 5e-3
    pair = mirror * 10 ** (margin / 20)
    leg = {
        "levels": {"x_volts": 1.067, "leg_input_amps": 1.68e-3, "laser_amps": 20e-3},
        "tones": tones, "peak": 1.1e-3,
        "block": {"laser": two_tone(pair, -pair), "input": two_tone(pair / 10, -pair / 10, 0.5e-3)},
        "ideal": {"laser": two_tone(mirror, 1j * mirror), "input": two_tone(1e-9, 1e-9, 0.5e-3)},
        "pair": {"load": two_tone(pair, pair * 1.5), "input": two_tone(pair / 10, pair / 10, 0.5e-3)},
        "poles": {-1: pole * (1 - move / 2), 0: pole, 1: pole * (1 + move / 2)},
    }
    return {("leg", "ss_hot"): leg}


@pytest.mark.parametrize("margin, pole, move, misses", [
    (15.01, 801e6, 0.199, 0), (14.99, 801e6, 0.199, 1), (15.01, 799e6, 0.199, 1), (15.01, 801e6, 0.201, 1)],
    ids=["holds", "floor_just_short", "pole_just_low", "pole_moves_just_too_far"])
def test_r4_limits(margin, pole, move, misses, setup):
    finding = review.finding_r4(setup, r4_results(margin, pole, move))
    assert len(finding.misses) == misses, finding.misses


# through ngspice
def test_sine_phase_and_complex_records_through_ngspice(tmp_path):
    # job_leg turns a cosine phasor into the sine phase of an ngspice source, and dac_ac reads
    # complex values as two columns; a 1 kohm, 1 pF node shows both conventions.
    deck = "\n".join([
        "* sine phase and complex record",
        "I1 0 a dc 0 sin(0 1m 200meg 0 0 30) ac 1",
        "R1 a 0 1k",
        "C1 a 0 1p",
        ".control",
        "save v(a)",
        f"tran 10p {TRANSIENT.stop:g} {TRANSIENT.settle - 10e-9:g} 10p",
        "wrdata tran.txt v(a)",
        "destroy all",
        "save v(a)",
        "ac lin 31 190meg 220meg",
        "let real_part = real(v(a))",
        "let imaginary_part = imag(v(a))",
        "wrdata ac.txt real_part imaginary_part",
        "destroy all",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    times, values = review.read_column(tmp_path / "tran.txt", 1)
    impedance = 1e3 / (1 + 2j * math.pi * F1 * 1e3 * 1e-12)
    expected = 1e-3 * impedance * cmath.exp(1j * math.radians(30 - 90))
    assert review.phasors(times, values, (F1,))[F1] == pytest.approx(expected, rel=2e-3)

    frequencies, responses = review.complex_record(tmp_path / "ac.txt")
    response = review.value_at(frequencies, responses, 220e6)
    assert response == pytest.approx(1e3 / (1 + 2j * math.pi * 220e6 * 1e3 * 1e-12), rel=1e-6)
    with pytest.raises(ReviewError, match="no point at 205.5"):
        review.value_at(frequencies, responses, 205.5e6)


def test_a_failed_run_leaves_only_its_own_findings_unjudged(monkeypatch, setup, capsys):
    netlist = setup.work / "laser_driver.spice"
    netlist.write_text("* block\n")
    monkeypatch.setattr(review, "ROOT", setup.work)
    monkeypatch.setattr(review, "NETLIST", netlist)
    monkeypatch.setattr(review, "prepare", lambda work: setup)
    monkeypatch.setattr(review, "provenance", lambda path: ("0123456789ab", "commit abc1234"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(setup.work))

    def run_job(setup, job):
        if job[0] == "leg":
            raise ReviewError("ngspice failed on leg/ss_hot/pair")
        return {}

    monkeypatch.setattr(review, "run_job", run_job)
    monkeypatch.setitem(review.FINDINGS, "R1", lambda setup, results: review.Finding("R1", "stub"))
    monkeypatch.setitem(review.FINDINGS, "R4", lambda setup, results: review.Finding("R4", "stub"))
    assert review.main(["R1", "R4", "--work", str(setup.work)]) == 1
    said = capsys.readouterr().out
    assert "R1 holds" in said
    assert "R4: could not be judged: run leg ss_hot failed" in said
    assert (setup.work / "R1.txt").read_text().startswith("selmora.review on")
