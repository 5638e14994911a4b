#!/usr/bin/env python3
# ==========================================================================
# make_cases.py           Case scripts for the decimator testbench
# ==========================================================================
"""Writes tests/cases/decimator_*.txt, the scripts that tb/decimator_tb.sv plays.

A script holds one line per event: "reset L" and "speed L" set rst_n and
speed_logic between clock cycles, "bit L" plays one bit, "word N" follows the
bit after which the decimator must strobe N, and "end" closes it. Every cycle
without a word line must have valid low. The words come from model/decimator.py.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import decimator  # noqa: E402
import ideal_loop  # noqa: E402

CASES = ROOT / "tests" / "cases"
TRANSISTOR_BITS = CASES / "transistor_bits.txt"

# Falling edges that the reset and speed synchronisers take before the
# filter counts its first bit after a release of rst_n or a change of speed.
START_DELAY = 3


class Script:
    """A case script and the model's view of the decimator's history."""

    def __init__(self, name, about):
        self.name = name
        self.lines = [f"# Made by tb/make_cases.py ({about}); do not edit.",
                      f"# decimator case {name}"]
        self.history = []
        self.in_reset = False
        self.skip = 0
        self.speed_level = None

    def reset(self, level):
        if self.skip:
            raise ValueError(f"{self.name}: reset within {START_DELAY} bits of a start")
        self.lines.append(f"reset {level}")
        self.in_reset = not level
        self.history = []
        self.skip = START_DELAY if level else 0

    def speed(self, level):
        if self.skip:
            raise ValueError(f"{self.name}: speed change within {START_DELAY} bits of a start")
        self.lines.append(f"speed {level}")
        if self.speed_level is not None and level != self.speed_level and not self.in_reset:
            self.history = []
            self.skip = START_DELAY
        self.speed_level = level

    def play(self, bits):
        for level in np.asarray(bits, dtype=int):
            self.lines.append(f"bit {level}")
            if self.in_reset:
                continue
            if self.skip:
                self.skip -= 1
                continue
            self.history.append(level)
            last = len(self.history) - 1
            indices = decimator.word_indices(len(self.history))
            if indices.size and indices[-1] == last:
                self.lines.append(f"word {decimator.words(self.history)[-1]}")

    def write(self):
        path = CASES / f"decimator_{self.name}.txt"
        path.write_text("\n".join(self.lines + ["end"]) + "\n")
        return path


def start_with(script, filler_level, reset_bits=4, speed=0):
    """Power-up: rst_n low for reset_bits bits, then released. The bits that no
    word may hold are filler_level, so a leak into the history shows."""
    filler = [filler_level] * max(reset_bits, START_DELAY)
    script.speed(speed)
    script.reset(0)
    script.play(filler[:reset_bits])
    script.reset(1)
    script.play(filler[:START_DELAY])


def constant(name, level, words=12):
    script = Script(name, f"constant {level}")
    start_with(script, 1 - level)
    script.play([level] * (decimator.OSR * (words + 1)))
    return script


def midscale(words=12):
    script = Script("midscale", "alternating bits, D = 0.5")
    start_with(script, 1)
    script.play([1, 0] * (decimator.OSR * (words + 1) // 2))
    return script


def fraction(words=12):
    script = Script("fraction", "period-8 pattern, D = 0.625")
    start_with(script, 0)
    script.play([1, 0, 1, 1, 0, 1, 0, 1] * (decimator.OSR * (words + 1) // 8))
    return script


def steps():
    """Full-scale steps at bits that are not multiples of OSR."""
    script = Script("steps", "full-scale steps")
    start_with(script, 1)
    for level, length in [(0, 700), (1, 901), (0, 517), (1, 1290), (0, 333), (1, 640)]:
        script.play([level] * length)
    return script


def sine():
    """Ideal first-order loop at -6 dBFS, 1024 bits a period."""
    script = Script("sine", "ideal first-order loop, sine at -6 dBFS, phase 0.3 rad")
    bits = ideal_loop.bitstream(ideal_loop.sine(8192, 0.5, 1024, phase=0.3))
    start_with(script, 1 - bits[0])
    script.play(bits)
    return script


def random_bits():
    script = Script("random", "uniform random bits, seed 1")
    bits = np.random.default_rng(1).integers(0, 2, 4096)
    start_with(script, 0)
    script.play(bits)
    return script


def reset_ones():
    """Constant ones with rst_n pulsed mid-stream: the first word strobed after
    each release must be 16384."""
    script = Script("reset_ones", "constant ones, rst_n pulsed mid-stream")
    start_with(script, 1)
    script.play([1] * 700)
    script.reset(0)
    script.play([1] * 5)
    script.reset(1)
    script.play([1] * 900)
    script.reset(0)
    script.play([1])
    script.reset(1)
    script.play([1] * 600)
    return script


def reset_leak():
    """Ones in the history, zeros during reset and the synchroniser's delay,
    ones after: any bit kept across the reset lowers a word."""
    script = Script("reset_leak", "ones, zeros held in reset, ones")
    start_with(script, 0)
    script.play([1] * 1000)
    script.reset(0)
    script.play([0] * 7)
    script.reset(1)
    script.play([0] * START_DELAY + [1] * 700)
    return script


def reset_short():
    """rst_n low for a single falling edge from power-up."""
    script = Script("reset_short", "rst_n low for one bit from power-up")
    start_with(script, 1, reset_bits=1)
    script.play([0, 1, 1, 0, 1] * 200)
    return script


def speed_change():
    """Random bits with speed_logic changed twice: valid stays low until a
    full history follows each change."""
    script = Script("speed_change", "random bits, seed 2, two changes of speed_logic")
    bits = np.random.default_rng(2).integers(0, 2, 3000)
    start_with(script, 0)
    script.play(bits[:1100])
    script.speed(1)
    script.play(bits[1100:2000])
    script.speed(0)
    script.play(bits[2000:])
    return script


def transistor():
    """Bits of a whole-circuit transistor run, from tests/cases/transistor_bits.txt."""
    if not TRANSISTOR_BITS.is_file():
        raise FileNotFoundError(f"{TRANSISTOR_BITS} is missing")
    lines = TRANSISTOR_BITS.read_text().splitlines()
    bits = [int(line) for line in lines if not line.startswith("#")]
    if not bits or any(level not in (0, 1) for level in bits):
        raise ValueError(f"{TRANSISTOR_BITS} holds no bits, or values other than 0 and 1")
    script = Script("transistor", "bits of a whole-circuit transistor run in fast mode")
    start_with(script, 1 - bits[0], speed=1)
    script.play(bits)
    return script


BUILDERS = [lambda: constant("ones", 1), lambda: constant("zeros", 0), midscale, fraction,
            steps, sine, random_bits, reset_ones, reset_leak, reset_short, speed_change,
            transistor]


def main():
    CASES.mkdir(parents=True, exist_ok=True)
    for build in BUILDERS:
        script = build()
        path = script.write()
        words = sum(line.startswith("word ") for line in script.lines)
        print(f"{path.relative_to(ROOT)}: {words} words")
    return 0


if __name__ == "__main__":
    sys.exit(main())
