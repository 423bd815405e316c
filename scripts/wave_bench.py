import contextlib
import io
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import dac, dynamic, stimulus
from model.dynamic import window_means
from model.measure import BadInput, line_errors, read_table

import model_bench
import ngspice_deck

MODEL_POINTS = 50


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


def model_samples(codes, outputs, settlings, tail):
    """The model's IOUTP at each sample window of the wave record: the output starts settled at the warm-up code,
    and each model clock starts at the middle of the source's rising edge that passes its code to the latches."""
    sequence = [stimulus.pattern(codes)[stimulus.WARMUP - 1]] + list(codes)
    # the sample windows open 18 R C after each edge, so the node's capacitance does not reach them
    load = dac.Load(dac.LOAD_OHMS, dac.LOAD_FARADS, dac.LOAD_FARADS)
    positive, _ = dac.record(sequence, outputs, settlings, load, points=MODEL_POINTS, tail=tail, periodic=False)
    start = stimulus.output_edges(1)[0] - stimulus.PERIOD + stimulus.EDGE / 2
    time = start + np.arange(len(positive) + 1) * stimulus.PERIOD / MODEL_POINTS
    return window_means(time, np.concatenate(([positive[0]], positive)), stimulus.sample_windows(len(codes)))


def model_agreement(folder):
    """The model's prediction of the sine record against the transistor record, sample by sample, from the model's
    block runs at the same corner on nominal devices."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\b", header):
        raise SystemExit("error: mismatch is on, and the model's block decks are another netlist than the wave deck, "
                         "so they would draw another sample")
    outputs, settlings, tail, residual, seconds = model_bench.block_figures(folder)
    codes = stimulus.sine_codes()
    table = read_table(folder / "wave.txt", 2)
    transistor = window_means(table[:, 0], table[:, 1], stimulus.sample_windows(len(codes)))
    modelled = model_samples(codes, outputs, settlings, tail)
    untailed = model_samples(codes, outputs, settlings, dac.NO_TAIL)

    # each record against its own endpoint line, as the specification's agreement row takes INL
    errors = line_errors(transistor, codes)
    difference = np.abs(line_errors(modelled, codes) - errors)
    print(f"wave_model_err_lsb = {np.max(difference):.5f}")
    print(f"wave_model_worst_sample = {int(np.argmax(difference))}")
    print(f"wave_model_untailed_err_lsb = {np.max(np.abs(line_errors(untailed, codes) - errors)):.5f}")
    print(f"wave_model_absolute_err_lsb = {np.max(np.abs(modelled - transistor)) / stimulus.LSB_VOLTS:.5f}")
    model_bench.print_blocks(folder, outputs, settlings, tail, residual)
    print(f"model_blocks_cpu_s = {seconds:.1f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    # sine record, logic as a gate model
    simulate("wave", folder)
    print(measure("wave", folder / "wave.txt"), end="")

    # the model's prediction of the same record
    try:
        model_agreement(folder)
    except BadInput as error:
        raise SystemExit(f"error: {error}")

    # supply current at typical only, with the logic as kit-cell transistors; make's main job leaves it out
    if corner == "tt" and os.environ.get("MITCAS_WAVE_SUPPLY", "1") != "0":
        simulate("wave_supply", folder)
        print(measure("supply", folder / "supply.txt"), end="")


if __name__ == "__main__":
    main()
