import cmath
import math
import re
from pathlib import Path

import numpy as np
import pytest

from selmora import bench, corners, trim
from selmora.bench import BenchError, code_bits, load_codes
from selmora.stimulus import TRANSIENTS, Transient
from selmora.corners import CornerError
from selmora.fft import read_wrdata
from selmora.trim import OTHER, PRODUCTS, RANGE, TRIAL, TRIMS, Line, Run, TrimError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TRANSIENT = TRANSIENTS["twotone"]


def aimed(best, zero=1e-2 + 0.5e-2j, angle=0.0):
    """A product whose least-squares code is `best`, with its correction `angle` degrees off the product."""
    direction = -zero / abs(zero) * cmath.exp(1j * math.radians(angle))
    along = (zero * direction.conjugate()).real
    return Line(zero, -along / best * direction)


def pair(low, high):
    return {"im3_low": low, "im3_high": high}


# choice
def test_one_product_takes_its_least_squares_code():
    line = aimed(21.3, angle=20)
    lines = pair(line, line)
    code = trim.choose(lines, "w3")
    exact = -(line.zero * line.own.conjugate()).real / abs(line.own) ** 2
    assert code == round(exact)
    table = trim.residuals(lines, code, 0)["im3_low"]
    assert table[code - 1] < 0 < table[code + 1]
    assert trim.crosses(lines, code, 0)


@pytest.mark.parametrize("best, code, turns", [
    (62.4, 62, True), (62.6, 63, True), (63.6, 63, False), (80.0, 63, False),
    (-62.4, -62, True), (-63.6, -63, False), (-80.0, -63, False),
], ids=["inside", "rounds_to_the_end", "just_past_the_end", "far_past_the_end", "inside_negative",
        "just_past_the_negative_end", "far_past_the_negative_end"])
def test_range_ends(best, code, turns):
    lines = pair(aimed(best), aimed(best, zero=-0.7e-2 + 1e-2j))
    assert trim.choose(lines, "w3") == code
    assert trim.crosses(lines, code, 0) == turns
    assert set(trim.residuals(lines, code, 0)["im3_low"]) == set(range(max(code - 1, -RANGE), min(code + 1, RANGE) + 1))


@pytest.mark.parametrize("swap", [False, True], ids=["large_first", "large_second"])
def test_the_worse_suppression_decides(swap):
    # The large product is best at code 20 and the small one at 30, and their suppression is
    # equal at 24. Equal residuals in absolute terms would give 21.4 instead.
    large = Line(2e-2, -1e-3)
    small = Line(0.5e-2, -0.5e-2 / 30)
    lines = pair(small, large) if swap else pair(large, small)
    code = trim.choose(lines, "w3")
    assert code == 24
    suppression, product = trim.worst(lines, code, 0)
    assert suppression == pytest.approx(20 * math.log10(1 / (1 - 24 / 30)), abs=1e-9)
    assert trim.crosses(lines, code, 0)

    # one code either side, the worse product moves towards its own best code
    below = trim.worst(lines, code - 1, 0)[1]
    above = trim.worst(lines, code + 1, 0)[1]
    assert lines[below] is small and lines[above] is large


@pytest.mark.parametrize("swap", [False, True], ids=["low_first", "high_first"])
def test_unequal_phase_errors(swap):
    clean, skewed = aimed(18, angle=5), aimed(18, zero=0.8e-2 - 0.3e-2j, angle=40)
    lines = pair(skewed, clean) if swap else pair(clean, skewed)
    code = trim.choose(lines, "w3")
    assert trim.worst(lines, code, 0)[0] == pytest.approx(trim.phase_limit(40), abs=0.3)


def test_flat_correction_fails():
    with pytest.raises(TrimError, match="flat"):
        trim.choose(pair(Line(1e-2, 0j), aimed(20)), "w3")


@pytest.mark.parametrize("reach, fails", [(0.0999, True), (0.1001, False)], ids=["just_below", "just_above"])
def test_correction_just_past_its_reach(reach, fails):
    zero = 1e-2 + 0j
    weak = Line(zero, -reach * zero / RANGE)
    lines = pair(weak, weak)
    if fails:
        with pytest.raises(TrimError, match="flat"):
            trim.choose(lines, "w3")
    else:
        assert trim.choose(lines, "w3") == RANGE


def test_product_absent_at_weights_zero_fails():
    with pytest.raises(TrimError, match="nothing to cancel"):
        trim.choose(pair(Line(0j, 1e-4), aimed(20)), "w3")


def test_in_phase_residual_needs_a_direction():
    with pytest.raises(TrimError, match="direction"):
        Line(1e-2, 0j).in_phase(3)


def test_correction_phase_wraps_and_keeps_its_sign():
    zero = 1e-2 * cmath.exp(1j * math.radians(170))
    for error in (-30, 0, 25, 179):
        correction = -zero * 0.5 * cmath.exp(1j * math.radians(error))
        assert trim.correction_phase(zero, zero + correction) == pytest.approx(error, abs=1e-9)
    with pytest.raises(TrimError):
        trim.correction_phase(zero, zero)


# both weights
def world(cross=0.0, bend=0.0):
    """Every product against both codes: W3 best near 20 on IM3, W2 near -35 on IM2."""
    return {
        "w3": {"im3_low": Line(1e-2 + 2e-3j, -5e-4 - 1e-5j, cross * 1e-4j, bend * 1e-6),
               "im3_high": Line(0.8e-2 - 3e-3j, -4e-4 + 1.5e-4j, cross * -1e-4, bend * 1e-6j)},
        "w2": {"im2_low": Line(3e-2 + 1e-2j, 8e-4 + 3e-4j, cross * 2e-4, bend * -2e-6),
               "im2_high": Line(-2e-2j, -1e-5 - 5.5e-4j, cross * 1e-4j, 0j)},
    }


def truth(model, codes):
    return {product: line.at(codes[weight], codes[OTHER[weight]])
            for weight, lines in model.items() for product, line in lines.items()}


def runs_of(model, passes):
    return [Run(dict(codes), truth(model, codes), None) for codes in passes]


TRIALS = [{"w2": 0, "w3": 0}, {"w2": 0, "w3": TRIAL}, {"w2": TRIAL, "w3": 0}]


def test_three_passes_give_every_coefficient():
    model = world(cross=1)
    fitted = trim.fit(runs_of(model, TRIALS))
    for weight, lines in model.items():
        for product, line in lines.items():
            for name in ("zero", "own", "other"):
                assert getattr(fitted[weight][product], name) == pytest.approx(getattr(line, name), abs=1e-15)


@pytest.mark.parametrize("cross", [0, 1], ids=["apart", "coupled"])
def test_each_code_is_best_at_the_others(cross):
    model = world(cross=cross)
    codes = trim.solve(model)
    assert codes["w3"] == trim.choose(model["w3"], "w3", codes["w2"])
    assert codes["w2"] == trim.choose(model["w2"], "w2", codes["w3"])
    assert 0 < codes["w3"] < RANGE and -RANGE < codes["w2"] < 0


def test_runs_that_do_not_determine_the_model_fail():
    with pytest.raises(TrimError, match="do not determine"):
        trim.fit(runs_of(world(), TRIALS[:2]))


@pytest.mark.parametrize("confirm, w3_kind", [({"w2": -30, "w3": 20}, "curved"), ({"w2": -30, "w3": TRIAL}, "straight")],
                         ids=["new_code", "trial_code_again"])
def test_refit_takes_the_curvature_where_the_runs_show_it(confirm, w3_kind):
    model = world(cross=1, bend=1)
    models, kinds = trim.refit(runs_of(model, TRIALS + [confirm]))
    assert kinds == {"w2": "curved", "w3": w3_kind}
    if w3_kind == "curved":
        assert models["w3"]["im3_low"].bend == pytest.approx(model["w3"]["im3_low"].bend, abs=1e-15)


# a corner on made-up records
def records(phasors, transient=TRANSIENT, step=20e-12):
    """Tones of 1.0 and 1.02 and the products at their phasors over the mean tone, as an ngspice record."""
    times = np.arange(0, transient.stop + step / 2, step)
    components = {trim.F1: 1.0, trim.F2: 1.02}
    components.update({PRODUCTS[product]: 1.01 * phasor for product, phasor in phasors.items()})
    values = 1.5 + sum(abs(size) * np.cos(2 * np.pi * frequency * times + cmath.phase(size))
                       for frequency, size in components.items())
    return times, values


class MadeUp(trim.Corner):
    """Stands in for ngspice with a known world, plus an error on the first confirming pass."""

    def __init__(self, model, error=0j):
        super().__init__("tt", Path("."), Path("h"), Path("n"), TRANSIENT)
        self.model, self.error, self.passes = model, error, []

    def simulate(self, passes):
        if len(self.runs) + len(passes) > trim.MOST_RUNS:
            raise TrimError("over budget")
        found = []
        for codes in passes:
            phasors = truth(self.model, codes)
            if len(self.runs) + len(found) == 3:
                phasors["im3_low"] += self.error
            times, values = records(phasors)
            found.append(Run(dict(codes), trim.phasors(times, values, TRANSIENT.settle, TRANSIENT.record),
                             (times, values)))
        self.passes += passes
        self.runs += found
        return found


def test_records_give_back_their_phasors():
    model = world(cross=1)
    times, values = records(truth(model, {"w2": 5, "w3": -7}))
    found = trim.phasors(times, values, TRANSIENT.settle, TRANSIENT.record)
    for product, phasor in truth(model, {"w2": 5, "w3": -7}).items():
        assert found[product] == pytest.approx(phasor, abs=1e-5)


def test_a_straight_world_is_trimmed_in_six_runs():
    # three trial passes, one confirmation and the two local steps, which move nothing
    model = world(cross=1)
    result = trim.trim_corner(MadeUp(model))
    assert result.runs == 6 and result.refit_codes is None
    assert result.local_codes == result.codes and result.kinds == dict.fromkeys(TRIMS, "local")
    assert result.codes == trim.solve(model)
    assert max(result.miss.values()) < 1e-6
    assert result.confirmed["im3_supp_db"] == pytest.approx(result.predicted["im3_supp_db"], abs=1e-3)
    assert result.confirmed["im2_supp_db"] == pytest.approx(result.predicted["im2_supp_db"], abs=1e-3)


@pytest.mark.parametrize("miss, refits", [(0.0299, False), (0.0301, True)], ids=["just_inside", "just_past"])
def test_confirmation_just_past_its_margin(miss, refits):
    model = world(cross=1)
    error = miss * abs(model["w3"]["im3_low"].zero) * 1j
    corner = MadeUp(model, error)
    result = trim.trim_corner(corner)
    assert max(result.first_miss.values()) == pytest.approx(miss, abs=1e-5)
    assert (result.refit_codes is not None) == refits
    assert result.runs == len(corner.passes) <= trim.MOST_RUNS
    moved = (refits and result.refit_codes != result.first_codes)
    assert result.runs in (6 + moved, 7 + moved)


def test_a_curved_world_is_refitted_and_the_better_pass_kept():
    model = world(cross=1, bend=4)
    corner = MadeUp(model)
    result = trim.trim_corner(corner)
    assert result.refit_codes is not None and result.refit_codes != result.first_codes
    assert 7 <= result.runs <= 8 <= trim.MOST_RUNS

    # The refit pair confirms better than the first, so the local steps start from it, and
    # the local pair confirms best of all, so it is kept.
    assert corner.passes[5:7] == trim.local_passes(result.refit_codes)
    assert result.codes == result.local_codes == corner.passes[-1]
    assert result.confirmed == trim.measured_suppression(corner.runs[0], corner.runs[-1], TRANSIENT)

    # the local fit puts each code next to where the true residual turns
    truth_codes = trim.solve(model)
    for weight in TRIMS:
        assert abs(result.local_codes[weight] - truth_codes[weight]) <= 1


# kept pair
def scored(*pairs):
    """Confirmed (IM3, IM2) suppression in dB of each labelled pair, in the order trim_corner lists them."""
    return [({"im3_supp_db": im3, "im2_supp_db": im2}, label) for label, im3, im2 in pairs]


@pytest.mark.parametrize("below, local", [(0.99, True), (1.0, True), (1.01, False)],
                         ids=["just_inside", "at_the_slack", "just_past"])
@pytest.mark.parametrize("middle", [False, True], ids=["better_first", "better_in_the_middle"])
def test_the_local_pair_within_the_slack_is_kept(below, local, middle):
    others = [("better", 12.5, 20.0), ("other", 7.5, 30.0)]
    if middle:
        others.reverse()
    items = scored(*others, ("local", 12.5 - below, 10.0))
    assert trim.kept_pair(items)[1] == ("local" if local else "better")


@pytest.mark.parametrize("swap", [False, True], ids=["more_im3_first", "more_im2_first"])
def test_im2_decides_between_pairs_alike_in_im3_to_a_tenth(swap):
    items = scored(("more_im3", 12.04, 5.0), ("more_im2", 11.96, 8.0))
    if swap:
        items.reverse()
    assert trim.better_pair(items)[1] == "more_im2"


@pytest.mark.parametrize("swap", [False, True], ids=["more_im3_first", "more_im2_first"])
def test_im3_decides_between_pairs_a_tenth_apart(swap):
    items = scored(("more_im3", 12.06, 5.0), ("more_im2", 11.96, 8.0))
    if swap:
        items.reverse()
    assert trim.better_pair(items)[1] == "more_im3"


@pytest.mark.parametrize("last", [False, True], ids=["first_run", "last_run"])
def test_settling_is_the_worst_run(monkeypatch, last):
    corner = MadeUp(world(cross=1))
    errors = [0.001] * 5
    errors.insert(5 if last else 0, 0.003)

    def repeat_error(times, values, settle, record):
        return errors[next(number for number, run in enumerate(corner.runs) if run.record[1] is values)]

    monkeypatch.setattr(trim.figures, "repeat_error", repeat_error)
    result = trim.trim_corner(corner)
    assert result.runs == 6
    assert result.settling_pct == pytest.approx(0.3, abs=1e-12)


def test_budget_of_runs(monkeypatch):
    corner = trim.Corner("tt", Path("."), Path("h"), Path("n"), TRANSIENT)
    corner.runs = [None] * (trim.MOST_RUNS - 1)
    monkeypatch.setattr(trim, "run_ngspice", lambda *arguments: pytest.fail("ngspice must not run"))
    with pytest.raises(TrimError, match="budget"):
        corner.simulate(TRIALS[:2])


# records that fail
def test_missing_pass_record_fails(monkeypatch, tmp_path):
    times, values = records(truth(world(), {"w2": 0, "w3": 0}))

    def ngspice(folder, name, text):
        Path(folder, "pass1.txt").write_text("\n".join(f"{t:.12e} {v:.12e} {t:.12e} 0" for t, v in zip(times, values)))
        return ""

    monkeypatch.setattr(trim, "run_ngspice", ngspice)
    corner = trim.Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", TRANSIENT)
    with pytest.raises(TrimError, match="pass2.txt"):
        corner.simulate(TRIALS[:2])


def test_garbled_record_fails():
    with pytest.raises(TrimError, match="line 3"):
        trim.read_run(CASES / "trim_garbled_record.txt", TRIALS[0], TRANSIENT)


def test_short_record_fails(tmp_path):
    path = tmp_path / "pass1.txt"
    path.write_text("0 1.0 0 0\n1e-9 1.1 1e-9 0\n2e-9 1.0 2e-9 0\n")
    with pytest.raises(TrimError, match="does not cover"):
        trim.read_run(path, TRIALS[0], TRANSIENT)


def test_failed_ngspice_fails_the_corner(monkeypatch, tmp_path):
    def ngspice(folder, name, text):
        raise BenchError(f"ngspice failed on {name}")

    monkeypatch.setattr(trim, "run_ngspice", ngspice)
    corner = trim.Corner("ss_hot", tmp_path, tmp_path / "h", tmp_path / "n", TRANSIENT)
    with pytest.raises(TrimError, match="ss_hot: ngspice failed"):
        corner.simulate(TRIALS)


# codes
def alter_values(text, number):
    block = text.split(f"* pass {number}:", 1)[1].split("reset", 1)[0]
    return {name: int(value) for name, value in re.findall(r"alterparam (w[23]b\d) = (\d)", block)}


def code_of(values, weight):
    magnitude = sum(values[f"{weight}b{bit}"] << bit for bit in range(6))
    return -magnitude if values[f"{weight}b6"] else magnitude


def test_every_code_survives_the_deck():
    codes = [{"w2": code, "w3": -code} for code in range(-RANGE, RANGE + 1)]
    text = trim.deck("header.spice", "cells.spice", codes, TRANSIENT)
    assert text.count("\ntran ") == len(codes) and text.count("destroy all") == len(codes)
    for number, expected in enumerate(codes, 1):
        values = alter_values(text, number)
        assert len(values) == 14
        assert {weight: code_of(values, weight) for weight in ("w2", "w3")} == expected
        assert f"wrdata pass{number}.txt v(optical) i(vlaser)" in text


def test_deck_keeps_the_bench_circuit():
    text = trim.deck("header.spice", "cells.spice", TRIALS, TRANSIENT)
    bench_deck = (bench.DECKS / "twotone.sp").read_text()
    assert text.startswith("* trim\n* twotone:")
    for line in ("Xdut VDD VSS VSSA INP INN OUT", ".options reltol=1e-5", "Vinp1 INP INP1"):
        assert line in text and line in bench_deck
    assert not re.search(r"\b(TRAN_[A-Z]+|W[23]BUS|ALTER_CODES)\b", text)


@pytest.mark.parametrize("code", [64, -64, 1.0, True])
def test_codes_outside_the_range_are_refused(code):
    with pytest.raises(BenchError):
        code_bits(code)


def test_written_codes_read_back(tmp_path):
    model = world()
    results = [trim.Result(name, {"w2": w2, "w3": w3}, model, dict.fromkeys(TRIMS, "straight"), {}, {}, {}, {},
                           {}, {}, None, {"w2": w2, "w3": w3}, 4, 0.0) for name, w2, w3 in (("tt", -35, 20), ("ss_hot", 63, -63))]
    path = tmp_path / "codes.toml"
    origin = {"digest": "0123456789ab", "commit": "cea8c45", "dirty": ["sizing/laser_driver.toml"]}
    trim.write_codes(path, results, ROOT / "build" / "cells" / "laser_driver.spice", origin,
                     ROOT / "trim" / "xblock_report.md")
    first, second = path.read_text().splitlines()[:2]
    assert first.startswith("# Generated by selmora.trim from build/cells/laser_driver.spice (sha256 0123456789ab)")
    assert second.endswith("trim/xblock_report.md has the figures.")
    assert "commit cea8c45 with uncommitted changes in sizing/laser_driver.toml" in first and "method" in first
    assert "W2 on the IM2 pair and W3 on the IM3 pair" in first
    assert load_codes(path) == {"tt": {"w2": -35, "w3": 20}, "ss_hot": {"w2": 63, "w3": -63}}


def test_report_has_every_section_and_corner(tmp_path):
    model = world(cross=1)
    results = []
    for name in ("tt", "ff_cold"):
        result = trim.trim_corner(MadeUp(model))
        result.corner = name
        results.append(result)
    path = tmp_path / "report.md"
    origin = {"digest": "0123456789ab", "commit": "cea8c45", "dirty": []}
    trim.write_report(path, results, ROOT / "build" / "cells" / "laser_driver.spice", origin, "now", 1.0)
    text = path.read_text()
    for heading in ("# Trim codes", "## Codes and suppression", "## Residuals at the chosen code",
                    "## Phase of the correction", "## Fit and confirmation", "## How it was run"):
        assert heading in text
    for name in ("tt", "ff_cold"):
        assert re.search(rf"(?m)^\| {name} \| -?\d+ \| -?\d+ \|", text)
    assert "nan" not in text
    assert "this netlist is its schematic" in text


def test_report_of_another_netlist_does_not_call_it_the_schematic(tmp_path):
    result = trim.trim_corner(MadeUp(world(cross=1)))
    path = tmp_path / "report.md"
    origin = {"digest": "0123456789ab", "commit": "cea8c45", "dirty": []}
    trim.write_report(path, [result], ROOT / "build" / "xblock" / "laser_driver.spice", origin, "now", 1.0)
    text = path.read_text()
    assert "schematic figure" not in text and "Every figure here belongs to that netlist." in text


def both(products, values, swap):
    return dict(zip(products, values[::-1] if swap else values))


def made_result(name, swap=False, im3=12.0):
    """A made-up result whose two products of each pair hold unequal values, swapped between them with swap."""
    model = world()
    models = {weight: both(TRIMS[weight], list(model[weight].values()), swap) for weight in TRIMS}
    codes = trim.solve(models)
    return trim.Result(
        corner=name, codes=codes, models=models, kinds=dict.fromkeys(TRIMS, "local"),
        predicted=trim.predicted_suppression(models, codes), confirmed={"im3_supp_db": im3, "im2_supp_db": 20.0},
        phase_deg={**both(TRIMS["w3"], [10.0, 40.0], swap), **both(TRIMS["w2"], [-5.0, 60.0], swap)},
        miss=both(list(PRODUCTS), [0.012, 0.002, 0.004, 0.003], swap), first_codes=codes,
        first_miss=both(list(PRODUCTS), [0.001, 0.002, 0.004, 0.045], swap), refit_codes=None, local_codes=codes,
        runs=6, settling_pct=0.1)


def report_of(tmp_path, results):
    path = tmp_path / "report.md"
    origin = {"digest": "0123456789ab", "commit": "cea8c45", "dirty": []}
    trim.write_report(path, results, ROOT / "build" / "cells" / "laser_driver.spice", origin, "now", 1.0)
    return path.read_text()


@pytest.mark.parametrize("swap", [False, True], ids=["as_listed", "swapped"])
def test_report_shows_the_worse_of_each_pair(tmp_path, swap):
    text = report_of(tmp_path, [made_result("tt", swap)])
    codes, _, phase, fit_row = [[cell.strip() for cell in line.strip("|").split("|")]
                                for line in text.splitlines() if line.startswith("| tt |")]

    # levels at weights zero, the larger of each pair
    assert codes[3] == "-39.8" and codes[6] == "-30.0"

    # phase limits, the smaller of each pair
    assert phase[5] == f"{trim.phase_limit(40):.1f}" == "3.8"
    assert phase[6] == f"{trim.phase_limit(60):.1f}" == "1.2"

    # misses, the largest of the four products
    assert fit_row[2] == "4.5" and fit_row[6] == "1.2"


@pytest.mark.parametrize("swap", [False, True], ids=["as_listed", "swapped"])
def test_predicted_suppression_is_the_worse_of_each_pair(swap):
    models = {"w3": both(TRIMS["w3"], [Line(1e-2, -1e-3), Line(1e-2, -0.5e-3)], swap),
              "w2": both(TRIMS["w2"], [Line(1e-2, -1e-3), Line(1e-2, -0.25e-3)], swap)}
    drops = trim.predicted_suppression(models, {"w2": 2, "w3": 5})
    assert drops["im3_supp_db"] == pytest.approx(20 * math.log10(1 / 0.75), abs=1e-9)
    assert drops["im2_supp_db"] == pytest.approx(20 * math.log10(1 / 0.95), abs=1e-9)


@pytest.mark.parametrize("im3, short", [(9.99, True), (10.0, False)], ids=["just_short", "at_10_db"])
def test_report_names_a_corner_just_short_of_10_db(tmp_path, im3, short):
    text = report_of(tmp_path, [made_result("tt"), made_result("ss_hot", im3=im3)])
    assert ("falls short of 10 dB at ss_hot." in text) == short
    assert ("reaches 10 dB at every corner" in text) != short


# corners
def limits(tmp_path, kit="sky130", extra=""):
    path = tmp_path / "limits.toml"
    path.write_text(f'kind = "analog"\nkit = "{kit}"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n'
                    f'temp = 27\n{extra}')
    return path


def test_the_block_has_its_seven_corners():
    table = corners.load_corners()
    assert list(table) == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "sf_hot", "fs_cold"]
    assert table["ss_hot"] == corners.Corner("ss_hot", "ss", 2.97, 85.0, "high", "high")


def test_a_kit_that_is_not_sky130_fails():
    with pytest.raises(CornerError, match="nokit"):
        corners.load_corners(CASES / "trim_limits_nokit.toml")


def test_an_unknown_corner_fails():
    with pytest.raises(CornerError, match="no corner 'nocorner'"):
        corners.corner("nocorner")


@pytest.mark.parametrize("extra, message", [
    ('res = "high"\n', "only one of res and cap"),
    ('res = "high"\ncap = "wide"\n', "cap 'wide'"),
    ('\n[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 3.0\ntemp = 85\n', "twice"),
    ('\n[[corner]]\nname = "hot"\nprocess = "xx"\nvdd = 3.0\ntemp = 85\n', "process 'xx'"),
    ('\n[[corner]]\nname = "hot"\nprocess = "ss"\nvdd = "3.0"\ntemp = 85\n', "number for vdd"),
], ids=["res_alone", "cap_garbled", "twice", "process", "vdd_text"])
def test_garbled_corners_fail(tmp_path, extra, message):
    with pytest.raises(CornerError, match=message):
        corners.load_corners(limits(tmp_path, extra=extra))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        corners.load_corners(tmp_path / "nothing.toml")


def includes(text):
    return [Path(line.split(None, 1)[1]).name for line in text.splitlines() if line.startswith(".include")]


def test_header_of_a_slow_hot_corner():
    text = corners.header(corners.corner("ss_hot"))
    names = includes(text)
    assert names[:3] == ["parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice"]
    assert names[-4:] == ["ss.spice", "specialized_cells.spice", "res_high__cap_high.spice",
                          "res_high__cap_high__lin.spice"]
    assert ".param MC_MM_SWITCH=0" in text
    assert text.splitlines()[-3:] == [".option seed=1", ".temp 85", ".param vdd=2.97"]
    for line in text.splitlines():
        if line.startswith(".include"):
            path = Path(line.split(None, 1)[1])
            assert path.is_absolute() and path.is_file()
            assert "sky130A/libs.tech/combined" in str(path)


def test_header_of_the_typical_corner_keeps_typical_passives():
    names = includes(corners.header(corners.corner("tt")))
    assert "parameters_res_nom.spice" in names and "res_typical__cap_typical.spice" in names


def test_header_of_a_mismatch_sample():
    text = corners.header(corners.corner("ff_cold"), seed=7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "parameters_fet_ff.spice" in " ".join(includes(text))
    assert "res_low__cap_low.spice" in includes(text)


@pytest.mark.parametrize("seed", [0, -1, True, 2.0])
def test_a_seed_that_is_not_a_sample_fails(seed):
    with pytest.raises(CornerError, match="seed"):
        corners.header(corners.corner("tt"), seed=seed)


def test_header_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT"):
        corners.header(corners.corner("tt"))
    with pytest.raises(CornerError, match="not there"):
        corners.header(corners.corner("tt"), pdk_root=tmp_path)


def test_written_header_comes_with_the_kit_settings(tmp_path):
    path = corners.write_header(tmp_path, "sf_hot")
    assert path.read_text() == corners.header(corners.corner("sf_hot"))
    init = (tmp_path / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in init and "set num_threads=1" in init


# on the block at tt
def test_passes_on_the_block(tmp_path, monkeypatch):
    from selmora.build import build

    build(tmp_path / "cells", ["laser_driver"])
    folder = tmp_path / "tt"
    header = corners.write_header(folder, "tt")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))

    # A short run at twice the bench's step: enough to show that each pass sets its codes.
    short = Transient(step=40e-12, settle=4e-9, record=4e-9)
    passes = [{"w2": 0, "w3": 0}, {"w2": 0, "w3": -63}, {"w2": 63, "w3": 0}]
    bench.run_ngspice(folder, "passes.sp", trim.deck(header, tmp_path / "cells" / "laser_driver.spice", passes, short))
    optical = [read_wrdata(folder / f"pass{number}.txt", 1) for number in (1, 2, 3)]
    current = [read_wrdata(folder / f"pass{number}.txt", 2)[1] for number in (1, 2, 3)]
    swing = np.ptp(optical[0][1])
    assert swing > 0 and 1e-3 < abs(np.mean(current[0])) < 0.1
    for times, values in optical[1:]:
        moved = np.interp(optical[0][0], times, values) - optical[0][1]
        assert np.max(np.abs(moved)) > 1e-4 * swing


def test_a_weight_at_code_zero_has_no_phase():
    model = world()
    zero, coded = runs_of(model, [{"w2": 0, "w3": 0}, {"w2": 0, "w3": 20}])
    phase = trim.phases(zero, coded, coded.codes)
    assert phase["im2_low"] is None and phase["im2_high"] is None
    assert phase["im3_low"] == pytest.approx(trim.correction_phase(zero.phasors["im3_low"], coded.phasors["im3_low"]))


@pytest.mark.parametrize("angle", [60, 80, 88])
@pytest.mark.parametrize("swap", [False, True], ids=["low_first", "high_first"])
def test_the_code_sits_next_to_the_turn_even_near_quadrature(angle, swap):
    # Far off in phase the worse-product suppression is flat over many codes, but the
    # chosen code must still sit where the signed residual of the worse product turns.
    first, second = aimed(12, angle=angle), aimed(17, zero=0.7e-2 + 0.4e-2j, angle=angle - 4)
    lines = pair(second, first) if swap else pair(first, second)
    code = trim.choose(lines, "w3")
    assert trim.crosses(lines, code, 0)
    assert trim.signed(lines, code - 1) < 0 <= trim.signed(lines, code + 1)


@pytest.mark.parametrize("code, steps", [(0, (4, 4)), (59, (4, 4)), (60, (-4, 4)), (63, (-4, 4))])
def test_local_steps_stay_inside_the_range(code, steps):
    passes = trim.local_passes({"w2": 10, "w3": code})
    assert passes == [{"w2": 10, "w3": code + steps[0]}, {"w2": 10 + steps[1], "w3": code}]


def test_a_flat_local_fit_leaves_the_codes_of_the_fit_over_the_range(monkeypatch):
    model = world(cross=1)
    solve, calls = trim.solve, []

    def second_flat(models):
        calls.append(models)
        if len(calls) == 2:
            raise TrimError("w2 at full scale moves im2_high by 0.05 of itself, below 0.1")
        return solve(models)

    monkeypatch.setattr(trim, "solve", second_flat)
    result = trim.trim_corner(MadeUp(model))
    assert result.local_codes is None and "flat" in trim.local_text(result)
    assert result.codes == result.first_codes == solve(model)
    assert result.kinds == dict.fromkeys(TRIMS, "straight")
    assert result.runs == 6


def test_stage_freezes_the_netlist_and_writes_a_header_per_corner(tmp_path):
    netlist = tmp_path / "laser_driver.spice"
    netlist.write_text("* stand-in\n")
    frozen, folders = trim.stage(["tt", "ss_hot"], netlist, tmp_path / "work", trim.corner_table.LIMITS)
    assert frozen.read_text() == "* stand-in\n" and frozen.parent == tmp_path / "work"
    assert list(folders) == ["tt", "ss_hot"]
    assert all(header.is_file() and header.parent == folder for folder, header in folders.values())


def test_stage_fails_on_a_missing_netlist_or_an_unknown_corner(tmp_path):
    with pytest.raises(TrimError, match="is not there"):
        trim.stage(["tt"], tmp_path / "none.spice", tmp_path / "work", trim.corner_table.LIMITS)
    netlist = tmp_path / "laser_driver.spice"
    netlist.write_text("* stand-in\n")
    with pytest.raises(TrimError, match="no corner nocorner"):
        trim.stage(["nocorner"], netlist, tmp_path / "work", trim.corner_table.LIMITS)


# the command
@pytest.fixture
def command_line(monkeypatch, tmp_path):
    """Arguments for main on a made-up netlist, every corner stubbed, and corners told to fail by name."""
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "CODES", tmp_path / "codes.toml")
    monkeypatch.setattr(trim, "REPORT", tmp_path / "report.md")
    netlist = tmp_path / "laser_driver.spice"
    netlist.write_text("* made-up netlist\n")
    failing = {}

    def trim_corner(corner):
        if corner.name in failing:
            raise failing[corner.name]
        return made_result(corner.name)

    monkeypatch.setattr(trim, "trim_corner", trim_corner)
    return ["--netlist", str(netlist), "--work", str(tmp_path / "work")], failing


EVERY = list(corners.load_corners())


@pytest.mark.parametrize("jobs, taken", [(0, False), (1, True), (7, True), (8, False)])
def test_command_line_jobs(command_line, tmp_path, capsys, jobs, taken):
    arguments, _ = command_line
    assert trim.main(["--jobs", str(jobs), *arguments]) == (0 if taken else 1)
    if taken:
        assert list(load_codes(tmp_path / "codes.toml")) == EVERY
        assert f"on at most {jobs} cores" in (tmp_path / "report.md").read_text()
    else:
        assert "--jobs must lie from 1 to 7" in capsys.readouterr().err
        assert not any((tmp_path / name).exists() for name in ("codes.toml", "report.md", "work"))


@pytest.mark.parametrize("extra, taken", [
    ([], True),
    (["--corners", "tt,ss_hot"], False),
    (["--corners", "tt,ss_hot", "--codes", "{tmp}/subset.toml"], False),
    (["--corners", "tt,ss_hot", "--report", "{tmp}/subset.md"], False),
    (["--corners", "tt,ss_hot", "--codes", "{tmp}/subset.toml", "--report", "{tmp}/subset.md"], True),
], ids=["every_corner", "subset", "subset_own_codes", "subset_own_report", "subset_elsewhere"])
def test_command_line_writes_a_subset_only_elsewhere(command_line, tmp_path, capsys, extra, taken):
    arguments, _ = command_line
    extra = [value.format(tmp=tmp_path) for value in extra]
    assert trim.main([*extra, *arguments]) == (0 if taken else 1)
    written = [path.name for path in tmp_path.iterdir() if path.suffix in (".toml", ".md")]
    if not taken:
        assert "drop the others" in capsys.readouterr().err
        assert written == []
    elif extra:
        assert sorted(written) == ["subset.md", "subset.toml"]
        assert list(load_codes(tmp_path / "subset.toml")) == ["tt", "ss_hot"]
    else:
        assert sorted(written) == ["codes.toml", "report.md"]


@pytest.mark.parametrize("error", [TrimError("no crossing"), BenchError("ngspice failed"), trim.FftError("short"),
                                   trim.figures.FigureError("flat"), OSError("disk full")],
                         ids=["trim", "bench", "fft", "figure", "os"])
def test_a_failed_corner_writes_nothing(command_line, tmp_path, capsys, error):
    arguments, failing = command_line
    failing["ss_cold"] = error
    assert trim.main(arguments) == 1
    said = capsys.readouterr().err
    assert f"ss_cold: failed: {error}" in said and f"1 of {len(EVERY)} corners failed" in said
    assert not (tmp_path / "codes.toml").exists() and not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("extra, limits_file, message", [
    (["--netlist", "{tmp}/none.spice"], None, "is not there"),
    (["--corners", "nocorner", "--codes", "{tmp}/one.toml", "--report", "{tmp}/one.md"], None, "no corner nocorner"),
    ([], "trim_limits_garbled.toml", "cannot read the corners"),
    ([], "trim_limits_nokit.toml", "nokit"),
], ids=["missing_netlist", "unknown_corner", "garbled_limits", "wrong_kit"])
def test_command_line_fails_on_missing_or_garbled_input(command_line, monkeypatch, tmp_path, capsys, extra,
                                                        limits_file, message):
    arguments, _ = command_line
    if limits_file:
        monkeypatch.setattr(corners, "LIMITS", CASES / limits_file)
    assert trim.main([*arguments, *(value.format(tmp=tmp_path) for value in extra)]) == 1
    assert message in capsys.readouterr().err
    assert not any(path.suffix in (".toml", ".md") for path in tmp_path.iterdir())


def test_command_line_refuses_jobs_that_are_not_a_number(command_line):
    arguments, _ = command_line
    with pytest.raises(SystemExit):
        trim.main(["--jobs", "two", *arguments])
