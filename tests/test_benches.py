import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from selmora import bench, benches
from selmora.bench import BenchError, code_sources, fill
from selmora.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches" / "laser_driver").glob("*.sp"))
FIGURE_LINE = re.compile(r"\s*[A-Za-z0-9_.]+\s*=\s*\S+")
CODES = {"w2": 21, "w3": -42}


# decks
@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_every_deck_fills(deck):
    text = fill(deck.read_text(), "header.spice", "cells.spice", CODES, {
        "TRAN_STEP": "5p", "TRAN_STOP": "200n", "TRAN_START": "100n", "TRAN_MAX": "5n", "RAMP_TIME": "1u",
        "NOISE_FREQUENCY": "200meg", "DEVICE_SAVES": "", "DEVICE_PRINTS": ""})
    assert text.startswith("* ")
    assert not re.search(r"\b(TRAN_[A-Z]+|RAMP_TIME|NOISE_FREQUENCY|DEVICE_[A-Z]+|W[23]BUS)\b", text)
    assert ".include header.spice" in text and ".include cells.spice" in text


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_every_deck_saves_what_it_reads_and_destroys_each_plot(deck):
    # A reset forgets the save list, and ngspice then keeps every vector of the block.
    lines = [line.strip() for line in deck.read_text().split(".control", 1)[1].splitlines()]
    analyses, saved = 0, False
    for line in lines:
        if line == "reset":
            saved = False
        elif line.startswith(("save ", "DEVICE_SAVES")):
            saved = True
        elif re.match(r"(op|tran|ac|noise)\b", line):
            analyses += 1
            assert saved or line.startswith("noise"), f"{line!r} runs with no save since the last reset"
    assert analyses
    assert lines.count("destroy all") == analyses


def test_codes_set_every_bit():
    text = fill("CODES\nALTER_CODES\n", "h", "n", CODES)
    # 21 is 010101 with the sign clear, -42 is 101010 with the sign set
    assert "alterparam w2b0 = 1\nalterparam w2b1 = 0" in text
    assert "alterparam w2b6 = 0" in text
    assert "alterparam w3b0 = 0\nalterparam w3b1 = 1" in text
    assert "alterparam w3b6 = 1" in text
    assert "Vw3b6 W3[6] VSS {vdd * w3b6}" in text


def test_supply_codes_follow_vdd():
    lines = code_sources(supply="VDD").splitlines()
    assert "Ew2b0 W2[0] VSS VDD VSS {w2b0}" in lines
    assert len([line for line in lines if line.startswith("E")]) == 14
    assert "SUPPLY_CODES" not in fill("SUPPLY_CODES\n", "h", "n", CODES)


def test_left_placeholder_fails():
    with pytest.raises(BenchError, match="placeholder"):
        fill("EXTRA\n", "h", "n", CODES, {"EXTRA": "ALTER_CODES"})


def test_unfilled_token_fails(monkeypatch, setting):
    monkeypatch.setattr(benches, "run_ngspice", lambda *arguments: pytest.fail("ngspice must not run"))
    with pytest.raises(BenchError, match="TRAN_STEP"):
        benches.run(setting, "twotone", CODES, {"TRAN_STOP": "200n", "TRAN_START": "100n"})


@pytest.mark.parametrize("line, fails", [
    ("Warning: Dynamic gmin stepping failed", False),
    ("Warning: True gmin stepping failed", False),
    ("Note: Source stepping completed", False),
    ("Warning: singular matrix:  check node xlaser.p", False),
    ("Warning: source stepping failed", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.4e-14", True),
    ("tran simulation(s) aborted", True),
    ("Error: unknown model nokit_nfet", True),
    ("Error on line 12 :", True),
    ("vector v(nokit) not available", True),
], ids=["dynamic_gmin", "true_gmin", "source_done", "singular_warning", "source_failed", "timestep", "aborted",
        "unknown_model", "line_error", "unknown_vector"])
def test_ngspice_failure_lines(line, fails):
    assert bench.failure(line) == fails


# benches on made-up records
@pytest.fixture
def setting(tmp_path):
    return {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"}


def write_wrdata(path, times, *vectors):
    columns = [column for values in vectors for column in (times, values)]
    path.write_text("\n".join(" ".join(f"{number: .12e}" for number in row) for row in zip(*columns)) + "\n")


def fake_run(monkeypatch, files, said=""):
    """Stands in for ngspice: writes the given records and returns the given output."""
    calls = []

    def run(setting, name, codes, tokens=None):
        calls.append((name, codes, tokens))
        for file, writer in files.items():
            writer(Path(setting["SIGNOFF_DIR"]) / file)
        return said(name) if callable(said) else said

    monkeypatch.setattr(benches, "run", run)
    return calls


def cosines(components, end, step=5e-12):
    times = np.arange(0, end + step / 2, step)
    values = sum(abs(size) * np.cos(2 * np.pi * frequency * times + np.angle(size))
                 for frequency, size in components.items())
    return times, values


def test_op_reports_the_larger_quiescent_current(monkeypatch, setting):
    transient = benches.TRANSIENTS["op"]
    times, current = cosines({0: 30e-3, 200e6: 12e-3}, transient.stop)
    for zero, coded in ((9.5, 9.1), (9.1, 9.5)):
        said = (f"zero_laser_ma = 30.1\nzero_iq_ma = {zero}\ncoded_laser_ma = 31.2\ncoded_iq_ma = {coded}\n")
        fake_run(monkeypatch, {"peak.txt": lambda path: write_wrdata(path, times, current)}, said)
        result = benches.op(setting, CODES)
        assert result["iq_ma"] == 9.5
        assert result["laser_bias_ma"] == 31.2
        assert result["laser_peak_ma"] == pytest.approx(42, rel=1e-4)


def test_op_fails_on_a_missing_point(monkeypatch, setting):
    fake_run(monkeypatch, {}, "zero_laser_ma = 30.1\nzero_iq_ma = 9\ncoded_laser_ma = 31.2\n")
    with pytest.raises(BenchError, match="coded_iq_ma"):
        benches.op(setting, CODES)


def test_ac_units(monkeypatch, setting):
    frequencies = np.logspace(5, 10, 251)
    gains = 0.04 / np.sqrt(1 + (frequencies / 400e6) ** 2)
    fake_run(monkeypatch, {"ac.txt": lambda path: write_wrdata(path, frequencies, gains)})
    result = benches.ac(setting, CODES)
    assert result["gain_ms"] == pytest.approx(40, rel=1e-6)
    assert result["bw_mhz"] == pytest.approx(400 * math.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert result["peaking_db"] == 0


def test_printed_peaking_of_a_resonant_response(monkeypatch, setting, capsys):
    # 40 mS through a second-order low pass of Q = 2 at 400 MHz, which peaks at 8 / sqrt(15) of its
    # low-frequency gain at sqrt(7 / 8) of 400 MHz
    top = 400e6 * math.sqrt(7 / 8)
    frequencies = np.sort(np.append(np.logspace(5, 10, 251), top))
    ratio = frequencies / 400e6
    gains = 0.04 / np.abs(1 - ratio ** 2 + 1j * ratio / 2)
    fake_run(monkeypatch, {"ac.txt": lambda path: write_wrdata(path, frequencies, gains)})
    for name, entry in setting.items():
        monkeypatch.setenv(name, entry)

    assert benches.main(["ac"]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["peaking_db"]) == pytest.approx(20 * math.log10(8 / math.sqrt(15)), abs=1e-4)
    assert float(printed["gain_ms"]) == pytest.approx(40, rel=1e-6)


def two_tone_files(coded_im3, end, scales=(100, 50)):
    """Optical records of the two runs, and laser currents of 30 mA plus optical / scale."""
    zero = {0: 1.4, 200e6: 0.3, 210e6: 0.3, 190e6: 3e-3, 220e6: 3e-3, 10e6: 1e-3, 410e6: 1e-3}
    coded = {**zero, 190e6: coded_im3, 220e6: coded_im3}
    times, optical_zero = cosines(zero, end)
    _, optical_coded = cosines(coded, end)
    return {
        "zero.txt": lambda path: write_wrdata(path, times, optical_zero, 0.03 + optical_zero / scales[0]),
        "coded.txt": lambda path: write_wrdata(path, times, optical_coded, 0.03 + optical_coded / scales[1]),
    }


@pytest.mark.parametrize("scales", [(100, 50), (50, 100)], ids=["coded_larger", "zero_larger"])
def test_twotone_figures_and_units(monkeypatch, setting, scales):
    transient = benches.TRANSIENTS["twotone"]
    im3 = 0.3e-3 * np.exp(1j * np.radians(12))
    fake_run(monkeypatch, two_tone_files(im3, transient.stop, scales))
    result = benches.twotone(setting, CODES)
    assert result["im3_supp_db"] == pytest.approx(20, abs=0.05)
    assert result["im2_supp_db"] == pytest.approx(0, abs=0.05)
    assert result["im3_zero_dbc"] == pytest.approx(-40, abs=0.05)
    assert result["im3_coded_dbc"] == pytest.approx(-60, abs=0.05)

    # 1.2 V peak to peak of optical tones; every component peaks at 0 ns, at 2.008 V in the
    # zero run and near 2.0026 V in the coded one
    assert result["imod_pp_ma"] == pytest.approx(1e3 * 1.2 / scales[1], rel=0.01)
    peak = max(0.03 + 2.008 / scales[0], 0.03 + 2.0026 / scales[1])
    assert result["laser_peak_ma"] == pytest.approx(1e3 * peak, rel=1e-4)
    error = np.degrees(np.angle(im3 - 3e-3) - np.angle(-3e-3))
    assert result["im3_phase_deg"] == pytest.approx((error + 180) % 360 - 180, abs=0.05)


@pytest.mark.parametrize("steps", [(0.012, 0.036), (0.036, 0.012)], ids=["coded_larger", "zero_larger"])
def test_twotone_repeat_error_is_the_larger_run(monkeypatch, setting, steps):
    # Each optical record steps up by its own amount when the record starts, so the record
    # differs from the period before it by exactly that step.
    transient = benches.TRANSIENTS["twotone"]
    files = two_tone_files(3e-3, transient.stop)
    spreads = []
    for name, step in zip(("zero.txt", "coded.txt"), steps):
        path = Path(setting["SIGNOFF_DIR"]) / name
        files[name](path)
        rows = np.loadtxt(path)
        inside = (rows[:, 0] >= transient.settle) & (rows[:, 0] < transient.stop)
        spreads.append(np.ptp(rows[inside, 1]))
        rows[:, 1] += np.where(rows[:, 0] >= transient.settle, step, 0)
        files[name] = lambda target, rows=rows: write_wrdata(target, rows[:, 0], rows[:, 1], rows[:, 3])
    fake_run(monkeypatch, files)

    result = benches.twotone(setting, {"w2": 0, "w3": 0})

    assert result["repeat_pct"] == pytest.approx(100 * 0.036 / spreads[steps.index(0.036)], rel=1e-3)


def test_twotone_at_zero_codes_leaves_out_the_phase(monkeypatch, setting, capsys):
    transient = benches.TRANSIENTS["twotone"]
    fake_run(monkeypatch, two_tone_files(3e-3, transient.stop))
    result = benches.twotone(setting, {"w2": 0, "w3": 0})
    assert "im3_phase_deg" not in result
    assert result["im3_supp_db"] == pytest.approx(0, abs=1e-9)
    assert "no phase" in capsys.readouterr().err


def test_ripple_units(monkeypatch, setting):
    transient = benches.TRANSIENTS["ripple"]
    times, current = cosines({0: 30e-3, 200e6: 10e-3, 10e6: 20e-6, 190e6: 50e-6, 210e6: 30e-6}, transient.stop)
    fake_run(monkeypatch, {"ripple.txt": lambda path: write_wrdata(path, times, current)})
    result = benches.ripple(setting, CODES)
    assert result["rejection_db"] == pytest.approx(20 * math.log10(10e-3 / 50e-6), abs=0.01)
    assert result["tone_ma"] == pytest.approx(10, rel=1e-3)
    assert result["spur_190_ua"] == pytest.approx(50, rel=1e-2)


@pytest.mark.parametrize("final, settles", [(30.9e-3, True), (28e-3, False)], ids=["near_bias", "wrong_current"])
def test_startup_prints_settle_only_near_the_op_bias(monkeypatch, setting, final, settles):
    times = np.linspace(0, 16e-6, 16001)
    supply = 3.3 * np.clip(times / 1e-6, 0, 1)
    current = final * (1 - np.exp(-np.clip(times - 2e-6, 0, None) / 1e-6))
    fake_run(monkeypatch, {"startup.txt": lambda path: write_wrdata(path, times, supply, current)}, "bias_ma = 30\n")
    result = benches.startup(setting, CODES)
    assert result["bias_ma"] == 30
    assert ("settle_us" in result) == settles
    if settles:
        assert result["settle_us"] == pytest.approx(2 + math.log(100) - 0.9, rel=1e-3)


NOISE_LISTING = """frequency = 2.0000000000e+08
inoise_spectrum = 7.1e-09
onoise.m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5 = 3.0000000000e-10
onoise.m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5.id = 2.9000000000e-10
onoise.m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5.1overf = 0.7000000000e-10
onoise.m.xdut.xb.msky130_fd_pr__nfet_g5v0d10v5 = nan
onoise.m.xdut.xb.msky130_fd_pr__nfet_g5v0d10v5.id = nan
onoise_r.xlaser.rseries = 4.0000000000e-10
onoise_r.xlaser.rseries_thermal = 4.0000000000e-10
onoise_spectrum = 4.9999990000e-10
"""


@pytest.mark.parametrize("current, fails", [("0.9e-9", False), ("1.1e-9", True)], ids=["leakage", "carries_current"])
def test_noise_leaves_out_only_switches_that_carry_nothing(monkeypatch, setting, current, fails):
    def said(name):
        return f"@m.xdut.xb.msky130_fd_pr__nfet_g5v0d10v5[id] = {current}\n" if name == "noise_check" else ""

    calls = fake_run(monkeypatch, {"noise.txt": lambda path: path.write_text(NOISE_LISTING)}, said)
    if fails:
        with pytest.raises(FigureError, match="cannot be trusted"):
            benches.noise(setting, CODES)
    else:
        result = benches.noise(setting, CODES)
        assert result["in_pa_rthz"] == pytest.approx(500, rel=1e-6)
        assert result["nan_devices"] == 1
        assert "save @m.xdut.xb.msky130_fd_pr__nfet_g5v0d10v5[id]" in calls[1][2]["DEVICE_SAVES"]


def test_noise_without_nan_runs_no_check(monkeypatch, setting):
    listing = NOISE_LISTING.replace("= nan", "= 0.0").replace("4.9999990000e-10", "5.0000000000e-10")
    calls = fake_run(monkeypatch, {"noise.txt": lambda path: path.write_text(listing)})
    assert benches.noise(setting, CODES)["in_pa_rthz"] == pytest.approx(500, rel=1e-6)
    assert [name for name, *_ in calls] == ["noise"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("onoise_spectrum = 4.9999990000e-10\n", ""), "no onoise_spectrum"),
    (lambda text: re.sub(r".*xa\..*\n", "", text), "some are missing"),
    (lambda text: text.replace("= 3.0000000000e-10", "= three"), "no number"),
    (lambda text: text + "garbled line\n", "not 'name = value'"),
    (lambda text: text.replace("4.9999990000e-10", "nan"), "total output noise"),
], ids=["no_total", "share_missing", "garbled_number", "garbled_line", "nan_total"])
def test_noise_refuses_a_bad_listing(monkeypatch, setting, change, message):
    fake_run(monkeypatch, {"noise.txt": lambda path: path.write_text(change(NOISE_LISTING))},
             "@m.xdut.xb.msky130_fd_pr__nfet_g5v0d10v5[id] = 0\n")
    with pytest.raises(FigureError, match=message):
        benches.noise(setting, CODES)


def test_noise_fails_when_the_current_is_not_printed(monkeypatch, setting):
    fake_run(monkeypatch, {"noise.txt": lambda path: path.write_text(NOISE_LISTING)})
    with pytest.raises(FigureError, match="not known"):
        benches.noise(setting, CODES)


# command
def command(arguments, environment):
    return subprocess.run([sys.executable, "-m", "selmora.benches", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=environment)


def test_unknown_bench_is_refused():
    done = command(["nobench"], {"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2
    assert not FIGURE_LINE.search(done.stdout)


def test_missing_setting_fails():
    done = command(["op"], {"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr
    assert done.stdout == ""


def test_failed_simulation_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    ports = "VDD VSS VSSA INP INN OUT " + " ".join(f"W{w}[{bit}]" for w in (2, 3) for bit in range(7))
    netlist.write_text(f".subckt laser_driver {ports}\nXM1 OUT INP VSS VSS nokit_nfet W=1 L=1\n.ends\n")
    environment = {"PATH": shutil.which("ngspice").rsplit("/", 1)[0] + ":/usr/bin:/bin", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"}
    done = command(["op"], environment)
    assert done.returncode == 1
    assert "ngspice failed" in done.stderr
    assert not FIGURE_LINE.search(done.stdout)


def codes_seen(monkeypatch, setting, codes_file):
    """Runs a stand-in op bench that prints the codes it was given, with SELMORA_CODES set."""
    for name, entry in setting.items():
        monkeypatch.setenv(name, entry)
    monkeypatch.setenv("SELMORA_CODES", str(codes_file))
    monkeypatch.setitem(benches.BENCHES, "op", lambda setting, codes: {"w2": codes["w2"], "w3": codes["w3"]})
    return benches.main(["op"])


def test_command_takes_the_codes_of_selmora_codes(monkeypatch, setting, capsys):
    assert codes_seen(monkeypatch, setting, ROOT / "tests" / "cases" / "bench_codes_edges.toml") == 0
    assert capsys.readouterr().out == "w2 = 63\nw3 = -63\n"


@pytest.mark.parametrize("codes_file, message", [
    ("nothing.toml", "cannot read the trim codes in .*nothing.toml"),
    ("bench_codes_broken.toml", "cannot read the trim codes in .*bench_codes_broken.toml"),
], ids=["missing", "garbled"])
def test_command_fails_on_a_bad_selmora_codes(monkeypatch, setting, capsys, codes_file, message):
    assert codes_seen(monkeypatch, setting, ROOT / "tests" / "cases" / codes_file) == 1
    said = capsys.readouterr()
    assert said.out == ""
    assert re.search(message, said.err) and "=" not in said.err


def test_command_names_the_selmora_codes_without_the_corner(monkeypatch, setting, capsys):
    setting = {**setting, "SIGNOFF_CORNER": "ff_cold"}
    assert codes_seen(monkeypatch, setting, ROOT / "tests" / "cases" / "bench_codes_edges.toml") == 1
    assert "bench_codes_edges.toml has no codes for corner ff_cold" in capsys.readouterr().err


# on the block, through signoff's header at tt
@pytest.fixture(scope="module")
def block_run(tmp_path_factory):
    from selmora.build import build

    folder = tmp_path_factory.mktemp("block")
    build(folder / "cells", ["laser_driver"])
    text = (ROOT / "signoff" / "laser_driver.toml").read_text()
    text, count = re.subn(r'(?m)^(schematic|layout) = "build/cells/', rf'\1 = "{folder}/cells/', text)
    assert count == 3
    config = folder / "laser_driver.toml"
    config.write_text(text)
    done = subprocess.run(["signoff", "sim", str(config), "op", "ac", "--corner", "tt", "--schematic", "--out",
                           str(folder / "out")], cwd=ROOT, capture_output=True, text=True)

    # a row missed on the schematic exits 1 too, so we ask for the figures themselves
    assert done.returncode in (0, 1), done.stdout + done.stderr
    assert "gave no value" not in done.stdout + done.stderr

    printed = {}
    for bench_name in ("op", "ac"):
        log = (folder / "out" / "spec" / bench_name / "tt" / "command.log").read_text()
        printed[bench_name] = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return printed


def test_op_on_the_block(block_run):
    op = block_run["op"]
    assert 1 < op["laser_bias_ma"] < op["laser_peak_ma"] < 200
    assert 0 < op["iq_ma"] < 100


def test_ac_on_the_block(block_run):
    ac = block_run["ac"]
    assert set(ac) == {"bw_mhz", "gain_ms", "peaking_db"}
    assert 1 < ac["gain_ms"] < 1000
    assert 10 < ac["bw_mhz"] < 10000


@pytest.mark.parametrize("value", [float("inf"), float("nan")], ids=["inf", "nan"])
def test_figure_that_is_not_finite_fails(monkeypatch, setting, capsys, value):
    for name, entry in setting.items():
        monkeypatch.setenv(name, entry)
    monkeypatch.setitem(benches.BENCHES, "op", lambda setting, codes: {"iq_ma": 9.0, "laser_bias_ma": value})
    assert benches.main(["op"]) == 1
    said = capsys.readouterr()
    assert said.out == ""
    assert "laser_bias_ma" in said.err and "=" not in said.err
