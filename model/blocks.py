import math

import numpy as np

from . import stimulus
from .dac import WEIGHTS, Output, Settling, Tail
from .dynamic import rising_crossing, window_means
from .measure import BadInput

BEFORE = (22.5e-9, 14.5e-9)
AFTER = (60e-9, 80e-9)
GLITCH_START = stimulus.SETUP
TAIL_START = 10e-9
TAIL_SLOW = np.geomspace(20e-9, 5e-6, 120)
TAIL_RISES = 40


def unit_outputs(low, high):
    """Both outputs' static figures from units sensed apart: each unit's own current at two held voltages.

    low and high hold one current a unit, output units first, each from an operating point with every unit
    steered to IOUTP, held at that voltage; the sense reaches the whole unit, so an output carries nothing of a
    unit steered away from it, and a unit carries the same current to either output at the same voltage."""
    units = np.column_stack([low[:len(WEIGHTS)], high[:len(WEIGHTS)]])
    if np.any(units <= 0):
        raise BadInput("a unit carries no current")
    output = Output(stimulus.UNIT_VOLTAGES, np.zeros(2), units)
    return output, output


def unit_errors(currents):
    """Each unit's current error in LSB against the mean LSB of the output units; the master is a 16-LSB unit."""
    weights = np.append(WEIGHTS, 16)[:len(currents)]
    lsb = np.sum(currents[:len(WEIGHTS)]) / WEIGHTS.sum()
    return currents / lsb - weights


def step_edges(time, clock, level):
    """Clock crossings that pass the held step's two words."""
    return [rising_crossing(time, clock, level, edge - stimulus.PERIOD / 4) for edge in stimulus.STEP_EDGES]


def rises(time, share, level):
    """Times at which share rises through level, between simulation points."""
    index = np.flatnonzero((share[:-1] < level) & (share[1:] >= level))
    fraction = (level - share[index]) / (share[index + 1] - share[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transition(time, current, edge):
    """Delay and time constant after edge, and the glitch charge: the charge that the delayed single-pole step
    through the same 50 % and 90 % points leaves unexplained, from SETUP before edge to the end of the next hold."""
    before = window_means(time, current, (np.array([edge - BEFORE[0]]), np.array([edge - BEFORE[1]])))[0]
    after = window_means(time, current, (np.array([edge + AFTER[0]]), np.array([edge + AFTER[1]])))[0]
    change = after - before
    if abs(change) < 1e-9:
        raise BadInput(f"no step in the current at {edge * 1e9:.1f} ns")
    share = (current - before) / change

    # the last rise through 50 %, since the gate edges' spike can cross it first, and the next through 90 %
    halves = rises(time, share, 0.5)
    halves = halves[(halves > edge) & (halves < edge + AFTER[0])]
    if not len(halves):
        raise BadInput(f"the step at {edge * 1e9:.1f} ns never reaches 50 % of its change")
    half = halves[-1]
    most = rises(time, share, 0.9)
    most = most[most >= half]
    if not len(most):
        raise BadInput(f"the step at {edge * 1e9:.1f} ns never reaches 90 % of its change")
    most = most[0]
    tau = (most - half) / math.log(5)
    delay = half - edge - tau * math.log(2)
    inside = (time >= edge - GLITCH_START) & (time <= edge + AFTER[1])
    since = np.maximum(time[inside] - edge - delay, 0)
    fitted = before + change * (1 - np.exp(-since / tau))
    charge = np.trapezoid(current[inside] - fitted, time[inside])
    return delay, tau, charge


def tail_shape(time, edges, slow, rise):
    """Sum over the step's edges of exp(-t / slow) - exp(-t / rise), t from each edge, for a full-scale move."""
    shape = np.zeros_like(time)
    for edge in edges:
        since = np.maximum(time - edge, 0)
        shape += np.where(time > edge, np.exp(-since / slow) - np.exp(-since / rise), 0)
    return WEIGHTS.sum() * shape


def tail_fit(time, clock, currents, level):
    """The slow tail from the held step, whose two edges each move every unit: the sum of both outputs' currents
    over its settled value before the first edge, from TAIL_START after each edge on, where the units' own
    transitions are over. The two time constants come from a grid and the share per LSB from weighted least
    squares; also returns the fit's rms residual as a share of full scale."""
    edges = step_edges(time, clock, level)
    total = currents.sum(axis=1)
    settled = window_means(time, total, (np.array([edges[0] - BEFORE[0]]), np.array([edges[0] - BEFORE[1]])))[0]
    share = total / settled - 1
    used = ((time > edges[0] + TAIL_START) & (time < edges[1])) | (time > edges[1] + TAIL_START)
    weight = np.gradient(time)[used]
    best = None
    for slow in TAIL_SLOW:
        for rise in np.geomspace(0.5e-9, slow / 2, TAIL_RISES):
            shape = tail_shape(time[used], edges, slow, rise)
            per_lsb = np.sum(weight * shape * share[used]) / np.sum(weight * shape**2)
            residual = np.sum(weight * (share[used] - per_lsb * shape) ** 2) / np.sum(weight)
            if best is None or residual < best[0]:
                best = (residual, Tail(per_lsb, slow, rise))
    return best[1], float(np.sqrt(best[0]))


def step_settling(time, clock, currents, level, joining_first, tail):
    """Each unit's settling at one output from the held step, with the slow tail taken out: currents holds one
    column a unit. joining_first says whether the first step brings the units to this output (IOUTN) or takes
    them away (IOUTP)."""
    edges = step_edges(time, clock, level)
    currents = currents / (1 + tail.per_lsb * tail_shape(time, edges, tail.slow, tail.rise))[:, None]
    figures = np.zeros((3, currents.shape[1], 2))
    for unit in range(currents.shape[1]):
        for order, edge in enumerate(edges):
            direction = order if joining_first else 1 - order
            figures[:, unit, direction] = transition(time, currents[:, unit], edge)
    return Settling(*figures)
