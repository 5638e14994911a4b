# ==========================================================================
# test_model.py           Known answers for the behavioural model
# ==========================================================================
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import loop  # noqa: E402
import sndr  # noqa: E402
import spice  # noqa: E402


def lowest_sndr(parameters):
    results = []
    for seed, phase in bench.RECORDS:
        bits = loop.run(parameters, sndr.tone(parameters.vdd, phase, bench.LEAD), seed)[bench.LEAD:]
        results.append(sndr.sndr_db(2.0 * bits - 1))
    return min(results)


def realistic():
    """Ideal loop with an inverter-like gain table: about 40 at mid-supply, falling
    towards the rails."""
    parameters = loop.ideal()
    levels = np.linspace(0.05, 0.80, 301)
    gains = 1 + 40 * np.exp(-((levels - 0.425) / 0.2) ** 2)
    return dataclasses.replace(parameters, levels=levels, gains=gains, memory=0.01, step_gain=0.22)


@pytest.fixture(scope="module")
def ideal_sndr():
    return lowest_sndr(loop.ideal())


# ---- SNDR code ----------------------------------------------------------------------

def test_sndr_of_a_sine_in_white_noise():
    rng = np.random.default_rng(5)
    amplitude, sigma = 0.5, 0.01
    signal = amplitude * np.sin(2 * np.pi * 128 * np.arange(sndr.RECORD) / sndr.RECORD + 0.3)
    signal += rng.normal(0, sigma, sndr.RECORD)
    bins = (sndr.LAST_BIN - sndr.DC_BINS + 1) - (2 * sndr.LOBE + 1)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * bins / (sndr.RECORD / 2)))
    assert sndr.sndr_db(signal) == pytest.approx(expected, abs=0.5)


def test_sndr_counts_the_whole_second_harmonic_at_the_band_edge():
    # -47 dBc at bin 256 and no noise: the reading must be 47 dB. A sum that stops
    # at bin 255 sees about a quarter of the harmonic and reads some 6 dB high.
    index = np.arange(sndr.RECORD)
    harmonic = 10 ** (-47 / 20)
    signal = np.sin(2 * np.pi * 128 * index / sndr.RECORD) + harmonic * np.sin(2 * np.pi * 256 * index / sndr.RECORD + 1)
    assert sndr.sndr_db(signal) == pytest.approx(47, abs=0.5)
    assert sndr.sndr_db(signal, last_bin=255) > 50


def test_sndr_refuses_a_short_or_garbled_record():
    with pytest.raises(ValueError):
        sndr.sndr_db(np.ones(1000))
    signal = np.sin(np.arange(sndr.RECORD))
    signal[5] = np.nan
    with pytest.raises(ValueError):
        sndr.sndr_db(signal)


def test_tone_sits_in_bin_128_at_minus_6_dbfs():
    inputs = sndr.tone(0.85, 0.0, lead=100)
    assert inputs.size == sndr.RECORD + 100
    record = inputs[100:] - 0.425
    spectrum = np.abs(np.fft.rfft(record))
    assert int(np.argmax(spectrum)) == 128
    assert np.max(np.abs(record)) == pytest.approx(0.425 / 2, rel=1e-3)


# ---- Ideal loop -------------------------------------------------------------------------

@pytest.mark.parametrize("dc_input", [-0.8, -0.4, 0.0, 0.25, 0.4, 0.8])
def test_ideal_loop_density_is_exact_to_one_count(dc_input):
    density = loop.ones_density(loop.ideal(), dc_input, seed=1)
    assert abs(density - (1 + dc_input) / 2) <= 1 / 256


def test_ideal_loop_sndr_lies_in_the_first_order_range(ideal_sndr):
    assert 53 <= ideal_sndr <= 61


# ---- Parameters move the figures the right way --------------------------------------

def test_twice_the_cs_to_cf_ratio_costs_sndr():
    # The state then spans twice the output range, out where the gain falls.
    base = realistic()
    doubled = dataclasses.replace(base, cs=2 * base.cs, step_gain=2 * base.step_gain)
    assert lowest_sndr(doubled) < lowest_sndr(base) - 3


def test_a_swapped_dac_sign_breaks_the_loop():
    parameters = loop.ideal()
    swapped = dataclasses.replace(parameters, dac_high=parameters.dac_low, dac_low=parameters.dac_high)
    with pytest.raises(loop.ParameterError):
        swapped.check()
    # run without the check: positive feedback pins the bits
    swapped.check = lambda: None
    density = float(np.mean(loop.run(swapped, np.full(288, 0.6 * parameters.vdd), seed=1)[32:]))
    assert abs(density - 0.6) > 0.3


@pytest.mark.parametrize("offset", [0.017, -0.017])
def test_an_integrator_offset_shifts_the_density_by_its_size(offset):
    # 17 mV is 0.02 of the 0.85 V DAC span in ones-density
    parameters = dataclasses.replace(loop.ideal(), integrator_offset=offset)
    density = loop.ones_density(parameters, 0.0, seed=1)
    assert density - 0.5 == pytest.approx(offset / 0.85, abs=1.5 / 256)


def test_a_comparator_offset_leaves_the_density_but_costs_sndr_when_large():
    large = dataclasses.replace(realistic(), comparator_offset=0.08)
    assert loop.ones_density(large, 0.0, seed=1) == pytest.approx(0.5, abs=1.5 / 256)
    assert lowest_sndr(large) < lowest_sndr(realistic()) - 0.5


def test_low_gain_leaks_and_costs_sndr():
    base = realistic()
    weak = dataclasses.replace(base, gains=1 + (base.gains - 1) / 8)
    assert lowest_sndr(weak) < lowest_sndr(base) - 1


def test_more_noise_costs_sndr(ideal_sndr):
    noisy = dataclasses.replace(loop.ideal(), amplifier_noise=0.008)
    assert lowest_sndr(noisy) < ideal_sndr - 3


def test_noise_follows_kt_over_c():
    parameters = loop.ideal(temperature=27)
    input_rms, comparator_rms = loop.noise_levels(parameters)
    kt = 1.380649e-23 * 300.15
    assert input_rms == pytest.approx(math.sqrt(2 * kt / 100e-15 + kt / 400e-15))
    assert comparator_rms == pytest.approx(math.sqrt(kt / 20e-15))
    hot = loop.noise_levels(loop.ideal(temperature=70))[0]
    assert hot / input_rms == pytest.approx(math.sqrt(343.15 / 300.15))


# ---- Missing or garbled parameters ------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"cs": None}, {"cs": float("nan")}, {"cs": 100.0}, {"gains": np.ones(101)},
    {"levels": np.linspace(1, 0, 101)}, {"step_gain": 1.5}, {"memory": -0.2}, {"memory": 0.2},
    {"integrator_offset": 0.3}, {"dac_high": 0.2}, {"temperature": "hot"},
    {"amplifier_noise": -1e-6}, {"centre": 2.0},
])
def test_garbled_parameters_fail(change):
    parameters = dataclasses.replace(loop.ideal(), **change)
    with pytest.raises(loop.ParameterError):
        loop.run(parameters, np.full(64, 0.4), seed=1)


def test_a_negative_memory_is_run_with_no_gate_load():
    parameters = dataclasses.replace(loop.ideal(), memory=-0.02)
    kappa, gate = loop.cds_coefficient(parameters)
    assert gate == 0.0
    assert kappa == pytest.approx(parameters.cs / parameters.cf)
    assert loop.ones_density(parameters, 0.25, seed=1) == pytest.approx(0.625, abs=2 / 256)



# ---- Netlist reading --------------------------------------------------------------------

HEADER = """* nokit corner
.param corner_factor=1
.include "{kit}"
"""


def write_kit(folder, area=2e-15, growth=1.5e-7):
    kit = folder / "parameters_cap_test.spice"
    kit.write_text(f".param sw_cap_mim_ca = {{{area}+corner_factor*1e-16}}\n"
                   f".param sw_cap_mim_dw = {{{growth}+corner_factor*0.0}}\n")
    header = folder / "header.spice"
    header.write_text(HEADER.format(kit=kit))
    return header


def test_capacitors_from_the_schematic_network(tmp_path):
    header = write_kit(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "integrator.spice").read_text()
                       + (ROOT / "cells" / "comparator.spice").read_text())
    capacitors = spice.integrator_capacitors(header, netlist)
    unit = 2.1e-15 * (7.07 + 0.15) ** 2
    assert capacitors["cs"] == pytest.approx(unit)
    assert capacitors["cf"] == pytest.approx(4 * unit)
    assert capacitors["ch"] == pytest.approx(4 * unit)
    assert capacitors["ct"] == pytest.approx(4 * unit)
    assert spice.comparator_capacitance(header, netlist) == pytest.approx(2 * 2.1e-15 * 2.25 ** 2)


def test_capacitors_from_a_flat_extracted_integrator(tmp_path):
    header = write_kit(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator vin dac vinv out vss\n"
                       "X1 xnet_top xnet_bottom sky130_fd_pr__cap_mim_m3_1 l=5 w=10\n"
                       "X2 sum out sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                       "X3 gate xnet_top sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                       "X4 out xnet_track sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                       "X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                       "C1 sum out 1f\n.ends\n")
    capacitors = spice.integrator_capacitors(header, netlist)
    assert capacitors["cs"] == pytest.approx(2.1e-15 * 10.15 * 5.15)
    assert capacitors["cf"] == pytest.approx(2.1e-15 * 10.15 ** 2)


def test_a_netlist_without_cs_fails(tmp_path):
    header = write_kit(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator out sum\nX2 sum out sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends\n")
    with pytest.raises(spice.MeasureError, match="cs"):
        spice.integrator_capacitors(header, netlist)


def test_a_header_without_capacitor_parameters_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param corner_factor=1\n")
    with pytest.raises(spice.MeasureError):
        spice.mim_area_parameters(header)


# ---- Gain table from the amplifier's DC transfer ------------------------------------

def test_gain_table_reads_a_known_slope_and_drops_gains_below_one():
    import characterise
    vdd = 0.9
    gate = np.linspace(0.3, 0.8, 2001)
    # an inverter of gain 40 at its trip point 0.64 V, clipped softly at the rails
    out = vdd / 2 + 0.44 * np.tanh(-40 * (gate - 0.64) / 0.44)
    levels, gains = characterise.gain_table(gate[::-1], out[::-1], vdd)
    assert np.all(np.diff(levels) > 0)
    assert np.max(gains) == pytest.approx(40, rel=0.01)
    assert np.min(gains) > 1


def test_gain_table_of_a_flat_output_fails():
    import characterise
    gate = np.linspace(0.3, 0.8, 201)
    with pytest.raises(characterise.MeasureError):
        characterise.gain_table(gate, np.full(gate.size, 0.85), 0.9)


# ---- Open-loop integrator characterisation -------------------------------------------

def synthetic_run(gain=0.25, offset=5e-3, memory=0.01, level=0.53, vdd=0.85, leak=None, ratio=None):
    """Outputs of the model's integrator driven by the characterisation pattern."""
    import characterise
    bits = characterise.bit_pattern(22)
    dacs = vdd * bits.astype(float)
    outputs = [0.45]
    for index in range(1, bits.size):
        lost = 0.0 if leak is None else leak[index - 1]
        scale = 1.0 if ratio is None else ratio[index - 1]
        outputs.append(outputs[-1] - lost + gain * scale * (level - dacs[index] + offset)
                       + memory * (dacs[index] - dacs[index - 1]))
    return np.array(outputs), dacs


def test_pattern_is_fixed_and_separates_every_term():
    import characterise
    bits = characterise.bit_pattern(characterise.INTEGRATOR_CYCLES + 1)
    assert np.array_equal(bits, characterise.bit_pattern(characterise.INTEGRATOR_CYCLES + 1))
    fitted = bits[characterise.WARM - 1:characterise.INTEGRATOR_CYCLES]
    pairs = characterise.transitions(fitted)
    assert pairs[1] + pairs[2] >= 4 and pairs[0] + pairs[3] >= 4
    assert min(pairs) >= 1
    assert abs(fitted.mean() - (1 + characterise.PATTERN_INPUT) / 2) < 0.1
    # the ideal loop's state, in units of full scale, stays within 3.5 of its span
    state = np.cumsum(characterise.PATTERN_INPUT - (2 * bits - 1))
    assert state.max() - state.min() <= 3.5


def test_transitions_count_each_pair():
    import characterise
    assert characterise.transitions([0, 0, 1, 1, 0]) == [1, 1, 1, 1]
    assert characterise.transitions([1, 1, 1]) == [0, 0, 0, 2]
    assert characterise.transitions([1, 0, 0, 0]) == [2, 0, 1, 0]


def test_bit_line_holds_each_bit_through_its_p2():
    import characterise
    per, vdd = 50e-6, 0.85
    bits = np.array([1, 0, 0, 1, 1])
    points = np.array([[float(value) for value in point.split()]
                       for point in characterise.bit_pwl(bits, vdd, per).split("\n+ ")])
    assert np.all(np.diff(points[:, 0]) > 0)
    # p2 of bit k runs from (k - 1/4) to (k + 1/4) periods
    for index, bit in enumerate(bits):
        for at in (index - 0.2, index, index + 0.2):
            if at >= 0:
                assert np.interp(at * per, points[:, 0], points[:, 1]) == pytest.approx(vdd * bit)
    # each change takes its 5 ns edge in the middle of p1
    changes = points[2::2, 0]
    assert changes == pytest.approx(per * (np.arange(1, bits.size) - 0.5))


@pytest.mark.parametrize("gain, offset, memory", [(0.25, 5e-3, 0.01), (0.5, 5e-3, 0.01),
                                                   (0.25, -5e-3, 0.01), (0.25, 5e-3, 0.0)])
def test_step_fit_recovers_a_known_integrator(gain, offset, memory):
    import characterise
    outputs, dacs = synthetic_run(gain, offset, memory)
    found = characterise.fit_steps(outputs, dacs, 0.53, np.ones(outputs.size - 1, bool))
    assert found[0] == pytest.approx(gain, rel=1e-9)
    assert found[1] == pytest.approx(offset, abs=1e-9)
    assert found[2] == pytest.approx(memory, abs=1e-9)
    assert found[3] < 1e-9
    assert found[4] < 1e-9


def test_memory_error_follows_the_scatter_of_the_steps():
    import characterise
    outputs, dacs = synthetic_run()
    draw = np.random.default_rng(8).normal(0, 1, outputs.size - 1)
    used = np.ones(outputs.size - 1, bool)
    errors = []
    for scatter in (1e-3, 2e-3):
        noisy = outputs + np.concatenate([[0.0], np.cumsum(scatter * draw)])
        errors.append(characterise.fit_steps(noisy, dacs, 0.53, used)[4])
    # 1 mV of step scatter over DAC steps of 0.85 V: of the order of 1 mV / 0.85 V / 4
    assert 2e-4 < errors[0] < 2e-3
    assert errors[1] / errors[0] == pytest.approx(2, rel=1e-6)


def test_step_fit_takes_out_the_leakage_and_the_gain_ratio():
    import characterise
    rng = np.random.default_rng(3)
    leak = 4e-4 + rng.uniform(-2e-4, 2e-4, 21)
    ratio = rng.uniform(0.97, 1.01, 21)
    outputs, dacs = synthetic_run(0.24, -3e-3, 0.008, leak=leak, ratio=ratio)
    used = np.ones(outputs.size - 1, bool)
    gain, offset, memory, _, _ = characterise.fit_steps(outputs, dacs, 0.53, used, leak, ratio)
    assert (gain, offset, memory) == pytest.approx((0.24, -3e-3, 0.008), abs=1e-9)
    # without them the offset is off by about 4e-4 / 0.24, 1.7 mV
    assert abs(characterise.fit_steps(outputs, dacs, 0.53, used)[1] + 3e-3) > 1e-3


def test_step_fit_refuses_an_inseparable_or_garbled_run():
    import characterise
    vdd = 0.85
    alternating = vdd * (np.arange(22) % 2)
    outputs = 0.45 + 0.1 * (np.arange(22) % 2)
    used = np.ones(21, bool)
    with pytest.raises(characterise.MeasureError, match="repeats"):
        characterise.fit_steps(outputs, alternating, 0.53, used)
    good_outputs, dacs = synthetic_run()
    broken = good_outputs.copy()
    broken[4] = np.nan
    with pytest.raises(characterise.MeasureError):
        characterise.fit_steps(broken, dacs, 0.53, used)
    with pytest.raises(characterise.MeasureError):
        characterise.fit_steps(good_outputs[:-1], dacs, 0.53, used)
    # a swapped DAC sign gives a negative step gain, which is refused
    with pytest.raises(characterise.MeasureError, match="not a gain"):
        characterise.fit_steps(good_outputs, vdd - dacs, 0.53, used)


def test_middle_input_of_a_known_inverter():
    import characterise
    vdd = 0.9
    gate = np.linspace(0.3, 0.8, 2001)
    out = vdd / 2 + 0.44 * np.tanh(-40 * (gate - 0.64) / 0.44)
    assert characterise.middle_input(gate[::-1], out[::-1], vdd) == pytest.approx(0.64, abs=1e-4)
    shifted = vdd / 2 + 0.44 * np.tanh(-40 * (gate - 0.55) / 0.44)
    assert characterise.middle_input(gate, shifted, vdd) == pytest.approx(0.55, abs=1e-4)
    with pytest.raises(characterise.MeasureError):
        characterise.middle_input(gate, np.full(gate.size, 0.85), vdd)
    with pytest.raises(characterise.MeasureError):
        characterise.middle_input(gate, vdd - out, vdd)


def test_integrator_nodes_in_the_drawn_and_the_schematic_cell(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt integrator vin dac vinv out vss\n"
                    "X7 n1 gate out vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.8\n"
                    "X9 sum out sky130_fd_pr__cap_mim_m3_1 l=7.07 w=7.07\n.ends\n")
    assert spice.integrator_node(flat, "xint", "gate") == "xint.gate"
    assert spice.integrator_node(flat, "xint", "sum") == "xint.sum"
    with pytest.raises(spice.MeasureError):
        spice.integrator_node(flat, "xint", "track")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text((ROOT / "cells" / "integrator.spice").read_text())
    assert spice.integrator_node(schematic, "xint", "gate") == "xint.xnet.gate"


def test_comparator_instance_follows_the_cell_ports():
    import characterise
    ports = re.search(r"(?m)^\.subckt\s+comparator\s+(.*)$", (ROOT / "cells" / "comparator.spice").read_text())[1]
    line = characterise.comparator_instance("xcmp", "out", "cbit", "cbitb")
    assert line.split()[-1] == "comparator"
    assert len(line.split()) - 2 == len(ports.split())


# ---- Model against a recorded transistor density ---------------------------------------

def recorded_case():
    import tomllib
    case = tomllib.loads((ROOT / "tests" / "cases" / "model_typical_slow.toml").read_text())
    values = {name: (np.array(value, float) if isinstance(value, list) else value)
              for name, value in case["parameters"].items()}
    return loop.Parameters(**values), case


def model_errors(parameters, case):
    errors = []
    for dc_input, ones in zip(case["transistor"]["dc_input"], case["transistor"]["ones"]):
        errors.append(abs(loop.ones_density(parameters, dc_input, seed=1, skip=case["model"]["skip"])
                          - ones / 256))
    return errors


def test_recorded_parameters_give_the_measured_model_error():
    parameters, case = recorded_case()
    assert model_errors(parameters, case) == pytest.approx(case["model"]["model_error"], abs=1e-6)


@pytest.mark.parametrize("broken", [
    {"gains": "divided"},                 # amplifier gain a twentieth of its own above 1
    {"integrator_offset": +0.020},        # offset 20 mV high
    {"integrator_offset": -0.020},        # and low
    {"step_gain": 4},                     # CF a quarter of its size
    {"dac_low": 0.05},                    # DAC low level 50 mV above ground
    {"dac_high": -0.05},                  # DAC high level 50 mV below the supply
])
def test_one_broken_parameter_misses_the_agreement(broken):
    parameters, case = recorded_case()
    (name, change), = broken.items()
    if name == "gains":
        value = 1 + (parameters.gains - 1) / 20
    elif name == "step_gain":
        value = parameters.step_gain * change
    else:
        value = getattr(parameters, name) + change
    faulty = dataclasses.replace(parameters, **{name: value})
    assert max(model_errors(faulty, case)) > 0.01


# ---- Agreement bench speed --------------------------------------------------------------

def test_agreement_runs_slow_mode_unless_signoff_sets_the_speed(monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import agreement
    monkeypatch.delenv("SIGNOFF_SPEED", raising=False)
    assert agreement.speed_setting() == 0
    monkeypatch.setenv("SIGNOFF_SPEED", "1")
    assert agreement.speed_setting() == 1
    monkeypatch.setenv("SIGNOFF_SPEED", "fast")
    with pytest.raises(agreement.measure.MeasureError):
        agreement.speed_setting()
