#!/usr/bin/env python3
# ==========================================================================
# transistor_bits.py      Bitstream of a whole-circuit run for the testbench
# ==========================================================================
"""Runs the modulator bench once with `signoff sim` and writes the bits read at
the falling edges of clk_logic, after the deck's start-up cycles, into
tests/cases/transistor_bits.txt. With --no-sim it reads a finished run."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNER = "typical"
SPEED = 1
DC_INPUT = 0.25
VDD_LOGIC = 1.8
SKIP = measure.WARM_CYCLES
RUN_DIR = ROOT / "build" / "transistor" / "run"
OUTPUT = ROOT / "tests" / "cases" / "transistor_bits.txt"


def simulate():
    subprocess.run(["signoff", "sim", "signoff/fagusdelta.toml", "modulator", "--corner", CORNER,
                    "--samples", "0", "--at", f"speed={SPEED}", "--at", f"dc_input={DC_INPUT}",
                    "--out", str(RUN_DIR)], cwd=ROOT, check=True)


def read_bits():
    tables = sorted(RUN_DIR.glob("spec/modulator/*/modulator.txt"))
    if len(tables) != 1:
        raise measure.MeasureError(f"{len(tables)} modulator.txt tables under {RUN_DIR}, not one")
    time, (clock, bit) = measure.read_columns(tables[0], 2)
    edges = measure.crossings(time, clock, VDD_LOGIC / 2, "fall")[SKIP:]
    if edges.size < 2 * 128:
        raise measure.MeasureError(f"{edges.size} counted bits, fewer than one full history")
    levels = np.interp(edges, time, bit)
    if np.any(np.abs(levels - VDD_LOGIC / 2) < 0.3 * VDD_LOGIC):
        raise measure.MeasureError("a bit is undecided at a falling edge of clk_logic")
    return (levels > VDD_LOGIC / 2).astype(int), tables[0]


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-sim", action="store_true", help="read the run already in build/transistor")
    options = parser.parse_args(arguments)
    try:
        if not options.no_sim:
            simulate()
        bits, table = read_bits()
    except (measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    header = [f"# Made by tb/transistor_bits.py from the modulator bench at {CORNER}, speed {SPEED}, "
              f"dc_input {DC_INPUT} (signoff sim, extracted integrator core, other blocks as schematics); do not edit.",
              f"# Bits at the falling edges of clk_logic after {SKIP} cycles: "
              f"{bits.size} bits, {bits.sum()} ones."]
    OUTPUT.write_text("\n".join(header + [str(level) for level in bits]) + "\n")
    print(f"{OUTPUT.relative_to(ROOT)}: {bits.size} bits, density {bits.mean():.4f} from {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
