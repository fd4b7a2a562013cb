"""Writes flash5_transitions.txt, the fixed 5-bit case of make check-estimator.

Run from the project's root: python3 tests/cases/make_flash5_transitions.py
"""
from pathlib import Path

import numpy as np

SEED = 3571
REFN, REFP = 0.80, 1.28
OFFSET_LSB = 0.12
LARGEST_INL_LSB = 0.40


def levels():
    # ladder taps of the sky130A converter, offsets scaled so the largest endpoint INL is 0.40 LSB
    lsb = (REFP - REFN) / 32
    ideal = REFN + lsb * np.arange(1, 32)
    offsets = OFFSET_LSB * np.random.default_rng(SEED).standard_normal(31)
    place = np.linspace(0.0, 1.0, 31)
    inl = offsets - offsets[0] - (offsets[-1] - offsets[0]) * place
    return ideal + lsb * inl * (LARGEST_INL_LSB / np.abs(inl).max())


def main():
    path = Path(__file__).with_name("flash5_transitions.txt")
    lines = ["# Written by tests/cases/make_flash5_transitions.py; do not edit.",
             f"# sky130A transitions 1 to 31 in volts, refn {REFN} V to refp {REFP} V, "
             f"largest |INL| {LARGEST_INL_LSB} LSB"]
    lines += [f"{value:.7f}" for value in levels()]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
