import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "benches" / "dac_post.py"
spec = importlib.util.spec_from_file_location("dac_post", SCRIPT)
dac_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_post)

UNIT = 10e-6
OFFSET = 1e-6
CHATTER = [
    "Note: Compatibility modes selected: hs a",
    "Circuit: * dac_code and dac_phase testbench at tt",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "No. of Data Rows : 64",
]


def currents(errors=None):
    """Currents with the given INL (LSB per code). Leave codes 0 and 63 alone to keep the LSB at UNIT."""
    errors = errors or {}
    return [OFFSET + UNIT * (code + errors.get(code, 0)) for code in range(64)]


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def lines(values, keyword="dac_code", first=0):
    return [f"{keyword} {code} {value:.15e}" for code, value in enumerate(values, first)]


def log_text(data):
    middle = len(data) // 2
    return "\n".join(CHATTER[:2] + data[:middle] + CHATTER[2:] + data[middle:] + ["ngspice-42 done"]) + "\n"


def run(capsys, tmp_path, mode, data):
    log = tmp_path / "dac.log"
    log.write_text(log_text(data))
    code = dac_post.main([mode, "--log", str(log)])
    out, err = capsys.readouterr()
    return code, figures(out), out, err


def figures(out):
    found = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# linearity
def test_ideal_currents():
    result = dac_post.linearity(currents())

    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["monotonic"] == 1
    assert result["lsb_ua"] == pytest.approx(10, abs=1e-9)


def test_msb_short_by_0p6_lsb():
    short = [current - 0.6 * UNIT if code & 32 else current for code, current in enumerate(currents())]
    result = dac_post.linearity(short)

    # Full scale is 63 - 0.6 = 62.4 units, so the LSB is 62.4 / 63 of a unit (9.9048 uA).
    # DNL[32] = 0.4 units / LSB - 1 = 0.4 * 63 / 62.4 - 1 = -0.59615
    # INL[31] = 31 * 63 / 62.4 - 31 = +0.29808, INL[32] = (32 - 0.6) * 63 / 62.4 - 32 = -0.29808
    assert result["lsb_ua"] == pytest.approx(62.4 / 63 * 10, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.596153846154, abs=1e-9)
    assert result["dnl_code"] == 32
    assert result["inl_lsb"] == pytest.approx(0.298076923077, abs=1e-9)
    # INL[31] and INL[32] are equal in size, so rounding alone picks one of them
    assert result["inl_code"] in (31, 32)
    assert result["monotonic"] == 1


# Code 10 steps up by 1.51 or 1.49 LSB and the next two codes share the way back, so DNL and INL
# both peak at code 10. The bump over codes 20 to 24 peaks in INL at code 22 while its steps stay
# within 0.34 LSB.
@pytest.mark.parametrize("errors, hand", [
    ({10: 0.51, 11: 0.255}, {"dnl_lsb": 0.51, "dnl_code": 10, "inl_lsb": 0.51, "inl_code": 10}),
    ({10: 0.49, 11: 0.245}, {"dnl_lsb": 0.49, "dnl_code": 10, "inl_lsb": 0.49, "inl_code": 10}),
    ({20: 0.34, 21: 0.68, 22: 1.01, 23: 0.68, 24: 0.34}, {"dnl_lsb": 0.34, "inl_lsb": 1.01, "inl_code": 22}),
    ({20: 0.33, 21: 0.66, 22: 0.99, 23: 0.66, 24: 0.33}, {"dnl_lsb": 0.33, "inl_lsb": 0.99, "inl_code": 22}),
], ids=["dnl_0.51", "dnl_0.49", "inl_1.01", "inl_0.99"])
def test_figures_either_side_of_the_rows(capsys, tmp_path, errors, hand):
    code, found, _, _ = run(capsys, tmp_path, "linearity", lines(currents(errors)))

    assert code == 0
    assert {name: found[name] for name in hand} == pytest.approx(hand, abs=1e-9)
    assert found["monotonic"] == 1
    assert found["lsb_ua"] == pytest.approx(10, abs=1e-9)


@pytest.mark.parametrize("errors, worst_code", [
    ({5: 0.30, 6: 0.15, 50: -0.28, 51: -0.14}, 5),
    ({5: 0.28, 6: 0.14, 50: -0.30, 51: -0.15}, 50),
])
def test_worst_dnl_in_either_order(capsys, tmp_path, errors, worst_code):
    code, found, _, _ = run(capsys, tmp_path, "linearity", lines(currents(errors)))

    assert code == 0
    assert found["dnl_lsb"] == pytest.approx(0.30, abs=1e-9)
    assert found["dnl_code"] == worst_code


@pytest.mark.parametrize("errors, worst_code", [
    ({10: 0.2, 11: 0.4, 12: 0.6, 13: 0.4, 14: 0.2, 50: -0.19, 51: -0.38, 52: -0.58, 53: -0.38, 54: -0.19}, 12),
    ({10: 0.19, 11: 0.38, 12: 0.58, 13: 0.38, 14: 0.19, 50: -0.2, 51: -0.4, 52: -0.6, 53: -0.4, 54: -0.2}, 52),
])
def test_worst_inl_in_either_order(capsys, tmp_path, errors, worst_code):
    code, found, _, _ = run(capsys, tmp_path, "linearity", lines(currents(errors)))

    assert code == 0
    assert found["inl_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert found["inl_code"] == worst_code


def test_first_code_wins_a_tie():
    # whole amperes and quarter LSB errors keep every figure exact, so the tie is a real one
    ramp = [float(code) for code in range(64)]
    ramp[10] += 0.25
    ramp[50] -= 0.25
    result = dac_post.linearity(ramp)

    assert result["dnl_lsb"] == result["inl_lsb"] == 0.25
    assert result["dnl_code"] == result["inl_code"] == 10


@pytest.mark.parametrize("step", [-1.2, -1.0], ids=["falling", "flat"])
def test_non_monotonic(step):
    assert dac_post.linearity(currents({20: step}))["monotonic"] == 0


# phase
@pytest.mark.parametrize("phases", [
    [12.0] + [10.0] * 61 + [11.0],
    [11.0] + [10.0] * 61 + [12.0],
], ids=["max first", "max last"])
def test_phase_spread_either_order(phases):
    result = dac_post.phase_spread(phases)

    assert result["phase_spread_deg"] == pytest.approx(2.0, abs=1e-9)
    assert result["phase_mean_deg"] == pytest.approx(633 / 63, abs=1e-9)


@pytest.mark.parametrize("direction", [1, -1], ids=["rising", "falling"])
def test_phase_wrap(direction):
    # 178.05 to 181.15 degrees, which the testbench prints as 178.05 to -178.85
    phases = [wrapped(178 + 0.05 * code) for code in range(1, 64)][::direction]
    result = dac_post.phase_spread(phases)

    assert result["phase_spread_deg"] == pytest.approx(3.1, abs=1e-9)
    assert abs(abs(result["phase_mean_deg"]) - 180) < 0.5


# failures
LINEARITY = lines(currents())
PHASE = lines([10.0] * 63, "dac_phase", 1)


def replaced(data, index, line):
    return data[:index] + [line] + data[index + 1:]


FAILURES = {
    "missing code": ("linearity", LINEARITY[:17] + LINEARITY[18:], "no dac_code line for code 17"),
    "duplicate code": ("linearity", LINEARITY + [LINEARITY[17]], "repeats code 17"),
    "code 64": ("linearity", LINEARITY + ["dac_code 64 6.5e-04"], "outside 0 to 63"),
    "code -1": ("linearity", ["dac_code -1 0"] + LINEARITY, "outside 0 to 63"),
    "phase code 0": ("phase", ["dac_phase 0 10.0"] + PHASE, "outside 1 to 63"),
    "too few fields": ("linearity", replaced(LINEARITY, 17, "dac_code 17"), "is not 'dac_code code value'"),
    "too many fields": ("linearity", replaced(LINEARITY, 17, "dac_code 17 1.71e-04 A"), "is not 'dac_code"),
    "keyword run on": ("linearity", replaced(LINEARITY, 17, "dac_code17 1.71e-04"), "is not 'dac_code"),
    "code 17.0": ("linearity", replaced(LINEARITY, 17, "dac_code 17.0 1.71e-04"), "not an integer"),
    "code x": ("linearity", replaced(LINEARITY, 17, "dac_code x 1.71e-04"), "not an integer"),
    "value with unit": ("linearity", replaced(LINEARITY, 17, "dac_code 17 171u"), "not a number"),
    "value 1_0": ("linearity", replaced(LINEARITY, 17, "dac_code 17 1_0"), "not a plain number"),
    "nan current": ("linearity", replaced(LINEARITY, 17, "dac_code 17 nan"), "not finite"),
    "inf current": ("linearity", replaced(LINEARITY, 17, "dac_code 17 -inf"), "not finite"),
    "nan phase": ("phase", replaced(PHASE, 4, "dac_phase 5 nan"), "not finite"),
    "garbled phase": ("phase", replaced(PHASE, 4, "dac_phase 5 ten"), "not a number"),
    "flat full scale": ("linearity", replaced(LINEARITY, 63, f"dac_code 63 {OFFSET}"), "full scale"),
    "inverted full scale": ("linearity", lines(currents()[::-1]), "full scale"),
    "unknown mode": ("offset", LINEARITY, "unknown mode 'offset'"),
}


def assert_failed(code, out, err, message):
    assert code != 0
    assert out == ""
    assert message in err
    assert "=" not in err


@pytest.mark.parametrize("mode, data, message", FAILURES.values(), ids=FAILURES.keys())
def test_failure(capsys, tmp_path, mode, data, message):
    code, _, out, err = run(capsys, tmp_path, mode, data)
    assert_failed(code, out, err, message)


def test_missing_log_file(capsys, tmp_path):
    code = dac_post.main(["linearity", "--log", str(tmp_path / "none.log")])
    assert_failed(code, *capsys.readouterr(), "cannot read")


def test_missing_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = dac_post.main(["linearity"])
    assert_failed(code, *capsys.readouterr(), "SIGNOFF_DIR is not set")


def test_signoff_dir_without_run_log(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = dac_post.main(["phase"])
    assert_failed(code, *capsys.readouterr(), "run.log")


# through SIGNOFF_DIR
def test_reads_run_log_in_signoff_dir(capsys, monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text(log_text(lines(currents({32: -0.2})) + PHASE))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert dac_post.main(["linearity"]) == 0
    out, err = capsys.readouterr()
    assert list(figures(out)) == ["dnl_lsb", "inl_lsb", "monotonic", "lsb_ua", "dnl_code", "inl_code"]
    assert figures(out)["dnl_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert figures(out)["monotonic"] == 1
    assert err == ""

    assert dac_post.main(["phase"]) == 0
    out, _ = capsys.readouterr()
    assert figures(out) == {"phase_spread_deg": 0, "phase_mean_deg": 10}


def test_command_line(tmp_path):
    (tmp_path / "run.log").write_text(log_text(lines(currents())))
    command = [sys.executable, str(SCRIPT)]
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": ""}

    done = subprocess.run(command + ["linearity"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert figures(done.stdout)["lsb_ua"] == pytest.approx(10, abs=1e-9)

    done = subprocess.run(command + ["phase"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no dac_phase line" in done.stderr


# recorded sample 25 at tt
SAMPLE = Path(__file__).parent / "cases" / "dac_tt_sample25.txt"


def test_sample_linearity_by_hand():
    currents = dac_post.read_points(SAMPLE.read_text(), "dac_code", dac_post.CODES)
    result = dac_post.linearity(currents)

    # amperes as logged
    logged = {0: 1.72901e-10, 1: 9.93589e-06, 2: 1.97933e-05, 4: 4.01547e-05, 8: 7.98642e-05,
              16: 1.62443e-04, 47: 4.70857e-04, 63: 6.333e-04}
    assert {code: currents[code] for code in logged} == logged

    zero = logged[0]
    bits = [logged[2 ** bit] - zero for bit in range(5)]
    lsb = (logged[63] - zero) / 63                    # 633.2998 uA / 63 = 10.05238 uA
    # Code 48 turns bit 4 on and bits 0 to 3 off, so by superposition its step is
    # 162.4428 - (9.9357 + 19.7931 + 40.1545 + 79.8640) = 12.6954 uA.
    dnl = (bits[4] - sum(bits[:4])) / lsb - 1         # 12.6954 / 10.05238 - 1 = 0.26293
    inl = (logged[47] - zero) / lsb - 47              # 470.8568 / 10.05238 - 47 = -0.15966

    assert dnl == pytest.approx(0.2629, abs=1e-4)
    assert result["dnl_code"] == 48
    assert result["dnl_lsb"] == pytest.approx(dnl, abs=1e-3)
    assert result["lsb_ua"] == pytest.approx(lsb * 1e6, rel=1e-3)
    assert result["inl_code"] == 47
    assert result["inl_lsb"] == pytest.approx(abs(inl), abs=1e-3)
    assert result["monotonic"] == 1


def test_sample_phase_by_hand():
    phases = dac_post.read_points(SAMPLE.read_text(), "dac_phase", dac_post.PHASE_CODES)
    result = dac_post.phase_spread(phases)

    highest, lowest = -109.557, -109.911              # codes 16 and 1
    assert (max(phases), min(phases)) == (highest, lowest)
    assert result["phase_spread_deg"] == pytest.approx(highest - lowest, abs=1e-9)
    assert lowest < result["phase_mean_deg"] < highest


def test_sample_command_line():
    command = [sys.executable, "benches/dac_post.py", "linearity", "--log", "tests/cases/dac_tt_sample25.txt"]
    done = subprocess.run(command, cwd=SCRIPT.parents[1], capture_output=True, text=True)

    assert done.returncode == 0
    assert done.stderr == ""
    first = done.stdout.splitlines()[0]
    assert first.startswith("dnl_lsb = ")
    assert figures(done.stdout)["dnl_lsb"] == pytest.approx(0.2629, abs=1e-3)
    assert figures(done.stdout)["dnl_code"] == 48
