"""Transitions and shift of a converter from the histograms of a stimulus and its shifted copy.

Both solutions work in LSB of the endpoint line, so Psi of the first and last transitions is
zero, and alpha has the sign of the paper's equation 3: the second stimulus lies alpha below
the first. The alpha-first solution solves the per-code equations W(i-1) (1 - gamma(i)) = alpha
in time proportional to the code count. The L2 solution fits equations 2 and 3 of every
transition, with a Chebyshev model of the stimulus, by least squares.
"""
from dataclasses import dataclass

import numpy as np

from eucrest.bist.histogram import HistogramError, counts, running_sums

STIMULUS_ORDER = 8


class EstimatorError(ValueError):
    pass


@dataclass
class Estimate:
    alpha: float
    inl: np.ndarray
    equations: int
    unknowns: int
    rank: int
    residual: float = 0.0

    @property
    def dnl(self):
        return np.diff(self.inl)


def checked(first, second):
    """Both histograms as counts, or EstimatorError naming what is wrong."""
    try:
        first = counts(first, "first histogram")
        second = counts(second, "second histogram")
    except HistogramError as error:
        raise EstimatorError(str(error)) from None
    if first.size != second.size:
        raise EstimatorError(f"the histograms have {first.size} and {second.size} codes")
    if first.size < 3:
        raise EstimatorError(f"{first.size} codes leave no code between two transitions")
    for name, values in (("first", first), ("second", second)):
        if values[0] == 0:
            raise EstimatorError(f"the {name} stimulus does not start below the first transition (code 0 is empty)")
        if values[-1] == 0:
            raise EstimatorError(f"the {name} stimulus does not reach the last transition "
                                 f"(code {values.size - 1} is empty)")
        empty = np.flatnonzero(values[1:-1] == 0)
        if empty.size:
            raise EstimatorError(f"code {int(empty[0]) + 1} of the {name} histogram is empty")
    return first, second


def gammas(first, second):
    """gamma(i) for transitions 2 to M - 1, from the counts of code i - 1.

    The first stimulus leaves code i - 1 at its running sum S'(i), and the second enters it at
    S''(i - 1). The mean of the two counts' reciprocals is the stimulus slope there, in units of
    the code's width.
    """
    first_sums = running_sums(first)
    second_sums = running_sums(second)
    leaving = first_sums[1:]
    entering = second_sums[:-1]
    slope = 0.5 * (1.0 / first[1:-1] + 1.0 / second[1:-1])
    return slope * (leaving - entering)


def alpha_first(first, second):
    """Alpha from the telescoped sum of the per-code equations, then Psi by recursion."""
    first, second = checked(first, second)
    factors = 1.0 / (1.0 - gammas(first, second))

    # every width is alpha times its factor, so the factors must share alpha's sign
    if not (np.all(factors > 0) or np.all(factors < 0)):
        code = int(np.flatnonzero(np.sign(factors) != np.sign(factors[0]))[0]) + 1
        raise EstimatorError(f"1 - gamma changes sign at code {code}, so the histograms are not "
                             "of one stimulus and a shifted copy")

    interior = first.size - 2
    alpha = interior / factors.sum()
    widths = alpha * factors
    inl = np.concatenate(([0.0], np.cumsum(widths - 1.0)))
    inl[-1] = 0.0
    return Estimate(alpha=float(alpha), inl=inl, equations=interior, unknowns=interior, rank=interior)


def alpha_first_system(first, second):
    """The per-code equations as a matrix in Psi(2) to Psi(M - 2) and alpha, for the rank."""
    first, second = checked(first, second)
    terms = 1.0 - gammas(first, second)
    interior = first.size - 2
    matrix = np.zeros((interior, interior))
    target = -terms.copy()
    for row, term in enumerate(terms):
        # row for transition i = row + 2: term (Psi(i) - Psi(i - 1)) - alpha = -term
        if row < interior - 1:
            matrix[row, row] = term
        if row > 0:
            matrix[row, row - 1] = -term
        matrix[row, -1] = -1.0
    return matrix, target


def l2_system(first, second, order=STIMULUS_ORDER):
    """Equations 2 and 3 of every transition, with the stimulus as a Chebyshev series.

    Unknowns are Psi(2) to Psi(M - 2), alpha and the series coefficients. Psi(1) and
    Psi(M - 1) are zero (the endpoint gauge). The order is capped at (M - 1) / 2, so there
    are always more equations than unknowns.
    """
    first, second = checked(first, second)
    transitions = first.size - 1
    order = min(int(order), transitions // 2)
    if order < 1:
        raise EstimatorError("the stimulus model needs at least a first-order term")

    first_sums = running_sums(first).astype(float)
    second_sums = running_sums(second).astype(float)
    low = min(first_sums.min(), second_sums.min())
    high = max(first_sums.max(), second_sums.max())
    if high <= low:
        raise EstimatorError("every transition falls at one sample, so the stimulus cannot be fitted")

    def basis(sums):
        return np.polynomial.chebyshev.chebvander(2.0 * (sums - low) / (high - low) - 1.0, order)

    psi_count = transitions - 2
    unknowns = psi_count + 1 + order + 1
    matrix = np.zeros((2 * transitions, unknowns))
    ideal = np.arange(1, transitions + 1, dtype=float)
    target = np.concatenate((ideal, ideal))
    model = slice(psi_count + 1, unknowns)

    # equation 2, f(S'(i)) - Psi(i) = I(i), then equation 3, f(S''(i)) - Psi(i) - alpha = I(i)
    matrix[:transitions, model] = basis(first_sums)
    matrix[transitions:, model] = basis(second_sums)
    rows = np.arange(1, transitions - 1)
    matrix[rows, rows - 1] = -1.0
    matrix[rows + transitions, rows - 1] = -1.0
    matrix[transitions:, psi_count] = -1.0
    return matrix, target, order


def l2(first, second, order=STIMULUS_ORDER):
    """Least-squares Psi and alpha from equations 2 and 3 with a stimulus model."""
    matrix, target, order = l2_system(first, second, order)
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    equations, unknowns = matrix.shape
    if rank < unknowns:
        raise EstimatorError(f"the L2 system has rank {rank} for {unknowns} unknowns")
    psi_count = equations // 2 - 2
    inl = np.concatenate(([0.0], solution[:psi_count], [0.0]))
    residual = float(np.sqrt(np.mean((matrix @ solution - target) ** 2)))
    return Estimate(alpha=float(solution[psi_count]), inl=inl, equations=equations,
                    unknowns=unknowns, rank=int(rank), residual=residual)
