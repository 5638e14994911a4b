# ==========================================================================
# characterise.py         Block simulations behind the model's parameters
# ==========================================================================
import math

import numpy as np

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
    return {"vinv": vinv, "trip": trip, "levels": levels, "gains": gains,
            "unity_hz": unity, "noise_density": white, "amplifier_noise": referred}


# ---- Comparator offset and DAC levels --------------------------------------------

def staircase(vdd, per, steps_mv, warm=2):
    """PWL levels about vdd/2, one a cycle, each set in the middle of p1."""
    levels = [steps_mv[0]] * warm + list(steps_mv)
    points = [f"0 {vdd / 2 + levels[0] * 1e-3:.6g}"]
    for index, level in enumerate(levels[1:], start=1):
        at = per * (index - 0.5)
        points.append(f"{at - 2e-9:.9g} {vdd / 2 + levels[index - 1] * 1e-3:.6g}")
        points.append(f"{at:.9g} {vdd / 2 + level * 1e-3:.6g}")
    return levels, "\n+ ".join(points)


def comparator_deck(header, netlist, vdd, per, pwl, cycles):
    return deck_head("model comparator", header, netlist) + f"""
vdd    vdd       0 {{vdd}}
vclk   clkdrive  0 pulse(0 {{vdd}} {per / 4:.9g} 5n 5n {per / 2 - 5e-9:.9g} {per:.9g})
xrclk  clkdrive  clk 0 sky130_fd_pr__res_high_po_1p41 l=3
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clock_gen
vin    drive     0 pwl(
+ {pwl})
xrin   drive     in 0 sky130_fd_pr__res_high_po_0p35 l=9
xcmp   in bit bitb p1 p1b p2 p2b vdd 0 comparator
xdac   bit dac vdd 0 dac
xcs    dac 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire_in  in  0 10f
cwire_bit bit 0 10f
cwire_p1  p1  0 20f
cwire_p1b p1b 0 20f
cwire_p2  p2  0 20f
cwire_p2b p2b 0 20f

.save v(p2) v(in) v(bit) v(dac)
* Default tolerances: on a 2 mV staircase at typical, 320 kHz, they gave the same
* decisions as Gear integration with reltol 1e-4, in a third of the time.
* gmin 1e-15, as in the comparator and modulator benches.
.option gmin=1e-15
.tran {per / 400:.6g} {(cycles + 0.5) * per:.9g} 0 {per / 400:.6g}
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

    # decisions at the fall of p2, read 0.4 period later
    edges = spice.measure.crossings(time, phase, vdd / 2, "fall")
    if edges.size < cycles:
        raise MeasureError(f"{edges.size} decision edges in the comparator run, {cycles} needed")
    edges = edges[:cycles]
    inputs = np.interp(edges - 2e-9, time, comparator_input) - vdd / 2
    decided = np.interp(edges + 0.4 * per, time, bit)
    if np.any(np.abs(decided - vdd / 2) < 0.3 * vdd):
        raise MeasureError("the comparator's bit is undecided at a read")
    ones = decided > vdd / 2
    offset = trip_point(inputs[warm:], ones[warm:])

    # DAC levels at the end of the p2 that follows each decision
    ends = edges[1:] - per / 100
    level = np.interp(ends, time, dac)
    used = ones[:-1]
    if used.all() or not used.any():
        raise MeasureError("the comparator run drives the DAC to one level only")
    return {"comparator_offset": offset,
            "dac_high": float(np.median(level[used])), "dac_low": float(np.median(level[~used]))}


# ---- Integrator: steps, offset and memory from a clocked run --------------------

WARM = 4


def integrator_deck(header, netlist, vdd, speed, per, level, cycles):
    return deck_head("model integrator", header, netlist) + f"""
vdd    vdd       0 {{vdd}}
vdrive drive     0 {level:.6g}
xrin   drive     vin 0 sky130_fd_pr__res_high_po_0p35 l=9
vclk   clkdrive  0 pulse(0 {{vdd}} {per / 4:.9g} 5n 5n {per / 2 - 5e-9:.9g} {per:.9g})
xrclk  clkdrive  clk 0 sky130_fd_pr__res_high_po_1p41 l=3
vspeed spdrive   0 {{{speed:g}*vdd}}
xrspd  spdrive   speed 0 sky130_fd_pr__res_high_po_1p41 l=3

xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clock_gen
xref   vinv speed vdd 0 vinv_ref
xint   vin dac vinv out p1 p1b p2 p2b p1e p1eb p2e p2eb speed vdd 0 integrator
xcmp   out bit bitb p1 p1b p2 p2b vdd 0 comparator
xdac   bit dac vdd 0 dac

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

* the output starts at mid-supply rather than at a rail
.ic v(out)={{vdd/2}}
.save v(p2eb) v(out) v(dac) v(vin)
.tran {per / 200:.6g} {(cycles + 0.25) * per:.9g} 0 {per / 200:.6g}
* KLU and gmin 1e-15, as in the modulator bench; no noise analysis runs here
.option klu gmin=1e-15
.control
set num_threads=1
run
wrdata integrator.txt v(p2eb) v(out) v(dac) v(vin)
.endc
.end
"""


def fit_steps(outputs, dacs, vdd, need_memory):
    """Least-squares fit of each cycle's output step to s0 or s1 by the DAC level that
    it used, plus memory (dac[n] - dac[n-1]). Returns s0, s1, memory (None where it is
    not fitted) and the rms misfit.

    A strictly alternating bitstream (mid-scale) makes the memory column a copy of the
    DAC level, so the memory is fitted only where bits repeat; where need_memory is set,
    a run without repeats fails."""
    steps = np.diff(outputs)
    used, previous = dacs[1:], dacs[:-1]
    high = used > vdd / 2
    if min(np.count_nonzero(high), np.count_nonzero(~high)) < 2:
        raise MeasureError("the integrator run used one DAC level fewer than twice")
    repeats = np.count_nonzero(np.abs(used - previous) < vdd / 2)
    columns = [~high, high]
    if repeats >= 2:
        columns.append(used - previous)
    elif need_memory:
        raise MeasureError(f"the integrator run repeats a bit {repeats} times, too few to fit its memory")
    design = np.column_stack(columns).astype(float)
    solution = np.linalg.lstsq(design, steps, rcond=None)[0]
    misfit = float(np.sqrt(np.mean((steps - design @ solution) ** 2)))
    memory = float(solution[2]) if len(columns) == 3 else None
    return float(solution[0]), float(solution[1]), memory, misfit


def characterise_integrator(folder, header, netlist, vdd, speed, dc_input, cycles, need_memory=True):
    """A clocked run of the integrator with its clock, reference, comparator and DAC
    at the DC input. Returns the loop's DC step gain, the input-referred offset, the
    memory coefficient and the output levels that the run visited."""
    per = period(speed)
    level = vdd / 2 * (1 + dc_input)
    spice.run_deck(folder, "integrator", integrator_deck(header, netlist, vdd, speed, per, level, cycles))
    time, (phase, out, dac, vin) = spice.read_columns(folder / "integrator.txt", 4)
    decisions = spice.measure.decision_times(time, phase, vdd)
    if decisions.size < cycles:
        raise MeasureError(f"{decisions.size} ends of p2 in the integrator run, {cycles} needed")
    decisions = decisions[WARM:cycles]
    outputs = np.interp(decisions, time, out)
    dacs = np.interp(decisions, time, dac)
    sampled = float(np.mean(np.interp(decisions, time, vin)))
    if outputs.min() < 0.1 * vdd or outputs.max() > 0.9 * vdd:
        raise MeasureError(f"the integrator run left the output range ({outputs.min():.3f} V "
                           f"to {outputs.max():.3f} V)")
    low_step, high_step, memory, misfit = fit_steps(outputs, dacs, vdd, need_memory)

    # s0 = G (vin - dac_low + offset), s1 = G (vin - dac_high + offset)
    high = dacs > vdd / 2
    dac_high, dac_low = float(np.median(dacs[high])), float(np.median(dacs[~high]))
    gain = (low_step - high_step) / (dac_high - dac_low)
    if not 0 < gain < 1:
        raise MeasureError(f"the integrator's step gain {gain:.4g} is not a gain")
    offset = low_step / gain - sampled + dac_low
    return {"step_gain": gain, "memory": 0.0 if memory is None else memory, "memory_fitted": memory is not None, "integrator_offset": offset, "fit_rms": misfit,
            "input_sampled": sampled, "centre": float(np.mean(outputs)), "outputs": outputs}
