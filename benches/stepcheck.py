#!/usr/bin/env python3
# ==========================================================================
# stepcheck.py            Whole circuit at two largest time steps
# ==========================================================================
"""Runs the modulator deck at the sign-off step and at a step four times finer, at
the corner, speed and DC input that signoff gives, and prints how far the two runs
differ in ones-density over the 256 counted cycles and in the integrator output at
the decision edges of the first 64 cycles."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from agreement import deck_text, run_deck  # noqa: E402

FINER = 4


def signoff_steps():
    """Time steps a clock period in the modulator deck as signoff runs it."""
    found = re.findall(r"(?m)^\.param steps=(\d+)$", (ROOT / "benches" / "modulator.sp").read_text())
    if len(found) != 1:
        raise measure.MeasureError("the modulator deck has no single steps line")
    return int(found[0])


def run(folder, steps, speed, dc_input):
    run_deck(folder, "stepcheck", deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                            speed, dc_input, steps))
    time, (clock, bit) = measure.read_columns(folder / "modulator.txt", 2)
    density, _ = measure.ones_density(time, clock, bit, measure.environment_number("SIGNOFF_VDD_LOGIC"))
    decision_time, (phase, comparator_input) = measure.read_columns(folder / "decisions.txt", 2)
    edges = measure.decision_inputs(decision_time, phase, comparator_input,
                                    measure.environment_number("SIGNOFF_VDD"))
    return density, edges, time.size / 288


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    speed = measure.environment_number("SIGNOFF_SPEED")
    dc_input = measure.environment_number("SIGNOFF_DC_INPUT")
    steps = signoff_steps()
    with ThreadPoolExecutor(max_workers=2) as pool:
        coarse, fine = pool.map(lambda count: run(folder / f"steps{count}", count, speed, dc_input),
                                (steps, FINER * steps))
    print(f"points_per_cycle_coarse = {coarse[2]:.1f}")
    print(f"points_per_cycle_fine = {fine[2]:.1f}")
    print(f"density_coarse = {coarse[0]:.6f}")
    print(f"density_fine = {fine[0]:.6f}")
    print(f"density_difference = {abs(coarse[0] - fine[0]):.6f}")
    print(f"edge_difference_mv = {1e3 * measure.step_agreement(coarse[1], fine[1]):.4f}")


if __name__ == "__main__":
    sys.exit(measure.run_command(main))
