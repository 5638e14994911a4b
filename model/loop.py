# ==========================================================================
# loop.py                 Discrete-time model of the first-order loop
# ==========================================================================
import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
TABLE_POINTS = 4001


class ParameterError(Exception):
    pass


@dataclasses.dataclass
class Parameters:
    """Everything the loop needs, in volts, farads and degrees Celsius. The gain table
    holds the amplifier's gain at rising output levels. step_gain is the integrator's
    DC step gain at the output level centre, memory the share of the previous DAC
    step that the CDS states carry into the next one (volts of output per volt)."""
    vdd: float
    temperature: float
    cs: float
    cf: float
    ch: float
    c_comparator: float
    levels: np.ndarray
    gains: np.ndarray
    trip: float
    step_gain: float
    centre: float
    memory: float
    integrator_offset: float
    comparator_offset: float
    dac_high: float
    dac_low: float
    amplifier_noise: float

    def check(self):
        """Raises ParameterError on a missing, non-numeric or impossible value."""
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if value is None:
                raise ParameterError(f"{field.name} is missing")
            array = np.asarray(value, dtype=float) if not isinstance(value, str) else None
            if array is None or not np.all(np.isfinite(array)):
                raise ParameterError(f"{field.name} = {value!r} is not a finite number")
        if not 0.5 < self.vdd < 2:
            raise ParameterError(f"vdd = {self.vdd} V")
        if not -60 < self.temperature < 200:
            raise ParameterError(f"temperature = {self.temperature} C")
        for name in ("cs", "cf", "ch", "c_comparator"):
            if not 1e-15 < getattr(self, name) < 1e-10:
                raise ParameterError(f"{name} = {getattr(self, name)} F is not a capacitor of this design")
        levels, gains = np.asarray(self.levels, float), np.asarray(self.gains, float)
        if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 10:
            raise ParameterError("the gain table needs matching output levels and gains")
        if np.any(np.diff(levels) <= 0):
            raise ParameterError("the gain table's output levels do not rise")
        if np.any(gains <= 1):
            raise ParameterError("the gain table holds gains of 1 or less")
        if not levels[0] < self.centre < levels[-1]:
            raise ParameterError(f"centre {self.centre} V lies outside the gain table")
        if not 0 < self.step_gain < 1:
            raise ParameterError(f"step_gain = {self.step_gain}")
        # A faulted core can carry the previous DAC step over with either sign
        if not abs(self.memory) < self.step_gain / 2:
            raise ParameterError(f"memory = {self.memory} against a step gain of {self.step_gain}")
        for name in ("integrator_offset", "comparator_offset"):
            if abs(getattr(self, name)) > 0.1 * self.vdd:
                raise ParameterError(f"{name} = {getattr(self, name)} V")
        if not (self.dac_high > 0.8 * self.vdd and self.dac_low < 0.2 * self.vdd):
            raise ParameterError(f"DAC levels {self.dac_low} V and {self.dac_high} V")
        if not 0 <= self.amplifier_noise < 0.01:
            raise ParameterError(f"amplifier_noise = {self.amplifier_noise} V")


# ---- CDS integrator ------------------------------------------------------------------

def gain_at(parameters, level):
    return np.interp(level, parameters.levels, parameters.gains)


def cds_coefficient(parameters):
    """kappa in the CDS leakage kappa / A^2 and the gain error kappa / A. The memory
    term is about step_gain k / A, where k = 1 + Cg/CH and Cg loads the amplifier
    input, so Cg comes from the measured memory; kappa = (CS k + Cg) / CF. A negative
    memory has no such gate load, so it leaves k at 1."""
    gain = float(gain_at(parameters, parameters.centre))
    share = parameters.memory / (parameters.step_gain - parameters.memory)
    k = max(1.0, gain * share)
    gate = (k - 1) * parameters.ch
    return (parameters.cs * k + gate) / parameters.cf, gate


def integrator_tables(parameters):
    """Leakage and step gain on a uniform grid of output levels over the gain table."""
    grid = np.linspace(parameters.levels[0], parameters.levels[-1], TABLE_POINTS)
    gain = gain_at(parameters, grid)
    kappa, _ = cds_coefficient(parameters)
    leak = np.minimum(kappa / gain ** 2, 1.0)
    centre_gain = float(gain_at(parameters, parameters.centre))
    step = parameters.step_gain * (1 + kappa / centre_gain) / (1 + kappa / gain)
    return grid, leak, step


# ---- Noise ---------------------------------------------------------------------------

def noise_levels(parameters):
    """Input-referred rms noise a cycle and the comparator's rms input noise. CS is
    sampled in both phases, CH's kT/C stands in series with the amplifier input in p2,
    and the amplifier's share is the estimate from .noise."""
    kt = BOLTZMANN * (parameters.temperature + 273.15)
    sampled = 2 * kt / parameters.cs + kt / parameters.ch
    return math.sqrt(sampled + parameters.amplifier_noise ** 2), math.sqrt(kt / parameters.c_comparator)


# ---- Loop ------------------------------------------------------------------------------

def run(parameters, inputs, seed, start=None, noiseless=False):
    """Bits of the loop for input voltages, one a cycle. The bit decided on the output
    at the end of a p2 drives the DAC in the next p2. noiseless drops the kT/C,
    amplifier and comparator noise, as a transient on transistors has none."""
    parameters.check()
    inputs = np.asarray(inputs, dtype=float)
    grid, leak, step = integrator_tables(parameters)
    spacing = grid[1] - grid[0]
    rng = np.random.default_rng(seed)
    input_rms, comparator_rms = (0.0, 0.0) if noiseless else noise_levels(parameters)
    input_noise = rng.normal(0.0, input_rms, inputs.size)
    comparator_noise = rng.normal(0.0, comparator_rms, inputs.size)

    threshold = parameters.vdd / 2 + parameters.comparator_offset
    lowest, highest = grid[0], grid[-1]
    trip, offset, memory = parameters.trip, parameters.integrator_offset, parameters.memory
    output = parameters.vdd / 2 if start is None else start
    previous = parameters.dac_low
    bits = np.empty(inputs.size, dtype=np.int8)
    for index in range(inputs.size):
        bit = output + comparator_noise[index] > threshold
        dac = parameters.dac_high if bit else parameters.dac_low
        position = int((output - lowest) / spacing + 0.5)
        output += (-leak[position] * (output - trip)
                   + step[position] * (inputs[index] - dac + offset + input_noise[index])
                   + memory * (dac - previous))
        output = min(max(output, lowest), highest)
        previous = dac
        bits[index] = bit
    return bits


def ones_density(parameters, dc_input, seed, skip=16, count=256):
    """Ones-density over count cycles after skip at a DC input in full scale."""
    level = parameters.vdd / 2 * (1 + dc_input)
    bits = run(parameters, np.full(skip + count, level), seed)
    return float(np.mean(bits[skip:]))


def ideal(vdd=0.85, temperature=27.0):
    """An ideal loop: large flat gain, no offset, exact DAC levels, 100 fF CS."""
    levels = np.linspace(0.05 * vdd, 0.95 * vdd, 101)
    return Parameters(vdd=vdd, temperature=temperature, cs=100e-15, cf=400e-15, ch=400e-15,
                      c_comparator=20e-15, levels=levels, gains=np.full(levels.size, 1e6),
                      trip=vdd / 2, step_gain=0.25, centre=vdd / 2, memory=0.0,
                      integrator_offset=0.0, comparator_offset=0.0, dac_high=vdd, dac_low=0.0,
                      amplifier_noise=0.0)
