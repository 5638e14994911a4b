#!/usr/bin/env python3
# ==========================================================================
# stepcheck.py            Whole circuit at the sign-off step and finer
# ==========================================================================
"""Runs the modulator deck at the sign-off step, at half of it and at a quarter of it,
at the corner, speed and DC input that signoff gives. Prints how far the sign-off and
the quarter-step runs differ in ones-density over the 256 counted cycles and in the
integrator output at the decision edges of the first 64 cycles, and every run's wrong
and unheld decisions."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from agreement import deck_text, run_deck  # noqa: E402

FINER = (1, 2, 4)


def signoff_steps(speed):
    """Time steps a clock period in the modulator deck as signoff runs it in the mode
    that speed gives, or the trial value that SIGNOFF_STEPS gives."""
    if "SIGNOFF_STEPS" in os.environ:
        steps = measure.environment_number("SIGNOFF_STEPS")
        if steps < 10 or steps != int(steps):
            raise measure.MeasureError(f"SIGNOFF_STEPS = {steps} is not a whole number of steps a period")
        return int(steps)
    found = re.findall(r"(?m)^\.param slow_steps=(\d+) fast_steps=(\d+)$",
                       (ROOT / "benches" / "modulator.sp").read_text())
    if len(found) != 1:
        raise measure.MeasureError("the modulator deck has no single line of slow and fast steps")
    return int(found[0][1] if speed > 0.5 else found[0][0])


def run(folder, steps, speed, dc_input):
    run_deck(folder, "stepcheck", deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                            speed, dc_input, steps))
    vdd = measure.environment_number("SIGNOFF_VDD")
    high = measure.environment_number("SIGNOFF_VDD_LOGIC")
    time, (clock, bit) = measure.read_columns(folder / "modulator.txt", 2)
    density, _ = measure.ones_density(time, clock, bit, high)
    decision_time, (phase, comparator_input) = measure.read_columns(folder / "decisions.txt", 2)
    edges = measure.decision_inputs(decision_time, phase, comparator_input, vdd)
    wrong, _, unheld = measure.decision_faults(folder, time, clock, bit, high)
    return {"density": density, "edges": edges, "points": time.size / (measure.WARM_CYCLES + 256),
            "wrong": len(wrong), "unheld": len(unheld)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    speed = measure.environment_number("SIGNOFF_SPEED")
    dc_input = measure.environment_number("SIGNOFF_DC_INPUT")
    steps = signoff_steps(speed)
    with ThreadPoolExecutor(max_workers=len(FINER)) as pool:
        runs = dict(zip(FINER, pool.map(lambda factor: run(folder / f"steps{factor * steps}", factor * steps,
                                                           speed, dc_input), FINER)))
    for factor, result in runs.items():
        print(f"points_per_cycle_{factor * steps} = {result['points']:.1f}")
        print(f"density_{factor * steps} = {result['density']:.6f}")
        print(f"wrong_decisions_{factor * steps} = {result['wrong']}")
        print(f"unheld_bits_{factor * steps} = {result['unheld']}")
    coarse, fine = runs[FINER[0]], runs[FINER[-1]]
    print(f"density_difference = {abs(coarse['density'] - fine['density']):.6f}")
    print(f"edge_difference_mv = {1e3 * measure.step_agreement(coarse['edges'], fine['edges']):.4f}")


if __name__ == "__main__":
    sys.exit(measure.run_command(main))
