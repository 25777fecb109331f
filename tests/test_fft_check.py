import pytest

from selmora.fft_check import BENCH_OPTIONS, DEFAULT_OPTIONS, expected_im3_dbc, run


# hand value
def test_expected_im3_by_hand():
    # 3/4 a3 A^3 = 0.75 * 31.56 * 6.5e-3^3 = 6.5004e-6 A
    # tone = A + 9/4 a3 A^3 = 6.5e-3 + 1.9502e-5 = 6.5195e-3 A
    # 20 log10(6.5004e-6 / 6.5195e-3) = -60.0255 dBc
    assert expected_im3_dbc() == pytest.approx(-60.0255, abs=1e-3)


# through ngspice
@pytest.mark.parametrize("options", [BENCH_OPTIONS, DEFAULT_OPTIONS], ids=["bench", "default"])
def test_fft_matches_the_cubic(tmp_path, options):
    figures = run(tmp_path, options)
    for product in ("im3_low_dbc", "im3_high_dbc"):
        assert figures[product] == pytest.approx(expected_im3_dbc(), abs=0.5), product


def test_laser_alone_lies_far_below_the_check(tmp_path):
    # 26 dB below the cubic can move the check by at most 0.5 dB
    figures = run(tmp_path, cubic=0.0)
    assert figures["im3_dbc"] < expected_im3_dbc() - 26


def test_broken_deck_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run(tmp_path, options=".options reltol=nothing")
