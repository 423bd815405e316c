import argparse
import struct
import sys
import zlib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import stimulus
from model.dynamic import window_means
from model.measure import line_errors, read_table

WIDTH, HEIGHT, MARGIN = 720, 260, 12
WAVE, SAMPLE, FRAME, GRID = (40, 90, 200), (220, 60, 30), (90, 90, 90), (215, 215, 215)


def png(pixels):
    """PNG bytes of an RGB image held as a (height, width, 3) array of uint8, without a plotting library."""
    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))
    rows = b"".join(b"\x00" + row.tobytes() for row in pixels)
    header = struct.pack(">IIBBBBB", pixels.shape[1], pixels.shape[0], 8, 2, 0, 0, 0)
    return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b"")


def draw(time, value, sample_times, samples):
    """The waveform as one vertical span a pixel column, the samples as dots, full scale as grid lines."""
    pixels = np.full((HEIGHT, WIDTH, 3), 255, dtype=np.uint8)
    left, right = time[0], time[-1]
    low, high = min(value.min(), 0.0), value.max()
    def x(t):
        return np.clip(((t - left) / (right - left) * (WIDTH - 2 * MARGIN)).astype(int) + MARGIN, MARGIN, WIDTH - MARGIN - 1)
    def y(v):
        return np.clip((HEIGHT - MARGIN - 1 - (v - low) / (high - low) * (HEIGHT - 2 * MARGIN)).astype(int), MARGIN, HEIGHT - MARGIN - 1)
    for level in (low, high, (low + high) / 2):
        pixels[y(np.array([level]))[0], MARGIN:WIDTH - MARGIN] = GRID
    columns, rows = x(time), y(value)
    previous = rows[0]
    for column in np.unique(columns):
        span = np.append(rows[columns == column], previous)
        pixels[span.min():span.max() + 1, column] = WAVE
        previous = rows[columns == column][-1]
    for column, row in zip(x(sample_times), y(samples)):
        pixels[max(row - 2, 0):row + 3, max(column - 2, 0):column + 3] = SAMPLE
    pixels[MARGIN - 1, MARGIN - 1:WIDTH - MARGIN + 1] = FRAME
    pixels[HEIGHT - MARGIN, MARGIN - 1:WIDTH - MARGIN + 1] = FRAME
    pixels[MARGIN - 1:HEIGHT - MARGIN + 1, MARGIN - 1] = FRAME
    pixels[MARGIN - 1:HEIGHT - MARGIN + 1, WIDTH - MARGIN] = FRAME
    return pixels


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 scripts/plot_record.py")
    parser.add_argument("record", help="a wave run's wave.txt: time and IOUTP voltage")
    parser.add_argument("target", help="the PNG to write")
    args = parser.parse_args(argv)
    table = read_table(args.record, 2)
    codes = stimulus.sine_codes()
    windows = stimulus.sample_windows(len(codes))
    samples = window_means(table[:, 0], table[:, 1], windows)
    keep = table[:, 0] > stimulus.edge(stimulus.WARMUP)
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_bytes(png(draw(table[keep, 0], table[keep, 1], windows[1], samples)))
    errors = line_errors(samples, codes)
    print(f"IOUTP into 500 ohm, {table[keep, 0][0] * 1e6:.2f} to {table[-1, 0] * 1e6:.2f} us, "
          f"{samples.min() * 1e3:.1f} to {samples.max() * 1e3:.1f} mV over {len(codes)} samples, "
          f"largest sample error {np.max(np.abs(errors)):.3f} LSB")
    print(f"plot: {target.resolve()}")


if __name__ == "__main__":
    main(sys.argv[1:])
