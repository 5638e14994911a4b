#!/usr/bin/env python3
# ==========================================================================
# measure.py              Figures the benches take from ngspice output
# ==========================================================================
"""Post-processing of the fagusdelta benches.

Each subcommand reads what a deck wrote into $SIGNOFF_DIR and prints its
figures as "name = value" lines. Anything missing, garbled or undecided
raises, so a bench that cannot be judged fails.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ---- Reading ---------------------------------------------------------------

def read_columns(path, vectors):
    """wrdata text: a scale column before every vector. Returns (time, [vectors])."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a wrdata table: {error}") from None
    if data.shape[1] != 2 * vectors or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"not {2 * vectors} columns of a run")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * index + 1] for index in range(vectors)]


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None


# ---- Waveforms -----------------------------------------------------------------

def crossings(time, signal, level, edge):
    """Times at which signal passes level, rising or falling, by linear interpolation."""
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    first, second = signal[index], signal[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


# cycles that the modulator deck lets pass before it counts (.param warm)
WARM_CYCLES = 16


def ones_density(time, clock, bit, high, skip=WARM_CYCLES, count=256):
    """Share of ones in bit, read at the falling clock edges after the first skip.

    high is the logic level, so the threshold is high / 2. A bit within 20 % of the
    swing of the threshold at a read is undecided.
    """
    edges = crossings(time, clock, high / 2, "fall")
    if len(edges) < skip + count:
        raise MeasureError(f"{len(edges)} falling clock edges, {skip + count} needed")
    levels = np.interp(edges[skip:skip + count], time, bit)
    undecided = np.abs(levels - high / 2) < 0.3 * high
    if np.any(undecided):
        raise MeasureError(f"the bit is undecided at {int(undecided.sum())} of {count} reads")
    ones = int(np.count_nonzero(levels > high / 2))
    return ones / count, ones


def decision_times(time, phase, vdd, lead=20e-9):
    """Where the integrator output is final, once a cycle: lead before the complementary
    early phase p2eb (phase), the first phase line to move at the end of p2, starts to
    rise (10 % of vdd). The clock edge disturbs the output from a few nanoseconds
    before that crossing."""
    return crossings(time, phase, 0.1 * vdd, "rise") - lead


def wrong_decisions(time, phase, comparator_input, clock, bit, vdd, high, limit=5e-3):
    """Decisions whose bit disagrees with the comparator input by more than limit.

    bit is 1 when the comparator input lies above vdd / 2. From the end of p2 to the
    comparator's decision edge, the fall of p2 some 6 to 27 ns later, the integrator
    output is open-loop and carries switching transients of up to some hundreds of
    millivolts for a few nanoseconds. Each bit is therefore judged against the
    integrator's final output at decision_times. Each read of bit at a falling clock
    edge (the 1.8 V side, as ones_density reads it) belongs to the last decision
    before it. The first decision comes before the comparator's first auto-zero
    phase, so it is not judged. Returns the read's index and the overdrive (input
    less vdd / 2) of every bit on the wrong side, and the number of decisions judged."""
    decisions = decision_times(time, phase, vdd)[1:]
    reads = crossings(time, clock, high / 2, "fall")
    if decisions.size == 0 or reads.size == 0:
        raise MeasureError(f"{decisions.size} decision edges and {reads.size} reads")
    owner = np.searchsorted(decisions, reads) - 1
    counted = owner >= 0
    if np.count_nonzero(counted) < 2:
        raise MeasureError("fewer than two reads follow a decision edge")
    owner, reads = owner[counted], reads[counted]
    if np.any(np.diff(owner) != 1):
        raise MeasureError("the reads and the decision edges do not alternate")
    overdrive = np.interp(decisions[owner], time, comparator_input) - vdd / 2
    ones = np.interp(reads, time, bit) > high / 2
    wrong = (ones & (overdrive < -limit)) | (~ones & (overdrive > limit))
    index = np.nonzero(wrong)[0]
    return [(int(position), float(overdrive[position])) for position in index], int(reads.size)


def decision_inputs(time, phase, comparator_input, vdd):
    """The integrator output at decision_times."""
    decisions = decision_times(time, phase, vdd)
    return np.interp(decisions, time, comparator_input)


def step_agreement(coarse, fine, cycles=64):
    """Largest difference between two runs' comparator inputs over the first decision
    edges, in volts."""
    coarse, fine = np.asarray(coarse, dtype=float), np.asarray(fine, dtype=float)
    if min(coarse.size, fine.size) < cycles:
        raise MeasureError(f"{coarse.size} and {fine.size} decision edges, {cycles} needed")
    return float(np.max(np.abs(coarse[:cycles] - fine[:cycles])))


def unheld_bits(time, phase, clock, bit, vdd, high):
    """Reads of bit (at falling clock edges) after which bit has another level by the
    end of the following p2, where the DAC has used it. Returns their indices."""
    ends = decision_times(time, phase, vdd)
    reads = crossings(time, clock, high / 2, "fall")
    following = np.searchsorted(ends, reads)
    kept = following < ends.size
    if np.count_nonzero(kept) < 2:
        raise MeasureError("fewer than two reads are followed by the end of a p2")
    read_level = np.interp(reads[kept], time, bit) > high / 2
    held_level = np.interp(ends[following[kept]], time, bit) > high / 2
    return [int(index) for index in np.nonzero(read_level != held_level)[0]]


def density_error(density, dc_input):
    """Distance from the ideal ones-density (1 + x) / 2 of a DC input x in full scale."""
    if not -1 <= dc_input <= 1:
        raise MeasureError(f"dc_input {dc_input} lies outside full scale")
    return abs(density - (1 + dc_input) / 2)


def last_outside(samples, tolerance):
    """Index of the last sample farther than tolerance from the final one, or -1."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise MeasureError(f"{samples.size} samples cannot show settling")
    outside = np.nonzero(np.abs(samples - samples[-1]) > tolerance)[0]
    return int(outside[-1]) if outside.size else -1


def settled_index(samples, tolerance, spare=5):
    """Index of the first sample from which every later one stays within tolerance
    of the last. At least spare samples must follow, or it is undecided."""
    if len(samples) < spare + 1:
        raise MeasureError(f"{len(samples)} samples cannot show settling")
    first = last_outside(samples, tolerance) + 1
    if len(samples) - first < spare:
        raise MeasureError("the run ends before it has stayed settled for "
                           f"{spare} samples")
    return first


def settled_cycles(times, samples, tolerance, spare=5):
    """Clock cycles from time zero (power-up) to the first settled sample, counting
    the cycle that holds it. The period is the median spacing of the samples. A run
    that has not stayed settled for spare samples at its end gives one cycle more
    than it lasted, which is decided: the true figure is at least that."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasureError(f"{times.size} samples cannot show settling")
    period = float(np.median(np.diff(times)))
    if not period > 0:
        raise MeasureError("the samples have no clock period")
    first = last_outside(samples, tolerance) + 1
    if times.size - first < spare:
        return int(math.ceil(times[-1] / period - 1e-9)) + 1
    return int(math.ceil(times[first] / period - 1e-9))



def cycle_bits(time, clock, bit, high):
    """Bit read at every falling clock edge, as ones_density reads it. Returns the read
    times and the bits (0 or 1); an undecided read fails."""
    reads = crossings(time, clock, high / 2, "fall")
    if reads.size < 2:
        raise MeasureError(f"{reads.size} falling clock edges")
    levels = np.interp(reads, time, bit)
    undecided = np.abs(levels - high / 2) < 0.3 * high
    if np.any(undecided):
        raise MeasureError(f"the bit is undecided at {int(undecided.sum())} of {reads.size} reads")
    return reads, (levels > high / 2).astype(int)


def recovery_cycles(bits, start, stop, ideal, window, tolerance=0.02, spare=8):
    """Reads from start until the ones-density over the window of reads ending at each
    read stays within tolerance of ideal, up to the read before stop. 0 when no window
    from start on is outside. The windows from start on must have window reads of
    history, and the loop must stay within tolerance for the last spare windows, of
    which the last holds reads after start only."""
    bits = np.asarray(bits, dtype=float)
    if not 0 <= start - window + 1 or stop > bits.size:
        raise MeasureError(f"reads {start} to {stop} with a window of {window} do not fit "
                           f"in {bits.size} reads")
    if stop - start < window + spare:
        raise MeasureError(f"{stop - start} reads after the change, {window + spare} needed")
    totals = np.concatenate(([0.0], np.cumsum(bits)))
    ends = np.arange(start, stop)
    density = (totals[ends + 1] - totals[ends + 1 - window]) / window
    outside = np.nonzero(np.abs(density - ideal) > tolerance)[0]
    if outside.size == 0:
        return 0
    if outside[-1] >= ends.size - spare:
        raise MeasureError(f"the density over {window} reads is still {density[-1]:.4f} "
                           f"against {ideal:.4f} at the end")
    return int(outside[-1]) + 1


def value_range(times, values, start, stop):
    """Lowest and highest of values at times from start to stop."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    chosen = values[(times >= start) & (times < stop)]
    if chosen.size < 2:
        raise MeasureError(f"{chosen.size} samples between {start:g} s and {stop:g} s")
    return float(chosen.min()), float(chosen.max())


def latch_delays(time, pin, latched, phase, vdd):
    """For every change of pin, the time from the first rise of phase after it to the
    matching change of latched. From the second rise of phase on, where latched must
    have taken the pin's level, every change of latched must follow a change of pin in
    the same direction, at the first rise of phase after it. Returns (pin time, edge,
    delay) for each change."""
    level = vdd / 2
    clocks = crossings(time, phase, level, "rise")
    if clocks.size < 2:
        raise MeasureError(f"{clocks.size} rises of the phase")
    settled = clocks[1]
    if (np.interp(settled, time, latched) > level) != (np.interp(settled, time, pin) > level):
        raise MeasureError("the latched speed differs from the pin at the second phase rise")
    pin_edges = sorted([(float(t), "rise") for t in crossings(time, pin, level, "rise")]
                       + [(float(t), "fall") for t in crossings(time, pin, level, "fall")])
    latched_edges = sorted([(float(t), "rise") for t in crossings(time, latched, level, "rise") if t > settled]
                           + [(float(t), "fall") for t in crossings(time, latched, level, "fall") if t > settled])
    if not pin_edges:
        raise MeasureError("the pin never changes")
    if pin_edges[0][0] <= settled:
        raise MeasureError("the pin changes before the second phase rise")
    if len(latched_edges) != len(pin_edges):
        raise MeasureError(f"the pin changes {len(pin_edges)} times and the latched speed "
                           f"{len(latched_edges)} times")
    delays = []
    for (pin_time, edge), (latched_time, latched_edge) in zip(pin_edges, latched_edges):
        following = clocks[clocks > pin_time]
        if latched_edge != edge or following.size == 0 or latched_time < following[0]:
            raise MeasureError(f"the latched speed changes ({latched_edge}) at {latched_time:g} s, "
                               f"not after the first phase rise that follows the pin's {edge} "
                               f"at {pin_time:g} s")
        if following.size > 1 and latched_time > following[1]:
            raise MeasureError(f"the latched speed changes at {latched_time:g} s, a cycle late "
                               f"for the pin's {edge} at {pin_time:g} s")
        delays.append((pin_time, edge, latched_time - following[0]))
    return delays


def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from the voltage and the current injection ratios."""
    tv, ti = np.asarray(voltage_ratio), np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the unity crossing above the loop gain's peak, and
    that crossing's frequency. Leakage can pull the loop gain down at the low end of a
    sweep, so the phase is unwrapped from the peak, where a negative-feedback loop has a
    positive real part."""
    frequency, gain = np.asarray(frequency), np.asarray(gain)
    magnitude = np.abs(gain)
    if magnitude.size < 3 or not np.all(np.isfinite(gain)):
        raise MeasureError("no usable loop gain")
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1 or gain[peak].real <= 0:
        raise MeasureError(f"the loop gain at its peak ({frequency[peak]:g} Hz) is {gain[peak]:.3g}, "
                           "not a negative-feedback loop above unity")
    below = np.nonzero(magnitude[peak:] < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below unity")
    index = peak + int(below[0])
    phase = np.unwrap(np.angle(gain[peak:index + 1]))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    share = (0 - np.log(magnitude[index - 1])) / (np.log(magnitude[index]) - np.log(magnitude[index - 1]))
    crossing = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    angle = phase[-2] + share * (phase[-1] - phase[-2])
    return 180 + math.degrees(angle), crossing


def step_error(before, settled, sampled):
    """Error of the sampled output against the settled one, in percent of the step."""
    step = settled - before
    if abs(step) < 1e-3:
        raise MeasureError(f"the step of {step * 1e3:.3f} mV is too small to judge settling")
    return 100 * abs(sampled - settled) / abs(step)


# ---- Bench posts ---------------------------------------------------------------

def decision_faults(folder, clock_time, clock, bit, high):
    """The wrong decisions, the number judged and the unheld bits of the run whose
    decisions.txt lies in folder."""
    time, (phase, comparator_input) = read_columns(folder / "decisions.txt", 2)
    vdd = environment_number("SIGNOFF_VDD")
    clock = np.interp(time, clock_time, clock)
    bit = np.interp(time, clock_time, bit)
    wrong, checked = wrong_decisions(time, phase, comparator_input, clock, bit, vdd, high)
    return wrong, checked, unheld_bits(time, phase, clock, bit, vdd, high)


def check_decisions(folder, clock_time, clock, bit, high):
    """Fails the run on any bit decided against an overdrive above 5 mV, and on any
    bit that does not hold until the DAC has used it."""
    wrong, checked, unheld = decision_faults(folder, clock_time, clock, bit, high)
    print(f"decisions_checked = {checked}")
    if wrong:
        listed = ", ".join(f"read {index} at {overdrive * 1e3:+.1f} mV" for index, overdrive in wrong[:10])
        raise MeasureError(f"{len(wrong)} bits disagree with their comparator input: {listed}")
    if unheld:
        raise MeasureError(f"{len(unheld)} bits change before the end of the p2 that uses them: "
                           f"reads {', '.join(str(index) for index in unheld[:10])}")


def post_modulator(folder):
    time, (clock, bit) = read_columns(folder / "modulator.txt", 2)
    high = environment_number("SIGNOFF_VDD_LOGIC")
    density, ones = ones_density(time, clock, bit, high)
    print(f"ones = {ones}")
    print(f"density = {density:.6f}")
    print(f"density_error = {density_error(density, environment_number('SIGNOFF_DC_INPUT')):.6f}")
    check_decisions(folder, time, clock, bit, high)


def post_vinv_startup(folder):
    time, (phase, vinv) = read_columns(folder / "vinv_startup.txt", 2)
    vdd = environment_number("SIGNOFF_VDD")
    ends = crossings(time, phase, vdd / 2, "fall")
    samples = np.interp(ends, time, vinv)
    print(f"vinv_final = {samples[-1]:.6f}" if samples.size else "vinv_final = failed")
    print(f"cycles = {settled_cycles(ends, samples, 1e-3)}")


def post_loop(folder):
    """loop.txt holds, for p1, p2 and the Vinv replica, the real and imaginary parts of
    the voltage and then the current injection ratio."""
    frequency, parts = read_columns(folder / "loop.txt", 12)
    margins = {}
    for index, name in enumerate(("p1", "p2", "vinv")):
        real_v, imag_v, real_i, imag_i = parts[4 * index:4 * index + 4]
        gain = loop_gain(real_v + 1j * imag_v, real_i + 1j * imag_i)
        margins[name], crossing = phase_margin(frequency, gain)
        print(f"{name}_phase_margin_deg = {margins[name]:.3f}")
        print(f"{name}_crossover_hz = {crossing:.6g}")
    print(f"phase_margin_deg = {min(margins['p1'], margins['p2']):.3f}")
    print(f"vinv_phase_margin_deg = {margins['vinv']:.3f}")


SPEEDCHANGE_WINDOW = 64
SPEEDCHANGE_SPAN = 32


def post_speedchange(folder):
    """The pin is judged at the change of speed.txt's first vector, the latched speed at
    its second and p1e at its third."""
    vdd = environment_number("SIGNOFF_VDD")
    high = environment_number("SIGNOFF_VDD_LOGIC")
    ideal = (1 + environment_number("SIGNOFF_DC_INPUT")) / 2
    speed_time, (pin, latched, phase) = read_columns(folder / "speed.txt", 3)
    delays = latch_delays(speed_time, pin, latched, phase, vdd)
    time, (clock, bit) = read_columns(folder / "modulator.txt", 2)
    reads, bits = cycle_bits(time, clock, bit, high)
    decision_time, (p2eb, out) = read_columns(folder / "decisions.txt", 2)
    decisions = decision_times(decision_time, p2eb, vdd)
    values = np.interp(decisions, decision_time, out)
    period = float(np.median(np.diff(reads)))
    print(f"window_cycles = {SPEEDCHANGE_WINDOW}")
    changes = [pin_time for pin_time, _, _ in delays] + [float(reads[-1]) + period]
    for number, (pin_time, edge, delay) in enumerate(delays):
        name = f"{'raise' if edge == 'rise' else 'lower'}{number + 1}"
        start = int(np.searchsorted(reads, pin_time))
        stop = int(np.searchsorted(reads, changes[number + 1]))
        cycles = recovery_cycles(bits, start, stop, ideal, SPEEDCHANGE_WINDOW)
        before = value_range(decisions, values, pin_time - SPEEDCHANGE_SPAN * period, pin_time)
        after = value_range(decisions, values, pin_time, pin_time + SPEEDCHANGE_SPAN * period)
        window_density = bits[start - SPEEDCHANGE_WINDOW:start].mean()
        settled_density = bits[stop - SPEEDCHANGE_WINDOW:stop].mean()
        print(f"{name}_at_us = {pin_time * 1e6:.3f}")
        print(f"{name}_latch_after_p1e_ns = {delay * 1e9:.3f}")
        print(f"{name}_density_before = {window_density:.6f}")
        print(f"{name}_density_after = {settled_density:.6f}")
        print(f"{name}_recovery_cycles = {cycles}")
        print(f"{name}_out_low_before_mv = {before[0] * 1e3:.2f}")
        print(f"{name}_out_high_before_mv = {before[1] * 1e3:.2f}")
        print(f"{name}_out_low_after_mv = {after[0] * 1e3:.2f}")
        print(f"{name}_out_high_after_mv = {after[1] * 1e3:.2f}")
        print(f"{name}_out_range_growth_mv = {((after[1] - after[0]) - (before[1] - before[0])) * 1e3:.2f}")
    check_decisions(folder, time, clock, bit, high)


POSTS = {"modulator": post_modulator, "vinv_startup": post_vinv_startup, "loop": post_loop,
         "speedchange": post_speedchange}


def run_command(main):
    """Runs a command bench's main and returns its exit status: 1, with the reason on
    standard error, when a measure or a setting it needs fails."""
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in POSTS:
        print(f"usage: measure.py {{{'|'.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        POSTS[arguments[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
