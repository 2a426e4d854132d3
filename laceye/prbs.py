# ---------------------------------------------------------------------------
# prbs.py  PRBS7 and PRBS31 sequences
# ---------------------------------------------------------------------------
import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=1):
    """Fibonacci LFSR x^order + x^tap + 1, first bit is the oldest state bit."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order}")
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("PRBS seed must be non-zero")
    high, low = TAPS[order]
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        bits[index] = (state >> (order - 1)) & 1
        state = ((state << 1) | new) & mask
    return bits


def prbs7(count, seed=1):
    return prbs(7, count, seed)


def prbs31(count, seed=1):
    return prbs(31, count, seed)
