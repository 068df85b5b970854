"""PRBS sequences as the RTL generator makes them."""

import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=None):
    """count bits of PRBS7 or PRBS31 (x^7 + x^6 + 1, x^31 + x^28 + 1) from an all-ones register."""
    high, low = TAPS[order]
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < 1 << order:
        raise ValueError(f"PRBS{order} seed must be a nonzero {order}-bit value")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        bits[index] = bit
    return bits


def bus_words(bits, width=32):
    """Split a serial stream into bus cycles, LSB first: line j of cycle c carries bit width*c + j."""
    cycles = len(bits) // width
    return np.asarray(bits[:cycles * width], dtype=np.uint8).reshape(cycles, width)
