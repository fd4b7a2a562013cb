"""Transition sigma from the shares of high decisions at two input levels (noise_levels bench)."""
import math
import os
import re
import sys
from pathlib import Path
from statistics import NormalDist

MIN_DECISIONS = 200
NAMES = ("decisions", "high_low", "high_high", "delta_uv", "searches_found")
LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class LevelsError(ValueError):
    pass


def read_log(text):
    """The bench's figures by name; the last value printed under a name wins."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1).split(".")[-1]] = match.group(2)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise LevelsError(f"run.log lacks {', '.join(missing)}")
    figures = {}
    for name in NAMES:
        try:
            figures[name] = float(values[name])
        except ValueError:
            raise LevelsError(f"{name} = {values[name]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise LevelsError(f"{name} is not finite")
    return figures


def transition_sigma(delta_uv, decisions, high_low, high_high):
    """delta / (z_high - z_low), or nan when a share is 0 or 1, too few decisions or no rise."""
    for count in (decisions, high_low, high_high):
        if count != int(count):
            raise LevelsError(f"decision count {count} is not a whole number")
    if not 0 <= high_low <= decisions or not 0 <= high_high <= decisions:
        raise LevelsError(f"high counts {high_low}, {high_high} outside 0 to {decisions}")
    if delta_uv <= 0 or decisions < MIN_DECISIONS:
        return math.nan
    shares = (high_low / decisions, high_high / decisions)
    if any(share in (0.0, 1.0) for share in shares):
        return math.nan
    normal = NormalDist()
    rise = normal.inv_cdf(shares[1]) - normal.inv_cdf(shares[0])
    if rise <= 0:
        return math.nan
    return delta_uv / rise


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = read_log((folder / "run.log").read_text())
        sigma = transition_sigma(figures["delta_uv"], figures["decisions"],
                                 figures["high_low"], figures["high_high"])
    except (OSError, LevelsError) as error:
        print("transition_sigma_uv = nan")
        print(f"levels: {error}", file=sys.stderr)
        return 1
    if figures["searches_found"] != 2:
        sigma = math.nan
    print(f"share_low = {figures['high_low'] / figures['decisions']:.4f}")
    print(f"share_high = {figures['high_high'] / figures['decisions']:.4f}")
    print(f"transition_sigma_uv = {sigma:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
