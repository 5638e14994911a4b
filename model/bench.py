#!/usr/bin/env python3
# ==========================================================================
# bench.py                Model bench: SNDR from block characterisation
# ==========================================================================
import dataclasses
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import loop  # noqa: E402
import sndr  # noqa: E402
import spice  # noqa: E402

# seed and tone phase of each record
RECORDS = ((1, 0.0), (2, np.pi / 2), (3, np.pi), (4, 3 * np.pi / 2))
LEAD = 512


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise_corner(folder, header, netlist, vdd, temperature, speed):
    """Runs the block simulations of one corner and mode and returns the loop's
    parameters and the other figures that they gave."""
    capacitors = spice.integrator_capacitors(header, netlist)
    comparator_capacitance = spice.comparator_capacitance(header, netlist)
    amplifier = characterise.characterise_amplifier(folder, header, netlist, vdd, speed, capacitors)
    comparator = characterise.characterise_comparator(folder, header, netlist, vdd, speed)

    # placeholders until the integrator run fits them
    provisional = loop.Parameters(
        vdd=vdd, temperature=temperature, cs=capacitors["cs"], cf=capacitors["cf"], ch=capacitors["ch"],
        c_comparator=comparator_capacitance, levels=amplifier["levels"], gains=amplifier["gains"],
        trip=amplifier["trip"], step_gain=capacitors["cs"] / capacitors["cf"], centre=vdd / 2, memory=0.0,
        integrator_offset=0.0, comparator_offset=comparator["comparator_offset"], dac_high=vdd, dac_low=0.0,
        amplifier_noise=amplifier["amplifier_noise"])
    parameters, integrator = characterise.characterise_integrator(folder, header, netlist, vdd, speed,
                                                                  provisional, amplifier)
    parameters.check()
    return parameters, {**amplifier, **comparator, **integrator, **capacitors}


def print_parameters(parameters, figures):
    kappa, gate = loop.cds_coefficient(parameters)
    input_rms, comparator_rms = loop.noise_levels(parameters)
    centre_gain = float(loop.gain_at(parameters, parameters.centre))
    edges = [parameters.vdd / 2 - 0.2, parameters.vdd / 2 + 0.2]
    rows = [
        ("cs_ff", parameters.cs * 1e15), ("cf_ff", parameters.cf * 1e15), ("ch_ff", parameters.ch * 1e15),
        ("ct_ff", figures["ct"] * 1e15), ("comparator_c_ff", parameters.c_comparator * 1e15),
        ("vinv_v", figures["vinv"]), ("trip_v", parameters.trip),
        ("amp_gain_centre", centre_gain),
        ("amp_gain_low_edge", float(loop.gain_at(parameters, edges[0]))),
        ("amp_gain_high_edge", float(loop.gain_at(parameters, edges[1]))),
        ("step_gain", parameters.step_gain), ("memory", parameters.memory),
        ("memory_error", figures["memory_error"]),
        ("fitted_steps", figures["fitted_steps"]),
        ("step_fit_rms_mv", figures["fit_rms"] * 1e3),
        ("gate_c_ff", gate * 1e15), ("cds_kappa", kappa),
        ("leak_centre", kappa / centre_gain ** 2),
        ("integrator_offset_mv", parameters.integrator_offset * 1e3),
        ("comparator_offset_mv", parameters.comparator_offset * 1e3),
        ("dac_high_v", parameters.dac_high), ("dac_low_v", parameters.dac_low),
        ("input_noise_uv", input_rms * 1e6), ("comparator_noise_uv", comparator_rms * 1e6),
        # the amplifier's share is an estimate from .noise, not from a clocked run
        ("amp_noise_estimate_uv", parameters.amplifier_noise * 1e6),
    ]
    for name, value in rows:
        print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = spice.measure.environment_number("SIGNOFF_VDD")
    temperature = spice.measure.environment_number("SIGNOFF_TEMP")
    speed = spice.measure.environment_number("SIGNOFF_SPEED")

    parameters, figures = characterise_corner(folder, header, netlist, vdd, temperature, speed)
    print_parameters(parameters, figures)
    print(f"characterisation_cpu_s = {child_seconds():.1f}")
    np.savez(folder / "parameters.npz", **dataclasses.asdict(parameters))

    started = time.process_time()
    results = []
    for seed, phase in RECORDS:
        bits = loop.run(parameters, sndr.tone(vdd, phase, LEAD), seed)[LEAD:]
        results.append(sndr.sndr_db(2.0 * bits - 1))
        print(f"sndr_seed{seed}_db = {results[-1]:.3f}")
    print(f"model_cpu_s = {time.process_time() - started:.1f}")
    print(f"sndr_db = {min(results):.3f}")


if __name__ == "__main__":
    sys.exit(spice.measure.run_command(main))
