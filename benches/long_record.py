#!/usr/bin/env python3
# ==========================================================================
# long_record.py          Long sine record against the noiseless model
# ==========================================================================
"""Runs the whole modulator in fast mode with a -6 dBFS sine of 625 Hz over 4096
counted cycles, at the corner that signoff gives, on signoff's header and netlist,
and reads its SNDR under a Hann window over the 1.25 kHz band. The model, with its
parameters from open-loop block runs at the same corner, runs noiseless on the same
samples of the same sine, and over 32 tone phases for its spread. SIGNOFF_CYCLES
shortens the record for a trial of the deck, which reads no SNDR, and SIGNOFF_STEPS
sets another largest step (steps a period) for a step check."""

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from agreement import bench_with_cells, run_deck, set_line  # noqa: E402
import bench  # noqa: E402
import loop  # noqa: E402
import sndr  # noqa: E402

SPEED = 1.0
PERIOD = 3.125e-6
RECORD = 4096
TONE_BIN = 8
BAND_BIN = 16
WARMUP = 32
PHASES = 32
MODEL_SEED = 1


def whole_setting(name, least, unit):
    """A whole number of at least least from the environment."""
    value = measure.environment_number(name)
    if value < least or value != int(value):
        raise measure.MeasureError(f"{name} = {value} is not a whole number of {unit}")
    return int(value)


def counted_cycles():
    if "SIGNOFF_CYCLES" not in os.environ:
        return RECORD
    return whole_setting("SIGNOFF_CYCLES", 16, "cycles")


def trial_steps():
    if "SIGNOFF_STEPS" not in os.environ:
        return None
    return whole_setting("SIGNOFF_STEPS", 10, "steps a period")


def deck_text(header, netlist, cycles, steps=None):
    """The long record bench with signoff's models and cells."""
    text = bench_with_cells("long_record.sp", header, netlist)
    text = set_line(text, r"(?m)^\.param speed=\S+ cycles=\S+ warmup=\S+$",
                    f".param speed={SPEED:g} cycles={cycles} warmup={WARMUP}",
                    "the long record deck has no speed, cycles and warmup line to set")
    if steps is not None:
        text = set_line(text, r"(?m)^\.param steps=\S+$", f".param steps={steps}",
                        "the long record deck has no steps line to set")
    return text


# ---- Cycle timing --------------------------------------------------------------------

def cycle_index(times, total):
    """Clock cycle of each time. The run's clock source starts cycle m at m periods,
    and every read and sampling edge must fall in its own cycle, one a cycle."""
    index = np.floor(np.asarray(times) / PERIOD).astype(int)
    if index.size != total or np.any(index != np.arange(total)):
        raise measure.MeasureError(f"{index.size} edges do not fall one in each of {total} cycles")
    return index


def sampling_instants(folder, vdd, total):
    """Times at which CS holds vin in each cycle of the run, from the falls of p1e.
    Their place in the period is the same in every cycle to within 1 % of it."""
    time, (phase,) = measure.read_columns(folder / "sampling.txt", 1)
    falls = measure.crossings(time, phase, vdd / 2, "fall")
    cycle_index(falls, total)
    place = falls - np.arange(total) * PERIOD
    if np.ptp(place) > 0.01 * PERIOD:
        raise measure.MeasureError(f"the fall of p1e moves by {np.ptp(place) * 1e9:.1f} ns in the period")
    return float(np.median(place)) + np.arange(total) * PERIOD


def tone_inputs(vdd, instants, phase=0.0):
    """The deck's sine at the sampling instants, shifted by phase."""
    frequency = TONE_BIN / (RECORD * PERIOD)
    return vdd / 2 + vdd / 4 * np.sin(2 * np.pi * frequency * instants + phase)


# ---- Record ----------------------------------------------------------------------------

def transistor_bits(folder, cycles):
    time, (clock, bit) = measure.read_columns(folder / "modulator.txt", 2)
    high = measure.environment_number("SIGNOFF_VDD_LOGIC")
    measure.ones_density(time, clock, bit, high, skip=WARMUP, count=cycles)
    reads, bits = measure.cycle_bits(time, clock, bit, high)
    cycle_index(reads, WARMUP + cycles)
    measure.check_decisions(folder, time, clock, bit, high)
    return bits, time.size / (WARMUP + cycles)


def counted_start(folder, vdd):
    """The integrator output at the decision edge that decides the first counted bit,
    the end of the p2 before that cycle's p1."""
    time, (phase, comparator_input) = measure.read_columns(folder / "decisions.txt", 2)
    decisions = measure.decision_times(time, phase, vdd)
    target = (WARMUP + 0.25) * PERIOD
    nearest = int(np.argmin(np.abs(decisions - target)))
    if abs(decisions[nearest] - target) > PERIOD / 4:
        raise measure.MeasureError(f"no decision edge lies within a quarter period of {target:g} s")
    return float(np.interp(decisions[nearest], time, comparator_input))


def model_bits(parameters, instants, phase=0.0, start=None):
    """Noiseless model bits on the sine's samples at instants, from mid-supply at power-up
    or from start at the first counted cycle."""
    inputs = tone_inputs(parameters.vdd, instants, phase)
    if start is None:
        return loop.run(parameters, inputs, MODEL_SEED, noiseless=True)[WARMUP:]
    return loop.run(parameters, inputs[WARMUP:], MODEL_SEED, start=start, noiseless=True)


def record_sndr(bits):
    return sndr.hann_sndr_db(2.0 * np.asarray(bits, dtype=float) - 1, TONE_BIN, BAND_BIN)


def compare(folder, parameters, vdd, cycles):
    """Reads the run in folder and prints it beside the model."""
    bits, points = transistor_bits(folder, cycles)
    bits = bits[WARMUP:]
    instants = sampling_instants(folder, vdd, WARMUP + cycles)
    first = instants[WARMUP] / (RECORD * PERIOD / TONE_BIN)
    start = counted_start(folder, vdd)
    print(f"cycles = {cycles}")
    print(f"points_per_cycle = {points:.1f}")
    print(f"sample_in_period_ns = {(instants[0] % PERIOD) * 1e9:.2f}")
    print(f"tone_phase_deg = {360 * (first % 1):.3f}")
    print(f"counted_start_v = {start:.6f}")
    print(f"ones = {int(bits.sum())}")

    # ---- Model on the same samples ----
    same = model_bits(parameters, instants)
    state = model_bits(parameters, instants, start=start)
    differ = np.nonzero(state != bits)[0]
    print(f"model_ones = {int(same.sum())}")
    print(f"model_same_start_ones = {int(state.sum())}")
    print(f"model_same_start_first_other_bit = {int(differ[0]) if differ.size else -1}")
    if cycles != RECORD:
        raise measure.MeasureError(f"a trial of {cycles} cycles holds no {RECORD}-cycle record; no SNDR is read")
    transistor = record_sndr(bits)
    model = record_sndr(same)
    print(f"sndr_db = {transistor:.3f}")
    print(f"model_sndr_db = {model:.3f}")
    print(f"model_minus_transistor_db = {model - transistor:.3f}")

    # A millivolt in the start state moves a tonal first-order record by about a decibel.
    nearby = [record_sndr(model_bits(parameters, instants, start=start + shift)) for shift in (-1e-3, 1e-3)]
    nearby.append(record_sndr(state))
    print(f"model_same_start_sndr_db = {nearby[-1]:.3f}")
    print(f"model_start_1mv_low_db = {min(nearby):.3f}")
    print(f"model_start_1mv_high_db = {max(nearby):.3f}")

    spread = [record_sndr(model_bits(parameters, instants, 2 * np.pi * k / PHASES)) for k in range(PHASES)]
    print(f"model_phases_low_db = {min(spread):.3f}")
    print(f"model_phases_median_db = {float(np.median(spread)):.3f}")
    print(f"model_phases_high_db = {max(spread):.3f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = measure.environment_number("SIGNOFF_VDD")
    cycles = counted_cycles()
    steps = trial_steps()

    # ---- Model parameters from open-loop block runs ----
    before = bench.child_seconds()
    parameters, figures = bench.characterise_corner(folder / "model", header, netlist, vdd,
                                                    measure.environment_number("SIGNOFF_TEMP"), SPEED)
    np.savez(folder / "model" / "parameters.npz", **dataclasses.asdict(parameters))
    print(f"characterisation_cpu_s = {bench.child_seconds() - before:.1f}")
    bench.print_parameters(parameters, figures)

    # ---- Transistor record ----
    before = bench.child_seconds()
    run_deck(folder, "long_record", deck_text(header, netlist, cycles, steps))
    print(f"transient_cpu_s = {bench.child_seconds() - before:.1f}")
    compare(folder, parameters, vdd, cycles)


if __name__ == "__main__":
    sys.exit(measure.run_command(main))
