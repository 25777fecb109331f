"""Distortion-budget study, first part: the laser alone under an ideal two-tone current."""

import tempfile
from pathlib import Path

from .fft_check import run

CASES = [
    (30e-3, 6.5e-3),
    (30e-3, 5.0e-3),
    (20e-3, 6.5e-3),
    (20e-3, 5.0e-3),
]
PRODUCTS = ["im2_low_dbc", "im2_high_dbc", "im3_low_dbc", "im3_high_dbc"]


def laser_alone():
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for index, (bias, amplitude) in enumerate(CASES):
            figures = run(Path(folder) / str(index), cubic=0.0, bias=bias, amplitude=amplitude)
            rows.append((bias, amplitude, [figures[product] for product in PRODUCTS]))
    return rows


def main():
    print("| Bias (mA) | Tones (mA peak to peak) | IM2 at 10 MHz (dBc) | IM2 at 410 MHz (dBc) "
          "| IM3 at 190 MHz (dBc) | IM3 at 220 MHz (dBc) |")
    print("|---|---|---|---|---|---|")
    for bias, amplitude, values in laser_alone():
        cells = " | ".join(f"{value:.1f}" for value in values)
        print(f"| {bias * 1e3:g} | {4 * amplitude * 1e3:g} | {cells} |")


if __name__ == "__main__":
    main()
