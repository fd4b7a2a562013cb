"""Both solutions of the code-density estimator on a case worked by hand, their systems and bad input."""
import numpy as np
import pytest

from eucrest.bist import estimator
from eucrest.bist.estimator import EstimatorError

# 3 bits. The stimulus is f(t) = t/4 LSB and the second one lies alpha = 2 LSB below it, so
# the second stimulus reaches each transition 8 samples later. Transitions T = 1, 2.25, 3, 4,
# 4.75, 6 and 7 LSB are crossed at the sample counts S' = 4T = 4, 9, 12, 16, 19, 24, 28 and
# S'' = S' + 8. A record of 40 samples gives these histograms.
FIRST = [4, 5, 3, 4, 3, 5, 4, 12]
SECOND = [12, 5, 3, 4, 3, 5, 4, 4]
HAND_PSI = [0.0, 0.25, 0.0, 0.0, -0.25, 0.0, 0.0]
HAND_ALPHA = 2.0

# gamma(i) = (1/C'(i-1) + 1/C''(i-1)) / 2 x (S'(i) - S''(i-1)), codes 1 to 6:
# (9 - 12)/5, (12 - 17)/3, (16 - 20)/4, (19 - 24)/3, (24 - 27)/5, (28 - 32)/4
HAND_GAMMA = [-3 / 5, -5 / 3, -1.0, -5 / 3, -3 / 5, -1.0]
# 1/(1 - gamma) = 5/8, 3/8, 1/2, 3/8, 5/8, 1/2 sums to 3, so alpha = 6 / 3 = 2 LSB


def test_gamma_by_hand():
    assert np.allclose(estimator.gammas(np.array(FIRST), np.array(SECOND)), HAND_GAMMA)


@pytest.mark.parametrize("solve", [estimator.alpha_first, estimator.l2])
def test_hand_case(solve):
    result = solve(FIRST, SECOND)
    assert result.alpha == pytest.approx(HAND_ALPHA, abs=1e-9)
    assert np.allclose(result.inl, HAND_PSI, atol=1e-9)
    assert np.allclose(result.dnl, [0.25, -0.25, 0.0, -0.25, 0.25, 0.0], atol=1e-9)


@pytest.mark.parametrize("solve", [estimator.alpha_first, estimator.l2])
def test_swapped_records_give_negative_alpha(solve):
    # the first stimulus below the second is the same problem with alpha of the other sign
    result = solve(SECOND, FIRST)
    assert result.alpha == pytest.approx(-HAND_ALPHA, abs=1e-9)
    assert np.allclose(result.inl, HAND_PSI, atol=1e-9)


def test_alpha_first_system_is_square_and_full_rank():
    matrix, target = estimator.alpha_first_system(FIRST, SECOND)
    assert matrix.shape == (6, 6)
    assert np.linalg.matrix_rank(matrix) == 6
    solution = np.linalg.solve(matrix, target)
    assert np.allclose(solution[:-1], HAND_PSI[1:-1])
    assert solution[-1] == pytest.approx(HAND_ALPHA)


def five_bit_histograms():
    # 5 bits, f(t) = t/8 LSB with a little curvature, alpha = 4 LSB, whole-sample crossings
    rng = np.random.default_rng(3)
    levels = np.arange(1, 32) + rng.uniform(-0.3, 0.3, 31)
    time = np.arange(0, 8 * 40)
    stimulus = 0.0 + time / 8.0 + 2e-4 * time ** 1.5 / 8
    first = np.bincount(np.searchsorted(levels, stimulus), minlength=32)
    second = np.bincount(np.searchsorted(levels, stimulus - 4.0), minlength=32)
    return first, second


@pytest.mark.parametrize("histograms, transitions", [((FIRST, SECOND), 7), (five_bit_histograms(), 31)])
def test_l2_system_is_overdetermined_and_full_rank(histograms, transitions):
    matrix, target, order = estimator.l2_system(*histograms)
    equations, unknowns = matrix.shape
    assert equations == 2 * transitions
    assert unknowns == (transitions - 2) + 1 + order + 1
    assert equations > unknowns
    assert np.linalg.matrix_rank(matrix) == unknowns
    result = estimator.l2(*histograms)
    assert (result.equations, result.unknowns, result.rank) == (equations, unknowns, unknowns)


def test_alpha_first_counts():
    result = estimator.alpha_first(*five_bit_histograms())
    assert (result.equations, result.unknowns, result.rank) == (30, 30, 30)
    assert result.inl[0] == 0 and result.inl[-1] == 0


BAD = [
    (FIRST[:-1], SECOND, "7 and 8 codes"),
    ([4, 5, -3, 4, 3, 5, 4, 12], SECOND, "negative"),
    ([4, 5, 3.5, 4, 3, 5, 4, 12], SECOND, "not a whole number"),
    ([4, 5, float("nan"), 4, 3, 5, 4, 12], SECOND, "not finite"),
    (FIRST, [12, 5, 3, float("inf"), 3, 5, 4, 4], "not finite"),
    ([4, 5, 3, 0, 3, 5, 4, 12], SECOND, "code 3 of the first histogram is empty"),
    (FIRST, [12, 5, 3, 4, 3, 0, 4, 4], "code 5 of the second histogram is empty"),
    ([0] * 8, SECOND, "no samples"),
    ([], [], "no codes"),
    ([0, 5, 3, 4, 3, 5, 4, 12], SECOND, "does not start below the first transition"),
    (FIRST, [12, 5, 3, 4, 3, 5, 4, 0], "does not reach the last transition"),
    (["4", "x"], [1, 2], "not a number"),
    ([[4, 5], [3, 4]], [[4, 5], [3, 4]], "flat list"),
    ([4, 4], [4, 4], "no code between"),
]


@pytest.mark.parametrize("solve", [estimator.alpha_first, estimator.l2])
@pytest.mark.parametrize("first, second, message", BAD)
def test_bad_input_fails(solve, first, second, message):
    with pytest.raises(EstimatorError, match=message):
        solve(first, second)


def test_records_that_are_not_shifted_copies_fail():
    # the second record enters code 1 before the first leaves it, and lags everywhere else
    first = [4, 5, 3, 4, 3, 5, 4, 12]
    second = [1, 12, 3, 4, 3, 5, 4, 8]
    with pytest.raises(EstimatorError, match="changes sign"):
        estimator.alpha_first(first, second)
