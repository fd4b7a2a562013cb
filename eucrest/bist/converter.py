"""Behavioural flash: comparators at the given transitions, input noise and bubble correction."""
import math

import numpy as np

# Bubble correction, shared with the Verilog model. Each thermometer bit is replaced by the
# majority of itself and its two neighbours, reading a 1 below comparator 1 and a 0 above the
# last one, and the output code is the number of ones that remain.
BUBBLE = {"window": 3, "majority": 2, "below": 1, "above": 0}

# Comparators further than this many sigma from the input are decided without noise.
NOISE_REACH = 7.0
CHUNK = 4096


class ConverterError(ValueError):
    pass


def corrected(thermometer):
    """Bubble-corrected thermometer bits, comparators along the last axis."""
    bits = np.asarray(thermometer, dtype=np.int8)
    shape = bits.shape[:-1] + (1,)
    padded = np.concatenate((np.full(shape, BUBBLE["below"], np.int8), bits,
                             np.full(shape, BUBBLE["above"], np.int8)), axis=-1)
    votes = padded[..., :-2] + padded[..., 1:-1] + padded[..., 2:]
    return (votes >= BUBBLE["majority"]).astype(np.int8)


def encode(thermometer):
    return corrected(thermometer).sum(axis=-1)


def convert(samples, transitions, noise=0.0, rng=None):
    """Output codes of a flash whose comparator k trips when its input is above transitions[k].

    noise is the rms of each comparator's own input-referred noise, drawn afresh for every
    comparator and sample from rng, which must be a seeded numpy Generator.
    """
    samples = np.asarray(samples, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or transitions.size == 0:
        raise ConverterError("a flash needs at least one transition")
    if not np.all(np.isfinite(transitions)):
        raise ConverterError("a transition is not finite")
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ConverterError("the input must be a flat record of finite samples")
    if not math.isfinite(noise) or noise < 0:
        raise ConverterError(f"noise sigma {noise} must be finite and not negative")
    if noise > 0 and not isinstance(rng, np.random.Generator):
        raise ConverterError("noise needs a seeded numpy Generator")

    ordered = bool(np.all(np.diff(transitions) > 0))
    if noise == 0 and ordered:
        return np.searchsorted(transitions, samples, side="left")
    if ordered:
        return _convert_band(samples, transitions, noise, rng)
    return _convert_whole(samples, transitions, noise, rng)


def _convert_whole(samples, transitions, noise, rng):
    codes = np.empty(samples.size, dtype=np.int64)
    for start in range(0, samples.size, CHUNK):
        block = samples[start:start + CHUNK, None]
        if noise > 0:
            block = block + noise * rng.standard_normal((block.shape[0], transitions.size))
        codes[start:start + CHUNK] = encode(block > transitions[None, :])
    return codes


def _convert_band(samples, transitions, noise, rng):
    # With ordered transitions only the comparators within reach of the input can be upset,
    # so each sample draws noise for a band of them. Below the band every bit is 1 and
    # above it 0, which the majority vote leaves as they are.
    reach = NOISE_REACH * noise
    low = np.searchsorted(transitions, samples - reach, side="left")
    high = np.searchsorted(transitions, samples + reach, side="right")
    width = int((high - low).max()) + 1
    columns = np.arange(width)
    padded = np.concatenate((transitions, np.full(width, np.inf)))
    codes = np.empty(samples.size, dtype=np.int64)
    for start in range(0, samples.size, CHUNK):
        stop = min(start + CHUNK, samples.size)
        index = low[start:stop, None] + columns[None, :]
        inside = columns[None, :] < (high[start:stop] - low[start:stop])[:, None]
        levels = samples[start:stop, None] + noise * rng.standard_normal((stop - start, width))
        bits = (levels > padded[index]) & inside
        codes[start:stop] = low[start:stop] + corrected(bits).sum(axis=-1)
    return codes
