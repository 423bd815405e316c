import math
from pathlib import Path

import numpy as np


class BadInput(ValueError):
    pass


def read_table(path, columns, trailing=False):
    """Rows of `columns` numbers each, from a whitespace-separated text file (ngspice's wrdata).

    With trailing, every row may carry the same number of further columns, which are read and dropped."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    rows, width = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        width = width or (len(words) if trailing and len(words) > columns else columns)
        if len(words) != width:
            raise BadInput(f"{path}:{number}: {len(words)} fields, expected {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise BadInput(f"{path}:{number}: not finite")
        rows.append(values[:columns])
    if not rows:
        raise BadInput(f"{path}: empty")
    return np.array(rows)


def transfer(path, codes=256):
    """Output current for each code, from rows of (code, current); every code once, in order."""
    table = read_table(path, 2)
    if len(table) != codes or not np.array_equal(table[:, 0], np.arange(codes)):
        raise BadInput(f"{path}: expected whole codes 0 to {codes - 1} in order, found {len(table)} rows")
    return table[:, 1]


def endpoint_errors(values):
    """INL and DNL in LSB of a transfer curve against the line through its end points."""
    values = np.asarray(values, dtype=float)
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if len(values) < 3 or lsb == 0 or not math.isfinite(lsb):
        raise BadInput("the transfer curve has no span")
    codes = np.arange(len(values))
    inl = (values - values[0]) / lsb - codes
    dnl = np.diff(values) / lsb - 1
    return inl, dnl


def worst_linearity(curves):
    """Largest |INL| and |DNL| over several transfer curves (both outputs)."""
    inl = dnl = 0.0
    for values in curves:
        each_inl, each_dnl = endpoint_errors(values)
        inl = max(inl, float(np.max(np.abs(each_inl))))
        dnl = max(dnl, float(np.max(np.abs(each_dnl))))
    return inl, dnl


def line_errors(samples, codes):
    """Error in LSB of each sample against the endpoint line of code to current, for dynamic records."""
    samples, codes = np.asarray(samples, dtype=float), np.asarray(codes, dtype=float)
    low, high = np.argmin(codes), np.argmax(codes)
    if codes[high] == codes[low]:
        raise BadInput("the record holds one code only")
    lsb = (samples[high] - samples[low]) / (codes[high] - codes[low])
    return (samples - samples[low]) / lsb - (codes - codes[low])


def count_difference_lsb(count_large, count_small, clocks=64):
    """Current difference in LSB between two units from their dual-slope counts.

    A count is clocks * (17/16 I_master - I_unit) / I_lsb, so the unit with more current reads fewer counts.
    """
    for count in (count_large, count_small):
        if not (isinstance(count, (int, np.integer)) and 0 <= count <= 255):
            raise BadInput(f"a count is a whole number from 0 to 255, not {count!r}")
    if count_large in (0, 255) or count_small in (0, 255):
        raise BadInput("a count at the end of its range is clipped")
    return (count_small - count_large) / clocks


def read_record(path):
    """One sample a line from a coherent record; a two-column file (time, value) gives its second column."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    first = next((line.split() for line in path.read_text().splitlines() if line.split()), None)
    if first is None:
        raise BadInput(f"{path}: empty")
    table = read_table(path, len(first))
    if table.shape[1] > 2:
        raise BadInput(f"{path}: {table.shape[1]} columns, expected one or two")
    return table[:, -1]


def power_spectrum(record):
    """Power of each bin of a whole record, its mean taken out, with no window."""
    record = np.asarray(record, dtype=float)
    return np.abs(np.fft.rfft(record - record.mean())) ** 2


def coherent_spectrum(record, cycles, band=None):
    """SNDR in dB and SFDR in dBc of a record that holds exactly `cycles` periods of one tone.

    The record is taken whole, with no window, so every tone that is not the fundamental lands in one bin.
    SNDR sets the fundamental's bin against every other bin from the first above DC to `band` (default half the
    record, the first Nyquist zone of a record of one point a sample); SFDR sets it against the largest of them.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 16 or len(record) & (len(record) - 1):
        raise BadInput(f"a record of {record.shape} points: expected a power of two of at least 16")
    if not np.all(np.isfinite(record)):
        raise BadInput("the record holds a value that is not finite")
    band = len(record) // 2 if band is None else band
    if not (isinstance(cycles, (int, np.integer)) and 0 < cycles < band <= len(record) // 2):
        raise BadInput(f"the tone's {cycles!r} cycles must be a whole number within the band of {band} bins")
    if math.gcd(int(cycles), len(record)) != 1:
        raise BadInput(f"{cycles} cycles in {len(record)} points repeat the same samples; use an odd number")

    power = power_spectrum(record)
    signal = power[cycles]
    rest = np.delete(power[1:band + 1], cycles - 1)
    if signal <= 0 or not np.any(rest > 0):
        raise BadInput("the record holds no tone, or nothing besides it")
    return 10 * np.log10(signal / rest.sum()), 10 * np.log10(signal / rest.max())
