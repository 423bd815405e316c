import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import stimulus
from model.dynamic import window_means
from model.linearity import staircase_curves
from model.measure import endpoint_errors, read_table


def linearity(records, target, label):
    """INL and DNL of both outputs from one record, or of IOUTP from each of several (mismatch samples)."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for number, record in enumerate(records, 1):
        curves = staircase_curves(record)
        names = ("IOUTP", "IOUTN") if len(records) == 1 else (f"sample {number}",)
        for values, name in zip(curves, names):
            inl, dnl = endpoint_errors(values)
            top.plot(inl, label=name, linewidth=0.9 if len(records) == 1 else 0.6)
            bottom.plot(np.arange(1, 256), dnl, label=name, linewidth=0.9 if len(records) == 1 else 0.6)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.legend(loc="upper right", fontsize=6 if len(records) > 2 else 8, ncol=2 if len(records) > 2 else 1)
    top.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def wave(record, target, label):
    table = read_table(record, 2)
    codes = stimulus.sine_codes()
    samples = window_means(table[:, 0], table[:, 1], stimulus.sample_windows(len(codes)))
    figure, axis = plt.subplots(figsize=(6, 2.8))
    keep = table[:, 0] > stimulus.edge(stimulus.WARMUP)
    axis.plot(table[keep, 0] * 1e6, table[keep, 1] * 1e3, linewidth=0.8, label="IOUTP into 500 ohm")
    axis.plot(stimulus.sample_windows(len(codes))[1] * 1e6, samples * 1e3, ".", markersize=3, label="sampled")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output (mV)")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def spectrum(record, target, label):
    """The model's output spectrum, IOUTP, from a model run's spectrum.txt (frequency, then dBc for each output)."""
    table = read_table(record, 3)
    figure, axis = plt.subplots(figsize=(6, 2.8))
    axis.plot(table[:, 0] / 1e6, table[:, 1], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("IOUTP (dBc)")
    axis.set_ylim(-140, 5)
    axis.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 scripts/plot_datasheet.py")
    parser.add_argument("kind", choices=["linearity", "wave", "spectrum"])
    parser.add_argument("record", nargs="+", help="a run folder's wave.txt or spectrum.txt, or one or more linearity.txt")
    parser.add_argument("target")
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)
    if args.kind != "linearity" and len(args.record) != 1:
        parser.error(f"{args.kind} takes one record")
    if args.kind == "wave":
        wave(args.record[0], args.target, args.label)
    elif args.kind == "spectrum":
        spectrum(args.record[0], args.target, args.label)
    else:
        linearity(args.record, args.target, args.label)
    print(f"plot: {Path(args.target).resolve()}")


if __name__ == "__main__":
    main(sys.argv[1:])
