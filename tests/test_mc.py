import csv
import json
import shutil
from pathlib import Path

import pytest

from selmora import mc
from selmora.mc import McError, Sample

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mc"
REAL_LOGS = {f"tt sample {seed}": (CASES / f"tt_sample_{seed}.txt").read_text() for seed in (1, 2, 3)}


def mc_rows(text):
    return [row for row in csv.reader(text.splitlines()) if row and row[0] == mc.ROW]


def lay_out(folder, values, logs=None):
    """A signoff sim output folder: values.csv from a case, and each sample's command.log.

    Without logs, every sample of the case gets a log that prints its value and a modulation current.
    """
    text = (CASES / values).read_text() if isinstance(values, str) else "\n".join(values) + "\n"
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(text)
    if logs is None:
        logs = {row[1]: f"im3_supp_db = {row[2]}\nimod_pp_ma = 29.2\n" for row in mc_rows(text) if len(row) > 2}
    for name, log in logs.items():
        sample = mc.sample_folder(folder, name)
        sample.mkdir(parents=True, exist_ok=True)
        (sample / "command.log").write_text(log)
    return folder


# the committed run
def test_real_run(tmp_path):
    samples, kind = mc.collect(lay_out(tmp_path, "values.csv", REAL_LOGS), 3)
    assert kind == "schematic"
    assert [(sample.name, sample.seed) for sample in samples] == [(f"tt sample {seed}", seed) for seed in (1, 2, 3)]
    summary = mc.summarize(samples, 10.0)
    assert summary["worst"].name == "tt sample 1"
    assert summary["worst"].im3_db == 19.299
    assert summary["greatest"] == 29.5889
    assert summary["mean"] == pytest.approx((19.299 + 29.5889 + 25.6028) / 3)
    assert summary["stdev"] == pytest.approx(5.19, abs=0.01)
    assert summary["below"] == 0
    assert summary["imod_least"].imod_ma == 29.0939
    assert summary["histogram"] == [(18, 1), (20, 0), (22, 0), (24, 1), (26, 0), (28, 1)]


# limit
def test_just_under_the_limit_counts_and_just_over_does_not(tmp_path):
    samples, _ = mc.collect(lay_out(tmp_path, "margin.csv"), 4)
    summary = mc.summarize(samples, 10.0)
    assert summary["below"] == 1
    assert summary["worst"].name == "tt sample 2"
    assert summary["worst"].im3_db == 9.999
    assert summary["histogram"][:2] == [(8, 1), (10, 1)]


def test_exactly_the_limit_is_not_below():
    samples = [Sample("tt sample 1", 1, 10.0), Sample("tt sample 2", 2, 30.0)]
    assert mc.summarize(samples, 10.0)["below"] == 0


@pytest.mark.parametrize("reverse", [False, True], ids=["larger_first", "smaller_first"])
def test_worst_in_both_orders(tmp_path, reverse):
    lines = (CASES / "pair.csv").read_text().splitlines()
    body = lines[1:][::-1] if reverse else lines[1:]
    logs = {"tt sample 1": "im3_supp_db = 15.0\nimod_pp_ma = 28.0\n",
            "tt sample 2": "im3_supp_db = 12.0\nimod_pp_ma = 29.0\n"}
    samples, _ = mc.collect(lay_out(tmp_path, [lines[0], *body], logs), 2)
    summary = mc.summarize(samples, 10.0)
    assert (summary["worst"].name, summary["worst"].im3_db) == ("tt sample 2", 12.0)
    assert summary["greatest"] == 15.0
    assert (summary["imod_least"].name, summary["imod_least"].imod_ma) == ("tt sample 1", 28.0)


@pytest.mark.parametrize("values", [[12.0, 15.0], [15.0, 12.0]], ids=["smaller_first", "larger_first"])
def test_worst_of_samples_in_both_orders(values):
    samples = [Sample(f"tt sample {seed}", seed, value, 30.0 - value) for seed, value in enumerate(values, 1)]
    summary = mc.summarize(samples, 10.0)
    assert summary["worst"].im3_db == 12.0
    assert summary["greatest"] == 15.0
    assert summary["imod_least"].imod_ma == 15.0


def test_histogram_bins_on_even_edges():
    assert mc.histogram([9.999, 10.0, 11.999, 12.0]) == [(8, 1), (10, 2), (12, 1)]
    assert mc.histogram([-0.5, 3.0]) == [(-2, 1), (0, 0), (2, 1)]


# missing and garbled inputs
def test_missing_values_file_fails(tmp_path):
    with pytest.raises(McError, match="values.csv is not there"):
        mc.collect(tmp_path, 3)


def test_missing_sample_log_fails(tmp_path):
    logs = {name: log for name, log in REAL_LOGS.items() if name != "tt sample 2"}
    with pytest.raises(McError, match="tt_sample_2/command.log is not there"):
        mc.collect(lay_out(tmp_path, "values.csv", logs), 3)


@pytest.mark.parametrize("case, message", [
    ("short_line.csv", "line 3 has 4 fields"),
    ("bad_number.csv", "'29.58x9', which is not a number"),
    ("bad_where.csv", "'tt sampel 2' is not a sample of tt"),
    ("wrong_columns.csv", "does not begin with the columns"),
    ("twice.csv", "tt sample 1 appears twice"),
    ("mixed_netlists.csv", "different netlists"),
])
def test_garbled_values_fail(tmp_path, case, message):
    with pytest.raises(McError, match=message):
        mc.collect(lay_out(tmp_path, case, {}), 3)


@pytest.mark.parametrize("log, message", [
    ("im3_supp_db = 29.58x9\nimod_pp_ma = 29.2\n", "im3_supp_db = '29.58x9' is not a number"),
    ("im3_supp_db = 29.5889\nimod_pp_ma = nan\n", "imod_pp_ma is nan, not a finite number"),
], ids=["im3_not_a_number", "imod_nan"])
def test_garbled_log_line_fails(tmp_path, log, message):
    logs = dict(REAL_LOGS, **{"tt sample 2": log})
    with pytest.raises(McError, match=f"tt_sample_2/command.log: {message}"):
        mc.collect(lay_out(tmp_path, "values.csv", logs), 3)


@pytest.mark.parametrize("case, message", [
    ("no_value.csv", "tt sample 2 has no value"),
    ("nan.csv", "tt sample 2 is nan, not a finite number"),
    ("inf.csv", "tt sample 2 is -inf, not a finite number"),
])
def test_missing_or_non_finite_value_fails(tmp_path, case, message):
    with pytest.raises(McError, match=message):
        mc.collect(lay_out(tmp_path, case, REAL_LOGS), 3)


def test_fewer_samples_than_asked_fail(tmp_path):
    with pytest.raises(McError, match="only 2 of the 3 samples"):
        mc.collect(lay_out(tmp_path, "fewer.csv"), 3)


def test_more_samples_than_asked_fail(tmp_path):
    with pytest.raises(McError, match="more than the 2 asked for"):
        mc.collect(lay_out(tmp_path, "values.csv", REAL_LOGS), 2)


def test_failed_sample_is_named(tmp_path):
    # A sample that printed nothing makes signoff leave the whole row out of values.csv.
    logs = dict(REAL_LOGS, **{"tt sample 2": (CASES / "failed_sample.txt").read_text()})
    with pytest.raises(McError, match=r"1 of 3 samples gave no im3_supp_db: .*tt_sample_2/command.log"):
        mc.collect(lay_out(tmp_path, "failed.csv", logs), 3)


def test_log_that_disagrees_with_values_fails(tmp_path):
    logs = dict(REAL_LOGS, **{"tt sample 3": "im3_supp_db = 25.6\nimod_pp_ma = 29.6\n"})
    with pytest.raises(McError, match="tt_sample_3/command.log gives im3_supp_db = 25.6"):
        mc.collect(lay_out(tmp_path, "values.csv", logs), 3)


def test_modulation_current_in_some_samples_only_fails(tmp_path):
    logs = dict(REAL_LOGS, **{"tt sample 3": "im3_supp_db = 25.6028\n"})
    with pytest.raises(McError, match="1 of 3 samples printed no imod_pp_ma"):
        mc.collect(lay_out(tmp_path, "values.csv", logs), 3)


def test_no_modulation_current_at_all_is_left_out(tmp_path):
    samples, _ = mc.collect(lay_out(tmp_path, "pair.csv", {"tt sample 1": "im3_supp_db = 15.0\n",
                                                           "tt sample 2": "im3_supp_db = 12.0\n"}), 2)
    assert "imod_least" not in mc.summarize(samples, 10.0)


def test_row_limits():
    assert mc.row_limits() == (10.0, 30)
    with pytest.raises(McError, match="has no row im3_suppression_mc"):
        mc.row_limits(CASES / "limits_without_row.toml")


def test_row_limits_come_from_the_mismatch_row_only():
    # the file's im3_suppression row comes first, with min 10 and 5 samples
    assert mc.row_limits(CASES.parent / "mc_limits_good.toml") == (12.5, 40)


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read the limits in"),
    ("no_min", "has no finite numeric min"),
    ("text_min", "has no finite numeric min"),
    ("true_min", "has no finite numeric min"),
    ("nan_min", "has no finite numeric min"),
    ("no_samples", "has no whole number of samples"),
    ("fractional_samples", "has no whole number of samples"),
    ("one_sample", "has no whole number of samples"),
])
def test_garbled_limits_fail(case, message):
    with pytest.raises(McError, match=message):
        mc.row_limits(CASES.parent / f"mc_limits_{case}.toml")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(McError, match="cannot read the limits in .*none.toml"):
        mc.row_limits(tmp_path / "none.toml")


# command line
@pytest.fixture
def setup(tmp_path):
    netlist = tmp_path / "laser_driver.spice"
    netlist.write_text("* laser_driver\n.subckt laser_driver VDD VSS\n.ends laser_driver\n")
    codes = tmp_path / "codes.toml"
    shutil.copyfile(CASES / "codes.toml", codes)
    files = ["--start", str(tmp_path / "mc_start.json"), "--netlist", str(netlist), "--codes", str(codes)]
    run = lay_out(tmp_path / "run", "margin.csv")
    report = tmp_path / "mc.md"
    return {"netlist": netlist, "codes": codes, "files": files, "report": report,
            "report_arguments": ["report", "--run", str(run), "--report", str(report), *files]}


def test_report_of_a_run_with_a_miss_exits_zero(setup, capsys):
    assert mc.main(["start", "--samples", "4", *setup["files"]]) == 0
    start = json.loads(Path(setup["files"][1]).read_text())
    assert start["codes"] == {"w2": -16, "w3": -18}
    assert start["samples"] == 4

    assert mc.main(setup["report_arguments"]) == 0
    text = setup["report"].read_text()
    first = text.splitlines()[0]
    assert first.startswith("Generated by `make mc` from ")
    assert f"(sha256 {start['digest']}) at commit {start['commit']}" in first
    assert "W2 = -16 and W3 = -18" in first and "over 4 mismatch samples" in first
    assert "| Worst sample | tt sample 2 (seed 2) |" in text
    assert "| Samples below 10 dB | 1 |" in text
    assert "| 8 to 10 (below the limit) | 1 |" in text
    assert "1 of 4 samples fall below 10 dB" in text
    assert "| Samples below 10 dB | 1 |" in capsys.readouterr().out


def test_report_needs_the_start_record(setup):
    assert mc.main(setup["report_arguments"]) == 1
    assert not setup["report"].exists()


def test_changed_netlist_fails(setup, capsys):
    assert mc.main(["start", "--samples", "4", *setup["files"]]) == 0
    setup["netlist"].write_text(setup["netlist"].read_text() + "* rebuilt\n")
    assert mc.main(setup["report_arguments"]) == 1
    assert "changed during the run" in capsys.readouterr().err


def test_changed_codes_fail(setup, capsys):
    assert mc.main(["start", "--samples", "4", *setup["files"]]) == 0
    setup["codes"].write_text(setup["codes"].read_text().replace("w3 = -18", "w3 = -19"))
    assert mc.main(setup["report_arguments"]) == 1
    assert "tt codes" in capsys.readouterr().err


def test_samples_asked_must_match_the_run(setup, capsys):
    assert mc.main(["start", "--samples", "5", *setup["files"]]) == 0
    assert mc.main(setup["report_arguments"]) == 1
    assert "only 4 of the 5 samples" in capsys.readouterr().err
