# ==========================================================================
# test_measure.py         Known answers for the bench measurements
# ==========================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def write_table(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def clocked_bits(bits, high=1.8, period=1e-6, points=40):
    """A clock and a bit stream that changes a quarter period after each rising edge."""
    time = np.arange(len(bits) * points) * period / points
    phase = (time / period) % 1
    clock = np.where(phase < 0.5, high, 0.0)
    index = np.minimum(((time - period / 4) // period).astype(int), len(bits) - 1)
    bit = np.where(index >= 0, np.array(bits)[np.maximum(index, 0)] * high, 0.0)
    return time, clock, bit


# ---- Crossings ----------------------------------------------------------------

def test_crossings_find_each_edge_by_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, signal, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, signal, 0.25, "fall") == pytest.approx([1.75, 3.75])


# ---- Ones-density ---------------------------------------------------------------

def test_density_counts_ones_after_the_skipped_cycles():
    bits = [1] * measure.WARM_CYCLES + [1, 0, 0, 0] * 64
    time, clock, bit = clocked_bits(bits + [0])
    density, ones = measure.ones_density(time, clock, bit, 1.8)
    assert ones == 64
    assert density == pytest.approx(0.25)


def test_density_reads_at_the_falling_edge_not_the_rising_one():
    # The bit changes a quarter period after each rising edge, so a read at the
    # rising edge would see the previous cycle's bit, shifted by one.
    bits = [0] * measure.WARM_CYCLES + [1] * 128 + [0] * 128
    time, clock, bit = clocked_bits(bits + [1])
    density, _ = measure.ones_density(time, clock, bit, 1.8)
    assert density == pytest.approx(0.5)


def test_density_fails_on_a_short_run():
    time, clock, bit = clocked_bits([1, 0] * 100)
    with pytest.raises(measure.MeasureError, match="falling clock edges"):
        measure.ones_density(time, clock, bit, 1.8)


def test_density_fails_on_an_undecided_bit():
    bits = [1, 0] * 150
    time, clock, bit = clocked_bits(bits)
    bit = np.full_like(bit, 0.9)
    with pytest.raises(measure.MeasureError, match="undecided"):
        measure.ones_density(time, clock, bit, 1.8)


@pytest.mark.parametrize("density, dc_input, error", [(0.625, 0.25, 0.0), (0.6, 0.25, 0.025),
                                                      (0.65, 0.25, 0.025), (0.1, -0.8, 0.0)])
def test_density_error_is_the_distance_from_ideal(density, dc_input, error):
    assert measure.density_error(density, dc_input) == pytest.approx(error)


def test_density_error_has_the_sign_of_the_input():
    # A swapped sign would read 0.375 as ideal for +0.25 full scale.
    assert measure.density_error(0.375, 0.25) == pytest.approx(0.25)


def test_density_error_refuses_an_input_outside_full_scale():
    with pytest.raises(measure.MeasureError):
        measure.density_error(0.5, 1.5)


# ---- Decisions against their overdrive ---------------------------------------------

def decided(overdrives, vdd=0.85, wrong_at=(), period=1e-6, points=40):
    """p2eb, the comparator input, the clock and the bit of a loop whose bit k is
    decided at the end of p2 (the rise of p2eb) at time k * period. The input is held
    at vdd / 2 + overdrive around each end of p2 and at the opposite side of vdd / 2
    around each start, so a read at the wrong edge would see every bit as wrong."""
    overdrives = np.asarray(overdrives, dtype=float)
    bits = (overdrives > 0).astype(int)
    for index in wrong_at:
        bits[index] = 1 - bits[index]
    time, clock, bit = clocked_bits(list(bits), period=period, points=points)
    phase = (time / period) % 1
    p2eb = np.where(phase >= 0.5, 0.0, vdd)
    shifted = time / period + 0.25
    cycle = np.minimum(np.floor(shifted).astype(int), len(overdrives) - 1)
    near_fall = shifted % 1 < 0.5
    comparator_input = vdd / 2 + np.where(near_fall, 1, -1) * overdrives[cycle]
    return time, p2eb, comparator_input, clock, bit


def alternating(count, size=0.02):
    return size * np.where(np.arange(count) % 2 == 0, 1.0, -1.0) * (1 + 0.1 * np.arange(count) / count)


def test_decisions_of_a_working_loop_are_all_right():
    time, p2eb, comparator_input, clock, bit = decided(alternating(40))
    wrong, checked = measure.wrong_decisions(time, p2eb, comparator_input, clock, bit, 0.85, 1.8)
    assert wrong == []
    assert checked == 38


def test_a_planted_wrong_decision_is_caught_with_its_overdrive():
    overdrives = alternating(40, 0.055)
    time, p2eb, comparator_input, clock, bit = decided(overdrives, wrong_at=[17])
    wrong, _ = measure.wrong_decisions(time, p2eb, comparator_input, clock, bit, 0.85, 1.8)
    assert [index for index, _ in wrong] == [15]
    assert wrong[0][1] == pytest.approx(overdrives[17], abs=1e-6)


def test_the_decision_before_the_first_auto_zero_is_not_judged():
    time, p2eb, comparator_input, clock, bit = decided(alternating(40, 0.055), wrong_at=[1])
    wrong, _ = measure.wrong_decisions(time, p2eb, comparator_input, clock, bit, 0.85, 1.8)
    assert wrong == []
    time, p2eb, comparator_input, clock, bit = decided(alternating(40, 0.055), wrong_at=[2])
    wrong, _ = measure.wrong_decisions(time, p2eb, comparator_input, clock, bit, 0.85, 1.8)
    assert [index for index, _ in wrong] == [0]


def test_a_wrong_decision_inside_the_limit_is_allowed():
    overdrives = alternating(40, 0.02)
    overdrives[9] = -0.003
    time, p2eb, comparator_input, clock, bit = decided(overdrives, wrong_at=[9])
    wrong, _ = measure.wrong_decisions(time, p2eb, comparator_input, clock, bit, 0.85, 1.8)
    assert wrong == []
    overdrives[9] = -0.007
    time, p2eb, comparator_input, clock, bit = decided(overdrives, wrong_at=[9])
    wrong, _ = measure.wrong_decisions(time, p2eb, comparator_input, clock, bit, 0.85, 1.8)
    assert len(wrong) == 1


def test_a_swapped_polarity_makes_every_decision_wrong():
    time, p2eb, comparator_input, clock, bit = decided(alternating(40))
    wrong, checked = measure.wrong_decisions(time, p2eb, comparator_input, clock, 1.8 - bit, 0.85, 1.8)
    assert len(wrong) == checked


def test_decisions_are_read_at_the_end_of_p2_not_its_start():
    signs = np.where(np.random.default_rng(7).random(80) < 0.5, -1.0, 1.0)
    time, p2eb, comparator_input, clock, bit = decided(0.02 * signs)
    wrong, checked = measure.wrong_decisions(time, p2eb, comparator_input, clock, bit, 0.85, 1.8)
    assert wrong == []
    wrong, checked = measure.wrong_decisions(time, 0.85 - p2eb, comparator_input, clock, bit, 0.85, 1.8)
    assert len(wrong) > checked / 4


def test_decisions_are_read_before_the_kick_of_the_edge_itself():
    # p2eb rises over a tenth of the period; from 5 ns before it starts, the clock
    # edge kicks the input 40 mV to the other side of vdd / 2. The bit follows the
    # value before.
    vdd, period, points = 0.85, 1e-6, 400
    overdrives = alternating(40, 0.02)
    time, _, _, clock, bit = decided(overdrives, vdd=vdd, period=period, points=points)
    cycle_time = (time / period) % 1
    p2eb = vdd - np.where(cycle_time >= 0.5, vdd, np.clip(vdd * (1 - cycle_time / 0.1), 0, vdd))
    cycle = np.minimum(np.floor(time / period + 0.25).astype(int), len(overdrives) - 1)
    kicked = (cycle_time >= 0.995) | (cycle_time < 0.25)
    comparator_input = vdd / 2 + overdrives[cycle] - np.where(kicked, 2 * overdrives[cycle], 0)
    wrong, checked = measure.wrong_decisions(time, p2eb, comparator_input, clock, bit, vdd, 1.8)
    assert wrong == [] and checked > 30
    assert measure.decision_inputs(time, p2eb, comparator_input, vdd)[1:] == pytest.approx(vdd / 2 + overdrives[1:])


def test_decision_times_lead_the_rise_of_p2eb():
    time = np.linspace(0, 1e-6, 1001)
    p2eb = np.clip((time - 0.5e-6) / 10e-9, 0, 1) * 0.85
    assert measure.decision_times(time, p2eb, 0.85) == pytest.approx([0.501e-6 - 20e-9], abs=1e-11)


def test_a_bit_that_holds_through_p2_passes():
    time, p2eb, _, clock, bit = decided(alternating(40))
    assert measure.unheld_bits(time, p2eb, clock, bit, 0.85, 1.8) == []


def test_a_bit_that_flips_within_the_following_p2_is_caught():
    # The bit of cycle 12 is read right, then drops 0.6 periods later, inside p2.
    overdrives = np.full(40, 0.02)
    time, p2eb, _, clock, bit = decided(overdrives)
    flipped = (time > 12.85e-6) & (time < 13.3e-6)
    bit = np.where(flipped, 0.0, bit)
    assert measure.unheld_bits(time, p2eb, clock, bit, 0.85, 1.8) == [12]


def test_decisions_need_their_edges():
    time, p2eb, comparator_input, clock, bit = decided(alternating(40))
    with pytest.raises(measure.MeasureError):
        measure.wrong_decisions(time, np.zeros_like(p2eb), comparator_input, clock, bit, 0.85, 1.8)


def test_decision_inputs_are_read_at_each_fall_of_p2():
    overdrives = alternating(20)
    time, p2eb, comparator_input, _, _ = decided(overdrives)
    values = measure.decision_inputs(time, p2eb, comparator_input, 0.85)
    assert values == pytest.approx(0.425 + overdrives[1:], abs=1e-9)


def test_step_agreement_is_the_largest_difference_over_the_first_edges():
    coarse = np.full(100, 0.4)
    fine = coarse.copy()
    fine[10] += 0.0007
    fine[3] -= 0.0002
    fine[80] += 0.01
    assert measure.step_agreement(coarse, fine) == pytest.approx(0.0007)
    assert measure.step_agreement(fine, coarse) == pytest.approx(0.0007)


def test_step_agreement_needs_both_runs_long_enough():
    with pytest.raises(measure.MeasureError, match="decision edges"):
        measure.step_agreement(np.zeros(63), np.zeros(100))


# ---- Settling in cycles -------------------------------------------------------------

def test_settled_index_finds_the_last_sample_outside():
    samples = [0.0, 0.2, 0.39, 0.3995, 0.4001, 0.4003, 0.3999, 0.4, 0.4, 0.4, 0.4]
    assert measure.settled_index(samples, 1e-3) == 3


def test_settled_index_sees_a_late_excursion():
    samples = [0.4] * 4 + [0.41] + [0.4] * 6
    assert measure.settled_index(samples, 1e-3) == 5


def test_settled_index_is_undecided_at_the_end_of_a_run():
    with pytest.raises(measure.MeasureError, match="ends before"):
        measure.settled_index([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7], 1e-3)


def test_settled_cycles_beyond_a_run_that_never_settles():
    # A 2 mV ripple that lasts to the end: the figure is one more than the run's cycles.
    times = (np.arange(40) + 0.5) * 1e-6
    samples = 0.4 + 0.002 * (np.arange(40) % 2)
    assert measure.settled_cycles(times, samples, 1e-3) == 41


def test_settled_cycles_count_from_power_up_not_from_the_first_sample():
    # The first two clock cycles give no sample (the supply is still ramping), so the
    # first sample closes cycle 3; settling on the fourth sample is cycle 6.
    times = (np.arange(12) + 2.5) * 1e-6
    samples = [0.3, 0.35, 0.38, 0.4] + [0.4] * 8
    assert measure.settled_cycles(times, samples, 1e-3) == 6


# ---- Loop gain and phase margin ---------------------------------------------------

def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 901)
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    margin, crossing = measure.phase_margin(frequency, loop)
    # |T| = 1 where w^2 (1 + w^2/w2^2) = (1000 w1)^2, near 786 kHz
    w = 2 * np.pi * crossing
    assert abs(1000 / ((1 + 1j * w / (2 * np.pi * 1e3)) * (1 + 1j * w / (2 * np.pi * 1e6)))) == pytest.approx(1, abs=0.01)
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 54


def test_phase_margin_reads_above_a_leaky_low_end():
    # A leakage path makes the loop gain fall below unity at the low end of the sweep;
    # the margin is still read at the crossing above the peak.
    frequency = np.logspace(1, 9, 801)
    s = 2j * np.pi * frequency
    leaky = two_pole(frequency, 1000, 1e3, 1e6) * s / (s + 2 * np.pi * 30)
    margin, crossing = measure.phase_margin(frequency, leaky)
    reference, at = measure.phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    assert crossing == pytest.approx(at, rel=1e-3)
    assert margin == pytest.approx(reference, abs=0.2)


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(measure.MeasureError, match="negative-feedback"):
        measure.phase_margin(frequency, -two_pole(frequency, 100, 1e3, 1e6))


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin(frequency, two_pole(frequency, 100, 1e6, 1e7))


def test_loop_gain_from_both_injections():
    # Driver of gain a into a load whose impedance ratio to the driver's output is r:
    # the voltage injection reads a + r, the current injection (1 + a) / r, and the
    # loop gain is a / (1 + r).
    a, r = 20.0, 0.5
    assert measure.loop_gain(a + r, (1 + a) / r) == pytest.approx(a / (1 + r))
    assert measure.loop_gain((1 + a) / r, a + r) == pytest.approx(a / (1 + r))


# ---- Step error ---------------------------------------------------------------------

def test_step_error_in_percent_of_the_step():
    assert measure.step_error(0.40, 0.50, 0.499) == pytest.approx(1.0)
    assert measure.step_error(0.50, 0.40, 0.401) == pytest.approx(1.0)


def test_step_error_refuses_a_step_too_small_to_judge():
    with pytest.raises(measure.MeasureError):
        measure.step_error(0.4, 0.4002, 0.4001)


# ---- Files ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_columns(tmp_path / "none.txt", 2)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("0 1 0 x\n1 2 1 y\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "bad.txt", 2)


def test_wrong_column_count_fails(tmp_path):
    write_table(tmp_path / "short.txt", np.arange(4.0), np.arange(4.0))
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_columns(tmp_path / "short.txt", 2)


def run_post(name, folder, **environment):
    import os
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **environment)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), name],
                          env=env, capture_output=True, text=True)


def write_modulator_run(folder, overdrives, wrong_at=()):
    time, p2eb, comparator_input, clock, bit = decided(overdrives, wrong_at=wrong_at)
    write_table(folder / "modulator.txt", time, clock, bit)
    write_table(folder / "decisions.txt", time, p2eb, comparator_input)


def three_in_four(count):
    return np.array([0.03, 0.03, 0.03, -0.09] * (count // 4))


def test_modulator_post_prints_the_density_error(tmp_path):
    warm = measure.WARM_CYCLES
    write_modulator_run(tmp_path, np.concatenate([np.full(warm, 0.03), three_in_four(260)]))
    done = run_post("modulator", tmp_path, SIGNOFF_VDD="0.85", SIGNOFF_VDD_LOGIC="1.8", SIGNOFF_DC_INPUT="0.25")
    assert done.returncode == 0, done.stderr
    assert "density = 0.750000" in done.stdout
    assert "density_error = 0.125000" in done.stdout
    assert f"decisions_checked = {warm + 258}" in done.stdout


def test_modulator_post_fails_on_a_wrong_decision(tmp_path):
    write_modulator_run(tmp_path, np.concatenate([np.full(32, 0.03), three_in_four(260)]), wrong_at=[100])
    done = run_post("modulator", tmp_path, SIGNOFF_VDD="0.85", SIGNOFF_VDD_LOGIC="1.8", SIGNOFF_DC_INPUT="0.25")
    assert done.returncode != 0
    assert "1 bits disagree" in done.stderr


def test_modulator_post_fails_on_a_bit_that_does_not_hold(tmp_path):
    overdrives = np.concatenate([np.full(32, 0.03), three_in_four(260)])
    time, p2eb, comparator_input, clock, bit = decided(overdrives)
    bit = np.where((time > 100.9e-6) & (time < 101.2e-6), 1.8 - bit, bit)
    write_table(tmp_path / "modulator.txt", time, clock, bit)
    write_table(tmp_path / "decisions.txt", time, p2eb, comparator_input)
    done = run_post("modulator", tmp_path, SIGNOFF_VDD="0.85", SIGNOFF_VDD_LOGIC="1.8", SIGNOFF_DC_INPUT="0.25")
    assert done.returncode != 0
    assert "change before the end of the p2" in done.stderr


def test_modulator_post_fails_without_its_input(tmp_path):
    done = run_post("modulator", tmp_path, SIGNOFF_VDD="0.85", SIGNOFF_VDD_LOGIC="1.8", SIGNOFF_DC_INPUT="0.25")
    assert done.returncode != 0
    assert "error:" in done.stderr


def test_modulator_post_fails_without_the_decision_log(tmp_path):
    write_modulator_run(tmp_path, alternating(300))
    (tmp_path / "decisions.txt").unlink()
    done = run_post("modulator", tmp_path, SIGNOFF_VDD="0.85", SIGNOFF_VDD_LOGIC="1.8", SIGNOFF_DC_INPUT="0.0")
    assert done.returncode != 0
    assert "decisions.txt is missing" in done.stderr


def test_modulator_post_fails_without_its_parameter(tmp_path):
    write_modulator_run(tmp_path, alternating(300))
    done = run_post("modulator", tmp_path, SIGNOFF_VDD="0.85", SIGNOFF_VDD_LOGIC="1.8")
    assert done.returncode != 0


def test_vinv_post_counts_cycles_at_the_end_of_p1(tmp_path):
    period, points = 1e-6, 40
    time = np.arange(30 * points) * period / points
    phase = np.where((time / period) % 1 < 0.5, 0.85, 0.0)
    cycle = (time // period).astype(int)
    # 20 mV short after each cycle until cycle 6, then settled
    vinv = 0.45 - np.where(cycle < 6, 0.02 * (6 - cycle), 0.0)
    write_table(tmp_path / "vinv_startup.txt", time, phase, vinv)
    done = run_post("vinv_startup", tmp_path, SIGNOFF_VDD="0.85")
    assert done.returncode == 0, done.stderr
    assert "cycles = 7" in done.stdout


def test_loop_post_prints_the_lower_integrator_margin(tmp_path):
    frequency = np.logspace(2, 10, 161)
    vectors = []
    for first in (1e3, 3e3, 1e2):
        loop = two_pole(frequency, 50, first, 1e6)
        # current injection ratio taken as very large, so the voltage ratio is the loop gain
        vectors += [loop.real, loop.imag, np.full_like(frequency, 1e12), np.zeros_like(frequency)]
    write_table(tmp_path / "loop.txt", frequency, *vectors)
    done = run_post("loop", tmp_path)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    p1, p2 = float(values["p1_phase_margin_deg"]), float(values["p2_phase_margin_deg"])
    assert p1 != p2
    assert float(values["phase_margin_deg"]) == pytest.approx(min(p1, p2))


# ---- Command benches ---------------------------------------------------------------

def test_agreement_deck_sets_the_mode_input_and_step():
    import agreement
    text = agreement.deck_text("/kit/header.spice", "/run/cells.spice", 0, -0.4, 800)
    assert ".param speed=0 dc_input=-0.4" in text
    assert ".param steps=800" in text
    assert '.include "/kit/header.spice"' in text
    assert ".include ../cells/modulator.spice" not in text


def test_a_command_bench_without_its_settings_fails(tmp_path):
    import os
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for script in ("agreement.py", "stepcheck.py"):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=env, cwd=tmp_path,
                              capture_output=True, text=True)
        assert done.returncode == 1
        assert "error:" in done.stderr


def test_stepcheck_takes_a_trial_step_or_the_decks_own(monkeypatch):
    import stepcheck
    monkeypatch.delenv("SIGNOFF_STEPS", raising=False)
    assert (stepcheck.signoff_steps(0), stepcheck.signoff_steps(1)) == (100, 50)
    monkeypatch.setenv("SIGNOFF_STEPS", "50")
    assert stepcheck.signoff_steps(0) == 50
    for garbled in ("fifty", "2.5", "5"):
        monkeypatch.setenv("SIGNOFF_STEPS", garbled)
        with pytest.raises(measure.MeasureError):
            stepcheck.signoff_steps(0)


def test_the_modulator_deck_counts_where_the_measure_and_the_model_start():
    import inspect
    import loop
    deck = (ROOT / "benches" / "modulator.sp").read_text()
    warm = measure.WARM_CYCLES
    assert f".param warm={warm} counted=256" in deck
    assert f"let counted_from = {warm}*v(period)[0]" in deck
    assert f"let counted_to   = {warm + 256}*v(period)[0]" in deck
    assert inspect.signature(loop.ones_density).parameters["skip"].default == warm


# ---- Speed change ----------------------------------------------------------------------

def test_cycle_bits_are_read_at_each_falling_edge():
    time, clock, bit = clocked_bits([1, 0, 0, 1, 1, 0])
    reads, bits = measure.cycle_bits(time, clock, bit, 1.8)
    assert list(bits) == [1, 0, 0, 1, 1, 0]
    assert reads == pytest.approx(np.arange(6) * 1e-6 + 0.5e-6, abs=3e-8)


def test_cycle_bits_fail_on_an_undecided_read():
    time, clock, bit = clocked_bits([1, 0, 0, 1, 1, 0])
    with pytest.raises(measure.MeasureError, match="undecided"):
        measure.cycle_bits(time, clock, np.full_like(bit, 0.9), 1.8)


def three_of_four_with_extra_ones(*extra, count=300):
    bits = np.array([1, 1, 1, 0] * (count // 4))
    bits[list(extra)] = 1
    return bits


def test_recovery_counts_reads_until_the_window_holds_one_extra_one():
    # two extra ones: every 64-read window that holds both is 2/64 high
    bits = three_of_four_with_extra_ones(103, 107)
    assert measure.recovery_cycles(bits, 101, 300, 0.75, 64) == 166 - 101 + 1


def test_recovery_in_a_window_half_as_long_allows_no_extra_one():
    bits = three_of_four_with_extra_ones(103, 107)
    assert measure.recovery_cycles(bits, 101, 300, 0.75, 32) == 138 - 101 + 1


def test_recovery_of_an_undisturbed_stream_is_zero():
    assert measure.recovery_cycles(three_of_four_with_extra_ones(), 101, 300, 0.75, 64) == 0


def test_recovery_counts_windows_that_reach_back_before_the_change():
    bits = three_of_four_with_extra_ones(91, 95)
    assert measure.recovery_cycles(bits, 101, 300, 0.75, 64) == 154 - 101 + 1


def test_recovery_fails_when_the_density_stays_off():
    bits = three_of_four_with_extra_ones()
    bits[101:] = 1
    with pytest.raises(measure.MeasureError, match="still"):
        measure.recovery_cycles(bits, 101, 300, 0.75, 64)


def test_recovery_fails_against_the_wrong_ideal():
    with pytest.raises(measure.MeasureError, match="still"):
        measure.recovery_cycles(three_of_four_with_extra_ones(), 101, 300, 0.25, 64)


@pytest.mark.parametrize("start, stop", [(40, 300), (101, 160), (101, 400)])
def test_recovery_fails_without_history_or_enough_reads(start, stop):
    with pytest.raises(measure.MeasureError, match="reads"):
        measure.recovery_cycles(three_of_four_with_extra_ones(), start, stop, 0.75, 64)


def test_value_range_takes_the_span_only():
    times = np.arange(10.0)
    values = np.array([5.0, -1.0, 0.2, 0.4, 0.1, 0.3, 9.0, 9.0, 9.0, 9.0])
    assert measure.value_range(times, values, 2, 6) == pytest.approx((0.1, 0.4))
    assert measure.value_range(times, values, 1, 3) == pytest.approx((-1.0, 0.2))


def test_value_range_fails_on_an_empty_span():
    with pytest.raises(measure.MeasureError, match="samples"):
        measure.value_range(np.arange(10.0), np.arange(10.0), 20, 30)


def ramps(time, edges, start, vdd=0.85, rise=1e-9):
    """A waveform from level start that changes to the other rail at each edge time,
    over rise."""
    points, level = [(0.0, start)], start
    for edge in edges:
        points += [(edge, level), (edge + rise, vdd - level)]
        level = vdd - level
    points.append((time[-1], level))
    return np.interp(time, *zip(*points))


def speed_run(latched_edges, pin_edges=(100.75e-6, 200.75e-6), cycles=300, period=1e-6, latched_start=0.0):
    """Pin, latched speed and p1e, p1e high from 2 % to 48 % of each period."""
    p1e_edges = sorted([(k + 0.02) * period for k in range(cycles)] + [(k + 0.48) * period for k in range(cycles)])
    breaks = list(p1e_edges) + list(pin_edges) + list(latched_edges)
    time = np.unique(np.concatenate([np.arange(cycles * 40) * period / 40, breaks, np.array(breaks) + 1e-9]))
    return (time, ramps(time, pin_edges, 0.0), ramps(time, latched_edges, latched_start),
            ramps(time, p1e_edges, 0.0))


def test_latch_delay_leaves_out_the_power_up_change_in_the_first_cycle():
    time, pin, latched, p1e = speed_run([0.023e-6, 101.023e-6, 201.023e-6], latched_start=0.85)
    delays = measure.latch_delays(time, pin, latched, p1e, 0.85)
    assert [delay for _, _, delay in delays] == pytest.approx([3e-9, 3e-9], abs=1e-12)


def test_latch_delay_fails_on_a_power_up_level_held_past_the_first_cycle():
    time, pin, latched, p1e = speed_run([1.023e-6, 101.023e-6, 201.023e-6], latched_start=0.85)
    with pytest.raises(measure.MeasureError, match="second phase rise"):
        measure.latch_delays(time, pin, latched, p1e, 0.85)


def test_latch_delay_is_read_from_the_first_p1e_rise_after_the_pin():
    time, pin, latched, p1e = speed_run([101.023e-6, 201.0245e-6])
    delays = measure.latch_delays(time, pin, latched, p1e, 0.85)
    assert [edge for _, edge, _ in delays] == ["rise", "fall"]
    assert [pin_time for pin_time, _, _ in delays] == pytest.approx([100.7505e-6, 200.7505e-6])
    assert [delay for _, _, delay in delays] == pytest.approx([3e-9, 4.5e-9], abs=1e-12)


@pytest.mark.parametrize("latched_edges", [[100.76e-6, 201.023e-6],     # transparent in p2
                                           [101.023e-6, 200.49e-6],     # at the fall of p1e
                                           [101.023e-6, 202.023e-6],    # a cycle late
                                           [101.023e-6],                # never lowered
                                           [101.023e-6, 201.023e-6, 250.1e-6],
                                           [50.02e-6, 50.05e-6, 101.023e-6, 201.023e-6]])  # a runt in the hold
def test_latch_delay_fails_on_a_change_at_another_edge(latched_edges):
    time, pin, latched, p1e = speed_run(latched_edges)
    with pytest.raises(measure.MeasureError):
        measure.latch_delays(time, pin, latched, p1e, 0.85)


def test_latch_delay_fails_on_an_inverted_output():
    time, pin, latched, p1e = speed_run([101.023e-6, 201.023e-6])
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.latch_delays(time, pin, 0.85 - latched, p1e, 0.85)


def test_latch_delay_fails_when_the_pin_never_changes():
    time, pin, latched, p1e = speed_run([101.023e-6, 201.023e-6])
    with pytest.raises(measure.MeasureError, match="never"):
        measure.latch_delays(time, np.zeros_like(pin), latched, p1e, 0.85)


def write_speedchange_run(folder):
    overdrives = np.array([0.03, 0.03, 0.03, -0.09] * 76)
    overdrives[[103, 107]] = 0.03
    write_modulator_run(folder, overdrives)
    time, pin, latched, p1e = speed_run([101.023e-6, 201.023e-6], cycles=304)
    write_table(folder / "speed.txt", time, pin, latched, p1e)


def test_speedchange_post_prints_recovery_and_the_latch_edge(tmp_path):
    write_speedchange_run(tmp_path)
    done = run_post("speedchange", tmp_path, SIGNOFF_VDD="0.85", SIGNOFF_VDD_LOGIC="1.8", SIGNOFF_DC_INPUT="0.5")
    assert done.returncode == 0, done.stderr
    assert "window_cycles = 64" in done.stdout
    assert "raise1_recovery_cycles = 66" in done.stdout
    assert "lower2_recovery_cycles = 0" in done.stdout
    assert "raise1_latch_after_p1e_ns = 3.000" in done.stdout
    assert "raise1_out_low_before_mv = 335.00" in done.stdout
    assert "raise1_out_high_after_mv = 455.00" in done.stdout


def test_speedchange_post_fails_without_the_speed_log(tmp_path):
    write_speedchange_run(tmp_path)
    (tmp_path / "speed.txt").unlink()
    done = run_post("speedchange", tmp_path, SIGNOFF_VDD="0.85", SIGNOFF_VDD_LOGIC="1.8", SIGNOFF_DC_INPUT="0.5")
    assert done.returncode != 0
    assert "speed.txt is missing" in done.stderr


def test_speedchange_post_fails_on_a_garbled_speed_log(tmp_path):
    write_speedchange_run(tmp_path)
    (tmp_path / "speed.txt").write_text("0 0 0 0.1 0 x\n1 0 1 0.2 1 y\n")
    done = run_post("speedchange", tmp_path, SIGNOFF_VDD="0.85", SIGNOFF_VDD_LOGIC="1.8", SIGNOFF_DC_INPUT="0.5")
    assert done.returncode != 0
    assert "error:" in done.stderr
