import cmath
import math

import pytest

from selmora.dac_ac import CODES, deck, read_current, read_currents, run, steps, worst


def ideal(lsb=1e-6 + 0.2e-6j, offset=0.3e-6, bend=None):
    """Currents of a DAC whose units are exactly binary, with one code bent if asked."""
    currents = {code: offset + code * lsb for code in CODES}
    if bend:
        code, factor = bend
        currents[code] = offset + code * lsb * factor
        currents[63] = offset + 63 * lsb
    return currents


# steps against a hand calculation
def test_binary_currents_give_one_lsb_at_zero_degrees():
    result, zero = steps(ideal())

    for size, degrees in result.values():
        assert size == pytest.approx(1.0)
        assert degrees == pytest.approx(0.0, abs=1e-9)
    assert zero[0] == pytest.approx(abs(0.3e-6 / (1e-6 + 0.2e-6j)))


def test_bent_code_shows_its_size_and_phase():
    result, _ = steps(ideal(bend=(1, 2 * cmath.exp(1j * math.radians(10)))))

    assert result[1][0] == pytest.approx(2.0)
    assert result[1][1] == pytest.approx(10.0)
    assert result[2][0] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(1.5, 1.2), (1.2, 1.5)])
def test_worst_code_in_both_orders(first, second):
    result = {1: (first, 0.0), 2: (second, 0.0), 4: (1.0, 0.0)}

    assert worst(result) == (1 if first > second else 2)


def test_phase_counts_towards_the_worst():
    assert worst({1: (1.0, 20.0), 2: (1.1, 0.0)}) == 1


def test_missing_code_fails():
    currents = ideal()
    del currents[8]
    with pytest.raises(ValueError, match=r"no current for codes \[8\]"):
        steps(currents)


def test_flat_dac_fails():
    with pytest.raises(ValueError, match="same current"):
        steps({code: 1e-6 for code in CODES})


# deck and output
@pytest.mark.parametrize("code", [-1, 64])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError, match=f"code {code} is out of range"):
        deck("dac.spice", "square_dac", [0, code])


def test_deck_sets_the_code_bits():
    text = deck("dac.spice", "cube_dac", [5])

    assert "alter vw0 dc = 3.3" in text and "alter vw1 dc = 0" in text and "alter vw2 dc = 3.3" in text
    assert "Iy vdd y dc 0.000188 ac 1" in text


def test_currents_read_per_code():
    output = "code 0\nreal(ix) = 1e-6\nimag(ix) = 0\ncode 1\nreal(ix) = 2e-6\nimag(ix) = 1e-7\n"

    assert read_currents(output, [0, 1]) == {0: complex(1e-6, 0), 1: complex(2e-6, 1e-7)}
    with pytest.raises(ValueError, match=r"no current for codes \[2\]"):
        read_currents(output, [0, 1, 2])


@pytest.mark.parametrize("output, message", [
    ("", "no single"),
    ("real(ix) = 1e-6\n", "no single"),
    ("real(ix) = 1e-6\nimag(ix) = 2e-6\nreal(ix) = 3e-6\n", "no single"),
    ("real(ix) = one\nimag(ix) = 2e-6\n", "garbled"),
    ("real(ix) = nan\nimag(ix) = 2e-6\n", "not finite"),
    ("real(ix) = 1e-6\nimag(ix) = -nan\n", "not finite"),
    ("real(ix) = inf\nimag(ix) = 2e-6\n", "not finite"),
    ("real(ix) = 1e-6\nimag(ix) = -inf\n", "not finite"),
])
def test_bad_output_fails(output, message):
    with pytest.raises(ValueError, match=message):
        read_current(output)


def test_nan_current_of_one_code_fails_the_run():
    output = "code 0\nreal(ix) = 1e-6\nimag(ix) = 0\ncode 1\nreal(ix) = nan\nimag(ix) = nan\n"
    with pytest.raises(ValueError, match="not finite"):
        read_currents(output, [0, 1])


def test_output_read():
    assert read_current("real(ix) = 1.5e-06\nimag(ix) = -2.0e-07\n") == complex(1.5e-6, -2e-7)


# the schematic against the hand expectation of one LSB a unit
def test_schematic_dac_is_binary(tmp_path):
    from selmora.laser_driver import cells

    netlist = tmp_path / "square_dac.spice"
    netlist.write_text(cells()["square_dac"].spice())
    result, _ = run(netlist, "square_dac", tmp_path)

    for code, (size, degrees) in result.items():
        assert 0.9 < size < 1.1, code
        assert abs(degrees) < 10, code
