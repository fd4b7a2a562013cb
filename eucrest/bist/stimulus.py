"""Stimuli of the code-density test: an RC charging curve, its shifted copy and a linear ramp."""
import math

import numpy as np

SAMPLES_PER_CODE = 32


class StimulusError(ValueError):
    pass


def linearity_bits(samples):
    """Linearity of a rising record: N bits when no sample is more than range / 2^(N+1) off its endpoint line."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 3:
        raise StimulusError("linearity needs a record of at least three samples")
    if not np.all(np.isfinite(samples)):
        raise StimulusError("a sample is not finite")
    span = samples[-1] - samples[0]
    if span <= 0:
        raise StimulusError("the record does not rise from its first sample to its last")
    line = samples[0] + span * np.linspace(0.0, 1.0, samples.size)
    deviation = np.max(np.abs(samples - line))
    if deviation == 0:
        return math.inf
    return math.log2(span / (2.0 * deviation))


def _rc_bits(exponent):
    # largest gap between (1 - exp(-x u)) / (1 - exp(-x)) and u, over u in 0 to 1
    scale = 1.0 - math.exp(-exponent)
    peak = math.log(exponent / scale) / exponent
    deviation = (1.0 - math.exp(-exponent * peak)) / scale - peak
    return math.log2(1.0 / (2.0 * deviation))


def rc_exponent(bits):
    """Record length in time constants that gives an RC curve the given linearity."""
    if not 0.5 <= bits <= 20:
        raise StimulusError(f"an RC curve of {bits} bits linearity is outside 0.5 to 20 bits")
    low, high = 1e-7, 60.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if _rc_bits(middle) > bits:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def rc_curve(start, stop, count, bits=2.0):
    """RC charging curve from start to stop in count samples, of the given linearity."""
    _check_range(start, stop, count)
    exponent = rc_exponent(bits)
    time = np.linspace(0.0, 1.0, count)
    return start + (stop - start) * (1.0 - np.exp(-exponent * time)) / (1.0 - math.exp(-exponent))


def shifted(samples, alpha):
    """The second stimulus: by the paper's equation 3 it lies alpha below the first."""
    if not math.isfinite(alpha):
        raise StimulusError("the shift is not finite")
    return np.asarray(samples, dtype=float) - alpha


def ramp(start, stop, count):
    _check_range(start, stop, count)
    return np.linspace(start, stop, count)


def coverage(transitions, alpha, margin, per_code=SAMPLES_PER_CODE):
    """Start, stop and sample count for stimuli around a converter.

    The first stimulus runs from the first transition less the margin to the last plus alpha
    plus the margin, so the shifted copy covers every transition too. A negative alpha moves
    the start down instead. The count gives per_code samples an LSB on average.
    """
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or transitions.size < 2 or not np.all(np.isfinite(transitions)):
        raise StimulusError("coverage needs at least two finite transitions")
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    if lsb <= 0:
        raise StimulusError("the last transition does not lie above the first")
    if not (math.isfinite(alpha) and math.isfinite(margin)) or margin < 0:
        raise StimulusError("the shift and margin must be finite and the margin not negative")
    if per_code <= 0:
        raise StimulusError("samples per code must be positive")
    start = transitions[0] - margin - max(0.0, -alpha)
    stop = transitions[-1] + margin + max(0.0, alpha)
    count = int(round(per_code * (stop - start) / lsb))
    return start, stop, count


def _check_range(start, stop, count):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise StimulusError(f"the stimulus must rise, not run from {start} to {stop}")
    if int(count) != count or count < 3:
        raise StimulusError(f"a record of {count} samples is too short")
