import contextlib
import io
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import dynamic

import ngspice_deck


def simulate(bench, folder):
    """Run one bench deck on signoff's models and netlist in folder; any ngspice error fails the bench."""
    title, *body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    path = ngspice_deck.write(Path(folder, f"{bench}.sp"), title, body)
    log = Path(folder, f"{bench}.log")
    code, _, errors = ngspice_deck.run(path, log)
    if code or errors:
        raise SystemExit(f"error: {bench} failed (exit {code}): {errors[:3]}; see {log}")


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
