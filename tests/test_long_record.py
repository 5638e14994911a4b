# ==========================================================================
# test_long_record.py     Known answers for the long record's SNDR
# ==========================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import long_record  # noqa: E402
import measure  # noqa: E402
import sndr  # noqa: E402

POINTS = 4096
TONE, BAND = 8, 16


def sine(bin_number, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(POINTS) / POINTS + phase)


def reading(signal):
    return sndr.hann_sndr_db(signal, TONE, BAND)


# ---- Hann SNDR -------------------------------------------------------------------------

def test_tones_on_band_bins_read_their_power_ratio():
    # a tone on a bin stays inside that bin and its two neighbours under the Hann window
    signal = sine(TONE) + sine(13, 0.003, 0.4) + sine(16, 0.002, 1.1)
    expected = 10 * math.log10(1 / (0.003 ** 2 + 0.002 ** 2))
    assert reading(signal) == pytest.approx(expected, abs=0.01)


def test_white_noise_reads_its_in_band_share():
    # nine noise bins of the 2048 in the record, averaged over seeds
    sigma, noise_bins = 0.01, 9
    expected = 10 * math.log10(0.5 / (sigma ** 2 * noise_bins / (POINTS / 2)))
    shares = [10 ** (-reading(sine(TONE) + np.random.default_rng(seed).normal(0, sigma, POINTS)) / 10)
              for seed in range(32)]
    assert -10 * math.log10(np.mean(shares)) == pytest.approx(expected, abs=0.5)


def test_twice_the_tone_reads_six_db_more():
    noise = sine(13, 0.003, 0.4)
    assert reading(sine(TONE, 2.0) + noise) - reading(sine(TONE) + noise) == pytest.approx(6.02, abs=0.02)
    assert reading(sine(TONE) + 2 * noise) - reading(sine(TONE) + noise) == pytest.approx(-6.02, abs=0.02)


def test_band_runs_from_bin_3_through_the_edge_lobe():
    base = sine(TONE) + sine(13, 0.003)
    expected = reading(base)

    # the last band bin's tone is counted with its whole lobe (bins 16 to 18)
    both = 10 * math.log10(1 / (0.003 ** 2 + 0.003 ** 2))
    assert reading(base + sine(17, 0.003, 0.7)) == pytest.approx(both, abs=0.01)

    # above the band, in the DC lobe and at DC nothing is counted
    assert reading(base + sine(21, 0.01)) == pytest.approx(expected, abs=0.01)
    assert reading(base + sine(1, 0.01)) == pytest.approx(expected, abs=0.01)
    assert reading(base + 0.3) == pytest.approx(expected, abs=0.01)


def test_tone_lobe_is_seven_bins():
    # a tone on bin 12 or 4 leaves a sixth of its power in the lobe's last bin (11 or 5)
    for noise_bin in (12, 4):
        signal = sine(TONE) + sine(noise_bin, 0.003)
        assert reading(signal) == pytest.approx(10 * math.log10(1 / (0.003 ** 2 * 5 / 6)), abs=0.01)


def test_hann_sndr_refuses_bad_records():
    with pytest.raises(ValueError):
        reading(np.ones(40))
    with pytest.raises(ValueError):
        reading(sine(TONE).reshape(64, 64))
    garbled = sine(TONE) + sine(13, 0.003)
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        reading(garbled)
    with pytest.raises(ValueError):
        reading(np.full(POINTS, 1.0))
    with pytest.raises(ValueError):
        sndr.hann_sndr_db(sine(4), 4, BAND)


# ---- Sampling instants of the run --------------------------------------------------------

def write_phase(path, falls, period=long_record.PERIOD, vdd=0.85, points=1000, ramp=5e-9):
    """p1e high for the second half of each period, falling through vdd / 2 at the
    given times with linear edges."""
    time = np.arange(len(falls) * points + 1) * period / points
    phase = np.zeros_like(time)
    for fall in falls:
        edge = np.clip((fall - time) / ramp + 0.5, 0, 1) * np.clip((time - fall + period / 2) / ramp + 0.5, 0, 1)
        phase = np.maximum(phase, vdd * edge)
    np.savetxt(path, np.column_stack([time, phase]))


def test_sampling_instants_keep_the_place_in_the_period(tmp_path):
    period, place = long_record.PERIOD, 0.7523 * long_record.PERIOD
    write_phase(tmp_path / "sampling.txt", place + np.arange(40) * period)
    instants = long_record.sampling_instants(tmp_path, 0.85, 40)
    assert instants[0] == pytest.approx(place, abs=1e-11)
    assert np.diff(instants) == pytest.approx(np.full(39, period))


def test_sampling_instants_refuse_missing_or_moving_edges(tmp_path):
    period = long_record.PERIOD
    with pytest.raises(measure.MeasureError):
        long_record.sampling_instants(tmp_path, 0.85, 40)
    falls = 0.75 * period + np.arange(40) * period
    write_phase(tmp_path / "sampling.txt", np.delete(falls, 17))
    with pytest.raises(measure.MeasureError):
        long_record.sampling_instants(tmp_path, 0.85, 40)
    falls[17] += 0.1 * period
    write_phase(tmp_path / "sampling.txt", falls)
    with pytest.raises(measure.MeasureError):
        long_record.sampling_instants(tmp_path, 0.85, 40)


def test_tone_inputs_hold_eight_periods_at_minus_6_dbfs():
    instants = np.arange(long_record.RECORD) * long_record.PERIOD
    inputs = long_record.tone_inputs(0.85, instants) - 0.425
    assert int(np.argmax(np.abs(np.fft.rfft(inputs)))) == 8
    assert np.max(np.abs(inputs)) == pytest.approx(0.2125, rel=1e-3)
    shifted = long_record.tone_inputs(0.85, instants, math.pi) - 0.425
    assert shifted == pytest.approx(-inputs, abs=1e-12)


# ---- Start state of the counted record ------------------------------------------------------

def test_counted_start_reads_the_edge_before_the_first_counted_cycle(tmp_path):
    period, vdd, cycles = long_record.PERIOD, 0.85, long_record.WARMUP + 8
    time = np.arange(cycles * 1000 + 1) * period / 1000
    place = (time / period) % 1
    p2eb = vdd * np.clip(np.minimum((place - 0.25) / 0.002, (0.75 - place) / 0.002) + 0.5, 0, 1)
    out = 0.4 + 1e-3 * np.floor(time / period + 0.5)
    np.savetxt(tmp_path / "decisions.txt", np.column_stack([time, p2eb, time, out]))
    assert long_record.counted_start(tmp_path, vdd) == pytest.approx(0.4 + 1e-3 * long_record.WARMUP, abs=1e-9)
    (tmp_path / "decisions.txt").write_text("0 0.1 0 0.4\n")
    with pytest.raises(measure.MeasureError):
        long_record.counted_start(tmp_path, vdd)
