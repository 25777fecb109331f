import cmath
import dataclasses
import io
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from selmora import bench, benches, bracket, trim
from selmora.bracket import BracketError
from selmora.stimulus import TRANSIENTS
from selmora.trim import OTHER, PRODUCTS, RANGE, Line, Run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bracket"
TRANSIENT = TRANSIENTS["twotone"]
CODES = {"w2": -16, "w3": -18}
FIGURE_LINE = re.compile(r"(?m)^(\w+) = (\S+)$")


def aimed(zero, best, angle):
    """A product whose least-squares code is `best`, its correction `angle` degrees off the product."""
    direction = -zero / abs(zero) * cmath.exp(1j * math.radians(angle))
    along = (zero * direction.conjugate()).real
    return Line(zero, -along / best * direction)


def world(w3=0.0, w2=0.0, codes=CODES, swap=False):
    """W3 best at its code plus w3 LSB, W2 at its code plus w2; the product at 30 degrees is the worse one."""
    angles = (30, 3) if swap else (3, 30)
    return {
        "w3": {"im3_low": aimed(1e-2 + 2e-3j, codes["w3"] + w3, angles[0]),
               "im3_high": aimed(0.8e-2 - 3e-3j, codes["w3"] + w3, angles[1])},
        "w2": {"im2_low": aimed(3e-2 + 1e-2j, codes["w2"] + w2, angles[0]),
               "im2_high": aimed(-2e-2j, codes["w2"] + w2, angles[1])},
    }


def worse_of(swap):
    return ("im3_low", "im2_low") if swap else ("im3_high", "im2_high")


def truth(model, codes):
    return {product: line.at(codes[weight], codes[OTHER[weight]])
            for weight, lines in model.items() for product, line in lines.items()}


def runs_of(model, planned):
    return [Run(dict(codes), truth(model, codes), None) for codes in planned]


def judged(model, codes=CODES):
    return bracket.judge_corner(runs_of(model, bracket.passes(codes)), codes)


# passes
def test_nine_passes_around_the_codes():
    assert bracket.passes(CODES) == [
        {"w2": 0, "w3": 0},
        {"w2": -16, "w3": -22}, {"w2": -16, "w3": -20}, {"w2": -16, "w3": -16}, {"w2": -16, "w3": -14},
        {"w2": -20, "w3": -18}, {"w2": -18, "w3": -18}, {"w2": -14, "w3": -18}, {"w2": -12, "w3": -18},
    ]


@pytest.mark.parametrize("code, left", [(61, (4,)), (62, (2, 4)), (63, (2, 4)), (-63, (-4, -2))],
                         ids=["61", "62", "63", "-63"])
def test_steps_off_the_range_are_not_simulated(code, left):
    planned = bracket.passes({"w2": 5, "w3": code})
    assert len(planned) == 9 - len(left)
    assert all(-RANGE <= codes["w3"] <= RANGE for codes in planned)
    assert {codes["w3"] - code for codes in planned[1:] if codes["w2"] == 5} == set(bracket.STEPS) - set(left)


@pytest.mark.parametrize("codes", [{"w2": 0, "w3": 64}, {"w2": -64, "w3": 0}, {"w2": 1.0, "w3": 0}])
def test_codes_off_the_range_are_refused(codes):
    with pytest.raises(bench.BenchError):
        bracket.passes(codes)


# best code
@pytest.mark.parametrize("swap", [False, True], ids=["high_worse", "low_worse"])
@pytest.mark.parametrize("offset, best", [(0.0, 0), (-0.6, -1), (0.6, 1), (-1.49, -1), (1.49, 1), (-1.51, -2),
                                          (1.51, 2)],
                         ids=["at", "below", "above", "just_inside_below", "just_inside_above", "just_past_below",
                              "just_past_above"])
def test_best_offset_and_its_figure(offset, best, swap):
    verdicts = judged(world(w3=offset, w2=offset, swap=swap))
    for weight, worse in zip(("w3", "w2"), worse_of(swap)):
        verdict = verdicts[weight]
        assert verdict.best == pytest.approx(offset, abs=1e-9)
        assert round(verdict.best) == best
        assert verdict.turns
        assert verdict.figure == pytest.approx(1.5 - abs(offset), abs=1e-9)
        assert set(verdict.worse.values()) == {worse}
        assert [verdict.residuals[step] < 0 for step in bracket.STEPS] == [True, True, False, False]
    assert bracket.margin(verdicts) == pytest.approx(1.5 - abs(offset), abs=1e-9)
    assert (bracket.margin(verdicts) >= 0) == (abs(best) <= 1)


@pytest.mark.parametrize("residuals, best", [
    ({-4: -0.1, -2: 0.3, 2: -0.1, 4: 0.3}, 2.5),
    ({-4: -0.3, -2: 0.1, 2: -0.3, 4: 0.1}, -2.5),
    ({-4: 0.3, -2: 0.1, 2: -0.1, 4: -0.3}, None),
], ids=["nearer_above", "nearer_below", "only_falling"])
def test_of_two_crossings_the_nearer_is_the_best(residuals, best):
    assert bracket.crossing(residuals) == (None if best is None else pytest.approx(best, abs=1e-12))


def test_fit_recovers_the_curve_and_the_other_code():
    model = world()
    model["w3"]["im3_low"] = Line(1e-2 + 2e-3j, 4e-4 - 1e-4j, 2e-5j, 3e-6 + 1e-6j)
    runs = runs_of(model, bracket.passes(CODES))
    line = bracket.fit(runs[1:], CODES, "w3")["im3_low"]
    truth_line = model["w3"]["im3_low"]
    for own, other in ((0, 0), (-4, 0), (3, 0), (0, 4), (2, -2)):
        expected = truth_line.at(CODES["w3"] + own, CODES["w2"] + other)
        assert line.at(own, other) == pytest.approx(expected, abs=1e-15)


def test_residuals_are_in_percent_of_the_product_at_weights_zero():
    model = world(w3=0.5)
    verdict = judged(model)["w3"]
    line = model["w3"]["im3_high"]
    for step in bracket.STEPS:
        expected = line.in_phase(CODES["w3"] + step, CODES["w2"]) / abs(line.zero)
        assert verdict.residuals[step] == pytest.approx(expected, rel=1e-9)
    found = bracket.figures_of(judged(model))
    assert found["w3_residual_plus2_pct"] == pytest.approx(100 * verdict.residuals[2], rel=1e-12)


# turning across the code
def hidden_change(stepped, weight, index):
    """A change over the passes that the fit cannot see, 1 at one pass."""
    rows = np.array([[1, own, own * own, other] for own, other in
                     (bracket.offsets(run, CODES, weight) for run in stepped)], dtype=float)
    target = np.zeros(len(stepped))
    target[index] = 1
    change = target - rows @ np.linalg.lstsq(rows, target, rcond=None)[0]
    return change / change[index]


@pytest.mark.parametrize("step", [-2, 2])
@pytest.mark.parametrize("past", [False, True], ids=["just_inside", "just_past"])
def test_residual_just_on_the_wrong_side(step, past):
    model = world()
    runs = runs_of(model, bracket.passes(CODES))
    stepped = runs[1:]
    index = next(number for number, run in enumerate(stepped) if bracket.offsets(run, CODES, "w3") == (step, 0))
    change = hidden_change(stepped, "w3", index)

    # Move the worse product's in-phase residual at the step to 1e-4 of it on one side or the other.
    product = "im3_high"
    direction = model["w3"][product].own / abs(model["w3"][product].own)
    size = abs(runs[0].phasors[product])
    wanted = math.copysign(1e-4 * size, -step if past else step)
    amount = wanted - (stepped[index].phasors[product] * direction.conjugate()).real
    for number, run in enumerate(stepped):
        run.phasors[product] += amount * change[number] * direction

    verdict = bracket.judge(runs, CODES, "w3")
    assert verdict.worse[step] == product
    assert verdict.residuals[step] == pytest.approx(wanted / size, abs=1e-9)
    assert verdict.turns != past

    # A residual that only just turns at 2 LSB puts the crossing near that step, too far from
    # the code, and one on the wrong side moves the crossing past the step.
    assert abs(verdict.best) == pytest.approx(2, abs=0.01) if not past else abs(verdict.best) > 2
    assert verdict.figure < 0
    if past:
        assert verdict.figure <= -1


@pytest.mark.parametrize("w3, w2, margin", [(0.4, 1.7, -0.2), (1.7, 0.4, -0.2), (0.4, -0.6, 0.9), (-0.6, 0.4, 0.9)],
                         ids=["w2_smaller", "w3_smaller", "w2_smaller_passing", "w3_smaller_passing"])
def test_the_smaller_figure_is_the_margin(w3, w2, margin):
    verdicts = judged(world(w3=w3, w2=w2))
    assert bracket.margin(verdicts) == pytest.approx(margin, abs=1e-9)
    assert bracket.figures_of(verdicts)["bracket_margin_lsb"] == pytest.approx(margin, abs=1e-9)


# ends of the range
@pytest.mark.parametrize("code", [62, 63, -63])
def test_a_code_at_the_end_cannot_turn(code):
    codes = {"w2": -16, "w3": code}
    verdicts = judged(world(codes=codes), codes)
    verdict = verdicts["w3"]
    assert verdict.best is None and not verdict.turns
    assert verdict.figure == -1
    assert set(verdict.residuals) == set(bracket.STEPS) - ({2, 4} if code > 0 else {-4, -2})
    assert verdicts["w2"].turns and verdicts["w2"].figure == pytest.approx(1.5)
    assert bracket.margin(verdicts) == -1
    found = bracket.figures_of(verdicts)
    assert found["w3_turns"] == 0 and found["w2_turns"] == 1
    assert ("w3_residual_plus4_pct" in found) == (code < 0)


def test_the_best_code_never_lies_off_the_range():
    codes = {"w2": -16, "w3": 62}
    verdict = judged(world(w3=3.0, codes=codes), codes)["w3"]
    assert verdict.best is None
    assert verdict.figure == -1


# what must fail
@pytest.mark.parametrize("reach, flat", [(0.0999, True), (0.1001, False)], ids=["just_flat", "just_moving"])
def test_flat_curve_fails(reach, flat):
    model = world()
    zero = model["w2"]["im2_low"].zero
    model["w2"]["im2_low"] = Line(zero, -reach * zero / RANGE)
    runs = runs_of(model, bracket.passes(CODES))
    if flat:
        with pytest.raises(BracketError, match="flat"):
            bracket.judge_corner(runs, CODES)
    else:
        bracket.judge_corner(runs, CODES)


def test_curve_with_no_direction_fails():
    model = world()
    model["w3"]["im3_high"] = Line(model["w3"]["im3_high"].zero, 0j)
    with pytest.raises(BracketError, match="no direction"):
        judged(model)


def test_product_absent_at_weights_zero_fails():
    runs = runs_of(world(), bracket.passes(CODES))
    runs[0].phasors["im2_high"] = 0j
    with pytest.raises(BracketError, match="nothing to cancel"):
        bracket.judge(runs, CODES, "w2")


def test_passes_that_do_not_determine_the_curve_fail():
    runs = runs_of(world(), bracket.passes(CODES))
    with pytest.raises(BracketError, match="do not determine"):
        bracket.judge(runs[:5], CODES, "w3")
    with pytest.raises(BracketError, match="do not determine"):
        bracket.judge(runs[:2] + runs[5:], CODES, "w3")


def test_first_pass_must_be_at_weights_zero():
    runs = runs_of(world(), bracket.passes(CODES))
    with pytest.raises(BracketError, match="weights zero"):
        bracket.judge(runs[1:] + runs[:1], CODES, "w3")


# the bench on made-up records
def records(phasors, step=2 * TRANSIENT.step):
    """Tones of 1.0 and 1.02 and the products at their phasors over the mean tone, as an ngspice record.

    The step is twice the bench's to keep the tests quick; the interpolation loses 0.2 % of the
    410 MHz product, alike at every pass.
    """
    start = float(TRANSIENT.tokens()["TRAN_START"])
    times = np.arange(start, TRANSIENT.stop + step / 2, step)
    components = {trim.F1: 1.0, trim.F2: 1.02}
    components.update({PRODUCTS[product]: 1.01 * phasor for product, phasor in phasors.items()})
    values = 1.5 + sum(abs(size) * np.cos(2 * np.pi * frequency * times + cmath.phase(size))
                       for frequency, size in components.items())
    return times, values


def passes_in(text):
    """Codes of every pass of a deck, from its alterparam lines."""
    found = []
    for block in text.split("* pass ")[1:]:
        values = {name: int(value) for name, value in re.findall(r"alterparam (w[23]b\d) = (\d)", block)}
        assert len(values) == 14
        codes = {}
        for weight in ("w2", "w3"):
            magnitude = sum(values[f"{weight}b{bit}"] << bit for bit in range(6))
            codes[weight] = -magnitude if values[f"{weight}b6"] else magnitude
        found.append(codes)
    return found


class Simulator:
    """Stands in for ngspice: writes a record of the made-up world for every pass of the deck."""

    def __init__(self, model, skip=(), garble=()):
        self.model, self.skip, self.garble, self.decks = model, skip, garble, []

    def __call__(self, folder, name, text):
        self.decks.append(text)
        for number, codes in enumerate(passes_in(text), 1):
            path = Path(folder, f"pass{number}.txt")
            if number in self.garble:
                shutil.copyfile(CASES / "garbled_pass.txt", path)
            elif number not in self.skip:
                path.write_text(record_text(truth(self.model, codes)))
        return ""


WRITTEN = {}


def record_text(phasors):
    key = tuple(sorted(phasors.items()))
    if key not in WRITTEN:
        times, values = records(phasors)
        buffer = io.StringIO()
        np.savetxt(buffer, np.column_stack([times, values, times, np.full_like(times, 0.03)]), fmt="%.12e")
        WRITTEN[key] = buffer.getvalue()
    return WRITTEN[key]


@pytest.fixture
def signoff_run(monkeypatch, tmp_path):
    """The setting of a command bench at tt, and the simulator that the bench will call."""
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(benches, "load_codes", lambda: {"tt": dict(CODES)})

    def use(simulator):
        monkeypatch.setattr(bracket, "run_ngspice", simulator)
        return simulator

    return use


def printed(text):
    return {name: float(value) for name, value in FIGURE_LINE.findall(text)}


def drifting(amount, step=0.1e-9):
    """A 200 MHz tone of unit amplitude that rises by amount over every record length."""
    times = np.arange(0, TRANSIENT.stop + step / 2, step)
    return times, np.sin(2 * np.pi * trim.F1 * times) + amount * times / TRANSIENT.record


@pytest.mark.parametrize("swap", [False, True], ids=["steady_first", "drifting_first"])
def test_repeat_is_the_worst_run(swap):
    runs = [Run({}, {}, drifting(0.001)), Run({}, {}, drifting(0.01))]
    if swap:
        runs.reverse()
    assert bracket.repeat_pct(runs, TRANSIENT) == pytest.approx(0.5, abs=0.01)


def test_the_deck_holds_nine_passes_with_the_codes(signoff_run):
    simulator = signoff_run(Simulator(world()))
    assert benches.main(["bracket"]) == 0
    text, = simulator.decks
    assert passes_in(text) == bracket.passes(CODES)
    assert text.startswith("* bracket at tt\n* twotone:")
    assert text.count("\ntran ") == 9 and text.count("destroy all") == 9
    for number in range(1, 10):
        assert f"wrdata pass{number}.txt v(optical) i(vlaser)" in text
    assert "wrdata pass10.txt" not in text
    assert ".options reltol=1e-5" in text
    assert f"tran {TRANSIENT.step:.6g} {TRANSIENT.stop:.6g}" in text


def test_the_bench_prints_its_figures(signoff_run, capsys):
    signoff_run(Simulator(world(w3=0.6, w2=-0.3)))
    assert benches.main(["bracket"]) == 0
    said = capsys.readouterr()
    found = printed(said.out)
    assert found["bracket_margin_lsb"] == pytest.approx(0.9, abs=1e-5)
    assert found["w3_best_lsb"] == pytest.approx(0.6, abs=1e-5) and found["w2_best_lsb"] == pytest.approx(-0.3, abs=1e-5)
    assert found["w3_turns"] == 1 and found["w2_turns"] == 1
    for weight in ("w3", "w2"):
        for step in ("minus4", "minus2", "plus2", "plus4"):
            value = found[f"{weight}_residual_{step}_pct"]
            assert (value < 0) == step.startswith("minus")
    assert 0 <= found["repeat_pct"] < 0.01
    assert "bracket" in benches.BENCHES


def test_the_bench_notes_steps_off_the_range(signoff_run, monkeypatch, capsys):
    codes = {"w2": -16, "w3": 62}
    monkeypatch.setattr(benches, "load_codes", lambda: {"tt": codes})
    simulator = signoff_run(Simulator(world(codes=codes)))
    assert benches.main(["bracket"]) == 0
    said = capsys.readouterr()
    assert len(passes_in(simulator.decks[0])) == 7
    found = printed(said.out)
    assert found["bracket_margin_lsb"] == -1 and found["w3_turns"] == 0
    assert "w3_residual_plus2_pct" not in found
    assert "+2, +4 LSB" in said.err and "=" not in said.err


@pytest.mark.parametrize("simulator, message", [
    (Simulator(world(), skip=(9,)), "pass9.txt"),
    (Simulator(world(), garble=(1,)), "line 3"),
], ids=["missing", "garbled"])
def test_a_lost_record_fails_the_bench(signoff_run, capsys, simulator, message):
    signoff_run(simulator)
    assert benches.main(["bracket"]) == 1
    said = capsys.readouterr()
    assert said.out == ""
    assert message in said.err


def test_stale_records_are_not_read(signoff_run, tmp_path, capsys):
    times, values = records(truth(world(), CODES))
    np.savetxt(tmp_path / "pass1.txt", np.column_stack([times, values, times, values]), fmt="%.12e")
    signoff_run(Simulator(world(), skip=(1,)))
    assert benches.main(["bracket"]) == 1
    assert "pass1.txt" in capsys.readouterr().err


def test_a_flat_curve_fails_the_bench(signoff_run, capsys):
    model = world()
    model["w2"]["im2_high"] = Line(model["w2"]["im2_high"].zero, 1e-9)
    signoff_run(Simulator(model))
    assert benches.main(["bracket"]) == 1
    said = capsys.readouterr()
    assert said.out == "" and "flat" in said.err


def test_a_corner_without_codes_fails_the_bench(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    signoff_run(Simulator(world()))
    assert benches.main(["bracket"]) == 1
    said = capsys.readouterr()
    assert said.out == "" and "no codes for corner nocorner" in said.err


# the command line
@pytest.fixture
def command_line(monkeypatch, tmp_path):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    netlist = tmp_path / "laser_driver.spice"
    netlist.write_text("* made-up netlist\n")
    codes = tmp_path / "codes.toml"
    codes.write_text(f"[corner.tt]\nw2 = {CODES['w2']}\nw3 = {CODES['w3']}\n")
    return ["--netlist", str(netlist), "--codes", str(codes), "--work", str(tmp_path / "work")]


def test_command_line_writes_its_table(command_line, monkeypatch, tmp_path, capsys):
    simulator = Simulator(world(w3=-0.7))
    monkeypatch.setattr(bracket, "run_ngspice", simulator)
    assert bracket.main(["--corners", "tt", "--step-scale", "0.5", *command_line]) == 0
    half = benches.TRANSIENTS["twotone"].step / 2
    assert len(simulator.decks) == 1 and f"tran {half:.6g} 3e-07" in simulator.decks[0]
    text = (tmp_path / "work" / "bracket.md").read_text()
    assert f"time step of {half * 1e12:g} ps" in text and "sha256" in text
    assert re.search(r"(?m)^\| tt \| W3 \| -18 \| .* \| -0.70 \| yes \| \+0.80 \| \+0.80 \|$", text)
    assert re.search(r"(?m)^\|  \| W2 \| -16 \| .* \| [+-]0.00 \| yes \| \+1.50 \|  \|$", text)
    assert (tmp_path / "work" / "tt" / "header.spice").is_file()
    assert "+0.80" in capsys.readouterr().out


def test_command_line_fails_below_the_margin(command_line, monkeypatch, capsys):
    monkeypatch.setattr(bracket, "run_ngspice", Simulator(world(w2=2.2)))
    assert bracket.main(["--corners", "tt", *command_line]) == 1
    assert "below 0 at tt" in capsys.readouterr().err


@pytest.mark.parametrize("extra, message", [
    (["--corners", "ss_hot"], "no codes for corner ss_hot"),
    (["--corners", "nocorner"], "no corner nocorner"),
    (["--corners", "tt", "--step-scale", "0"], "--step-scale"),
    (["--corners", "tt", "--step-scale", "1.5"], "--step-scale"),
    (["--corners", "tt", "--jobs", "0"], "--jobs"),
    (["--corners", "tt", "--jobs", "5"], "--jobs"),
], ids=["corner_without_codes", "unknown_corner", "step_zero", "step_coarser", "jobs_zero", "jobs_past"])
def test_command_line_refuses(command_line, monkeypatch, capsys, extra, message):
    monkeypatch.setattr(bracket, "run_ngspice", lambda *arguments: pytest.fail("ngspice must not run"))
    assert bracket.main([*extra, *command_line]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("figure, passes", [(-1e-9, False), (0.0, True), (1e-9, True)],
                         ids=["just_below", "at_zero", "just_above"])
@pytest.mark.parametrize("jobs", [1, 4])
def test_command_line_exit_at_a_margin_of_zero(command_line, monkeypatch, capsys, figure, passes, jobs):
    verdicts = judged(world())
    verdicts["w2"] = dataclasses.replace(verdicts["w2"], best=bracket.REACH_LSB - figure)
    assert bracket.margin(verdicts) == pytest.approx(figure, rel=1e-6, abs=0)
    monkeypatch.setattr(bracket, "bracket_corner", lambda corner, transient: (verdicts, 0.001))
    assert bracket.main(["--corners", "tt", "--jobs", str(jobs), *command_line]) == (0 if passes else 1)
    assert ("below 0 at tt" in capsys.readouterr().err) != passes
