"""Stimuli, the behavioural flash, histograms and the ramp reference."""
import math
from statistics import NormalDist

import numpy as np
import pytest

from eucrest.bist import converter, histogram, loop, paper, stimulus
from eucrest.bist.converter import ConverterError
from eucrest.bist.histogram import HistogramError
from eucrest.bist.stimulus import StimulusError


def test_noise_free_ramp_recovers_transitions_exactly():
    # a ramp of 0.125 LSB a sample; each transition lies halfway between two samples
    start, step = -0.3125, 0.125
    levels = start + step * (np.array([10, 19, 27, 36, 43, 52, 60]) - 0.5)
    samples = start + step * np.arange(80)
    counts = histogram.histogram(converter.convert(samples, levels), 8)
    assert np.array_equal(histogram.ramp_transitions(counts, start, step), levels)
    assert np.allclose(histogram.ramp_inl(counts), histogram.endpoint_inl(levels))


def test_endpoint_inl_by_hand():
    # endpoints 0 and 3 give an LSB of 1; the second transition sits 0.25 LSB late
    assert np.allclose(histogram.endpoint_inl([0.0, 1.25, 2.0, 3.0]), [0, 0.25, 0, 0])
    # an LSB of 2 mV: 5 mV is 2.5 LSB from the first, 0.5 LSB past code 2's ideal level
    assert np.allclose(histogram.endpoint_inl([1.0, 3.0, 6.0, 7.0]), [0, 0, 0.5, 0])


@pytest.mark.parametrize("estimate, reference, expected", [
    ([0.1, -0.3, 0.2], [0.0, 0.0, 0.0], (0.3, 1)),
    ([-0.3, 0.1, 0.2], [0.0, 0.0, 0.0], (0.3, 0)),
    ([0.0, 0.0, 0.25], [0.0, 0.0, -0.05], (0.3, 2)),
    ([0.25, 0.0, 0.0], [-0.05, 0.0, 0.0], (0.3, 0)),
    ([0.1, 0.2], [0.3, 0.1], (0.2, 0)),
    ([0.2, 0.1], [0.1, 0.3], (0.2, 1)),
])
def test_largest_error_in_both_orders(estimate, reference, expected):
    value, index = histogram.largest_error(estimate, reference)
    assert value == pytest.approx(expected[0])
    assert index == expected[1]


@pytest.mark.parametrize("estimate, reference", [([0.1], [0.1, 0.2]), ([], []), ([math.nan], [0.0])])
def test_largest_error_bad_input(estimate, reference):
    with pytest.raises(HistogramError):
        histogram.largest_error(estimate, reference)


@pytest.mark.parametrize("counts, message", [
    ([0, 3, 4, 5], "does not reach below"),
    ([3, 4, 5, 0], "does not reach below"),
    ([3, 4, -5, 2], "negative"),
    ([3, 4], "at least four codes"),
])
def test_ramp_inl_bad_input(counts, message):
    with pytest.raises(HistogramError, match=message):
        histogram.ramp_inl(counts)


def test_linearity_by_hand():
    # the middle sample is 0.25 off the endpoint line of a unit span: 1 / (2 x 0.25) = 2, so 1 bit
    assert stimulus.linearity_bits([0.0, 0.75, 1.0]) == pytest.approx(1.0)
    assert stimulus.linearity_bits(np.linspace(0, 1, 5)) == math.inf


@pytest.mark.parametrize("bits", [2.0, 5.0])
def test_rc_curve_has_its_linearity(bits):
    curve = stimulus.rc_curve(0.8, 1.4, 20001, bits)
    assert curve[0] == pytest.approx(0.8) and curve[-1] == pytest.approx(1.4)
    assert np.all(np.diff(curve) > 0)
    assert stimulus.linearity_bits(curve) == pytest.approx(bits, abs=1e-3)


def test_rc_two_bits_by_hand():
    # a record of about one time constant: the slope falls by e, and the bow is an eighth of the span
    exponent = stimulus.rc_exponent(2.0)
    assert exponent == pytest.approx(1.014, abs=1e-3)
    curve = stimulus.rc_curve(0.0, 1.0, 3, 2.0)
    assert curve[1] == pytest.approx((1 - math.exp(-exponent / 2)) / (1 - math.exp(-exponent)))


def test_shift_follows_equation_3():
    assert np.allclose(stimulus.shifted([1.0, 2.0], 0.5), [0.5, 1.5])


def test_coverage():
    levels = np.arange(1.0, 32.0)
    assert stimulus.coverage(levels, 4.0, 2.0) == (-1.0, 37.0, 32 * 38)
    assert stimulus.coverage(levels, -4.0, 2.0) == (-5.0, 33.0, 32 * 38)
    start, stop, count = stimulus.coverage(0.8 + 0.015 * levels, 0.06, 0.03)
    assert (start, stop) == pytest.approx((0.785, 1.355)) and count == 32 * 38


@pytest.mark.parametrize("call", [
    lambda: stimulus.rc_curve(1.0, 0.5, 100),
    lambda: stimulus.rc_curve(0.0, 1.0, 2),
    lambda: stimulus.rc_exponent(0.1),
    lambda: stimulus.ramp(0.0, math.inf, 100),
    lambda: stimulus.shifted([1.0], math.nan),
    lambda: stimulus.coverage([1.0, 1.0], 1.0, 1.0),
    lambda: stimulus.coverage([1.0, 2.0], 1.0, -1.0),
    lambda: stimulus.linearity_bits([1.0, 0.5, 0.0]),
])
def test_stimulus_bad_input(call):
    with pytest.raises(StimulusError):
        call()


@pytest.mark.parametrize("bits, code", [
    ([1, 1, 0, 0, 0], 2),
    ([1, 0, 1, 0, 0], 2),
    ([1, 1, 0, 1, 0], 3),
    ([0, 1, 0, 0, 0], 1),
    ([0, 0, 1, 0, 0], 0),
    ([0, 0, 0, 0, 1], 0),
    ([1, 1, 1, 1, 0], 4),
    ([1, 1, 1, 1, 1], 5),
    ([0, 1, 1, 1, 1], 5),
])
def test_bubble_correction(bits, code):
    assert converter.encode(bits) == code


def test_noise_free_codes():
    levels = [1.0, 2.0, 3.0]
    # a comparator trips when its input is above its transition, not at it
    assert list(converter.convert([0.5, 1.0, 1.5, 3.0, 3.5], levels)) == [0, 0, 1, 2, 3]
    # out-of-order transitions go through the bubble correction
    assert list(converter.convert([1.5, 2.5, 3.5], [1.0, 3.0, 2.0])) == [1, 2, 3]


@pytest.mark.parametrize("levels", [np.arange(1.0, 32.0), np.r_[np.arange(1.0, 31.0), 0.5]])
def test_noise_sigma_at_one_point(levels):
    # an input one sigma above transition 16 sets d16 in Phi(1) = 84.1 % of the decisions; the
    # second set has comparator 31 out of order, which takes the flash without the band
    samples = np.full(20000, 16.0 + 0.2)
    codes = converter.convert(samples, levels, 0.2, np.random.default_rng(11))
    share = np.mean(codes >= 16)
    assert share == pytest.approx(NormalDist().cdf(1.0), abs=0.01)


def test_band_and_whole_flash_agree():
    rng = np.random.default_rng(4)
    levels = np.arange(1.0, 32.0) + rng.normal(0, 0.1, 31)
    samples = np.linspace(-1, 33, 100000)
    band = np.bincount(converter.convert(samples, levels, 0.3, np.random.default_rng(5)), minlength=32)
    whole = np.bincount(converter._convert_whole(samples, levels, 0.3, np.random.default_rng(6)), minlength=32)
    per_lsb = samples.size / 34
    moved = np.abs(histogram.running_sums(band) - histogram.running_sums(whole)) / per_lsb
    assert moved.max() < 0.05


@pytest.mark.parametrize("call, message", [
    (lambda: converter.convert([1.0], [1.0], 0.1), "seeded"),
    (lambda: converter.convert([1.0], [1.0], -0.1, np.random.default_rng(1)), "not negative"),
    (lambda: converter.convert([1.0], [1.0, math.nan]), "not finite"),
    (lambda: converter.convert([math.inf], [1.0]), "finite samples"),
    (lambda: converter.convert([1.0], []), "at least one"),
])
def test_converter_bad_input(call, message):
    with pytest.raises(ConverterError, match=message):
        call()


def test_loop_five_bits():
    rng = np.random.default_rng(8)
    levels = 0.8 + 0.015 * (np.arange(1, 32) + rng.normal(0, 0.15, 31))
    result = loop.measure(levels, 4 * 0.015, np.random.default_rng(9), 2 * 0.015, noise=0.05 * 0.015)
    assert result.shift_lsb == pytest.approx(4.0, rel=0.05)
    assert 1.9 < result.stimulus_bits < 2.1
    for errors in (result.errors("ramp"), result.errors("true")):
        assert max(errors.values()) < 0.15
    assert result.l2.alpha == pytest.approx(result.shift_lsb, abs=0.1)
    assert result.alpha_first.alpha == pytest.approx(result.shift_lsb, abs=0.1)


def test_paper_converter_has_six_bit_accuracy():
    levels = paper.transitions(np.random.default_rng(1))
    assert levels.size == 1023
    peak = np.abs(histogram.endpoint_inl(levels)).max()
    assert 6.0 < peak < 10.0


@pytest.mark.parametrize("records", [0, 1.5])
def test_loop_needs_whole_records(records):
    with pytest.raises(ValueError, match="records"):
        loop.measure(np.arange(1.0, 8.0), 2.0, np.random.default_rng(1), 1.0, records=records)


def test_records_add_up():
    # two records of a noise-free ramp give exactly twice the counts of one
    levels = np.arange(1.0, 8.0)
    samples = stimulus.ramp(0.0, 8.0, 257)
    one = loop.record_histograms(samples, levels, 0.0, None, 1)
    assert np.array_equal(loop.record_histograms(samples, levels, 0.0, None, 2), 2 * one)
