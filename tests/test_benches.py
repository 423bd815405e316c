import re
from pathlib import Path

import pytest

from model import stimulus


def deck(name):
    return Path(f"benches/{name}.sp").read_text()


def test_test_read_windows_follow_the_stimulus():
    text = deck("test_read")
    starts, stops = stimulus.read_windows()
    tran = [float(value) * 1e-9 for value in re.findall(r"(?m)^tran 1n (\d+)n", text)]
    assert tran == [pytest.approx(stimulus.read_stair_stop(), abs=1e-9)]
    first, spacing = re.search(r"let stop = (\S+) \+ (\S+) \* index", text).groups()
    assert float(first) == pytest.approx(stops[0], rel=1e-3)
    assert float(spacing) == pytest.approx(stops[1] - stops[0], rel=1e-3)
    width = re.search(r"let start = stop - (\S+)", text)[1]
    assert float(width) == pytest.approx(stops[0] - starts[0], rel=1e-3)


@pytest.mark.parametrize("name", ["ramp", "settle", "wave", "dc_linearity", "test_read"])
def test_stimulus_exists_for_each_record(name):
    included = re.findall(r"(?m)^\.include \.\./build/stimulus/(\w+)\.inc", deck(name))
    assert included, f"{name} includes no generated stimulus"


def test_test_read_stop_follows_the_frame_timing():
    text = deck("test_read")
    period, clocks, margin, tail = re.search(r"let read_stop = (\S+) \* \((\d+) \+ count_large \+ count_small \+ 2 \* (\d+)\) \+ (\S+)", text).groups()
    stop = float(period) * (int(clocks) + 60 + 70 + 2 * int(margin)) + float(tail)
    assert stop == pytest.approx(stimulus.read_stop(60, 70), abs=1e-12)
    assert re.search(r"(?m)^set read_stop = \"\$&read_stop\"", text)
    assert re.search(r"(?m)^tran 1n \$read_stop ", text)
    period, clocks, margin = re.search(r"let read_watch = (\S+) \* \((\d+) \+ count_large \+ (\d+)\)", text).groups()
    assert float(period) * (int(clocks) + 60 + int(margin)) == pytest.approx(stimulus.read_watch(60), abs=1e-12)
    assert re.search(r"(?m)^stop when time > \$read_watch when v\(xdut\.irst\) > ", text)
