import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import stimulus

sys.path.insert(0, str(Path("scripts").resolve()))

import model_bench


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


@pytest.mark.parametrize("name", ["ramp", "settle", "wave", "wave_supply", "dc_linearity", "test_read"])
def test_stimulus_exists_for_each_record(name):
    included = re.findall(r"(?m)^\.include \.\./build/stimulus/(\w+)\.inc", deck(name))
    assert included, f"{name} includes no generated stimulus"


def corners(line):
    """(time, level) corners of a PWL source line, levels as written."""
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    return [(float(time[:-1]) * 1e-12, level) for time, level in zip(words[::2], words[1::2])]


def test_staircase_ramps_keep_the_switching_time_and_stay_out_of_the_windows():
    starts, stops = (np.round(bound * 1e12) for bound in stimulus.hold_windows())
    middles = {round((stimulus.hold_start(code) + stimulus.EDGE / 2) * 1e12) for code in range(1, 256)}
    for line in stimulus.staircase_sources():
        changes = corners(line)[1:]
        for (start, _), (stop, _) in zip(changes[::2], changes[1::2]):
            assert stop - start == pytest.approx(stimulus.HOLD_EDGE)
            assert round((start + stop) / 2 * 1e12) in middles
            assert not np.any((starts < round(stop * 1e12)) & (stops > round(start * 1e12)))


@pytest.mark.parametrize("name", ["wave", "supply"])
def test_sine_records_change_d_with_the_falling_clock_edge(tmp_path, name):
    subprocess.run([sys.executable, "scripts/stimulus.py", str(tmp_path), name], check=True, capture_output=True)
    lines = (tmp_path / f"{name}.inc").read_text().splitlines()
    falls = {round(stimulus.PERIOD / 2 * 1e12), round((stimulus.PERIOD / 2 + stimulus.EDGE) * 1e12)}
    changes = [time for line in lines if line.startswith("vpattern") for time, _ in corners(line)[1:]]
    assert changes
    assert {round((time - stimulus.FIRST_EDGE) * 1e12) % round(stimulus.PERIOD * 1e12) for time in changes} == falls


def test_wave_command_lists_every_kit_cell_of_its_decks(tmp_path, monkeypatch):
    config = tomllib.loads(Path("signoff/mitcas.toml").read_text())
    (bench,) = [bench for bench in config["bench"] if bench["name"] == "wave"]
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    texts = [deck("wave"), deck("wave_supply"), model_bench.blocks_deck(tmp_path).read_text()]
    for text in list(texts):
        for included in re.findall(r"(?m)^\.include \.\./(build/logic/\S+)", text):
            path = Path(included)
            if not path.is_file():
                pytest.fail(f"{path} is not built; run make build")
            texts.append(path.read_text())
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", "".join(texts)))
    assert used <= set(bench["cell"])
    assert set(config["library"]["cells"]) <= set(bench["cell"])


def test_wave_decks_run_the_logic_as_the_plan_says():
    assert re.search(r"(?m)^xdut .* mitcas_event$", deck("wave"))
    assert re.search(r"(?m)^xdut .* mitcas$", deck("wave_supply"))


@pytest.mark.parametrize("name", ["ramp", "settle", "wave"])
def test_gate_model_records_keep_the_default_truncation_tolerance(name):
    text = deck(name)
    assert "mitcas_logic_event.spice" in text
    control = text[text.index(".control"):]
    assert control.index("set xtrtol=7") < control.index("\nrun\n")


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


def test_settle_tail_windows_follow_the_stimulus():
    text = deck("settle")
    codes = stimulus.step_codes()
    edges = stimulus.output_edges(len(codes))
    rise, fall = edges[codes.index(255)], edges[codes.index(0)]
    found = re.search(r"(?m)^meas tran rise_edge when v\(clk\)=\$&half rise=1 td=(\d+)n$", text)
    assert found, "the settle deck finds no full-scale rise"
    after = float(found[1]) * 1e-9
    assert rise - stimulus.PERIOD / 4 < after < rise
    before = re.search(r"(?m)^meas tran vsb_before avg \S+ from=(\d+)n to=(\d+)n$", text)
    assert float(before[2]) * 1e-9 < rise
    held = float(re.search(r"(?m)^let held = rise_edge \+ (\d+)n$", text)[1]) * 1e-9
    assert rise + held < fall - stimulus.PERIOD / 2


def test_settle_warmup_window_ends_before_the_first_step():
    text = deck("settle")
    stops = re.findall(r"(?m)^meas tran tsum_\w+ \w+ v\(xdut\.xcore\.xanalog\.tsum\) from=0 to=(\d+)n$", text)
    assert len(stops) == 2 and len(set(stops)) == 1
    assert float(stops[0]) * 1e-9 == pytest.approx(stimulus.warmup_stop(), abs=1e-12)
    assert stimulus.warmup_stop() < stimulus.output_edges(1)[0]
