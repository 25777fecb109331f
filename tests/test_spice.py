import pytest

from selmora.spice import SpiceError, run_deck

CLEAN = """* clean
V1 a 0 1
R1 a 0 1k
.control
op
print v(a)
.endc
.end
"""


def test_clean_deck_runs(tmp_path):
    folder = run_deck(tmp_path, "clean.sp", CLEAN)
    assert "v(a) = 1" in (folder / "clean.out").read_text()


@pytest.mark.parametrize("deck", [
    CLEAN.replace("R1 a 0 1k", "R1 a 0 1k\nQ9 a b"),
    CLEAN.replace("print v(a)", "print v(nowhere)"),
    CLEAN.replace(".control", ".options reltol=nothing\n.control"),
], ids=["bad element", "unknown vector", "bad option"])
def test_any_error_fails(tmp_path, deck):
    with pytest.raises(SpiceError, match="ngspice failed"):
        run_deck(tmp_path, "broken.sp", deck)
