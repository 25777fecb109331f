from pathlib import Path

import pytest

from selmora import view
from selmora.view import ViewError

CASES = Path(__file__).resolve().parent / "cases"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def merged(case, folder):
    """The view's X lines of a case, by instance name, as words."""
    target = folder / "view.spice"
    view.write_view(CASES / f"view_{case}.spice", target)
    return {line.split()[0]: line.split() for line in target.read_text().splitlines() if line.startswith("X")}


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def sides(words):
    values = parameters(words)
    return [float(values[side]) for side in ("ad", "pd", "as", "ps")]


# merging
def test_swapped_fingers_merge_with_the_first_orientation_and_areas_per_side(tmp_path):
    lines = merged("swapped", tmp_path)
    assert list(lines) == ["X1"]
    assert lines["X1"][1:6] == ["A", "G", "B", "VSS", NFET]
    assert parameters(lines["X1"])["m"] == "2" and parameters(lines["X1"])["mult"] == "2"
    assert sides(lines["X1"]) == [4.5, 6.5, 3.0, 5.5]


def test_swapped_fingers_in_the_other_order(tmp_path):
    lines = merged("swapped_reversed", tmp_path)
    assert list(lines) == ["X2"]
    assert lines["X2"][1:5] == ["B", "G", "A", "VSS"]
    assert sides(lines["X2"]) == [3.0, 5.5, 4.5, 6.5]


def test_width_length_model_and_each_net_keep_fingers_apart(tmp_path):
    lines = merged("apart", tmp_path)
    assert list(lines) == ["X1", "X2", "X3", "X4", "X5", "X6", "X7"]
    assert [parameters(words)["m"] for words in lines.values()] == ["2", "1", "1", "1", "1", "1", "1"]
    assert parameters(lines["X2"])["w"] == "5.005"
    assert parameters(lines["X3"])["l"] == "1.005"


def test_existing_m_counts_as_fingers_and_weights_the_averages(tmp_path):
    words = merged("multiplied", tmp_path)["X1"]
    assert parameters(words)["m"] == "6" and parameters(words)["mult"] == "6"
    assert sides(words) == [3.5, 7.0, 2.5, 5.0]


def test_capacitors_resistors_unknown_models_and_other_parameters_are_kept(tmp_path):
    target = tmp_path / "view.spice"
    assert view.write_view(CASES / "view_kept.spice", target) == (8, 8)
    assert target.read_text().splitlines()[1:] == (CASES / "view_kept.spice").read_text().splitlines()


def test_scale_suffixes_are_read_as_ngspice_reads_them(tmp_path):
    words = merged("suffix", tmp_path)["X1"]
    assert sides(words) == pytest.approx([0.311, 4.62, 189.41, 1306.32])


def test_continuation_lines(tmp_path):
    target = tmp_path / "view.spice"
    assert view.write_view(CASES / "view_continued.spice", target) == (3, 2)
    assert target.read_text().splitlines()[3:6] == [
        f"X1 D G S VSS {NFET} ad=1 pd=2 as=1 ps=2 w=5 l=1 m=2 mult=2",
        "X3 D S VSS sky130_fd_pr__res_high_po", "+ w=1 l=26"]


def test_bias_excerpt(tmp_path):
    # 25 MOS fingers in 17 groups (A: X0 X10 X26, B: X2 X3 X20, H: X22 X32 X33, L: X14 X28,
    # P: X30 X35 and twelve alone), 11 capacitors and a resistor kept
    target = tmp_path / "bias.spice"
    assert view.write_view(CASES / "view_bias_excerpt.spice", target) == (36, 28)
    text = target.read_text()
    assert ".subckt bias VDD VSS VSSA VBP VBPC VBN VBNC VCASC VCI\n" in text
    assert text.count("\nCw") == 3
    first = next(line.split() for line in text.splitlines() if line.startswith("X0 "))
    assert first[1:5] == ["bx0", "VBNC", "VBP", "VSSA"]
    assert parameters(first)["m"] == "3"
    assert sides(first) == pytest.approx([3.1 / 3, 21.24 / 3, 0.775, 5.31])


def test_every_subckt_is_merged_and_cards_outside_stay_in_place(tmp_path):
    target = tmp_path / "view.spice"
    view.write_view(CASES / "view_two.spice", target)
    merged_line = f"X1 D G S VSS {NFET} ad=0 pd=0 as=0 ps=0 w=5 l=1 m=2 mult=2"
    assert target.read_text().splitlines()[1:] == [
        "* two subckts, each with a parallel pair", ".subckt first D G S VSS", merged_line, ".ends first",
        "* between the two", ".subckt second D G S VSS", merged_line, ".ends second", ".end"]


def test_output_is_the_same_every_run_and_in_first_finger_order(tmp_path):
    view.write_view(CASES / "view_bias_excerpt.spice", tmp_path / "one.spice")
    view.write_view(CASES / "view_bias_excerpt.spice", tmp_path / "two.spice")
    text = (tmp_path / "one.spice").read_text()
    assert text == (tmp_path / "two.spice").read_text()
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert names[:8] == ["X0", "X1", "X2", "X4", "X5", "X6", "X7", "X8"]
    assert names[-3:] == ["X30", "X31", "X34"]


# missing and garbled input
@pytest.mark.parametrize("case, message", [
    ("empty", r"view_empty\.spice is empty"),
    ("no_subckt", r"view_no_subckt\.spice has no \.subckt"),
    ("no_ends", r"subckt open has no \.ends"),
    ("twice", r"view_twice\.spice:5: a second subckt named twice"),
    ("no_width", r"view_no_width\.spice:4: no w: X2 D G S VSS"),
    ("no_length", r"view_no_length\.spice:4: no l: X2 D G S VSS"),
    ("bad_number", r"view_bad_number\.spice:4: ad=0\.7\.5 is not a number: X2 "),
    ("few_nodes", r"view_few_nodes\.spice:4: .* needs four nodes .*, not 3: X2 D G VSS"),
    ("mult_differs", r"view_mult_differs\.spice:4: mult=3 differs from m=2: X2 "),
    ("half_m", r"view_half_m\.spice:4: m=1\.5 is not a whole number"),
    ("zero_width", r"view_zero_width\.spice:4: w and l must be above zero: X2 "),
    ("negative_area", r"view_negative_area\.spice:4: as=-0\.1 is not a finite number of at least zero"),
    ("width_twice", r"view_width_twice\.spice:3: w is given twice"),
    ("nested", r"view_nested\.spice:3: a \.subckt inside outer"),
    ("ends_other", r"view_ends_other\.spice:4: \.ends names second, but the open subckt is first"),
    ("stray_ends", r"view_stray_ends\.spice:2: \.ends with no \.subckt"),
    ("lone_continuation", r"view_lone_continuation\.spice:5: a continuation line with no card before it"),
])
def test_bad_input_fails_naming_the_line(tmp_path, case, message):
    with pytest.raises(ViewError, match=message):
        view.write_view(CASES / f"view_{case}.spice", tmp_path / "view.spice")
    assert not (tmp_path / "view.spice").exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(ViewError, match="cannot read .*none.spice"):
        view.write_view(tmp_path / "none.spice", tmp_path / "view.spice")


# conservation check
def tampered(old, new):
    """The swapped case, and its view with one text replaced, both read."""
    text, _, _ = view.view_text((CASES / "view_swapped.spice").read_text())
    assert old in text
    return view.read((CASES / "view_swapped.spice").read_text())[1], view.read(text.replace(old, new))[1]


@pytest.mark.parametrize("old, new, message", [
    ("swapped A B G VSS", "swapped B A G VSS", "has ports"),
    ("m=2 mult=2", "m=3 mult=3", "gate area"),
    ("w=5", "w=5.005", "gate area"),
    ("ad=4.5 ", "ad=4.500000009 ", "diffusion area or perimeter"),
    ("ps=5.5 ", "ps=5.500000011 ", "diffusion area or perimeter"),
    ("X1 A G B", "X1 A VSS B", "finger count"),
])
def test_check_refuses_a_view_that_changes_what_it_must_keep(old, new, message):
    before, after = tampered(old, new)
    with pytest.raises(ViewError, match=message):
        view.check(before, after)


def test_check_takes_a_difference_well_inside_its_tolerance():
    view.check(*tampered("ad=4.5 ", "ad=4.5000000009 "))


def test_check_refuses_a_view_with_fingers_left_unmerged_or_a_card_dropped():
    before = view.read((CASES / "view_swapped.spice").read_text())[1]
    with pytest.raises(ViewError, match="still has 2 instances"):
        view.check(before, before)
    kept = view.read((CASES / "view_kept.spice").read_text())[1]
    dropped = view.read((CASES / "view_kept.spice").read_text().replace("Cw1 A B 3.01786e-15\n", ""))[1]
    with pytest.raises(ViewError, match="other cards"):
        view.check(kept, dropped)


# command line
def test_command_line_one_netlist(tmp_path, capsys):
    view.main([str(CASES / "view_swapped.spice"), str(tmp_path / "swapped.spice")])
    assert capsys.readouterr().out.startswith("view_swapped: 2 instances before, 1 after, ")
    assert (tmp_path / "swapped.spice").is_file()


def test_command_line_cells(tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "bias.spice").write_text((CASES / "view_bias_excerpt.spice").read_text())
    view.main(["--cells", "bias", "--extracted", str(extracted), "--out", str(tmp_path / "views")])
    assert capsys.readouterr().out.startswith("bias: 36 instances before, 28 after, ")
    assert (tmp_path / "views" / "bias.spice").is_file()

    # every cell by default, so the next one is missing
    with pytest.raises(SystemExit, match="cannot read .*linear_transconductor.spice"):
        view.main(["--extracted", str(extracted), "--out", str(tmp_path / "views")])
    with pytest.raises(SystemExit):
        view.main(["--cells", "bias,nokit", "--extracted", str(extracted)])
