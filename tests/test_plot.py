import struct
import subprocess
import sys
import zlib

import numpy as np

from model import stimulus


def test_record_plot_is_a_png_of_its_size(tmp_path):
    codes = stimulus.sine_codes()
    time = np.arange(0, stimulus.stop_time(len(codes)), 0.5e-9)
    value = np.interp(time, stimulus.output_edges(len(codes)), np.array(codes) * stimulus.LSB_VOLTS)
    record, target = tmp_path / "wave.txt", tmp_path / "plot" / "wave.png"
    np.savetxt(record, np.column_stack([time, value]))
    done = subprocess.run([sys.executable, "scripts/plot_record.py", str(record), str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"plot: {target}" in done.stdout
    data = target.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (720, 260)
    assert zlib.crc32(data[12:29]) == struct.unpack(">I", data[29:33])[0]
