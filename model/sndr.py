# ==========================================================================
# sndr.py                 SNDR of a bitstream over the signal band
# ==========================================================================
import numpy as np

RECORD = 2 ** 16
TONE_BIN = 128
BAND_BIN = 256
LAST_BIN = 260
LOBE = 4
DC_BINS = 4


def blackman_harris(points):
    """Four-term Blackman-Harris window (-92 dB sidelobes, main lobe of +-4 bins)."""
    phase = 2 * np.pi * np.arange(points) / points
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def sndr_db(signal, tone_bin=TONE_BIN, last_bin=LAST_BIN):
    """Signal power in the tone's main lobe against every other bin from the first
    bin past the DC lobe to last_bin. The band ends at bin 256, where the second
    harmonic of bin 128 falls, so the sum runs through that harmonic's lobe."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 8 * last_bin:
        raise ValueError(f"a record of {signal.size} samples is too short for bin {last_bin}")
    if not np.all(np.isfinite(signal)):
        raise ValueError("the record holds values that are not numbers")
    power = np.abs(np.fft.rfft(blackman_harris(signal.size) * (signal - signal.mean()))) ** 2
    lobe = np.arange(tone_bin - LOBE, tone_bin + LOBE + 1)
    rest = np.setdiff1d(np.arange(DC_BINS, last_bin + 1), lobe)
    noise = power[rest].sum()
    if noise <= 0:
        raise ValueError("the record has no noise in the band")
    return float(10 * np.log10(power[lobe].sum() / noise))


def tone(vdd, phase, lead=0, share=0.5):
    """Input voltages of a sine of share of full scale (VDD/2) about mid-supply, -6 dBFS
    by default, in bin TONE_BIN of a RECORD, with lead samples before the record."""
    amplitude = vdd / 2 * share
    index = np.arange(-lead, RECORD)
    return vdd / 2 + amplitude * np.sin(2 * np.pi * TONE_BIN * index / RECORD + phase)
