import cmath
import functools
import math
from pathlib import Path

import numpy as np
import pytest

from selmora import budget
from selmora.bench import load_codes
from selmora.stimulus import TRANSIENTS
from selmora.budget import LASER, RESISTOR, BudgetError, Pass, Result

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TRANSIENT = TRANSIENTS["twotone"]
ZERO = {"w2": 0, "w3": 0}
CODES = {"w2": -16, "w3": -18}
F1, F2 = 200e6, 210e6
FREQUENCIES = {"im2_low": F2 - F1, "im2_high": F1 + F2, "im3_low": 2 * F1 - F2, "im3_high": 2 * F2 - F1}


# resistor choice
def test_the_load_line_runs_through_the_laser_operating_point():
    resistor = budget.load_resistor(3.3, 2.1, 30.0)
    assert resistor == pytest.approx(40.0, rel=1e-12)
    assert 3.3 - resistor * 30e-3 == pytest.approx(2.1, abs=1e-12)


def test_ss_hot_resistor():
    # 2.97 V supply, OUT at 1.71 V, 28 mA: 1.26 V over 28 mA is 45 ohm
    assert budget.load_resistor(2.97, 1.71, 28.0) == pytest.approx(45.0, rel=1e-12)


@pytest.mark.parametrize("supply, out, current, fails", [
    (3.3, 2.1, 1e-6, False),
    (3.3, 2.1, 0.0, True),
    (3.3, 2.1, -1e-6, True),
    (3.3, 3.3 - 1e-6, 30.0, False),
    (3.3, 3.3, 30.0, True),
    (3.3, 3.3 + 1e-6, 30.0, True),
], ids=["tiny_current", "no_current", "reverse_current", "tiny_drop", "no_drop", "out_above_vdd"])
def test_resistor_limits(supply, out, current, fails):
    if fails:
        with pytest.raises(BudgetError):
            budget.load_resistor(supply, out, current)
    else:
        assert budget.load_resistor(supply, out, current) > 0


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "2.1"], ids=["nan", "inf", "none", "text"])
def test_resistor_from_a_garbled_operating_point_fails(value):
    with pytest.raises(BudgetError, match="not three numbers"):
        budget.load_resistor(3.3, value, 30.0)


@pytest.mark.parametrize("gap, fails", [(0.999e-3, False), (1.001e-3, True)], ids=["just_inside", "just_past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["resistor_higher", "resistor_lower"])
def test_out_must_match_the_laser_deck(gap, fails, sign):
    if fails:
        with pytest.raises(BudgetError, match="apart"):
            budget.check_match(2.1 + sign * gap, 2.1)
        with pytest.raises(BudgetError, match="apart"):
            budget.check_match(2.1, 2.1 + sign * gap)
    else:
        budget.check_match(2.1 + sign * gap, 2.1)
        budget.check_match(2.1, 2.1 + sign * gap)


# codes
def test_a_corner_without_codes_fails(tmp_path):
    table = load_codes(CASES / "budget_codes_no_ss_hot.toml")
    assert budget.corner_codes("tt", table) == CODES
    with pytest.raises(BudgetError, match="no codes for corner ss_hot"):
        budget.corner_codes("ss_hot", table)

    work = tmp_path / "work"
    netlist = tmp_path / "laser_driver.spice"
    netlist.write_text("* stand-in\n")
    with pytest.raises(BudgetError, match="ss_hot"):
        budget.prepare(("tt", "ss_hot"), netlist, work, codes_path=CASES / "budget_codes_no_ss_hot.toml")
    assert not work.exists()


def test_the_committed_codes_cover_both_corners():
    table = load_codes()
    for name in budget.CORNERS:
        assert set(budget.corner_codes(name, table)) == {"w2", "w3"}


# decks
def test_resistor_deck_replaces_the_laser(tmp_path):
    text = budget.deck(RESISTOR, tmp_path / "header.spice", tmp_path / "n.spice", [ZERO, CODES], TRANSIENT, 41.25)
    assert "Rload VDD LOAD_N 41.25\nVload LOAD_N OUT 0" in text
    assert "laser.spice" not in text and "load.inc" not in text
    assert text.count("\nop\n") == 2 and text.count("\ntran ") == 2
    assert "wrdata resistor2.txt i(vload) v(out)" in text
    assert 'echo "pass2_out_v = $&pass2_out_v"' in text


def test_laser_deck_keeps_the_bench_load(tmp_path):
    text = budget.deck(LASER, tmp_path / "header.spice", tmp_path / "n.spice", [ZERO, CODES], TRANSIENT)
    assert "load.inc" in text and "laser.spice" in text and "Rload" not in text
    assert "wrdata laser1.txt v(optical) i(vlaser) v(out)" in text
    assert "let pass1_load_ma = 1000 * i(vlaser)" in text


@pytest.mark.parametrize("resistor", [None, 0.0, -5.0], ids=["none", "zero", "negative"])
def test_resistor_deck_needs_a_resistor(tmp_path, resistor):
    with pytest.raises(BudgetError, match="positive resistor"):
        budget.deck(RESISTOR, tmp_path / "h", tmp_path / "n", [ZERO], TRANSIENT, resistor)


# records
def record_rows(levels, offset, step=20e-12):
    """Tones of 1.0 and 1.02 around an offset, with every product at its level in dBc of the mean tone."""
    times = np.arange(0, TRANSIENT.stop + step / 2, step)
    values = offset + np.cos(2 * np.pi * F1 * times) + 1.02 * np.cos(2 * np.pi * F2 * times)
    for product, level in levels.items():
        values = values + 1.01 * 10 ** (level / 20) * np.cos(2 * np.pi * FREQUENCIES[product] * times + 0.3)
    return times, values


LEVELS = {"im2_low": -40.0, "im2_high": -35.0, "im3_low": -47.0, "im3_high": -45.5}


@functools.cache
def record_text(signals):
    """Every signal at LEVELS, OUT 0.1 V lower per unit of signal, VDS 0.95 V below OUT and vdsat at 0.36 V."""
    times, signal = record_rows(LEVELS, 0.03)
    out = 2.1 - 0.1 * (signal - 0.03)
    columns = [signal] * signals + [out, out - 0.95, np.full_like(times, 0.36)]
    rows = [" ".join(f"{t:.12e} {column[index]:.12e}" for column in columns) for index, t in enumerate(times)]
    return "\n".join(rows) + "\n"


def write_record(path, load):
    path.write_text(record_text(len(load.signals)))


def echoes(out_v, load_ma, numbers=(1, 2), supply=3.3):
    return "\n".join(f"pass{number}_supply_v = {supply}\npass{number}_out_v = {out_v}\npass{number}_load_ma = {load_ma}"
                     for number in numbers)


def test_pass_figures_from_a_record(tmp_path):
    write_record(tmp_path / "laser1.txt", LASER)
    found = budget.read_pass(tmp_path, LASER, 1, "zero", ZERO, echoes(2.1, 30.0), TRANSIENT)
    for label in ("optical output", "laser current"):
        for product, level in LEVELS.items():
            phasor = found.phasors[label][product]
            assert 20 * math.log10(abs(phasor)) == pytest.approx(level, abs=0.01)
            assert cmath.phase(phasor) == pytest.approx(0.3, abs=0.01)
    assert (found.supply_v, found.out_v, found.load_ma) == (3.3, 2.1, 30.0)

    times, signal = record_rows(LEVELS, 0.0)
    inside = (times >= TRANSIENT.settle) & (times <= TRANSIENT.stop)
    low = 2.1 - 0.1 * signal[inside].max()
    assert found.out_low_v == pytest.approx(low, abs=1e-9)
    assert found.margin_v == pytest.approx(low - 0.95 - 0.36, abs=1e-9)
    assert found.settling_pct < 1e-6


def test_missing_record_fails(tmp_path):
    with pytest.raises(BudgetError, match="resistor2.txt"):
        budget.read_pass(tmp_path, RESISTOR, 2, "codes", CODES, echoes(2.1, 30.0), TRANSIENT)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "resistor1.txt").write_text((CASES / "budget_garbled_record.txt").read_text())
    with pytest.raises(BudgetError, match="line 3"):
        budget.read_pass(tmp_path, RESISTOR, 1, "zero", ZERO, echoes(2.1, 30.0), TRANSIENT)


def test_short_record_fails(tmp_path):
    (tmp_path / "resistor1.txt").write_text("0 1 0 2 0 1 0 0.3\n1e-9 1 1e-9 2 1e-9 1 1e-9 0.3\n")
    with pytest.raises(BudgetError, match="does not cover"):
        budget.read_pass(tmp_path, RESISTOR, 1, "zero", ZERO, echoes(2.1, 30.0), TRANSIENT)


@pytest.mark.parametrize("said", ["", echoes(2.1, 30.0, numbers=(2,)), echoes("nan?", 30.0)],
                         ids=["nothing", "other_pass", "garbled"])
def test_missing_or_garbled_operating_point_fails(tmp_path, said):
    write_record(tmp_path / "resistor1.txt", RESISTOR)
    with pytest.raises(BudgetError, match="resistor deck"):
        budget.read_pass(tmp_path, RESISTOR, 1, "zero", ZERO, said, TRANSIENT)


# a corner on made-up records
def fake_ngspice(resistor_out, decks):
    def ngspice(folder, name, text):
        decks[name] = text
        load = RESISTOR if name == "resistor.sp" else LASER
        for number in (1, 2):
            write_record(Path(folder) / f"{load.name}{number}.txt", load)
        out = resistor_out if load is RESISTOR else 1.71
        return echoes(out, 28.0, supply=2.97)
    return ngspice


def test_corner_sets_the_resistor_from_the_laser_deck(monkeypatch, tmp_path):
    decks = {}
    monkeypatch.setattr(budget, "run_ngspice", fake_ngspice(1.71, decks))
    corner = budget.Corner("ss_hot", tmp_path, tmp_path / "header.spice", tmp_path / "n.spice", CODES)
    result = budget.run_corner(corner)
    assert list(decks) == ["laser.sp", "resistor.sp"]
    assert result.resistor == pytest.approx(45.0)
    assert "Rload VDD LOAD_N 45\n" in decks["resistor.sp"]
    assert [measured.weights for measured in result.passes["resistor"]] == ["zero", "codes"]
    assert result.passes["laser"][1].codes == CODES


def test_corner_whose_out_moves_with_the_resistor_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(budget, "run_ngspice", fake_ngspice(1.75, {}))
    corner = budget.Corner("ss_hot", tmp_path, tmp_path / "header.spice", tmp_path / "n.spice", CODES)
    with pytest.raises(BudgetError, match="apart"):
        budget.run_corner(corner)


# tables
def made_up_pass(load, weights, codes, shift):
    """The laser current at LEVELS shifted by `shift` dB, the optical output 90 dB below it higher, and the
    resistor current 60 dB below it higher."""
    current = {product: 10 ** ((level + shift) / 20) + 0j for product, level in LEVELS.items()}
    if load is RESISTOR:
        found = {"resistor current": {product: value + 1e-3 for product, value in current.items()}}
    else:
        found = {"laser current": current,
                 "optical output": {product: value + 10 ** (-90 / 20) for product, value in current.items()}}
    return Pass(weights, codes, 3.3, 2.1 + shift / 1000, 30.0, found, 1.9, 0.5, 0.002)


def test_tables():
    passes = {load.name: [made_up_pass(load, "zero", ZERO, 0.0), made_up_pass(load, "codes", CODES, -20.0)]
              for load in budget.LOADS}
    result = Result("tt", CODES, 40.0, passes)
    lines = budget.products_table([result])
    assert len(lines) == 2 + 10
    assert lines[2] == "| tt | resistor | zero | resistor current | -39.2 | -34.5 | -45.2 | -44.0 |"
    assert lines[4] == "| tt | laser | zero | optical output | -40.0 | -35.0 | -46.9 | -45.4 |"
    assert lines[5] == "| tt | laser | zero | laser current | -40.0 | -35.0 | -47.0 | -45.5 |"
    assert lines[7] == "| tt | laser | codes | laser current | -60.0 | -55.0 | -67.0 | -65.5 |"
    assert lines[9] == "| tt | laser | codes | optical less laser current | -90.0 | -90.0 | -90.0 | -90.0 |"
    assert lines[11] == ("| tt | resistor and laser | codes | resistor less laser current "
                         "| -60.0 | -60.0 | -60.0 | -60.0 |")
    assert all(line.count("|") == lines[0].count("|") for line in lines)

    lines = budget.operating_table([result])
    assert len(lines) == 2 + 4
    assert lines[3] == "| tt | resistor | codes | -16 | -18 | 40.00 | 3.300 | 2.0800 | 30.000 | 1.900 | 0.500 | 0.002 |"
    assert lines[4].startswith("| tt | laser | zero | 0 | 0 | none |")


# command
@pytest.mark.parametrize("jobs", ["0", "3"], ids=["none", "one_too_many"])
def test_jobs_out_of_range_fail(monkeypatch, jobs, tmp_path, capsys):
    monkeypatch.setattr(budget, "run_ngspice", lambda *arguments: pytest.fail("ngspice must not run"))
    assert budget.main(["driver", "--jobs", jobs, "--work", str(tmp_path / "work")]) == 1
    assert "--jobs" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(budget, "run_ngspice", lambda *arguments: pytest.fail("ngspice must not run"))
    assert budget.main(["driver", "--netlist", str(tmp_path / "none.spice"), "--work", str(tmp_path / "w")]) == 1
    assert "is not there" in capsys.readouterr().err
