import importlib.util
import subprocess
from pathlib import Path

import pytest


def script(name):
    spec = importlib.util.spec_from_file_location(name, Path("scripts", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_bench = script("logic_bench")


def slipped(tmp_path, *edits):
    """A copy of the RTL with each (old, new) edit made exactly once."""
    text = logic_bench.RTL.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "mitcas_logic.sv"
    path.write_text(text)
    return path


def bench_failures(tmp_path, rtl=logic_bench.RTL):
    figures, _ = logic_bench.simulate("bench", "rtl", tmp_path, rtl=rtl)
    assert figures["checks"] >= 256
    return figures["failures"]


def test_bench_passes_the_rtl(tmp_path):
    assert bench_failures(tmp_path) == 0


def test_bench_refuses_a_count_one_high(tmp_path):
    rtl = slipped(tmp_path, ("count <= '0;\n                    if (timer == 6'd63)",
                             "count <= 8'd1;\n                    if (timer == 6'd63)"))
    assert bench_failures(tmp_path, rtl) > 0


def test_bench_refuses_the_count_sent_lsb_first(tmp_path):
    rtl = slipped(tmp_path, ("count <= {count[6:0], 1'b0};", "count <= {1'b0, count[7:1]};"),
                  ("count[7]);", "count[0]);"))
    assert bench_failures(tmp_path, rtl) > 0


def test_bench_refuses_tsels_cleared_before_the_unit_bits(tmp_path):
    rtl = slipped(tmp_path,
                  ("data <= quiet[1] ? normal_data : '0;", "data <= quiet[1] ? normal_data : quiet[0] ? '0 : data;"),
                  ("tsel <= quiet[0] ? '0 : tsel;", "tsel <= '0;"))
    assert bench_failures(tmp_path, rtl) > 0


@pytest.mark.parametrize("fault", ["tsel_cleared_with_data", "cclk_enable_late"])
def test_bench_refuses_the_planted_fault(tmp_path, fault):
    rtl = tmp_path / logic_bench.RTL.relative_to(logic_bench.ROOT)
    rtl.parent.mkdir()
    rtl.write_text(logic_bench.RTL.read_text())
    with open(Path("tests", "faults", f"{fault}.patch")) as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=patch, check=True)
    assert bench_failures(tmp_path, rtl) > 0


def test_reset_finds_unknown_outputs_one_clock_short(tmp_path):
    figures, _ = logic_bench.simulate("reset", "rtl", tmp_path, plusargs=["+reset_clocks=3"])
    assert figures["unknown_bits"] > 0
    figures, _ = logic_bench.simulate("reset", "rtl", tmp_path)
    assert figures["unknown_bits"] == 0 and figures["checked_bits"] >= 16


@pytest.mark.parametrize("text", ["", "checks = 10\n", "failures = 0\nchecks = 10\nchecks = 10\n",
                                  "failures = x\nchecks = 10\n", "failures=0\nchecks = 10\n"])
def test_unfinished_or_garbled_output_fails(text):
    with pytest.raises(SystemExit):
        logic_bench.read_figures(text, ("failures", "checks"), "bench")


def test_finished_output_is_read():
    figures = logic_bench.read_figures("fail at 1 ns: x\nfailures = 3\nchecks = 300\n", ("failures", "checks"), "bench")
    assert figures == {"failures": 3, "checks": 300}
