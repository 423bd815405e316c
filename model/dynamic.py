import argparse
import sys

import numpy as np

from . import stimulus
from .measure import BadInput, line_errors, read_table

STEP_SHARE = 0.9


def window_means(time, value, windows):
    """Mean of a waveform over each (start, stop) window, by the trapezoid rule on its own points."""
    starts, stops = windows
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise BadInput("the waveform's time is not increasing")
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise BadInput(f"the record ends at {time[-1] * 1e9:.1f} ns, before its last window")
    means = []
    for start, stop in zip(starts, stops):
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(points, time, value)
        means.append(np.trapezoid(values, points) / (stop - start))
    return np.array(means)


def record_error(time, value, codes):
    """Largest error in LSB of any code's output against the line through the record's end codes."""
    samples = window_means(time, value, stimulus.sample_windows(len(codes)))
    return float(np.max(np.abs(line_errors(samples, codes))))


def supply_currents(time, analog, digital):
    """Mean AVDD and DVDD currents over one whole cycle of the supply record's sine."""
    start, stop = stimulus.supply_window()
    whole = (np.array([start]), np.array([stop]))
    return window_means(time, analog, whole)[0], window_means(time, digital, whole)[0]


def rising_crossing(time, value, level, after):
    index = np.nonzero((time[:-1] >= after) & (value[:-1] < level) & (value[1:] >= level))[0]
    if not len(index):
        raise BadInput(f"no rising clock edge after {after * 1e9:.1f} ns")
    i = index[0]
    return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def settle_time(time, value, start, stop, band):
    """Time from start until the waveform last leaves band around its final value (mean of the last 5 ns before stop)."""
    final = window_means(time, value, (np.array([stop - 5e-9]), np.array([stop])))[0]
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(np.abs(value[inside] - final) > band)[0]
    if not len(outside):
        raise BadInput(f"the output is within its band from {start * 1e9:.1f} ns on: no step to settle")
    last = outside[-1]
    times, distance = time[inside], np.abs(value[inside] - final)
    if last + 1 >= len(times):
        raise BadInput("the output had not settled by the end of its hold")
    # interpolate the band's edge between the last point outside and the next, so the figure
    # does not move with the simulator's step
    share = (distance[last] - band) / (distance[last] - distance[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - start


def output_settling(time, value, clock, codes, clock_level):
    """Worst settling time of one output over every code change, from the clock edge that passes it to the unit
    latches. codes holds the warm-up code, then one code a clock from the record's first output edge.

    Each change must move the output by its code change to within STEP_SHARE, from the level before its clock
    edge to the level at the end of its hold, so a record that does not move, or moves too little, fails."""
    edges = stimulus.output_edges(len(codes) - 1)
    end = stimulus.sample_windows(len(codes) - 1)[1][-1]
    worst = 0.0
    for k in range(1, len(codes)):
        if codes[k] == codes[k - 1]:
            continue
        later = [j for j in range(k + 1, len(codes)) if codes[j] != codes[k]]
        stop = edges[later[0] - 1] if later else end
        start = rising_crossing(time, clock, clock_level, edges[k - 1] - stimulus.PERIOD / 4)
        before, after = window_means(time, value, (np.array([start - 10e-9, stop - 5e-9]), np.array([start - 1e-9, stop])))
        expected = (codes[k] - codes[k - 1]) * stimulus.LSB_VOLTS
        if abs((after - before) / expected - 1) > 1 - STEP_SHARE:
            raise BadInput(f"the step from code {codes[k - 1]} to {codes[k]} at {start * 1e9:.1f} ns moved "
                           f"{(after - before) * 1e3:.2f} mV, expected {expected * 1e3:.2f} mV")
        worst = max(worst, settle_time(time, value, start, stop, 0.5 * stimulus.LSB_VOLTS))
    return worst


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.dynamic")
    parser.add_argument("record", choices=["ramp", "wave", "settle", "supply"])
    parser.add_argument("file", help="wrdata output with one time column: time and output voltage (ramp, wave); time, "
                                     "IOUTP, clock and IOUTN voltages, then any further columns (settle); or time, AVDD "
                                     "and DVDD source currents (supply)")
    parser.add_argument("--dvdd", type=float, default=1.8, help="logic supply; the clock is read at half of it")
    args = parser.parse_args(argv)
    try:
        if args.record == "settle":
            table = read_table(args.file, 4, trailing=True)
            step = stimulus.step_codes()
            codes = stimulus.pattern(step)[stimulus.WARMUP - 1:stimulus.WARMUP + len(step)]
            time, clock, level = table[:, 0], table[:, 2], args.dvdd / 2
            positive = output_settling(time, table[:, 1], clock, codes, level)
            negative = output_settling(time, table[:, 3], clock, [255 - code for code in codes], level)
            print(f"settle_ns = {max(positive, negative) * 1e9:.4f}")
            print(f"settle_ioutp_ns = {positive * 1e9:.4f}")
            print(f"settle_ioutn_ns = {negative * 1e9:.4f}")
        elif args.record == "ramp":
            table = read_table(args.file, 2)
            print(f"max_err_lsb = {record_error(table[:, 0], table[:, 1], stimulus.ramp_codes()):.5f}")
        elif args.record == "wave":
            table = read_table(args.file, 2)
            print(f"sample_err_lsb = {record_error(table[:, 0], table[:, 1], stimulus.sine_codes()):.5f}")
        else:
            table = read_table(args.file, 3)
            analog, digital = supply_currents(table[:, 0], -table[:, 1], -table[:, 2])
            print(f"supply_ma = {(analog + digital) * 1e3:.5f}")
            print(f"avdd_ma = {analog * 1e3:.5f}")
            print(f"dvdd_ma = {digital * 1e3:.5f}")
    except BadInput as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
