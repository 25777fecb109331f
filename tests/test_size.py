import math
import tomllib

import pytest

from selmora import size, trim

BOUNDS = {
    "modulation_current": (20, None),
    "bandwidth": (250, None),
    "im3_suppression": (10, None),
    "ripple_rejection": (40, None),
    "quiescent_current": (None, 12),
    "laser_bias": (24, 36),
}


def figures(**changes):
    values = {"imod_pp_ma": 25.0, "bw_mhz": 500.0, "im3_supp_db": 20.0, "rejection_db": 45.0, "iq_ma": 9.0,
              "laser_bias_ma": 30.0, "w2": 0, "w3": 0}
    values.update(changes)
    return values


# margins
def test_margin_just_past_each_limit():
    assert size.margin(19.99, 20, None) < 0 < size.margin(20.01, 20, None)
    assert size.margin(12.01, None, 12) < 0 < size.margin(11.99, None, 12)
    assert size.margin(36.01, 24, 36) < 0 < size.margin(35.99, 24, 36)
    assert size.margin(23.99, 24, 36) < 0 < size.margin(24.01, 24, 36)


def test_margin_is_normalised():
    assert size.margin(30, 20, None) == pytest.approx(0.5)
    assert size.margin(9, None, 12) == pytest.approx(0.25)
    assert size.margin(30, 24, 36) == pytest.approx(min(6 / 24, 6 / 36))


def test_margin_fails_on_nan_and_on_no_bounds():
    with pytest.raises(size.SizeError):
        size.margin(math.nan, 20, None)
    with pytest.raises(size.SizeError):
        size.margin(math.inf, 20, None)
    with pytest.raises(size.SizeError):
        size.margin(3, None, None)


def test_worst_picks_the_smaller_in_both_orders():
    low = figures(rejection_db=30.0)
    high = figures(rejection_db=35.0)
    for results in ({"a": low, "b": high}, {"b": high, "a": low}):
        margin, row, corner = size.worst(results, BOUNDS)
        assert (row, corner) == ("ripple_rejection", "a")
        assert margin == pytest.approx(-0.25)


def test_worst_picks_the_row_with_the_smaller_margin():
    results = {"a": figures(laser_bias_ma=37.0, rejection_db=44.0)}
    assert size.worst(results, BOUNDS)[1] == "laser_bias"
    results = {"a": figures(laser_bias_ma=35.0, rejection_db=38.0)}
    assert size.worst(results, BOUNDS)[1] == "ripple_rejection"


def test_worst_fails_on_a_missing_figure_or_no_corner():
    values = figures()
    del values["bw_mhz"]
    with pytest.raises(size.SizeError):
        size.worst({"a": values}, BOUNDS)
    with pytest.raises(size.SizeError):
        size.worst({}, BOUNDS)


def test_score_takes_the_larger_quiescent_current():
    results = {"a": figures(iq_ma=6.0), "b": figures(iq_ma=10.0)}
    assert size.score(results, BOUNDS) == pytest.approx(size.worst(results, BOUNDS)[0] - size.IQ_WEIGHT * 10 / 12)


def test_limits_come_from_the_configuration():
    found = size.limits()
    assert found["laser_bias"] == (24, 36)
    assert found["quiescent_current"] == (None, 12)
    assert found["ripple_rejection"] == (40, None)


def test_limits_fail_on_a_missing_row(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "bandwidth"\nfigure = "ac.bw_mhz"\nmin = 250\n')
    with pytest.raises(size.SizeError):
        size.limits(config)


def test_limits_fail_on_a_garbled_file(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("[[spec]\nname =")
    with pytest.raises(size.SizeError):
        size.limits(config)


# search space
def hand():
    return size.read_tables(size.HAND)


def test_hand_values_lie_on_their_grids():
    values = size.hand_values(hand())
    assert set(values) == {variable.name for variable in size.VARIABLES}
    assert size.sized(hand(), values) == hand()


def test_hand_value_off_the_grid_fails():
    tables = hand()
    tables["linear"]["fold"] = [5.0, 0.55, 16]
    with pytest.raises(size.SizeError):
        size.hand_values(tables)
    tables["linear"]["fold"] = [5.0, 1.5, 16]
    with pytest.raises(size.SizeError):
        size.hand_values(tables)


def test_hand_value_missing_fails():
    tables = hand()
    del tables["linear"]["fold"]
    with pytest.raises(size.SizeError):
        size.hand_values(tables)


def test_length_scales_the_fingers_and_fingers_carry_their_follower():
    values = {**size.hand_values(hand()), "fold_length": 1.0, "bias_source_fingers": 132}
    tables = size.sized(hand(), values)
    assert tables["linear"]["fold"] == [5.0, 1.0, 32]
    assert tables["linear"]["bias_source"] == [5.0, 0.5, 132]
    assert tables["linear"]["bias_cascode"] == [5.0, 0.5, round(46 * 132 / 120)]
    assert hand()["linear"]["fold"] == [5.0, 0.5, 16]


def test_capacitor_and_resistor_sizes():
    values = {**size.hand_values(hand()), "delay_capacitor_side": 15.5, "reference_resistor_length": 12.75}
    tables = size.sized(hand(), values)
    assert tables["linear"]["delay_capacitor"] == [15.5, 15.5, 1]
    assert tables["bias"]["reference_resistor"] == [1.0, 12.75]


def test_a_missing_value_fails():
    values = size.hand_values(hand())
    del values["helper_length"]
    with pytest.raises(size.SizeError):
        size.sized(hand(), values)


def test_a_size_below_the_rules_fails_to_build(tmp_path):
    tables = hand()
    tables["linear"]["degeneration"] = [10.0, 0.3]
    with pytest.raises(size.SizeError):
        size.write_netlist(tables, tmp_path)


# the written file
def test_render_keeps_unchanged_lines_and_rewrites_changed_ones():
    text = size.HAND.read_text()
    values = {**size.hand_values(hand()), "fold_length": 0.7}
    tables = size.sized(hand(), values)
    written = size.render(text, tables, ["# generated"])
    assert written.startswith("# generated\n")
    assert tomllib.loads(written) == tables
    assert "fold = [5.0, 0.7, 22]\n" in written
    assert "pair = [5.0, 1.0, 80]\n" in written
    assert "# Vsg reference device, about 9 uA/um" in written


def test_render_fails_when_a_key_is_not_in_the_text():
    text = size.HAND.read_text().replace("fold = [5.0, 0.5, 16]", "")
    values = {**size.hand_values(hand()), "fold_length": 0.7}
    with pytest.raises(size.SizeError):
        size.render(text, size.sized(hand(), values), ["# generated"])


# the trial's codes
def run(codes, im3, im2):
    phasors = {"im3_low": im3, "im3_high": im3 * 1.02, "im2_low": im2, "im2_high": im2 * 0.98}
    return trim.Run(codes, phasors, ((), ()))


def test_straight_fit_finds_the_code_that_cancels():
    zero = run({"w2": 0, "w3": 0}, 1e-3 + 0j, 2e-3 + 0j)
    coded = run({"w2": 32, "w3": 32}, 1e-3 - 32 * 5e-5, 2e-3 + 32 * 1e-4)
    models = size.straight_fit(zero, coded)
    assert models["w3"]["im3_low"].own == pytest.approx(-5e-5)
    codes = trim.solve(models)
    assert codes == {"w3": 20, "w2": -20}


def test_straight_fit_fails_without_a_step():
    zero = run({"w2": 0, "w3": 0}, 1e-3, 2e-3)
    same = run({"w2": 0, "w3": 0}, 1e-3, 2e-3)
    with pytest.raises(size.SizeError):
        size.straight_fit(zero, same)
    shifted = run({"w2": 4, "w3": 0}, 1e-3, 2e-3)
    with pytest.raises(size.SizeError):
        size.straight_fit(shifted, run({"w2": 32, "w3": 32}, 1e-3, 2e-3))


# running ngspice through spicelib
def test_spicelib_run_reads_a_good_deck(tmp_path):
    said = size.spicelib_run(tmp_path, "good.sp", "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                                                   "echo \"value = $&v(a)\"\n.endc\n.end\n")
    assert "value = 1" in said


def test_spicelib_run_fails_on_an_error(tmp_path):
    with pytest.raises(size.SizeError):
        size.spicelib_run(tmp_path, "bad.sp", "* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nonesuch)\n"
                                               ".endc\n.end\n")


def test_command_line_rejects_a_zero_count(tmp_path):
    assert size.main(["--trials", "0", "--work", str(tmp_path / "work")]) == 1


def test_a_flat_square_code_stays_at_zero_and_a_flat_cube_code_fails():
    zero = run({"w2": 0, "w3": 0}, 1e-3 + 0j, 2e-3 + 0j)
    coded = run({"w2": 32, "w3": 32}, 1e-3 - 32 * 5e-5, 2e-3 + 1e-6)
    codes, flat = size.trial_codes(size.straight_fit(zero, coded))
    assert codes == {"w3": 20, "w2": 0} and flat == 1
    coded = run({"w2": 32, "w3": 32}, 1e-3 + 1e-7, 2e-3 + 32 * 1e-4)
    with pytest.raises(trim.TrimError):
        size.trial_codes(size.straight_fit(zero, coded))


# centring
def test_centring_puts_the_bias_deepest_in_its_window():
    biases = {"a": 21.0, "b": 30.0}
    count = size.centre_fingers(biases, 112, BOUNDS)
    scaled = [bias * count / 112 for bias in biases.values()]
    assert 24 <= min(scaled) and max(scaled) <= 36
    for other in (count - 1, count + 1):
        worse = min(size.margin(bias * other / 112, 24, 36) for bias in biases.values())
        assert worse <= min(size.margin(value, 24, 36) for value in scaled)


@pytest.mark.parametrize("swap", [False, True], ids=["low_first", "high_first"])
def test_centring_takes_the_worse_corner_in_both_orders(swap):
    biases = {"low": 22.0, "high": 30.0}
    if swap:
        biases = dict(reversed(list(biases.items())))
    count = size.centre_fingers(biases, 100, BOUNDS)
    assert count == 114     # 25.08 and 34.2 mA; at 115 the high side would have the smaller margin


def test_centring_stays_within_a_quarter_of_the_present_count():
    assert size.centre_fingers({"a": 12.0}, 100, BOUNDS) == 125
    assert size.centre_fingers({"a": 60.0}, 100, BOUNDS) == 75


def test_centring_fails_without_biases():
    with pytest.raises(size.SizeError):
        size.centre_fingers({}, 100, BOUNDS)


def test_centred_fingers_carry_the_cascode():
    tables = size.with_fingers(hand(), 131)
    assert tables["linear"]["bias_source"] == [5.0, 0.5, 131]
    assert tables["linear"]["bias_cascode"] == [5.0, 0.5, round(46 * 131 / 120)]
    assert hand()["linear"]["bias_source"] == [5.0, 0.5, 120]


def test_centring_tie_goes_to_the_count_nearer_the_present_one():
    # 27 mA at 6 fingers and 31.5 mA at 7 are both exactly 0.125 inside the window
    assert size.centre_fingers({"a": 36.0}, 8, BOUNDS) == 7


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")], ids=["low_first", "high_first"])
def test_bias_margin_is_the_least_over_the_corners(order):
    biases = {"low": 25.0, "high": 35.0}     # 1/24 above the floor, 1/36 below the ceiling
    results = {corner: figures(laser_bias_ma=biases[corner]) for corner in order}
    assert size.bias_margin(results, BOUNDS) == pytest.approx(1 / 36)


def test_bias_margin_fails_without_a_bias():
    with pytest.raises(size.SizeError):
        size.bias_margin({}, BOUNDS)
    values = figures()
    del values["laser_bias_ma"]
    with pytest.raises(size.SizeError, match="b has no laser_bias_ma"):
        size.bias_margin({"a": figures(), "b": values}, BOUNDS)


def sizing(score, bias):
    return {"score": score, "all": {"ss_hot": figures(laser_bias_ma=bias), "ff_cold": figures(laser_bias_ma=30.0)}}


@pytest.mark.parametrize("score, bias, kept", [
    (0.0905, 30.0, True),       # 0.0095 below the searched score
    (0.0895, 30.0, False),      # 0.0105 below
    (0.1000, 34.0, False),      # same laser-bias margin
    (0.1100, 34.5, False),      # less laser-bias margin
    (0.1000, 33.0, True),
], ids=["inside_slack", "past_slack", "equal_bias_margin", "smaller_bias_margin", "larger_bias_margin"])
def test_centred_sizing_is_kept_within_the_slack_and_with_more_bias_margin(score, bias, kept):
    searched = sizing(0.1000, 34.0)
    assert size.keep_centred(searched, sizing(score, bias), BOUNDS) is kept


# the final choice
def finalist_records(scores):
    records = {number: {"final_score": value} for number, value in scores.items()}
    records[0] = {"final_error": "ff_cold: ngspice failed"}
    return records


@pytest.mark.parametrize("finalists", [[3, 5, 0], [5, 3, 0], [0, 5, 3]])
def test_best_finalist_has_the_highest_score(finalists):
    assert size.best_finalist(finalist_records({3: 0.20, 5: 0.30}), finalists) == 5


@pytest.mark.parametrize("finalists", [[3, 5], [5, 3]])
def test_best_finalist_tie_goes_to_the_earlier_trial(finalists):
    assert size.best_finalist(finalist_records({3: 0.25, 5: 0.25}), finalists) == 3


def test_best_finalist_fails_when_every_finalist_failed():
    with pytest.raises(size.SizeError, match="no finalist"):
        size.best_finalist(finalist_records({}), [0])
