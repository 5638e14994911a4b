#!/usr/bin/env python3
# ==========================================================================
# agreement.py            Whole circuit against the behavioural model
# ==========================================================================
"""Runs the modulator deck at the corner and DC input that signoff gives, on
signoff's header and netlist, in slow mode unless SIGNOFF_SPEED is set, and prints
the density error. The behavioural model, with the model bench's parameters from
open-loop block runs at the same corner and mode, predicts the ones-density at the
same input over the same 256 cycles, and model_error is the distance between the two."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

MODEL_SEED = 1


def bench_with_cells(name, header, netlist):
    """A deck of benches/ with signoff's models and cells in place of its include of the
    modulator's schematics."""
    text = (ROOT / "benches" / name).read_text()
    return text.replace(".include ../cells/modulator.spice",
                        f'.include "{header}"\n.include "{netlist}"\n.include "{ROOT / "cells" / "modulator.spice"}"')


def set_line(text, pattern, line, error):
    """The deck with its one line that matches pattern replaced by line."""
    text, count = re.subn(pattern, line, text)
    if count != 1:
        raise measure.MeasureError(error)
    return text


def deck_text(header, netlist, speed, dc_input, steps=None):
    """The modulator bench with signoff's models and cells."""
    text = bench_with_cells("modulator.sp", header, netlist)
    text = set_line(text, r"(?m)^\.param speed=\S+ dc_input=\S+$",
                    f".param speed={speed:g} dc_input={dc_input:g}",
                    "the modulator deck has no speed and dc_input line to set")
    if steps is not None:
        text = set_line(text, r"(?m)^\.param steps=.*$", f".param steps={steps}",
                        "the modulator deck has no steps line to set")
    return text


def run_deck(folder, name, text):
    """Runs one deck in folder with ngspice and returns its standard output. The log
    goes beside the deck; a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
        raise measure.MeasureError(f"ngspice failed on {deck}; see {name}.log")
    return done.stdout


def speed_setting():
    """SIGNOFF_SPEED where signoff sets it, otherwise slow mode."""
    if os.environ.get("SIGNOFF_SPEED") is None:
        return 0.0
    return measure.environment_number("SIGNOFF_SPEED")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    speed = speed_setting()
    dc_input = measure.environment_number("SIGNOFF_DC_INPUT")
    output = run_deck(folder, "agreement", deck_text(header, netlist, speed, dc_input))
    power = re.search(r"(?m)^power_uw\s*=\s*(\S+)", output)
    time, (clock, bit) = measure.read_columns(folder / "modulator.txt", 2)
    high = measure.environment_number("SIGNOFF_VDD_LOGIC")
    density, ones = measure.ones_density(time, clock, bit, high)
    print(f"speed = {speed:g}")
    print(f"ones = {ones}")
    print(f"density = {density:.6f}")
    print(f"power_uw = {power[1] if power else 'failed'}")
    print(f"density_error = {measure.density_error(density, dc_input):.6f}")
    measure.check_decisions(folder, time, clock, bit, high)

    # ---- Model with the model bench's parameters ----
    import bench
    import loop
    before = bench.child_seconds()
    parameters, figures = bench.characterise_corner(
        folder / "model", header, netlist, measure.environment_number("SIGNOFF_VDD"),
        measure.environment_number("SIGNOFF_TEMP"), speed)
    np.savez(folder / "model" / "parameters.npz", **dataclasses.asdict(parameters))
    model_density = loop.ones_density(parameters, dc_input, MODEL_SEED, skip=measure.WARM_CYCLES)
    print(f"model_ones = {round(model_density * 256)}")
    print(f"model_density = {model_density:.6f}")
    print(f"model_error = {abs(model_density - density):.6f}")
    print(f"characterisation_cpu_s = {bench.child_seconds() - before:.1f}")
    bench.print_parameters(parameters, figures)


if __name__ == "__main__":
    sys.exit(measure.run_command(main))
