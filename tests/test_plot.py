import subprocess
import sys

import numpy as np

from model import stimulus


def test_record_plot_is_a_png(tmp_path):
    codes = stimulus.sine_codes()
    time = np.arange(0, stimulus.stop_time(len(codes)), 0.5e-9)
    value = np.interp(time, stimulus.output_edges(len(codes)), np.array(codes) * stimulus.LSB_VOLTS)
    record, target = tmp_path / "wave.txt", tmp_path / "wave.png"
    np.savetxt(record, np.column_stack([time, value]))
    done = subprocess.run([sys.executable, "scripts/plot_datasheet.py", "wave", str(record), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"plot: {target}" in done.stdout
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_record_plot_fails_on_a_garbled_record(tmp_path):
    record = tmp_path / "wave.txt"
    record.write_text("0 1e-3\nnot a number\n")
    done = subprocess.run([sys.executable, "scripts/plot_datasheet.py", "wave", str(record), str(tmp_path / "wave.png")],
                          capture_output=True, text=True)
    assert done.returncode != 0
