"""Trip bench figures: transition brackets, missing codes, DNL and INL bounds, and the estimator."""
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eucrest.bist import check, estimator, histogram, loop, stimulus

COMPARATORS = 31
SEED = 4219

# input-referred noise of the extracted sky130A comparator at tt (noise bench, sign-off run
# of flash5_sky130 at commit cf2ee71, as the design document gives it)
NOISE_V = 183.2e-6

# an output between these shares of the supply has not decided
UNDECIDED = (0.25, 0.75)

HEADER = ("trip_cycles", "trip_grid", "trip_lsb_v", "trip_refn_v", "trip_refp_v", "trip_supply_v")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RECORD = re.compile(r'^\s*"?trip_cycle\s+([^"]*)"?\s*$')
FIGURES = ("missing_codes", "dnl_lsb", "inl_lsb", "bist_l2_error_lsb", "bist_alpha_error_lsb", "bist_alpha_lsb")


class TripError(ValueError):
    pass


@dataclass
class Run:
    grid: float
    lsb_v: float
    supply_v: float
    levels: np.ndarray       # level of each cycle, in grid steps above refn
    tested: np.ndarray       # comparator each cycle tested, 0 for a stair or a hold
    outputs: np.ndarray      # cycles by comparators, volts


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TripError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TripError(f"{what}: {text!r} is not finite")
    return value


def read_run(log, records):
    """The run from the figures the deck printed in run.log and its cycle records in trip.txt;
    TripError for anything missing, short or garbled."""
    header = {}
    for line_number, line in enumerate(log.splitlines(), 1):
        figure = FIGURE.match(line)
        if figure and figure.group(1) in HEADER:
            header[figure.group(1)] = number(figure.group(2), f"run.log:{line_number}: {figure.group(1)}")
    rows = []
    for line_number, line in enumerate(records.splitlines(), 1):
        record = RECORD.match(line)
        if not record:
            if line_number == 1 and line.lstrip('"').startswith("trip records"):
                continue
            raise TripError(f"trip.txt:{line_number}: {line[:40]!r} is not a cycle record")
        fields = record.group(1).split()
        if len(fields) != 3 + COMPARATORS:
            raise TripError(f"trip.txt:{line_number}: a cycle record has {len(fields)} fields, "
                            f"not {3 + COMPARATORS}")
        rows.append([number(field, f"trip.txt:{line_number}") for field in fields])

    missing = [name for name in HEADER if name not in header]
    if missing:
        raise TripError(f"run.log lacks {', '.join(missing)}, so the search did not finish")
    if not rows:
        raise TripError("trip.txt holds no cycle record")
    table = np.array(rows)
    cycles = table[:, 0]
    if not np.array_equal(cycles, np.arange(len(rows))):
        raise TripError("the cycle records are not numbered 0, 1, 2 and on")
    if header["trip_cycles"] != len(rows):
        raise TripError(f"the deck ran {header['trip_cycles']:g} cycles but trip.txt holds {len(rows)} records")
    tested = table[:, 1]
    if np.any(tested != np.round(tested)) or np.any((tested < 0) | (tested > COMPARATORS)):
        raise TripError(f"a tested comparator is not a whole number from 0 to {COMPARATORS}")
    if np.any(table[:, 2] != np.round(table[:, 2])):
        raise TripError("a level is not a whole number of grid steps")
    for name in ("trip_grid", "trip_lsb_v", "trip_supply_v"):
        if header[name] <= 0:
            raise TripError(f"{name} = {header[name]:g} is not positive")
    return Run(grid=header["trip_grid"], lsb_v=header["trip_lsb_v"], supply_v=header["trip_supply_v"],
               levels=table[:, 2], tested=tested.astype(int), outputs=table[:, 3:])


def brackets(run):
    """Low and high edge of each transition in LSB above refn, NaN where there is none.

    The low edge is the highest level at which the comparator decided low and the high edge
    the lowest at which it decided high. A comparator with an undecided output, with only one
    state, or with a low decision above a high one has no transition.
    """
    levels = run.levels / run.grid
    low = np.full(COMPARATORS, np.nan)
    high = np.full(COMPARATORS, np.nan)
    reasons = {}
    for index in range(COMPARATORS):
        share = run.outputs[:, index] / run.supply_v
        comparator = index + 1
        if np.any((share > UNDECIDED[0]) & (share < UNDECIDED[1])):
            reasons[comparator] = "an output did not decide"
            continue
        ones = levels[share >= UNDECIDED[1]]
        zeros = levels[share <= UNDECIDED[0]]
        if ones.size == 0 or zeros.size == 0:
            reasons[comparator] = "never changes state"
            continue
        if zeros.max() > ones.min():
            reasons[comparator] = "changes state more than once"
            continue
        low[index], high[index] = zeros.max(), ones.min()
    return low, high, reasons


def missing_codes(low, high):
    """Codes 0 to 31 that may have no width: an end code without its transition, or an inner
    code without either transition or whose smallest possible width is zero or less."""
    found = ~np.isnan(low)
    count = int(not found[0]) + int(not found[-1])
    for code in range(1, COMPARATORS):
        below, above = code - 1, code
        if not (found[below] and found[above]) or low[above] - high[below] <= 0:
            count += 1
    return count


def corners(indices, low, high):
    """Every choice of low or high edge for the given transitions, as full transition vectors."""
    for choice in itertools.product((0, 1), repeat=len(indices)):
        levels = np.zeros(COMPARATORS)
        for index, pick in zip(indices, choice):
            levels[index] = high[index] if pick else low[index]
        yield levels


def bounds(low, high):
    """Largest |DNL| over codes 1 to 30 and largest |INL| over the 31 transitions, in LSB of
    the endpoint line, each over every corner of the brackets it depends on.

    Each figure is a ratio of two affine functions of the transitions, so its extremes on the
    box of brackets lie at corners. NaN when a transition is missing or when some corner puts
    the last transition at or below the first.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != (COMPARATORS,) or high.shape != (COMPARATORS,):
        raise TripError(f"bounds need {COMPARATORS} brackets")
    if np.any(np.isnan(low)) or np.any(np.isnan(high)):
        return math.nan, math.nan
    if np.any(high < low):
        raise TripError("a bracket's high edge lies below its low edge")
    first, last = 0, COMPARATORS - 1
    if high[first] >= low[last]:
        return math.nan, math.nan

    dnl = 0.0
    for code in range(1, COMPARATORS):
        indices = sorted({first, code - 1, code, last})
        for levels in corners(indices, low, high):
            lsb = (levels[last] - levels[first]) / (COMPARATORS - 1)
            dnl = max(dnl, abs((levels[code] - levels[code - 1]) / lsb - 1))

    inl = 0.0
    for index in range(1, COMPARATORS - 1):
        for levels in corners(sorted({first, index, last}), low, high):
            lsb = (levels[last] - levels[first]) / (COMPARATORS - 1)
            inl = max(inl, abs((levels[index] - levels[first]) / lsb - index))
    return dnl, inl


def study(transitions, settings, noise_lsb, seed=SEED):
    """Both estimator solutions in the behavioural loop over the given transitions (in LSB),
    against the INL of a linear ramp with the same noise and sample count."""
    transitions = np.asarray(transitions, dtype=float)
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    result = loop.measure(transitions, settings["shift_lsb"] * lsb, np.random.default_rng(seed),
                          settings["margin_lsb"] * lsb, bits=settings["stimulus_bits"],
                          noise=noise_lsb, per_code=settings["samples_per_code"])
    errors = result.errors("ramp")
    return {"bist_l2_error_lsb": errors["l2"], "bist_alpha_error_lsb": errors["alpha_first"],
            "bist_alpha_lsb": result.l2.alpha, "bist_alpha_first_alpha_lsb": result.alpha_first.alpha,
            "bist_shift_lsb": result.shift_lsb, "bist_ramp_inl_lsb": float(np.abs(result.ramp_inl).max())}


def figures(run, settings):
    """Every figure of the run; a figure that cannot be formed is NaN."""
    low, high, reasons = brackets(run)
    result = {"missing_codes": missing_codes(low, high)}
    result["dnl_lsb"], result["inl_lsb"] = bounds(low, high)
    found = ~np.isnan(low)
    result["transitions_found"] = int(found.sum())
    result["widest_bracket_lsb"] = float(np.max(high[found] - low[found])) if found.any() else math.nan
    result["cycles"] = int(run.levels.size)

    middles = (low + high) / 2
    nan = {name: math.nan for name in ("bist_l2_error_lsb", "bist_alpha_error_lsb", "bist_alpha_lsb")}
    if found.all() and np.all(np.diff(middles) > 0):
        try:
            result.update(study(middles, settings, NOISE_V / run.lsb_v))
        except (estimator.EstimatorError, histogram.HistogramError, stimulus.StimulusError) as error:
            reasons["estimator"] = str(error)
            result.update(nan)
    else:
        result.update(nan)
    return result, reasons, (low, high)


def report(result, reasons, edges):
    low, high = edges
    lines = []
    for index in range(COMPARATORS):
        if np.isnan(low[index]):
            lines.append(f"trip: comparator {index + 1} has no transition: {reasons[index + 1]}")
        else:
            lines.append(f"trip: comparator {index + 1} between {low[index]:.5f} and {high[index]:.5f} LSB above refn")
    if "estimator" in reasons:
        lines.append(f"trip: estimator: {reasons['estimator']}")
    for name in FIGURES:
        lines.append(f"{name} = {result[name]:.6g}")
    for name, value in result.items():
        if name not in FIGURES:
            lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    spec = Path(argv[1]) if len(argv) > 1 else check.SPEC
    try:
        run = read_run((folder / "run.log").read_text(errors="replace"),
                       (folder / "trip.txt").read_text(errors="replace"))
        settings = check.read_settings(spec)
        result, reasons, edges = figures(run, settings)
    except (OSError, TripError, check.CaseError) as error:
        for name in FIGURES:
            print(f"{name} = nan")
        print(f"trip: {error}", file=sys.stderr)
        return 1
    print(report(result, reasons, edges))
    return 0


if __name__ == "__main__":
    sys.exit(main())
