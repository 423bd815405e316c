import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import tester
from model.measure import BadInput

import ngspice_deck

UNITS = 15
# D[3:0] names, first and second conversion of each run; unit 1 comes back second in the last run
PAIRS = [(1, 2), (3, 4), (5, 6), (7, 8), (9, 10), (11, 12), (13, 14), (15, 1)]
CHOICE = 'echo "unit_large = $&large"'
LIMIT_LSB = 0.03


def deck(first, second, folder):
    """test_read on signoff's models and netlist, converting units first and second (from 1) in that order.

    The deck's own choice of the largest and smallest unit is overridden just before it is logged, so the
    staircase, the expected counts, the stop times and the leakage figure follow the forced pair.
    """
    title, *body = (ROOT / "benches" / "test_read.sp").read_text().splitlines()
    if body.count(CHOICE) != 1:
        raise SystemExit(f"error: benches/test_read.sp holds {body.count(CHOICE)} lines {CHOICE!r}, not 1")
    at = body.index(CHOICE)
    forced = [f"* pair forced by scripts/read_all.py: units {first} and {second}",
              f"let large = {first - 1}", f"let small = {second - 1}",
              f"let most = step[{first - 1}]", f"let least = step[{second - 1}]"]
    return ngspice_deck.write(Path(folder, "run.sp"), title, body[:at] + forced + body[at:])


def simulate(pair, base):
    """One ngspice run of a pair in its own folder; returns (pair, folder, problem or None)."""
    folder = Path(base, f"units_{pair[0]}_{pair[1]}")
    folder.mkdir(exist_ok=True)
    code, _, errors = ngspice_deck.run(deck(*pair, folder), folder / "run.log")
    if code or errors:
        return pair, folder, f"ngspice exit {code}: {errors[:3]}"
    return pair, folder, None


def gather(runs, dvdd):
    """Counts of every unit, the repeat of unit 1, the DC currents and LSB, and a problem for each unit not read."""
    counts, problems, repeat = [None] * UNITS, {}, None
    reference = None
    for (first, second), folder, problem in runs:
        if problem is None:
            try:
                record = tester.run_record(folder, dvdd)
            except (BadInput, FileNotFoundError) as error:
                problem = str(error)
        if problem is None and record["units"] != (first - 1, second - 1):
            problem = f"the deck converted units {record['units']}, not {first - 1} and {second - 1} (from 0)"
        if problem is None:
            if reference is None:
                reference = record
            # every run holds the same sample, so its staircase must repeat
            spread = np.max(np.abs(record["currents"] - reference["currents"])) / reference["lsb"]
            if spread > 1e-3:
                problem = f"its DC unit currents differ by {spread:.2g} LSB from the other runs'"
        found = [] if problem else record["counts"]
        for place, unit in enumerate((first, second)):
            if place < len(found):
                if counts[unit - 1] is None:
                    counts[unit - 1] = found[place]
                else:
                    repeat = found[place]
            elif counts[unit - 1] is None:
                problems[unit] = problem or f"the serial output holds {len(found)} complete counts, not 2"
    problems = {unit: text for unit, text in problems.items() if counts[unit - 1] is None}
    if reference is None:
        raise SystemExit("error: no run gave its DC staircase; " + "; ".join(f"unit {unit}: {text}" for unit, text in problems.items()))
    return counts, repeat, reference["currents"], reference["lsb"], problems


def table(rows, problems):
    lines = ["unit  dc_error_lsb  count  reading_lsb  read_error_lsb"]
    for unit, error, count, read, miss in rows:
        if count is None:
            lines.append(f"{unit:4d}  {error:12.4f}  {'failed':>5}  {'':11}  {'':14}  {problems.get(unit, 'not converted')}")
        else:
            lines.append(f"{unit:4d}  {error:12.4f}  {count:5d}  {read:11.4f}  {miss:14.4f}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = os.environ["SIGNOFF_SEED"]
    wanted = os.environ.get("MITCAS_READ_SAMPLES", "").split(",")
    if wanted != [""] and seed not in wanted:
        print(f"error: sample {seed} is not converted: MITCAS_READ_SAMPLES names {','.join(wanted)} only")
        return 1
    jobs = int(os.environ.get("MITCAS_READ_JOBS", "8"))
    dvdd = float(os.environ["SIGNOFF_DVDD"])

    # eight runs of two units, one ngspice a core
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda pair: simulate(pair, folder), PAIRS))
    seconds = [ngspice_deck.elapsed_seconds((run[1] / "run.log").read_text()) for run in runs]

    # table against the means of the 15 units
    counts, repeat, currents, lsb, problems = gather(runs, dvdd)
    try:
        rows = tester.unit_table(currents, lsb, counts)
    except BadInput as error:
        print(f"error: {error}")
        return 1
    text = table(rows, problems)
    (folder / "read_all.txt").write_text(text + "\n")
    print(text)

    read = [row for row in rows if row[2] is not None]
    worst = max(read, key=lambda row: abs(row[4]))
    for unit, error, count, reading, miss in read:
        print(f"unit{unit}_read_err_lsb = {miss:.6g}")
    print(f"units_read = {len(read)}")
    print(f"worst_read_err_lsb = {abs(worst[4]):.6g}")
    print(f"worst_unit = {worst[0]}")
    print(f"worst_within_limit = {int(abs(worst[4]) <= LIMIT_LSB)}")
    if repeat is not None and counts[0] is not None:
        print(f"unit1_repeat_count_change = {repeat - counts[0]}")
    if all(value is not None for value in seconds):
        print(f"cpu_minutes = {sum(seconds) / 60:.1f}")
    if problems:
        for unit, problem in problems.items():
            print(f"error: unit {unit} not read: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
