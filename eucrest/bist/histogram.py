"""Code histograms, their running sums and the endpoint INL of a linear ramp."""
import numpy as np


class HistogramError(ValueError):
    pass


def counts(histogram, name="histogram"):
    """The histogram as whole-number counts, or HistogramError for anything else."""
    try:
        values = np.asarray(histogram, dtype=float)
    except (TypeError, ValueError):
        raise HistogramError(f"{name} holds something that is not a number") from None
    if values.ndim != 1:
        raise HistogramError(f"{name} must be a flat list of counts, not shape {values.shape}")
    if values.size == 0:
        raise HistogramError(f"{name} has no codes")
    if not np.all(np.isfinite(values)):
        code = int(np.flatnonzero(~np.isfinite(values))[0])
        raise HistogramError(f"{name} count of code {code} is not finite")
    if np.any(values < 0):
        code = int(np.flatnonzero(values < 0)[0])
        raise HistogramError(f"{name} count of code {code} is negative ({values[code]:g})")
    if np.any(values != np.round(values)):
        code = int(np.flatnonzero(values != np.round(values))[0])
        raise HistogramError(f"{name} count of code {code} is not a whole number ({values[code]:g})")
    if values.sum() == 0:
        raise HistogramError(f"{name} has no samples")
    return values.astype(np.int64)


def histogram(codes, size):
    """Counts of each code 0 to size - 1."""
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() >= size):
        raise HistogramError(f"a code lies outside 0 to {size - 1}")
    return np.bincount(codes.astype(np.int64), minlength=size)


def running_sums(histogram):
    """Samples below each transition: entry i - 1 is the count of codes 0 to i - 1."""
    return np.cumsum(histogram)[:-1]


def endpoint_inl(transitions):
    """INL of each transition in LSB of the line through the first and last one."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or transitions.size < 3:
        raise HistogramError("endpoint INL needs at least three transitions")
    if not np.all(np.isfinite(transitions)):
        raise HistogramError("a transition is not finite")
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    if lsb <= 0:
        raise HistogramError("the last transition does not lie above the first")
    return (transitions - transitions[0]) / lsb - np.arange(transitions.size)


def ramp_inl(histogram):
    """Endpoint INL from the histogram of a linear ramp.

    A ramp crosses transition i half a sample before its running sum, on average. The INL
    is taken against the endpoint line, so the ramp's start and step cancel.
    """
    values = counts(histogram, "ramp histogram")
    if values.size < 4:
        raise HistogramError("a ramp histogram needs at least four codes")
    if values[0] == 0 or values[-1] == 0:
        raise HistogramError("the ramp does not reach below the first transition and above the last")
    return endpoint_inl(running_sums(values) - 0.5)


def ramp_transitions(histogram, start, step):
    """Transition levels from a ramp that starts at start and rises by step a sample."""
    values = counts(histogram, "ramp histogram")
    return start + step * (running_sums(values) - 0.5)


def largest_error(estimate, reference):
    """Largest |estimate - reference| and the index where it occurs (first one on a tie)."""
    estimate = np.asarray(estimate, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if estimate.shape != reference.shape or estimate.size == 0:
        raise HistogramError(f"cannot compare {estimate.size} values with {reference.size}")
    errors = np.abs(estimate - reference)
    if not np.all(np.isfinite(errors)):
        raise HistogramError("an INL value is not finite")
    index = int(np.argmax(errors))
    return float(errors[index]), index
