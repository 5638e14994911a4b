# ==========================================================================
# characterise.py         Block simulations behind the model's parameters
# ==========================================================================
import dataclasses
import math

import numpy as np

import loop
import spice
from spice import MeasureError

BOLTZMANN = 1.380649e-23
HALF_PERIOD_STEPS = 100


def period(speed):
    return 3.125e-6 if speed > 0.5 else 50e-6


def deck_head(title, header, netlist):
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n'


# ---- Amplifier: DC transfer, gain table, noise -------------------------------------

def amplifier_deck(header, netlist, vdd, speed, load):
    """DC transfer of the amplifier in the mode's legs, the replica's Vinv, and the
    input-referred noise at Vinv. Default sparse solver, since KLU breaks .noise."""
    return deck_head("model amplifier", header, netlist) + f"""
vdd    vdd    0 {{vdd}}
vspeed speed  0 {{{speed:g}*vdd}}
xref   vinv   speed vdd 0 vinv_ref

* ---- DC transfer ----
vsweep gate   0 0
xamp   gate   out   speed vdd 0 inverter_amp
cload  out    0 {load:.6g}

* ---- Small signal at the trip point ----
vac    gate2  0 dc 0 ac 1
xamp2  gate2  out2  speed vdd 0 inverter_amp
cload2 out2   0 {load:.6g}

.control
set num_threads=1
op
let vinv_op = v(vinv)
print vinv_op
set vinv_value = "$&vinv_op"
alter vac dc = vinv_op
op
let trip_out = v(out2)
print trip_out
ac dec 20 10 10g
wrdata amplifier_ac.txt v(out2)
noise v(out2) vac dec 20 10 10g
setplot previous
wrdata amplifier_noise.txt inoise_spectrum
let sweep_from = $vinv_value - 0.1
let sweep_to = $vinv_value + 0.1
dc vsweep $&sweep_from $&sweep_to 0.5m
wrdata amplifier_dc.txt v(out)
.endc
.end
"""


def gain_table(gate, out, vdd, share=0.9):
    """Output levels and the gain -d(out)/d(gate) there, over the part of the sweep
    where the output lies within share of the supply about its middle and the gain is
    above 1. At fast_hot in slow mode the trip point sits high, and the gain falls
    below 1 well inside 95 % of the supply."""
    order = np.argsort(gate)
    gate, out = gate[order], out[order]
    slope = -np.gradient(out, gate)
    low, high = vdd * (1 - share) / 2, vdd * (1 + share) / 2
    inside = (out > low) & (out < high) & (slope > 1)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("the amplifier output spans too little of the supply for a gain table")
    levels, gains = out[inside][::-1], slope[inside][::-1]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the amplifier's DC transfer is not monotonic over the output range")
    return levels, gains


def middle_input(gate, out, vdd):
    """Amplifier input at which its output crosses mid-supply, exactly once."""
    order = np.argsort(gate)
    gate, out = np.asarray(gate)[order], np.asarray(out)[order]
    found = spice.measure.crossings(gate, out, vdd / 2, "fall")
    if found.size != 1 or np.any(out > vdd / 2) and spice.measure.crossings(gate, out, vdd / 2, "rise").size:
        raise MeasureError("the amplifier's output does not fall through mid-supply exactly once")
    return float(found[0])


def unity_frequency(frequency, gain):
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise MeasureError("the amplifier's AC gain does not cross unity in the sweep")
    index = int(below[0])
    share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    return math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))


def characterise_amplifier(folder, header, netlist, vdd, speed, capacitors):
    load = capacitors["ct"] + capacitors["cf"]
    output = spice.run_deck(folder, "amplifier", amplifier_deck(header, netlist, vdd, speed, load))
    vinv = spice.printed(output, "vinv_op")
    trip = spice.printed(output, "trip_out")
    gate, (out,) = spice.read_columns(folder / "amplifier_dc.txt", 1)
    levels, gains = gain_table(gate, out, vdd)
    middle = middle_input(gate, out, vdd)

    # noise estimate: white input-referred density at the closed-loop bandwidth,
    # over a single-pole noise bandwidth, sampled twice by CDS
    data = np.loadtxt(folder / "amplifier_ac.txt", ndmin=2)
    if data.shape[1] != 3:
        raise MeasureError("amplifier_ac.txt is not one complex vector")
    frequency, response = data[:, 0], data[:, 1] + 1j * data[:, 2]
    unity = unity_frequency(frequency, response)
    feedback = capacitors["cf"] / (capacitors["cf"] + capacitors["cs"])
    bandwidth = feedback * unity
    noise_frequency, (density,) = spice.read_columns(folder / "amplifier_noise.txt", 1)
    white = float(np.interp(bandwidth, noise_frequency, density))
    sampled = white * math.sqrt(2 * math.pi / 2 * bandwidth)
    referred = sampled / (capacitors["cs"] / (capacitors["cs"] + capacitors["cf"]))
    return {"vinv": vinv, "trip": trip, "levels": levels, "gains": gains, "middle_input": middle,
            "unity_hz": unity, "noise_density": white, "amplifier_noise": referred}


# ---- Comparator offset --------------------------------------------------------

def staircase(vdd, per, steps_mv, warm=2):
    """PWL levels about vdd/2, one a cycle, each set in the middle of p1."""
    levels = [steps_mv[0]] * warm + list(steps_mv)
    points = [f"0 {vdd / 2 + levels[0] * 1e-3:.6g}"]
    for index, level in enumerate(levels[1:], start=1):
        at = per * (index - 0.5)
        points.append(f"{at - 2e-9:.9g} {vdd / 2 + levels[index - 1] * 1e-3:.6g}")
        points.append(f"{at:.9g} {vdd / 2 + level * 1e-3:.6g}")
    return levels, "\n+ ".join(points)


def comparator_instance(name, comparator_input, bit, bitb):
    return f"{name} {comparator_input} {bit} {bitb} p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 comparator"


def comparator_deck(header, netlist, vdd, per, pwl, cycles):
    return deck_head("model comparator", header, netlist) + f"""
vdd    vdd       0 {{vdd}}
vclk   clkdrive  0 pulse(0 {{vdd}} {per / 4:.9g} 5n 5n {per / 2 - 5e-9:.9g} {per:.9g})
xrclk  clkdrive  clk 0 sky130_fd_pr__res_high_po_1p41 l=3
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clock_gen
vin    drive     0 pwl(
+ {pwl})
xrin   drive     in 0 sky130_fd_pr__res_high_po_0p35 l=9
{comparator_instance("xcmp", "in", "bit", "bitb")}
xdac   bit dac vdd 0 dac
xcs    dac 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire_in  in  0 10f
cwire_bit bit 0 10f
cwire_p1  p1  0 20f
cwire_p1b p1b 0 20f
cwire_p2  p2  0 20f
cwire_p2b p2b 0 20f
cwire_p1e  p1e  0 15f
cwire_p1eb p1eb 0 15f
cwire_p2e  p2e  0 15f
cwire_p2eb p2eb 0 15f

.save v(p2) v(in) v(bit) v(dac)
* Default tolerances: on a 2 mV staircase at typical, 320 kHz, they gave the same
* decisions as Gear integration with reltol 1e-4, in a third of the time.
* gmin 1e-15, as in the comparator and modulator benches.
.option gmin=1e-15
* ends just after the last read, 0.4 period after the last decision edge
.tran {per / 400:.6g} {(cycles - 0.25) * per:.9g} 0 {per / 400:.6g}
.control
set num_threads=1
run
wrdata comparator.txt v(p2) v(in) v(bit) v(dac)
.endc
.end
"""


def trip_point(inputs, bits):
    """Input at which the decisions of a monotonic staircase change, halfway between the
    last of one level and the first of the other. Exactly one change is allowed."""
    changes = np.nonzero(np.diff(bits.astype(int)) != 0)[0]
    if changes.size != 1:
        raise MeasureError(f"the comparator's decisions change {changes.size} times on a monotonic staircase")
    index = int(changes[0])
    return (inputs[index] + inputs[index + 1]) / 2


def characterise_comparator(folder, header, netlist, vdd, speed, span_mv=12, step_mv=2):
    per = period(speed)
    steps = list(np.arange(-span_mv, span_mv + step_mv / 2, step_mv))
    warm = 2
    levels, pwl = staircase(vdd, per, steps, warm)
    cycles = len(levels)
    spice.run_deck(folder, "comparator", comparator_deck(header, netlist, vdd, per, pwl, cycles))
    time, (phase, comparator_input, bit, dac) = spice.read_columns(folder / "comparator.txt", 4)

    # decisions taken at the fall of p2e, a few ns before p2 falls; read 0.4 period later
    edges = spice.measure.crossings(time, phase, vdd / 2, "fall")
    if edges.size < cycles:
        raise MeasureError(f"{edges.size} decision edges in the comparator run, {cycles} needed")
    edges = edges[:cycles]
    inputs = np.interp(edges - 2e-9, time, comparator_input) - vdd / 2
    decided = np.interp(edges + 0.4 * per, time, bit)
    if np.any(np.abs(decided - vdd / 2) < 0.3 * vdd):
        raise MeasureError("the comparator's bit is undecided at a read")
    ones = decided > vdd / 2
    return {"comparator_offset": trip_point(inputs[warm:], ones[warm:])}


# ---- Integrator: open loop, driven through the DAC by a fixed bit pattern ------------

PATTERN_SEED = 154
PATTERN_INPUT = 0.25
PATTERN_DITHER = 0.8
PATTERN_START = -1.0
INTEGRATOR_CYCLES = 17
WARM = 2


def bit_pattern(count, seed=PATTERN_SEED, dc_input=PATTERN_INPUT, dither=PATTERN_DITHER,
                start=PATTERN_START):
    """Bits of an ideal first-order loop at dc_input with seeded dither on its decisions.
    The loop's state stays bounded, so the open-loop integrator stays near its working
    range, and the dither gives runs and changes of both bits. The seed and the starting
    state were picked so that the state's mean over the fitted steps is where it starts,
    so the integrator output swings about mid-supply."""
    rng = np.random.default_rng(seed)
    state, bits = start, np.empty(count, dtype=int)
    for index, value in enumerate(rng.uniform(-dither, dither, count)):
        bits[index] = state + value >= 0
        state += dc_input - (2 * bits[index] - 1)
    return bits


def transitions(bits):
    """Counts of the bit pairs (previous, present): 00, 01, 10 and 11."""
    bits = np.asarray(bits, dtype=int)
    pairs = 2 * bits[:-1] + bits[1:]
    return [int(np.count_nonzero(pairs == code)) for code in range(4)]


def bit_pwl(bits, vdd, per, edge=5e-9):
    """PWL points of the bit line. Bit k holds from the middle of one p1 to the middle
    of the next, so it is the level of the DAC through the p2 that ends at (k + 1/4)
    periods."""
    points = [f"0 {vdd * bits[0]:.6g}"]
    for index in range(1, len(bits)):
        at = per * (index - 0.5)
        points.append(f"{at - edge:.9g} {vdd * bits[index - 1]:.6g}")
        points.append(f"{at:.9g} {vdd * bits[index]:.6g}")
    return "\n+ ".join(points)


def integrator_deck(header, netlist, vdd, speed, per, level, pwl, cycles, start):
    return deck_head("model integrator", header, netlist) + f"""
vdd    vdd       0 {{vdd}}
vdrive drive     0 {level:.6g}
xrin   drive     vin 0 sky130_fd_pr__res_high_po_0p35 l=9
vclk   clkdrive  0 pulse(0 {{vdd}} {per / 4:.9g} 5n 5n {per / 2 - 5e-9:.9g} {per:.9g})
xrclk  clkdrive  clk 0 sky130_fd_pr__res_high_po_1p41 l=3
vspeed spdrive   0 {{{speed:g}*vdd}}
xrspd  spdrive   speed 0 sky130_fd_pr__res_high_po_1p41 l=3
vbit   bitdrive  0 pwl(
+ {pwl})
xrbit  bitdrive  bit 0 sky130_fd_pr__res_high_po_1p41 l=3

xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clock_gen
xref   vinv speed vdd 0 vinv_ref
xint   vin dac vinv out p1 p1b p2 p2b p1e p1eb p2e p2eb speed vdd 0 integrator
xdac   bit dac vdd 0 dac
{comparator_instance("xcmp", "out", "cbit", "cbitb")}

* ---- Wire loads of the modulator level ----
cwire_p1   p1   0 20f
cwire_p1b  p1b  0 20f
cwire_p2   p2   0 20f
cwire_p2b  p2b  0 20f
cwire_p1e  p1e  0 15f
cwire_p1eb p1eb 0 15f
cwire_p2e  p2e  0 15f
cwire_p2eb p2eb 0 15f
cwire_vinv vinv 0 10f
cwire_out  out  0 10f
cwire_dac  dac  0 10f
cwire_bit  bit  0 10f
cwire_cbit cbit 0 10f

* The amplifier input and the summing node float at the operating point and
* would leave the output at a rail. The input starts where the amplifier's DC
* transfer puts the output at mid-supply, and the summing node at Vinv, so CF
* holds the charge of that output.
.ic {" ".join(f"v({node})={value:.6g}" for node, value in start.items())}
.save v(p2eb) v(out) v(dac)
* ends just after the last end of p2 that the fit reads
.tran {per / 200:.6g} {(cycles - 0.7) * per:.9g} 0 {per / 200:.6g}
* KLU and gmin 1e-15, as in the modulator bench; no noise analysis runs here
.option klu gmin=1e-15
.control
set num_threads=1
run
wrdata integrator.txt v(p2eb) v(out) v(dac)
.endc
.end
"""


def fit_steps(outputs, dacs, level, used, leak=None, ratio=None):
    """Least squares of the output steps of an open-loop run against the model's
    integrator, step[n] + leak (out[n-1] - trip) = G r (level + offset) - G r dac[n]
    + memory (dac[n] - dac[n-1]), where r is the step gain at out[n-1] over the gain
    at the centre. leak and ratio hold leak (out - trip) and r at each out[n-1]
    (no leakage and r = 1 where not given). used marks the steps to fit. Returns the
    step gain G, the offset, the memory, the rms misfit and the standard error of the
    memory."""
    outputs, dacs = np.asarray(outputs, float), np.asarray(dacs, float)
    if outputs.ndim != 1 or outputs.shape != dacs.shape or outputs.size < 3:
        raise MeasureError("the integrator outputs and DAC levels do not match")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(dacs))):
        raise MeasureError("the integrator run holds values that are not numbers")
    count = outputs.size - 1
    leak = np.zeros(count) if leak is None else np.asarray(leak, float)
    ratio = np.ones(count) if ratio is None else np.asarray(ratio, float)
    used = np.asarray(used, bool)
    if leak.shape != (count,) or ratio.shape != (count,) or used.shape != (count,):
        raise MeasureError("the leakage, gain ratio and step mask do not match the steps")
    present, previous = dacs[1:], dacs[:-1]
    middle = (dacs.max() + dacs.min()) / 2
    changes = np.count_nonzero(used & ((present > middle) != (previous > middle)))
    repeats = np.count_nonzero(used) - changes
    if min(changes, repeats) < 4:
        raise MeasureError(f"the fitted steps hold {changes} bit changes and {repeats} repeats, "
                           "too few to separate the step gain, offset and memory")
    design = np.column_stack([ratio, ratio * present, present - previous])[used]
    target = (np.diff(outputs) + leak)[used]
    solution = np.linalg.lstsq(design, target, rcond=None)[0]
    residual = target - design @ solution
    misfit = float(np.sqrt(np.mean(residual ** 2)))
    gain = -float(solution[1])
    if not 0 < gain < 2:
        raise MeasureError(f"the integrator's step gain {gain:.4g} is not a gain")
    variance = residual @ residual / (target.size - 3) * np.linalg.inv(design.T @ design)
    return (gain, float(solution[0]) / gain - level, float(solution[2]), misfit,
            float(np.sqrt(variance[2, 2])))


def characterise_integrator(folder, header, netlist, vdd, speed, parameters, amplifier,
                            cycles=INTEGRATOR_CYCLES):
    """Open-loop run of the integrator with its clock, reference, the DAC driven by
    bit_pattern and the comparator as its load, at PATTERN_INPUT. parameters holds the
    amplifier's and the comparator's figures, and amplifier the amplifier's Vinv and
    the input at which its output sits at mid-supply. The fit returns parameters with
    the step gain, offset, memory, DAC levels and centre filled in."""
    per = period(speed)
    level = vdd / 2 * (1 + PATTERN_INPUT)
    bits = bit_pattern(cycles + 1)
    start = {spice.integrator_node(netlist, "xint", "gate"): amplifier["middle_input"],
             spice.integrator_node(netlist, "xint", "sum"): amplifier["vinv"]}
    deck = integrator_deck(header, netlist, vdd, speed, per, level, bit_pwl(bits, vdd, per), cycles, start)
    spice.run_deck(folder, "integrator", deck)
    time, (phase, out, dac) = spice.read_columns(folder / "integrator.txt", 3)
    decisions = spice.measure.decision_times(time, phase, vdd)
    if decisions.size < cycles:
        raise MeasureError(f"{decisions.size} ends of p2 in the integrator run, {cycles} needed")

    # the first p2 follows no p1, so the steps are counted from the second
    decisions = decisions[WARM - 1:cycles]
    outputs = np.interp(decisions, time, out)
    dacs = np.interp(decisions, time, dac)
    expected = bits[np.rint(decisions / per - 0.25).astype(int)]
    if np.any((dacs > vdd / 2) != (expected == 1)):
        raise MeasureError("the DAC level at the end of p2 is not the bit of the pattern")
    high = dacs > vdd / 2
    dac_high, dac_low = float(np.median(dacs[high])), float(np.median(dacs[~high]))

    # steps that start and end inside the gain table
    inside = (outputs > parameters.levels[0]) & (outputs < parameters.levels[-1])
    used = inside[:-1] & inside[1:]
    if np.count_nonzero(used) < 10:
        raise MeasureError(f"{np.count_nonzero(used)} steps of the integrator run lie inside the "
                           "amplifier's output range, 10 needed")
    parameters = dataclasses.replace(parameters, dac_high=dac_high, dac_low=dac_low,
                                     centre=float(np.mean(outputs[inside])))

    # The leakage and the level-dependent step gain follow from the memory, so the
    # fit is repeated with the last round's figures.
    leak, ratio = None, None
    for _ in range(3):
        gain, offset, memory, misfit, memory_error = fit_steps(outputs, dacs, level, used, leak, ratio)
        parameters = dataclasses.replace(parameters, step_gain=gain, integrator_offset=offset,
                                         memory=memory)
        grid, leakage, step = loop.integrator_tables(parameters)
        before = outputs[:-1]
        leak = np.interp(before, grid, leakage) * (before - parameters.trip)
        ratio = np.interp(before, grid, step) / gain

    return parameters, {"fit_rms": misfit, "fitted_steps": int(np.count_nonzero(used)), "outputs": outputs,
                        "memory_error": memory_error}
