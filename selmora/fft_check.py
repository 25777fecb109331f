"""Hand check of the coherent FFT through ngspice: a known cubic driving the laser model."""

import math
from pathlib import Path

from .fft import read_wrdata, two_tone
from .spice import run_deck

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "laser.spice"
DECK = ROOT / "benches" / "fft_check.sp"

# The tolerances of the twotone and bracket benches. The corrected IM3 is a fraction
# of a microvolt on a volt-per-watt node, below ngspice's default vntol, so we tighten
# reltol and scale vntol and abstol to the signal (design review R9).
BENCH_OPTIONS = ".options reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-20"
DEFAULT_OPTIONS = "* ngspice defaults"

BIAS = 30e-3
AMPLITUDE = 6.5e-3
CUBIC = 31.56
TRANSIENT = "tran 5p 300n 0 5p"     # the benches' largest step
COARSE_TRANSIENT = "tran 100p 300n"  # ngspice's own step control
F1, F2 = 200e6, 210e6
START, LENGTH, POINTS = 200e-9, 100e-9, 4096


def expected_im3_dbc(amplitude=AMPLITUDE, cubic=CUBIC):
    """IM3 of x + a3 x^3 for two equal tones, against the tone with its cubic share."""
    product = 0.75 * cubic * amplitude ** 3
    tone = amplitude + 2.25 * cubic * amplitude ** 3
    return 20 * math.log10(product / tone)


def run(folder, options=BENCH_OPTIONS, cubic=CUBIC, bias=BIAS, amplitude=AMPLITUDE, transient=TRANSIENT):
    """Runs the deck in `folder` and returns the two-tone figures of the optical output."""
    text = DECK.read_text().replace(".include MODEL", f".include {MODEL}")
    text = text.replace("\nOPTIONS\n", f"\n{options}\n").replace("\nTRANSIENT\n", f"\n{transient}\n")
    text = text.replace("= BIAS", f"= {bias!r}").replace("= AMPLITUDE", f"= {amplitude!r}").replace("= A3", f"= {cubic!r}")
    folder = run_deck(folder, "fft_check.sp", text)
    times, values = read_wrdata(folder / "fft_check.txt")
    return two_tone(times, values, F1, F2, START, LENGTH, POINTS)


def main():
    import tempfile

    print(f"expected_im3_dbc = {expected_im3_dbc():.4f}")
    runs = {
        "bench": (BENCH_OPTIONS, TRANSIENT),
        "default_tolerances": (DEFAULT_OPTIONS, TRANSIENT),
        "default_tolerances_coarse_step": (DEFAULT_OPTIONS, COARSE_TRANSIENT),
    }
    with tempfile.TemporaryDirectory() as folder:
        for label, (options, transient) in runs.items():
            figures = run(Path(folder) / label, options, transient=transient)
            for product in ("im3_low_dbc", "im3_high_dbc"):
                print(f"{label}_{product} = {figures[product]:.4f}")


if __name__ == "__main__":
    main()
