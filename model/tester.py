import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import stimulus
from .dynamic import window_means
from .measure import BadInput, count_difference_lsb, read_table


def sample_at_edges(time, clock, signal, level, offset=0.0):
    """Logic value of signal at each rising clock edge (plus offset), read at half the logic supply."""
    rising = np.nonzero((clock[:-1] < level) & (clock[1:] >= level))[0]
    if not len(rising):
        raise BadInput("the clock never rises")
    edges = time[rising] + (level - clock[rising]) * (time[rising + 1] - time[rising]) / (clock[rising + 1] - clock[rising])
    instants = edges + offset
    instants = instants[instants <= time[-1]]
    return (np.interp(instants, time, signal) > level).astype(int)


def frames(bits, width=8):
    """Counts shifted out as a start bit followed by width bits, most significant first.

    The line idles low; a frame may start only after a low bit, so a count's own ones are never read as a start.
    """
    counts, index = [], 1
    bits = list(bits)
    while index < len(bits):
        if bits[index] == 1 and bits[index - 1] == 0:
            payload = bits[index + 1:index + 1 + width]
            if len(payload) < width:
                break
            counts.append(int("".join(map(str, payload)), 2))
            index += width + 1
        else:
            index += 1
    return counts


def unit_currents(levels):
    """Current of each thermometer unit from the outputs at codes 0, 16, ..., 240 (16 levels, 15 units)."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) != 16:
        raise BadInput(f"expected the outputs at 16 codes, found {len(levels)}")
    return np.diff(levels)


def extreme_units(currents):
    """Indices (from 0) of the thermometer units with the largest and the smallest current."""
    currents = np.asarray(currents, dtype=float)
    return int(np.argmax(currents)), int(np.argmin(currents))


def logged_units(log):
    """The units that the testbench chose, from its log."""
    found = dict(re.findall(r"(?m)^(unit_large|unit_small) = (\d+)", log))
    if len(found) != 2:
        raise BadInput("the log names no chosen units")
    return int(found["unit_large"]), int(found["unit_small"])


def run_record(folder, dvdd):
    """DC unit currents, the LSB, the two converted units and the counts read from SDO, from a test_read run folder."""
    folder = Path(folder)
    staircase = read_table(folder / "levels.txt", 2)
    levels = window_means(staircase[:, 0], staircase[:, 1], stimulus.read_windows())
    currents = unit_currents(levels)
    lsb = (levels[-1] - levels[0]) / (16 * len(currents))
    units = logged_units((folder / "run.log").read_text())
    readout = read_table(folder / "readout.txt", 3)
    counts = frames(sample_at_edges(readout[:, 0], readout[:, 1], readout[:, 2], dvdd / 2))
    return {"currents": currents, "lsb": lsb, "units": units, "counts": counts}


def reading(folder, dvdd):
    """Figures of the test reading from a run folder: the DC staircase, the serial output and the log."""
    record = run_record(folder, dvdd)
    currents, lsb, counts = record["currents"], record["lsb"], record["counts"]
    large, small = record["units"]
    # the testbench ranks the units by ngspice's own averages, so allow for the two methods' rounding
    tolerance = 0.002 * lsb
    if currents[large] < np.max(currents) - tolerance or currents[small] > np.min(currents) + tolerance:
        most, least = extreme_units(currents)
        raise BadInput(f"the testbench converted units {large} and {small}, not the largest ({most}) and smallest ({least})")
    if len(counts) < 2:
        raise BadInput(f"the serial output holds {len(counts)} complete counts, not 2")
    difference = (currents[large] - currents[small]) / lsb
    read = count_difference_lsb(counts[0], counts[1])
    return {"count_large": counts[0], "count_small": counts[1], "dc_difference_lsb": difference,
            "reading_lsb": read, "read_err_lsb": abs(read - difference)}


def unit_readings(counts, clocks=64):
    """Each unit's error in LSB from the mean count, as the datasheet's tester procedure takes it (step 4).

    counts holds one count or None (not read) for each unit; the mean is over the counts read.
    """
    counts = list(counts)
    read = [count for count in counts if count is not None]
    if not read:
        raise BadInput("no unit was read")
    for count in read:
        if not (isinstance(count, (int, np.integer)) and 0 < count < 255):
            raise BadInput(f"a count is a whole number from 1 to 254 (0 and 255 are clipped), not {count!r}")
    mean = float(np.mean(read))
    return [None if count is None else (count - mean) / -clocks for count in counts]


def unit_table(currents, lsb, counts, clocks=64):
    """Rows of (unit from 1, DC error, count, reading, reading error) in LSB against the means of the units.

    A unit not read keeps its DC error and gets None for the rest.
    """
    currents = np.asarray(currents, dtype=float)
    if len(counts) != len(currents):
        raise BadInput(f"{len(counts)} counts for {len(currents)} units")
    errors = (currents - np.mean(currents)) / lsb
    readings = unit_readings(counts, clocks)
    rows = []
    for unit, (error, count, read) in enumerate(zip(errors, counts, readings), 1):
        rows.append((unit, float(error), count, read, None if read is None else read - float(error)))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.tester")
    parser.add_argument("folder", help="the test_read run folder")
    parser.add_argument("--dvdd", type=float, default=1.8, help="logic supply; the clock and SDO are read at half of it")
    args = parser.parse_args(argv)
    try:
        figures = reading(args.folder, args.dvdd)
    except (BadInput, FileNotFoundError) as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
