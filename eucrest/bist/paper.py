"""The paper's simulated 10-bit study as a command bench, and the 20-converter and averaging runs."""
import argparse
import os
import platform
import sys
import time
from pathlib import Path

import numpy as np

from eucrest.bist import estimator, loop

# Fixed before the first run of the study and never changed to pass.
SEED = 52417

RESOLUTION = 10
BOW_LSB = 8.0
OFFSET_LSB = 0.15
STIMULUS_BITS = 5.0
SHIFT_LSB = 10.0
MARGIN_LSB = 4.0

# rows of the locked limits that hold the two figures
ROWS = {"l2_error_lsb": "paper_l2", "alpha_error_lsb": "paper_alpha"}

CONVERTERS = 20
EXPERIMENT_BITS = 2.0
NOISE_LSB = 0.5
RECORDS = (1, 10, 50)


def transitions(rng, resolution=RESOLUTION):
    """A flash of about 6-bit accuracy, in LSB: a smooth bow of BOW_LSB and comparator offsets.

    The bow is a random mix of the first three half-sines along the ladder, scaled to a peak of
    BOW_LSB, which is 1/2 LSB at 6 bits. Each comparator adds its own offset of OFFSET_LSB rms.
    """
    count = 2 ** resolution - 1
    place = np.linspace(0.0, 1.0, count)
    bow = sum(rng.standard_normal() * np.sin(k * np.pi * place) for k in (1, 2, 3))
    bow *= BOW_LSB / np.abs(bow).max()
    return np.arange(1, count + 1) + bow + OFFSET_LSB * rng.standard_normal(count)


def gated_case():
    levels = transitions(np.random.default_rng(SEED))
    return loop.measure(levels, SHIFT_LSB, np.random.default_rng([SEED, 0]), MARGIN_LSB,
                        bits=STIMULUS_BITS)


class LimitsError(ValueError):
    pass


def read_limits(path):
    """Largest allowed value of each figure, from the rows of a limits file."""
    try:
        import tomllib
    except ImportError:
        raise LimitsError("reading a limits file needs Python 3.11 or later (tomllib)") from None
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LimitsError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: not valid TOML ({error})") from None
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    limits = {}
    for figure, name in ROWS.items():
        row = rows.get(name)
        if row is None:
            raise LimitsError(f"{path}: no row {name}")
        if row.get("figure") != f"paper.{figure}":
            raise LimitsError(f"{path}: row {name} holds {row.get('figure')}, not paper.{figure}")
        limit = row.get("max")
        if isinstance(limit, bool) or not isinstance(limit, (int, float)):
            raise LimitsError(f"{path}: row {name} has no numeric max")
        limits[figure] = (name, float(limit))
    return limits


def judge(figures, limits):
    """Messages for each figure above its row's limit; none means every row is met."""
    failures = []
    for figure, (name, limit) in limits.items():
        if not figures[figure] <= limit:
            failures.append(f"row {name}: {figure} = {figures[figure]:.4f} LSB is above {limit:g} LSB")
    return failures


def main(argv=None):
    """Print the bench's figures: both solutions' largest INL error against the true transitions."""
    parser = argparse.ArgumentParser(prog="python3 -m eucrest.bist.paper")
    parser.add_argument("--study", action="store_true",
                        help="also run the 20-converter and averaging studies and the timing")
    parser.add_argument("--limits", help="judge the figures against the paper rows of this limits file")
    parser.add_argument("--draw", type=int, metavar="SEED",
                        help="also score converters drawn from this seed with the gated case's settings")
    parser.add_argument("--converters", type=int, default=10, metavar="N",
                        help="converters in the --draw (default 10)")
    args = parser.parse_args(argv)
    if args.converters < 1:
        print(f"paper: --converters must be at least 1, not {args.converters}", file=sys.stderr)
        return 2
    try:
        limits = read_limits(args.limits) if args.limits else {}
    except LimitsError as error:
        print(f"paper: {error}", file=sys.stderr)
        return 2

    result = gated_case()
    truth = result.errors("true")
    ramp = result.errors("ramp")
    print(f"stimulus_bits = {result.stimulus_bits:.3f}")
    print(f"converter_inl_lsb = {np.abs(result.true_inl).max():.3f}")
    print(f"shift_lsb = {result.shift_lsb:.4f}")
    print(f"l2_alpha_lsb = {result.l2.alpha:.4f}")
    print(f"alpha_first_alpha_lsb = {result.alpha_first.alpha:.4f}")
    print(f"ramp_error_lsb = {float(np.abs(result.ramp_inl - result.true_inl).max()):.4f}")
    print(f"l2_ramp_error_lsb = {ramp['l2']:.4f}")
    print(f"alpha_ramp_error_lsb = {ramp['alpha_first']:.4f}")
    print(f"l2_error_lsb = {truth['l2']:.4f}")
    print(f"alpha_error_lsb = {truth['alpha_first']:.4f}")
    if args.study:
        study()
    if args.draw is not None:
        print_draw(args.draw, draw(args.draw, args.converters))

    failures = judge({"l2_error_lsb": truth["l2"], "alpha_error_lsb": truth["alpha_first"]}, limits)
    for failure in failures:
        print(f"paper: {failure}", file=sys.stderr)
    if failures:
        return 1
    if limits:
        print(f"paper: rows {', '.join(name for name, _ in limits.values())} met")
    return 0


def study():
    print()
    print("20 converters, 2-bit stimulus, 10 LSB shift, largest INL error in LSB")
    print("converter  noise  l2_true  alpha_true  l2_ramp  alpha_ramp  l2_alpha  alpha_alpha")
    rows = []
    for index in range(1, CONVERTERS + 1):
        levels = transitions(np.random.default_rng([SEED, 1, index]))
        for noise in (0.0, NOISE_LSB):
            result = loop.measure(levels, SHIFT_LSB, np.random.default_rng([SEED, 2, index]),
                                  MARGIN_LSB, bits=EXPERIMENT_BITS, noise=noise)
            truth, ramp = result.errors("true"), result.errors("ramp")
            rows.append((noise, truth, ramp))
            print(f"{index:9d}  {noise:5.2f}  {truth['l2']:7.4f}  {truth['alpha_first']:10.4f}  "
                  f"{ramp['l2']:7.4f}  {ramp['alpha_first']:10.4f}  {result.l2.alpha:8.4f}  "
                  f"{result.alpha_first.alpha:11.4f}")
    for noise in (0.0, NOISE_LSB):
        chosen = [row for row in rows if row[0] == noise]
        for solution in ("l2", "alpha_first"):
            for reference, column in (("true", 1), ("ramp", 2)):
                values = np.array([row[column][solution] for row in chosen])
                print(f"noise {noise:.2f} {solution} against {reference}: median {np.median(values):.4f}, "
                      f"largest {values.max():.4f}")

    print()
    print(f"the same 20 converters with the gated case's {STIMULUS_BITS:g}-bit stimulus, no noise")
    scores = {"l2": [], "alpha_first": []}
    for index in range(1, CONVERTERS + 1):
        levels = transitions(np.random.default_rng([SEED, 1, index]))
        result = loop.measure(levels, SHIFT_LSB, np.random.default_rng([SEED, 2, index]),
                              MARGIN_LSB, bits=STIMULUS_BITS)
        for solution, value in result.errors("true").items():
            scores[solution].append(value)
    for solution, values in scores.items():
        values = np.array(values)
        print(f"{solution} against true: median {np.median(values):.4f}, largest {values.max():.4f}, "
              f"above 0.05 LSB in {int(np.sum(values > 0.05))} of {values.size}")

    print()
    print(f"averaging, converter 1, 2-bit stimulus, noise {NOISE_LSB} LSB")
    print("records  l2_true  alpha_true  l2_ramp  alpha_ramp  ramp_true")
    levels = transitions(np.random.default_rng([SEED, 1, 1]))
    for records in RECORDS:
        result = loop.measure(levels, SHIFT_LSB, np.random.default_rng([SEED, 3, records]),
                              MARGIN_LSB, bits=EXPERIMENT_BITS, noise=NOISE_LSB, records=records)
        truth, ramp = result.errors("true"), result.errors("ramp")
        print(f"{records:7d}  {truth['l2']:7.4f}  {truth['alpha_first']:10.4f}  {ramp['l2']:7.4f}  "
              f"{ramp['alpha_first']:10.4f}  {np.abs(result.ramp_inl - result.true_inl).max():9.4f}")

    print()
    timing()


def draw(seed, count):
    """Errors against the true transitions of converters k = 0 .. count-1 drawn from [seed, k]."""
    rows = []
    for index in range(count):
        levels = transitions(np.random.default_rng([seed, index]))
        result = loop.measure(levels, SHIFT_LSB, np.random.default_rng([seed, index, 1]), MARGIN_LSB,
                              bits=STIMULUS_BITS)
        truth = result.errors("true")
        rows.append((index, truth["l2"], truth["alpha_first"]))
    return rows


def print_draw(seed, rows):
    print()
    print(f"{len(rows)} converters drawn from seed {seed}, {STIMULUS_BITS:g}-bit stimulus, no noise")
    print("converter  l2_true  alpha_true")
    for index, l2, alpha in rows:
        print(f"{index:9d}  {l2:7.4f}  {alpha:10.4f}")
    l2 = np.array([row[1] for row in rows])
    alpha = np.array([row[2] for row in rows])
    print(f"l2 against true: largest {l2.max():.4f}, above 0.05 LSB in {int(np.sum(l2 > 0.05))} of {l2.size}")
    print(f"alpha_first against true: largest {alpha.max():.4f}")


def timing():
    """Time of each solution on the gated case's histograms, on this machine."""
    levels = transitions(np.random.default_rng(SEED))
    from eucrest.bist import converter, histogram, stimulus
    start, stop, count = stimulus.coverage(levels, SHIFT_LSB, MARGIN_LSB)
    first = stimulus.rc_curve(start, stop, count, STIMULUS_BITS)
    size = levels.size + 1
    first_counts = histogram.histogram(converter.convert(first, levels), size)
    second_counts = histogram.histogram(converter.convert(stimulus.shifted(first, SHIFT_LSB), levels), size)

    began = time.perf_counter()
    solved = estimator.l2(first_counts, second_counts)
    l2_seconds = time.perf_counter() - began
    repeats = 200
    began = time.perf_counter()
    for _ in range(repeats):
        estimator.alpha_first(first_counts, second_counts)
    alpha_seconds = (time.perf_counter() - began) / repeats

    model = platform.processor() or platform.machine()
    try:
        for line in open("/proc/cpuinfo"):
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    threads = os.environ.get("OPENBLAS_NUM_THREADS", "not set")
    print(f"machine: {model}, {os.cpu_count()} cores, numpy {np.__version__}, OPENBLAS_NUM_THREADS {threads}")
    print(f"L2 system {solved.equations} x {solved.unknowns}, rank {solved.rank}: {l2_seconds * 1e3:.1f} ms")
    print(f"alpha-first, {size - 2} codes: {alpha_seconds * 1e3:.3f} ms")


if __name__ == "__main__":
    sys.exit(main())
