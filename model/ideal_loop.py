# ==========================================================================
# ideal_loop.py           Ideal first-order delta-sigma loop
# ==========================================================================
import numpy as np


def bitstream(inputs):
    """Bits of an ideal two-level loop for inputs x in full scale (-1 to 1):
    y = +1 when u >= 0, else -1, and u[n+1] = u[n] + x[n] - y[n]. Returns 0 and 1."""
    state = 0.0
    bits = np.empty(len(inputs), dtype=np.int64)
    for index, value in enumerate(inputs):
        level = 1.0 if state >= 0 else -1.0
        bits[index] = level > 0
        state += value - level
    return bits


def sine(count, amplitude, period, phase=0.0):
    """A sampled sine input, period in bits."""
    return amplitude * np.sin(2 * np.pi * np.arange(count) / period + phase)
