"""The behavioural test loop: stimuli through the flash, histograms, both estimates and the ramp."""
from dataclasses import dataclass

import numpy as np

from eucrest.bist import converter, estimator, histogram, stimulus


@dataclass
class Result:
    shift_lsb: float
    true_inl: np.ndarray
    ramp_inl: np.ndarray
    l2: estimator.Estimate
    alpha_first: estimator.Estimate
    stimulus_bits: float

    def errors(self, reference="ramp"):
        """Largest INL error of each solution against the ramp or the true transitions."""
        target = self.ramp_inl if reference == "ramp" else self.true_inl
        return {"l2": histogram.largest_error(self.l2.inl, target)[0],
                "alpha_first": histogram.largest_error(self.alpha_first.inl, target)[0]}


def record_histograms(samples, transitions, noise, rng, records):
    """Counts summed over several records of the same stimulus, each with fresh noise."""
    total = np.zeros(len(transitions) + 1, dtype=np.int64)
    for _ in range(records):
        codes = converter.convert(samples, transitions, noise, rng)
        total += histogram.histogram(codes, len(transitions) + 1)
    return total


def measure(transitions, alpha, rng, margin, bits=2.0, noise=0.0, records=1,
            per_code=stimulus.SAMPLES_PER_CODE, order=estimator.STIMULUS_ORDER):
    """Run the RC stimulus, its shifted copy and a ramp through the flash and estimate.

    transitions, alpha, margin and noise share one unit (volts or LSB). The ramp runs over
    the same span with the same sample count and noise.
    """
    transitions = np.asarray(transitions, dtype=float)
    if records < 1 or int(records) != records:
        raise ValueError(f"records must be a whole number of at least 1, not {records}")
    start, stop, count = stimulus.coverage(transitions, alpha, margin, per_code)
    first = stimulus.rc_curve(start, stop, count, bits)
    second = stimulus.shifted(first, alpha)
    ramp = stimulus.ramp(start, stop, count)

    first_counts = record_histograms(first, transitions, noise, rng, records)
    second_counts = record_histograms(second, transitions, noise, rng, records)
    ramp_counts = record_histograms(ramp, transitions, noise, rng, records)

    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    return Result(shift_lsb=alpha / lsb,
                  true_inl=histogram.endpoint_inl(transitions),
                  ramp_inl=histogram.ramp_inl(ramp_counts),
                  l2=estimator.l2(first_counts, second_counts, order),
                  alpha_first=estimator.alpha_first(first_counts, second_counts),
                  stimulus_bits=stimulus.linearity_bits(first))
