"""make check-estimator: both solutions on a fixed 5-bit case against the known shift and the ramp INL."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
import yaml

from eucrest.bist import estimator, histogram, loop, stimulus

SEED = 9157
SPEC = Path("specs/flash5.yaml")
CASE = Path("tests/cases/flash5_transitions.txt")

# 0.05 LSB is the noise that the noise_input row allows (750 uV on sky130A)
NOISE_LSB = 0.05
SHIFT_TOLERANCE_LSB = 0.25
INL_TOLERANCE_LSB = 0.25


class CaseError(ValueError):
    pass


def read_case(path):
    """Transition levels, one a line; lines starting with # are comments."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CaseError(f"{path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        try:
            value = float(line)
        except ValueError:
            raise CaseError(f"{path}:{number}: {line!r} is not a number") from None
        if not math.isfinite(value):
            raise CaseError(f"{path}:{number}: {line!r} is not finite")
        values.append(value)
    if len(values) < 4:
        raise CaseError(f"{path}: {len(values)} transitions, at least 4 are needed")
    if np.any(np.diff(values) <= 0):
        raise CaseError(f"{path}: the transitions do not rise")
    return np.array(values)


def read_settings(path):
    try:
        data = yaml.safe_load(Path(path).read_text())
        settings = data["bist"]
        values = {key: float(settings[key])
                  for key in ("shift_lsb", "margin_lsb", "stimulus_bits", "samples_per_code")}
    except OSError as error:
        raise CaseError(f"{path}: {error.strerror}") from None
    except (yaml.YAMLError, TypeError, KeyError, ValueError) as error:
        raise CaseError(f"{path}: bist settings missing or garbled ({error})") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise CaseError(f"{path}: a bist setting is not finite")
    return values


def judge(figures):
    """Failure messages for figures outside the check's tolerances; none means a pass."""
    failures = []
    if figures["case_inl_lsb"] <= INL_TOLERANCE_LSB:
        failures.append(f"the case's largest |INL| of {figures['case_inl_lsb']:.3f} LSB is within "
                        f"{INL_TOLERANCE_LSB} LSB, so a straight line would pass it")
    for name, label in (("l2", "L2"), ("alpha_first", "alpha-first")):
        shift_error = abs(figures[f"{name}_alpha_lsb"] - figures["shift_lsb"])
        if not shift_error <= SHIFT_TOLERANCE_LSB:
            failures.append(f"{label} alpha {figures[f'{name}_alpha_lsb']:.4f} LSB differs from the "
                            f"generator's shift {figures['shift_lsb']:.4f} LSB by more than "
                            f"{SHIFT_TOLERANCE_LSB} LSB")
        inl_error = figures[f"{name}_error_lsb"]
        if not inl_error <= INL_TOLERANCE_LSB:
            failures.append(f"{label} INL is {inl_error:.4f} LSB off the ramp INL, more than "
                            f"{INL_TOLERANCE_LSB} LSB")
    return failures


def measure(levels, settings):
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    result = loop.measure(levels, settings["shift_lsb"] * lsb, np.random.default_rng(SEED),
                          settings["margin_lsb"] * lsb, bits=settings["stimulus_bits"],
                          noise=NOISE_LSB * lsb, per_code=settings["samples_per_code"])
    errors = result.errors("ramp")
    return {
        "case_inl_lsb": float(np.abs(result.ramp_inl).max()),
        "stimulus_bits": result.stimulus_bits,
        "shift_lsb": result.shift_lsb,
        "l2_alpha_lsb": result.l2.alpha,
        "alpha_first_alpha_lsb": result.alpha_first.alpha,
        "l2_error_lsb": errors["l2"],
        "alpha_first_error_lsb": errors["alpha_first"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucrest.bist.check")
    parser.add_argument("case", nargs="?", default=str(CASE))
    parser.add_argument("--spec", default=str(SPEC))
    args = parser.parse_args(argv)
    try:
        levels = read_case(args.case)
        settings = read_settings(args.spec)
        figures = measure(levels, settings)
    except (CaseError, estimator.EstimatorError, histogram.HistogramError, stimulus.StimulusError) as error:
        print(f"check-estimator: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    failures = judge(figures)
    for failure in failures:
        print(f"check-estimator: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"check-estimator: passed, {args.case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
