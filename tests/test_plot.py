import subprocess
import sys

import numpy as np

from model import stimulus

PNG = b"\x89PNG\r\n\x1a\n"


def plot(*words):
    """scripts/plot_datasheet.py with these arguments, its result."""
    return subprocess.run([sys.executable, "scripts/plot_datasheet.py", *map(str, words)], capture_output=True, text=True)


def test_record_plot_is_a_png(tmp_path):
    codes = stimulus.sine_codes()
    time = np.arange(0, stimulus.stop_time(len(codes)), 0.5e-9)
    value = np.interp(time, stimulus.output_edges(len(codes)), np.array(codes) * stimulus.LSB_VOLTS)
    record, target = tmp_path / "wave.txt", tmp_path / "wave.png"
    np.savetxt(record, np.column_stack([time, value]))
    done = plot("wave", record, target)
    assert done.returncode == 0, done.stderr
    assert f"plot: {target}" in done.stdout
    assert target.read_bytes()[:8] == PNG


def test_record_plot_fails_on_a_garbled_record(tmp_path):
    record = tmp_path / "wave.txt"
    record.write_text("0 1e-3\nnot a number\n")
    done = plot("wave", record, tmp_path / "wave.png")
    assert done.returncode != 0


def staircase(path, bow):
    """A staircase record whose IOUTP holds each code's current, bowed by `bow` LSB at mid-scale."""
    start, stop = stimulus.hold_windows()
    codes = np.arange(256)
    current = (codes + bow * np.sin(np.pi * codes / 255)) * 3.90625e-6
    time = np.sort(np.concatenate([start, stop]))
    ioutp = np.repeat(current, 2)
    np.savetxt(path, np.column_stack([time, ioutp, current[-1] - ioutp]))


def test_linearity_plot_takes_several_samples(tmp_path):
    records = [tmp_path / "one.txt", tmp_path / "two.txt"]
    staircase(records[0], 0.1)
    staircase(records[1], -0.2)
    target = tmp_path / "inl.png"
    done = plot("linearity", *records, target)
    assert done.returncode == 0, done.stderr
    assert target.read_bytes()[:8] == PNG


def test_linearity_plot_fails_on_a_missing_sample(tmp_path):
    record = tmp_path / "one.txt"
    staircase(record, 0.1)
    done = plot("linearity", record, tmp_path / "absent.txt", tmp_path / "inl.png")
    assert done.returncode != 0


def test_spectrum_plot_is_a_png(tmp_path):
    frequency = np.arange(1, 2049) * 20e6 / 4096
    level = np.full_like(frequency, -90.0)
    level[210] = 0.0
    record, target = tmp_path / "spectrum.txt", tmp_path / "spectrum.png"
    np.savetxt(record, np.column_stack([frequency, level, level]))
    done = plot("spectrum", record, target)
    assert done.returncode == 0, done.stderr
    assert target.read_bytes()[:8] == PNG


def test_spectrum_plot_fails_on_two_columns(tmp_path):
    record = tmp_path / "spectrum.txt"
    record.write_text("1e4 -90\n2e4 -91\n")
    done = plot("spectrum", record, tmp_path / "s.png")
    assert done.returncode != 0
