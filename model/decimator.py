# ==========================================================================
# decimator.py            Sinc2 decimator as its equations
# ==========================================================================
import numpy as np

OSR = 128
TAPS = 2 * OSR - 1
FULL_SCALE = OSR * OSR

# ---- Impulse response: two boxcars of OSR bits ----
RESPONSE = np.convolve(np.ones(OSR, dtype=np.int64), np.ones(OSR, dtype=np.int64))


def filtered(bits):
    """y[n] = sum of RESPONSE[k] * bits[n - k], one value for each bit, with no
    bits before the first."""
    bits = np.asarray(bits, dtype=np.int64)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of 0 and 1")
    return np.convolve(bits, RESPONSE)[:bits.size]


def word_indices(length):
    """Bits at which a word is strobed: every OSR-th bit counted from the first,
    once TAPS bits of history are held."""
    return np.arange(2 * OSR - 1, length, OSR)


def words(bits):
    """The strobed words, data = 16384 * D."""
    return filtered(bits)[word_indices(len(bits))]
