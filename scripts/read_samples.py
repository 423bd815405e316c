import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import tester
from model.measure import BadInput

LIMIT_LSB = 0.03
LIMITS = ROOT / "signoff" / "mitcas.limits.toml"


def logic_supplies(path=LIMITS):
    """DVDD of each corner, from the corners' dvdd parameter."""
    corners = tomllib.loads(Path(path).read_text())["corner"]
    return {corner["name"]: float(corner["params"]["dvdd"]) for corner in corners}


def expected_counts(log):
    """The counts that the deck expects from the DC currents, with the master taken as the mean unit."""
    found = dict(re.findall(r"(?m)^(count_large_expected|count_small_expected) = (\S+)$", log))
    if len(found) != 2:
        raise BadInput("the log gives no expected counts")
    try:
        return float(found["count_large_expected"]), float(found["count_small_expected"])
    except ValueError:
        raise BadInput(f"unreadable expected counts: {found}") from None


def run_folders(out):
    """Each test_read run folder under a signoff sim output folder, with its corner and sample."""
    folders = []
    for folder in sorted(Path(out, "spec", "test_read").glob("*_sample_*")):
        found = re.fullmatch(r"(\w+?)_sample_(\d+)", folder.name)
        if found:
            folders.append((found[1], int(found[2]), folder))
    return folders


def reading_row(corner, sample, folder, supplies):
    """One reading: the converted units (from 1), each count with its expected value, the DC difference, the
    reading and its error, all in LSB but the counts."""
    figures = tester.reading(folder, supplies[corner])
    large, small = tester.logged_units((folder / "run.log").read_text())
    expected_large, expected_small = expected_counts((folder / "run.log").read_text())
    return {"corner": corner, "sample": sample, "units": (large + 1, small + 1),
            "count_large": figures["count_large"], "expected_large": expected_large,
            "count_small": figures["count_small"], "expected_small": expected_small,
            "dc_difference_lsb": figures["dc_difference_lsb"], "reading_lsb": figures["reading_lsb"],
            "read_err_lsb": figures["read_err_lsb"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="tabulate the test readings of a signoff sim run of test_read")
    parser.add_argument("out", help="the folder given to signoff sim --out")
    parser.add_argument("--runs", type=int, required=True, help="runs the record must hold")
    args = parser.parse_args(argv)
    supplies = logic_supplies()

    rows, problems = [], []
    folders = run_folders(args.out)
    if len(folders) != args.runs:
        problems.append(f"found {len(folders)} run folders, expected {args.runs}")
    for corner, sample, folder in folders:
        try:
            rows.append(reading_row(corner, sample, folder, supplies))
        except (BadInput, FileNotFoundError, KeyError) as error:
            problems.append(f"{corner} sample {sample}: {error}")

    print("| Corner | Sample | Units | Count, expected | Count, expected | DC difference (LSB) | Reading (LSB) | Reading less DC (LSB) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        miss = " (miss)" if row["read_err_lsb"] > LIMIT_LSB else ""
        print(f"| {row['corner']} | {row['sample']} | {row['units'][0]}, {row['units'][1]} | "
              f"{row['count_large']}, {row['expected_large']:.2f} | {row['count_small']}, {row['expected_small']:.2f} | "
              f"{row['dc_difference_lsb']:.4f} | {row['reading_lsb']:.4f} | {row['reading_lsb'] - row['dc_difference_lsb']:+.4f}{miss} |")
    if rows:
        worst = max(rows, key=lambda row: row["read_err_lsb"])
        print(f"worst: {worst['read_err_lsb']:.4f} LSB at {worst['corner']} sample {worst['sample']}")
    misses = [row for row in rows if row["read_err_lsb"] > LIMIT_LSB]
    print(f"readings = {len(rows)}, misses = {len(misses)}")
    for problem in problems:
        print(f"error: {problem}")
    return 1 if problems or misses else 0


if __name__ == "__main__":
    sys.exit(main())
