#!/usr/bin/env python3
# ==========================================================================
# run_decimator.py        Decimator testbench as a command bench
# ==========================================================================
"""Compiles rtl/decimator.sv with tb/decimator_tb.sv in Icarus, plays every case
script and prints the summed figures failures, checked and unknown_outputs.
A case that cannot be played, or output that cannot be read, exits non-zero
with no figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CASES = ["ones", "zeros", "midscale", "fraction", "steps", "sine", "random",
         "reset_ones", "reset_leak", "reset_short", "speed_change", "transistor"]
FIGURES = ["failures", "checked", "unknown_outputs"]

SCRIPT_LINE = re.compile(r"(bit [01]|word \d{1,5}|reset [01]|speed [01]|end)")
FIGURE_LINE = re.compile(r"([a-z_]+) = (\d+)")


class BenchError(Exception):
    pass


def expected_words(path):
    """Word lines in a case script, after a strict read of every line."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Made by tb/make_cases.py"):
        raise BenchError(f"{path} does not start with the generator's line")
    body = [line for line in lines if not line.startswith("#")]
    for line in body:
        if not SCRIPT_LINE.fullmatch(line):
            raise BenchError(f"{path}: unparsed line {line!r}")
    if body.count("end") != 1 or body[-1] != "end":
        raise BenchError(f"{path} does not close with one end line")
    return sum(line.startswith("word ") for line in body)


def compile_bench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = folder / "decimator_tb.vvp"
    # The testbench goes first so that the design takes its timescale. A
    # warning fails the compile, because a width or port warning can hide a bug.
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                           str(ROOT / "tb" / "decimator_tb.sv"), str(ROOT / "rtl" / "decimator.sv")],
                          capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or (done.stdout + done.stderr).strip():
        raise BenchError(f"iverilog failed or warned; see {folder / 'compile.log'}")
    return image


def play(image, path, folder, name):
    """Runs one case script and returns its figures."""
    done = subprocess.run(["vvp", "-n", str(image), f"+case={path}"],
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"case {name}: vvp exit status {done.returncode}; see {name}.log")
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith("mismatch: "):
            continue
        match = FIGURE_LINE.fullmatch(line)
        if match is None:
            raise BenchError(f"case {name}: unread line {line!r}")
        if match[1] in figures:
            raise BenchError(f"case {name}: {match[1]} printed twice")
        figures[match[1]] = int(match[2])
    if set(figures) != set(FIGURES + ["bits"]):
        raise BenchError(f"case {name}: printed {sorted(figures)}, not {sorted(FIGURES + ['bits'])}")
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        scripts = {name: options.cases / f"decimator_{name}.txt" for name in CASES}
        words = {name: expected_words(path) for name, path in scripts.items()}
        image = compile_bench(folder)
        totals = dict.fromkeys(FIGURES, 0)
        for name, path in scripts.items():
            figures = play(image, path.resolve(), folder, name)
            if figures["checked"] != words[name]:
                raise BenchError(f"case {name}: {figures['checked']} words checked of "
                                 f"{words[name]} in the script")
            print(f"{name}: " + ", ".join(f"{key} {figures[key]}" for key in ["bits"] + FIGURES),
                  file=sys.stderr)
            for key in FIGURES:
                totals[key] += figures[key]
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for key in FIGURES:
        print(f"{key} = {totals[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
