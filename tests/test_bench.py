import subprocess
from pathlib import Path

import pytest

from selmora import bench
from selmora.bench import BenchError, echoed, load_codes

CASES = Path(__file__).parent / "cases"
EDGES = CASES / "bench_codes_edges.toml"


# trim codes
def test_codes_at_the_range_ends_are_read():
    assert load_codes(EDGES) == {"tt": {"w2": 63, "w3": -63}, "ss_hot": {"w2": -63, "w3": 63}}


@pytest.mark.parametrize("path, message", [
    (CASES / "bench_codes_broken.toml", "cannot read the trim codes"),
    (CASES / "bench_codes_no_corner.toml", r"no \[corner.NAME\] tables"),
    (CASES / "bench_codes_corner_not_table.toml", "corner tt is not a table"),
], ids=["broken_toml", "no_corner", "corner_not_table"])
def test_unreadable_codes_fail(path, message):
    with pytest.raises(BenchError, match=message):
        load_codes(path)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the trim codes in .*codes.toml"):
        load_codes(tmp_path / "codes.toml")


def test_empty_corner_table_fails(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("[corner]\n")

    with pytest.raises(BenchError, match=r"no \[corner.NAME\] tables"):
        load_codes(path)


@pytest.mark.parametrize("value, shown", [
    ("64", "64"), ("-64", "-64"), ("1.5", "1.5"), ("true", "True"), ('"7"', "'7'"),
], ids=["64", "minus_64", "fraction", "boolean", "string"])
def test_code_outside_the_range_fails(tmp_path, value, shown):
    path = tmp_path / "codes.toml"
    path.write_text(EDGES.read_text().replace("w3 = -63", f"w3 = {value}", 1))

    with pytest.raises(BenchError, match=f"corner tt w3 must be a whole number from -63 to 63, not {shown}$"):
        load_codes(path)


def test_missing_code_fails(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text(EDGES.read_text().replace("w2 = -63\n", "", 1))

    with pytest.raises(BenchError, match="corner ss_hot w2 must be a whole number from -63 to 63, not None"):
        load_codes(path)


# codes file of the command benches
def test_codes_default_to_the_trim_codes(monkeypatch):
    monkeypatch.delenv("SELMORA_CODES", raising=False)
    assert bench.codes_path() == Path(__file__).resolve().parents[1] / "trim" / "codes.toml"
    assert load_codes() == load_codes(bench.CODES)


def test_codes_follow_selmora_codes(monkeypatch):
    monkeypatch.setenv("SELMORA_CODES", str(EDGES))
    assert load_codes() == {"tt": {"w2": 63, "w3": -63}, "ss_hot": {"w2": -63, "w3": 63}}


@pytest.mark.parametrize("name, message", [
    ("nothing.toml", "cannot read the trim codes in .*nothing.toml: .*No such file"),
    ("bench_codes_broken.toml", "cannot read the trim codes in .*bench_codes_broken.toml: "),
    ("bench_codes_no_corner.toml", r"bench_codes_no_corner.toml has no \[corner.NAME\] tables"),
], ids=["missing", "garbled", "no_corner"])
def test_bad_selmora_codes_fail_as_the_default_does(monkeypatch, name, message):
    monkeypatch.setenv("SELMORA_CODES", str(CASES / name))
    with pytest.raises(BenchError, match=message):
        load_codes()

    monkeypatch.delenv("SELMORA_CODES")
    monkeypatch.setattr(bench, "CODES", CASES / name)
    with pytest.raises(BenchError, match=message):
        load_codes()


@pytest.mark.parametrize("value", ["", "  "], ids=["empty", "blank"])
def test_empty_selmora_codes_fail(monkeypatch, value):
    monkeypatch.setenv("SELMORA_CODES", value)
    with pytest.raises(BenchError, match="SELMORA_CODES is set but empty"):
        load_codes()


# echoed points
POINTS = ("zero_iq_ma", "coded_iq_ma")


def test_echoed_points_are_read():
    said = "Circuit: op\n  zero_iq_ma = 9.1  \nother_ma = 3\ncoded_iq_ma = 9.5e0\n"

    assert echoed(said, POINTS) == {"zero_iq_ma": 9.1, "coded_iq_ma": 9.5}


@pytest.mark.parametrize("said, message", [
    ("zero_iq_ma = 9.1\ncoded_iq_ma = 9.5\nzero_iq_ma = 9.1\n", "zero_iq_ma is printed twice"),
    ("zero_iq_ma = 9.1\ncoded_iq_ma = 9,5\n", "coded_iq_ma is not a number: '9,5'"),
    ("zero_iq_ma = 9.1\n", "printed no coded_iq_ma"),
    ("zero_iq_ma = 9.1\ncoded_iq_ma = 9.5 mA\n", "printed no coded_iq_ma"),
    ("", "printed no zero_iq_ma, coded_iq_ma"),
], ids=["twice", "garbled", "missing", "trailing_unit", "nothing"])
def test_bad_echo_fails(said, message):
    with pytest.raises(BenchError, match=message):
        echoed(said, POINTS)


# ngspice's output
def stub_ngspice(monkeypatch, said, returncode=0):
    monkeypatch.setattr(bench.shutil, "which", lambda name: "/usr/bin/ngspice")
    monkeypatch.setattr(bench.subprocess, "run", lambda command, **options: subprocess.CompletedProcess(
        command, returncode, said, ""))


def test_clean_run_is_taken(monkeypatch, tmp_path):
    said = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nzero_iq_ma = 9.1\n"
    stub_ngspice(monkeypatch, said)

    assert bench.run_ngspice(tmp_path, "op.sp", "* op\n.end\n") == said
    assert (tmp_path / "op.out").read_text() == said


@pytest.mark.parametrize("said, returncode", [
    ("Warning: source stepping failed\nzero_iq_ma = 9.1\n", 0),
    ("Warning: source stepping failed\nNote: Transient op started\ntran simulation(s) aborted\n", 0),
    ("zero_iq_ma = 9.1\n", 1),
], ids=["source_stepping_alone", "transient_op_aborted", "exit_code"])
def test_failed_run_is_refused(monkeypatch, tmp_path, said, returncode):
    stub_ngspice(monkeypatch, said, returncode)

    with pytest.raises(BenchError, match="ngspice failed"):
        bench.run_ngspice(tmp_path, "op.sp", "* op\n.end\n")


@pytest.mark.xfail(strict=True, reason="selmora:miss:bench_source_stepping selmora.bench treats 'source stepping "
                                       "failed' as a failed run even when the transient op then finds the "
                                       "operating point")
def test_source_stepping_rescued_by_the_transient_op_is_taken(monkeypatch, tmp_path):
    said = ("Warning: source stepping failed\nNote: Transient op started\n"
            "Note: Transient op finished successfully\nzero_iq_ma = 9.1\n")
    stub_ngspice(monkeypatch, said)

    assert bench.run_ngspice(tmp_path, "op.sp", "* op\n.end\n") == said
