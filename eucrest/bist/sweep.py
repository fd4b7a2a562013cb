"""Shift sweep of the 5-bit estimator on behavioural transitions with the comparator's noise."""
import argparse
import sys

import numpy as np

from eucrest.bist import loop

SEED = 7305
SHIFTS_LSB = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
SETS = 20
OFFSET_LSB = 0.12
MARGIN_LSB = 2.0
STIMULUS_BITS = 2.0

# sky130A comparator, input_uv of the sign-off run at commit 481bd9a, over a 15 mV LSB
NOISE_LSB = (186.3e-6 / 15e-3, 0.05)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucrest.bist.sweep")
    parser.add_argument("--sets", type=int, default=SETS)
    args = parser.parse_args(argv)
    if args.sets < 1:
        parser.error("--sets must be at least 1")

    print(f"5 bits, {args.sets} transition sets with {OFFSET_LSB} LSB offset sigma, "
          f"{STIMULUS_BITS:g}-bit RC stimulus, margin {MARGIN_LSB:g} LSB, 32 samples per code, 1 record")
    print("noise_lsb  shift_lsb  l2_ramp_median  l2_ramp_max  alpha_ramp_median  alpha_ramp_max  "
          "l2_true_max  alpha_true_max  ramp_true_max  alpha_error_max")
    for noise in NOISE_LSB:
        for shift in SHIFTS_LSB:
            rows = []
            for index in range(args.sets):
                rng = np.random.default_rng([SEED, index])
                levels = np.arange(1, 32) + OFFSET_LSB * rng.standard_normal(31)
                result = loop.measure(levels, shift, np.random.default_rng([SEED, index, 1]),
                                      MARGIN_LSB, bits=STIMULUS_BITS, noise=noise)
                ramp, truth = result.errors("ramp"), result.errors("true")
                shift_error = max(abs(result.l2.alpha - result.shift_lsb),
                                  abs(result.alpha_first.alpha - result.shift_lsb))
                rows.append((ramp["l2"], ramp["alpha_first"], truth["l2"], truth["alpha_first"],
                             float(np.abs(result.ramp_inl - result.true_inl).max()), shift_error))
            table = np.array(rows)
            print(f"{noise:9.4f}  {shift:9.1f}  {np.median(table[:, 0]):14.4f}  {table[:, 0].max():11.4f}  "
                  f"{np.median(table[:, 1]):17.4f}  {table[:, 1].max():14.4f}  {table[:, 2].max():11.4f}  "
                  f"{table[:, 3].max():14.4f}  {table[:, 4].max():13.4f}  {table[:, 5].max():15.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
