import contextlib
import io
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import dynamic


def deck(bench, folder):
    """The bench's deck on signoff's models and netlist: its title, then their includes, then its own lines."""
    title, *body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [re.sub(r"^\.include \.\./", f".include {ROOT}/", line) for line in body]
    path = Path(folder, f"{bench}.sp")
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(bench, folder):
    """Run one deck in folder; any ngspice error fails the bench."""
    path = deck(bench, folder)
    log = Path(folder, f"{bench}.log")
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode or errors:
        raise SystemExit(f"error: {bench} failed (exit {done.returncode}): {errors[:3]}; see {log}")


def measure(record, path):
    """Figures that model.dynamic prints for a record; its failure fails the bench."""
    capture = io.StringIO()
    with contextlib.redirect_stdout(capture):
        status = dynamic.main([record, str(path)])
    printed = capture.getvalue()
    if status:
        raise SystemExit(f"error: {record}: {printed.strip()}")
    return printed


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    # sine record, logic as a gate model
    simulate("wave", folder)
    print(measure("wave", folder / "wave.txt"), end="")

    # supply current at typical only, with the logic as kit-cell transistors; make's main job leaves it out
    if corner == "tt" and os.environ.get("MITCAS_WAVE_SUPPLY", "1") != "0":
        simulate("wave_supply", folder)
        print(measure("supply", folder / "supply.txt"), end="")


if __name__ == "__main__":
    main()
