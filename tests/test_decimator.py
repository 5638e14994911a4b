# ==========================================================================
# test_decimator.py       Decimator reference, testbench runner and fault
# ==========================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import decimator  # noqa: E402
import ideal_loop  # noqa: E402

RUNNER = ROOT / "tb" / "run_decimator.py"


# ---- Reference words ----------------------------------------------------------

def test_constant_ones_give_full_scale():
    assert list(decimator.words(np.ones(1024, dtype=int))) == [16384] * 7


def test_constant_zeros_give_zero():
    assert list(decimator.words(np.zeros(1024, dtype=int))) == [0] * 7


def test_five_eighths_settle_to_10240():
    # The first word's window still holds the leading zeros.
    pattern = np.tile([1, 0, 1, 1, 0, 1, 0, 1], 200)
    words = decimator.words(np.concatenate([np.zeros(77, dtype=int), pattern]))
    assert words[0] < 10240
    assert words[1:].tolist() == [10240] * 11


def test_impulse_response_is_a_triangle_that_sums_to_16384():
    impulse = np.zeros(600, dtype=int)
    impulse[10] = 1
    response = decimator.filtered(impulse)
    assert response.sum() == 16384
    assert response.max() == 128 and np.argmax(response) == 10 + 127
    assert np.flatnonzero(response).tolist() == list(range(10, 10 + 255))


def test_first_word_needs_a_full_history():
    assert decimator.word_indices(1000).tolist() == [255, 383, 511, 639, 767, 895]
    assert decimator.words(np.ones(255, dtype=int)).size == 0


def test_a_bit_counts_only_in_the_words_that_hold_it():
    # A one at bit 300 lies in the windows of the words at bits 383 and 511
    # (weights 84 and 44, which add to OSR), not in the word at bit 255.
    bits = np.zeros(700, dtype=int)
    bits[300] = 1
    assert decimator.words(bits).tolist() == [0, 84, 44, 0]


def test_the_reference_refuses_other_values_than_bits():
    with pytest.raises(ValueError):
        decimator.words([0, 1, 2])


# ---- Ideal loop ------------------------------------------------------------------

@pytest.mark.parametrize("level, density", [(0.25, 0.625), (-0.5, 0.25)])
def test_ideal_loop_density_follows_its_input(level, density):
    bits = ideal_loop.bitstream(np.full(4096, level))
    assert bits.mean() == pytest.approx(density, abs=1 / 4096)


# ---- Testbench ---------------------------------------------------------------------

def run_bench(root, folder, cases=None):
    command = [sys.executable, str(root / "tb" / "run_decimator.py")]
    if cases is not None:
        command += ["--cases", str(cases)]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def figures(output):
    pairs = [line.split(" = ") for line in output.splitlines()]
    return {name: int(value) for name, value in pairs}


def copied_cases(tmp_path):
    cases = tmp_path / "cases"
    shutil.copytree(ROOT / "tests" / "cases", cases)
    return cases


def test_bench_passes_the_design(tmp_path):
    done = run_bench(ROOT, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["failures"] == 0
    assert result["unknown_outputs"] == 0
    assert result["checked"] >= 100


def test_bench_fails_on_a_missing_case(tmp_path):
    cases = copied_cases(tmp_path)
    (cases / "decimator_reset_ones.txt").unlink()
    done = run_bench(ROOT, tmp_path / "run", cases)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("old, new", [("word 16384", "word 16384x"), ("bit 1", "bit 2"),
                                      ("\nend\n", "\n")])
def test_bench_fails_on_a_garbled_case(tmp_path, old, new):
    cases = copied_cases(tmp_path)
    script = cases / "decimator_ones.txt"
    text = script.read_text()
    assert old in text
    script.write_text(text.replace(old, new, 1))
    done = run_bench(ROOT, tmp_path / "run", cases)
    assert done.returncode != 0
    assert done.stdout == ""


def test_testbench_stops_on_an_unparsed_line(tmp_path):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "decimator_tb.sv"),
                    str(ROOT / "rtl" / "decimator.sv")], check=True)
    script = tmp_path / "garbled.txt"
    script.write_text("# Made by hand\nreset 0\nbit 1\nreset 1\nbit one\nend\n")
    done = subprocess.run(["vvp", "-n", str(image), f"+case={script}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_valid_early_fault_makes_the_bench_fail(tmp_path):
    copy = tmp_path / "copy"
    for folder in ["rtl", "tb", "model", "tests/cases", "tests/faults"]:
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["git", "apply", "tests/faults/decimator_valid_early.patch"], cwd=copy, check=True)
    done = run_bench(copy, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] > 0
