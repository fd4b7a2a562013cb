"""Tap voltages of a resistor chain held at both ends, for the ladder decks' tests."""
TAPS = 31


def transfer(segments, i, j):
    """Voltage at tap i per ampere drawn out of tap j, with both ends held."""
    cumulative = [sum(segments[:k]) for k in range(len(segments) + 1)]
    total = cumulative[-1]
    low, high = sorted((cumulative[i], cumulative[j]))
    return -low * (total - high) / total


def tap_moves(segments, currents):
    """Size of each tap's move for currents drawn out of some taps."""
    return {tap: abs(sum(amps * transfer(segments, tap, source) for source, amps in currents.items()))
            for tap in range(1, TAPS + 1)}
