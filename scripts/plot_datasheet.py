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


def linearity(record, target, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for values, name in zip(staircase_curves(record), ("IOUTP", "IOUTN")):
        inl, dnl = endpoint_errors(values)
        top.plot(inl, label=name, linewidth=0.9)
        bottom.plot(np.arange(1, 256), dnl, label=name, linewidth=0.9)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.legend(loc="upper right", fontsize=8)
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


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 scripts/plot_datasheet.py")
    parser.add_argument("kind", choices=["linearity", "wave"])
    parser.add_argument("record", help="a run folder's linearity.txt or wave.txt")
    parser.add_argument("target")
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)
    {"linearity": linearity, "wave": wave}[args.kind](args.record, args.target, args.label)
    print(f"plot: {Path(args.target).resolve()}")


if __name__ == "__main__":
    main(sys.argv[1:])
