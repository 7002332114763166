"""Bit patterns and photocurrent."""
import numpy as np

BIT_RATE = 16e9
UI = 1.0 / BIT_RATE
EDGE = 5e-12
DATA_START = 0.4e-9
ZERO_CURRENT = 50e-6
ONE_CURRENT = 250e-6


def prbs(count, length, tap, seed):
    """Bits of the Fibonacci register x^length + x^tap + 1 in time order: output the top bit, shift left."""
    mask = (1 << length) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"a PRBS{length} seed must be 1 to {mask}")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        top = (state >> (length - 1)) & 1
        bits[index] = top
        state = ((state << 1) | (top ^ ((state >> (tap - 1)) & 1))) & mask
    return bits


def prbs7(count, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1."""
    return prbs(count, 7, 6, seed)


def prbs15(count, seed=0x7FFF):
    """PRBS15, x^15 + x^14 + 1."""
    return prbs(count, 15, 14, seed)


def pattern_period(name):
    """One period of a named pattern."""
    if name == "prbs7":
        return prbs7(127)
    if name == "prbs15":
        return prbs15(32767)
    raise ValueError(f"unknown pattern {name}")


def photocurrent_points(bits, start=DATA_START, zero=ZERO_CURRENT, one=ONE_CURRENT, edge=EDGE, tail=1e-9):
    """PWL points of the photocurrent: the zero level, then each bit from start with linear edges."""
    points = [(0.0, zero)]
    level = zero
    for index, bit in enumerate(bits):
        target = one if bit else zero
        moment = start + index * UI
        if target != level:
            points.append((moment, level))
            points.append((moment + edge, target))
            level = target
    points.append((start + len(bits) * UI + tail, level))
    return points
