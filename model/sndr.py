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


# ---- Short records under a Hann window -------------------------------------------------

HANN_LOBE = 2


def hann(points):
    """Periodic Hann window. A tone on a bin spreads over that bin and its two
    neighbours, and the main lobe spans +-2 bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def hann_sndr_db(signal, tone_bin, band_bin):
    """Signal power in the tone's lobe of seven bins against every other bin from the
    first past the DC lobe through the Hann lobe of band_bin. With the tone at bin 8 and
    the band edge at bin 16 (its second harmonic) the band sum covers bins 3 to 18.
    A rectangular window would let the shaped noise above the band leak into it."""
    signal = np.asarray(signal, dtype=float)
    first, last = HANN_LOBE + 1, band_bin + HANN_LOBE
    if signal.ndim != 1 or signal.size < 4 * last:
        raise ValueError(f"a record of {signal.size} samples is too short for bin {last}")
    if not np.all(np.isfinite(signal)):
        raise ValueError("the record holds values that are not numbers")
    lobe = np.arange(tone_bin - HANN_LOBE - 1, tone_bin + HANN_LOBE + 2)
    if lobe[0] < first or lobe[-1] > last:
        raise ValueError(f"the tone's lobe at bin {tone_bin} does not lie in bins {first} to {last}")
    power = np.abs(np.fft.rfft(hann(signal.size) * (signal - signal.mean()))) ** 2
    rest = np.setdiff1d(np.arange(first, last + 1), lobe)
    noise = power[rest].sum()
    if not noise > 0:
        raise ValueError("the record has no noise in the band")
    return float(10 * np.log10(power[lobe].sum() / noise))
