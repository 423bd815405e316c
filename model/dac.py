"""Error-and-noise model of the MITCAS outputs, from the block figures of one corner and one mismatch sample.

Static. Output unit u carries I_u(V) into the output it is steered to, V being that output's voltage. I_u is a
straight line through the currents at two held voltages V_a and V_b (the output impedance):

    I_u(V) = I_u(V_a) + (V - V_a) g_u,    g_u = (I_u(V_b) - I_u(V_a)) / (V_b - V_a)

An output loaded by R, with the set S of units steered to it, settles where

    V = R (L(V) + sum of I_u(V) over S)

L(V) being what it carries with no unit steered to it (off-switch leakage), again a straight line. So

    V = R (A - G V_a) / (1 - R G),    A = L(V_a) + sum of I_u(V_a),    G = L' + sum of g_u

Dynamic. At the clock edge that passes a new word, a unit that joins or leaves an output moves its current there
after a delay d, with a time constant tau and an extra charge q (its glitch), each for its own direction:

    i_u(t) = I_before + (I_after - I_before) (1 - exp(-(t - d) / tau)) + (q / tau) exp(-(t - d) / tau),  t > d

Every edge also leaves a slow tail common to all units (the drivers draw their gate charge from the switches' bias,
which recovers over some clocks): an edge that moves m LSB of units between the outputs raises each unit's current
by the share

    a m (exp(-t / T_slow) - exp(-t / T_rise)),  t from the edge

and the shares of successive edges add.

The output node integrates the units' currents, C dV/dt = i(t) - V / R, where C is the node's capacitance, which
moves between its all-off and all-on values with the current steered to the output.

Noise. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the
clocked circuit is an estimate: the output noise of a .noise run with every unit on, integrated over the first
Nyquist zone, added to each output as white Gaussian noise of a fixed seed.
"""

from dataclasses import dataclass

import numpy as np

from . import stimulus
from .measure import BadInput

WEIGHTS = np.array([16] * 15 + [8, 4, 2, 1])
LOAD_OHMS = 500.0
LOAD_FARADS = 4e-12
RATE = 1 / stimulus.PERIOD
SAMPLES = 4096
CYCLES = 211


@dataclass
class Output:
    """Static figures of one output: currents at the held voltages, in amperes."""

    voltages: tuple
    leakage: np.ndarray
    units: np.ndarray

    def slopes(self):
        low, high = self.voltages
        return (self.leakage[1] - self.leakage[0]) / (high - low), (self.units[:, 1] - self.units[:, 0]) / (high - low)

    def settle(self, steered, ohms=LOAD_OHMS):
        """Settled voltage of the output for each word; steered holds one row of 0 and 1 a word, one column a unit."""
        steered = np.asarray(steered, dtype=float)
        leakage_slope, unit_slopes = self.slopes()
        low = self.voltages[0]
        total = self.leakage[0] + steered @ self.units[:, 0]
        slope = leakage_slope + steered @ unit_slopes
        return ohms * (total - slope * low) / (1 - ohms * slope)

    def unit_currents(self, steered, voltage):
        """Each steered unit's current at the output's voltage of its word."""
        _, unit_slopes = self.slopes()
        currents = self.units[:, 0] + np.outer(voltage - self.voltages[0], unit_slopes)
        return np.asarray(steered, dtype=float) * currents

    def leakage_current(self, voltage):
        leakage_slope, _ = self.slopes()
        return self.leakage[0] + (voltage - self.voltages[0]) * leakage_slope


@dataclass
class Settling:
    """Switching figures of one output's units, one row a unit, columns (joining, leaving): seconds and coulombs."""

    delay: np.ndarray
    tau: np.ndarray
    charge: np.ndarray

    def check(self, period=stimulus.PERIOD):
        # a transition must be over before the next edge, since each clock starts from the last settled value
        if np.any(self.tau <= 0) or np.any(self.tau > period / 10) or np.any(np.abs(self.delay) > period / 2):
            raise BadInput("a unit's delay or time constant is outside the model's range (tau up to a tenth of a "
                           "clock, delay up to half of one)")


@dataclass
class Tail:
    """Slow tail of the switching edges: share of each unit's current per LSB moved at an edge, and its decay and
    rise time constants (seconds)."""

    per_lsb: float
    slow: float
    rise: float

    def shares(self, moved, points, periodic=True):
        """Mean share over each of `points` intervals a clock, one row a clock; moved holds the LSB moved at each
        clock's edge. A periodic record starts from the state that its last clock leaves."""
        step = stimulus.PERIOD / points
        ends = np.arange(points + 1) * step
        shares = np.zeros((len(moved), points))
        for tau, sign in ((self.slow, 1.0), (self.rise, -1.0)):
            decay = np.exp(-stimulus.PERIOD / tau)
            mean = tau * (np.exp(-ends[:-1] / tau) - np.exp(-ends[1:] / tau)) / step
            states, state = np.empty(len(moved)), 0.0
            for _ in range(2 if periodic else 1):
                for index, lsb in enumerate(moved):
                    state = state * decay + self.per_lsb * lsb
                    states[index] = state
            shares += sign * states[:, None] * mean
        return shares


NO_TAIL = Tail(0.0, 1e-9, 0.5e-9)


@dataclass
class Load:
    """The output node: resistor, and capacitance with every unit off and every unit on (farads)."""

    ohms: float
    farads_off: float
    farads_on: float


def words(codes):
    """Unit bits for each code, one row a code."""
    return np.array([stimulus.unit_bits(int(code)) for code in codes])


def transfer(positive, negative, ohms=LOAD_OHMS, codes=range(256)):
    """Settled IOUTP and IOUTN currents for each code."""
    bits = words(codes)
    return positive.settle(bits, ohms) / ohms, negative.settle(1 - bits, ohms) / ohms


def interval_step(start, stop, delay, tau):
    """Mean over [start, stop] after an edge of a unit step that begins at delay with time constant tau."""
    begin, end = np.maximum(start, delay), np.maximum(stop, delay)
    area = (end - begin) - tau * (np.exp(-(begin - delay) / tau) - np.exp(-(end - delay) / tau))
    return area / (stop - start)


def interval_glitch(start, stop, delay, tau):
    """Mean over [start, stop] of a unit charge released at delay with time constant tau."""
    begin, end = np.maximum(start, delay), np.maximum(stop, delay)
    return (np.exp(-(begin - delay) / tau) - np.exp(-(end - delay) / tau)) / (stop - start)


def previous(rows, periodic=True):
    """Each clock's row before its edge; a record that is not periodic starts settled on its first row."""
    rows = np.asarray(rows)
    return np.vstack([rows[-1:] if periodic else rows[:1], rows[:-1]])


def output_current(output, settling, steered, voltage, points, tail=NO_TAIL, periodic=True):
    """Current into one output node, as the mean of each of `points` intervals a clock, one row a clock."""
    settling.check()
    currents = output.unit_currents(steered, voltage)
    before = previous(currents, periodic)
    moved = np.asarray(steered) - previous(steered, periodic)
    edges = np.arange(points + 1) * stimulus.PERIOD / points
    units = np.zeros((len(currents), points))
    glitches = np.zeros((len(currents), points))
    for unit in range(currents.shape[1]):
        leaving = moved[:, unit] < 0
        direction = leaving.astype(int)
        delay = settling.delay[unit, direction][:, None]
        tau = settling.tau[unit, direction][:, None]
        charge = np.where(moved[:, unit] != 0, settling.charge[unit, direction], 0.0)[:, None]
        share = interval_step(edges[:-1], edges[1:], delay, tau)
        units += before[:, unit, None] + (currents - before)[:, unit, None] * share
        glitches += charge * interval_glitch(edges[:-1], edges[1:], delay, tau)
    lsb = np.abs(moved) @ WEIGHTS
    total = units * (1 + tail.shares(lsb, points, periodic)) + glitches
    return total + output.leakage_current(voltage)[:, None]


def output_voltage(current, steered_share, load, points, periodic=True):
    """Voltage of the output node at the end of each interval, from its current by C dV/dt = i - V / R.

    A periodic record starts from the voltage that its last interval leaves; two passes settle it to well under a
    microvolt, since R C is a few nanoseconds. Otherwise the node starts settled on its first interval's current."""
    step = stimulus.PERIOD / points
    farads = load.farads_off + (load.farads_on - load.farads_off) * np.repeat(steered_share, points)
    decay = np.exp(-step / (load.ohms * farads))
    drive = load.ohms * current.ravel() * (1 - decay)
    voltage = np.empty_like(drive)
    level = drive[-1] / (1 - decay[-1]) if periodic else drive[0] / (1 - decay[0])
    for _ in range(2 if periodic else 1):
        for index in range(len(drive)):
            level = level * decay[index] + drive[index]
            voltage[index] = level
    return voltage


def sine_codes(samples=SAMPLES, cycles=CYCLES):
    """A full-scale coherent sine, one code a clock."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.clip(np.rint(127.5 + 127.5 * np.sin(phase)), 0, 255).astype(int)


def record(codes, outputs, settlings, load, noise_volts=0.0, points=32, seed=1, tail=NO_TAIL, periodic=True):
    """Both outputs' voltages for a code sequence, `points` a clock: (IOUTP, IOUTN). A periodic sequence repeats;
    otherwise the outputs start settled at the first code.

    noise_volts is the rms output noise over the first Nyquist zone; it is spread white over the record's whole
    band, points times wider."""
    bits = words(codes)
    generator = np.random.default_rng(seed)
    records = []
    for output, settling, steered in zip(outputs, settlings, (bits, 1 - bits)):
        voltage = output.settle(steered, load.ohms)
        current = output_current(output, settling, steered, voltage, points, tail, periodic)
        share = steered @ WEIGHTS / WEIGHTS.sum()
        waveform = output_voltage(current, share, load, points, periodic)
        waveform = waveform + generator.normal(0.0, noise_volts * np.sqrt(points), waveform.shape)
        records.append(waveform)
    return records
