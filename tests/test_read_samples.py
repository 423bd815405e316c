import importlib.util

import pytest

from model.measure import BadInput
from tests.test_tester import synthetic_run


def script():
    spec = importlib.util.spec_from_file_location("read_samples", "scripts/read_samples.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(base, runs):
    """A signoff sim output folder holding synthetic test_read runs: (corner, sample, counts)."""
    for corner, sample, counts in runs:
        folder = base / "spec" / "test_read" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        synthetic_run(folder, counts)
        log = (folder / "run.log").read_text()
        (folder / "run.log").write_text(log + "count_large_expected = 60.5\ncount_small_expected = 104.25\n")
    return base


def test_supplies_of_the_locked_corners():
    supplies = script().logic_supplies()
    assert supplies == {"tt": 1.8, "ss_cold": 1.6, "ff_hot": 1.95}


def test_expected_counts_from_the_log():
    log = "unit_large = 8\ncount_large_expected = 62.7852\ncount_small_expected = 69.491\n"
    assert script().expected_counts(log) == (62.7852, 69.491)


@pytest.mark.parametrize("log", ["count_large_expected = 62.7\n", "count_large_expected = 62.7\ncount_small_expected = x1\n"])
def test_missing_or_garbled_expected_counts_fail(log):
    with pytest.raises(BadInput):
        script().expected_counts(log)


def test_record_of_known_readings(tmp_path, capsys):
    out = record(tmp_path, [("ff_hot", 70001, (60, 71)), ("ss_cold", 70002, (60, 74))])
    assert script().main([str(out), "--runs", "2"]) == 1
    printed = capsys.readouterr().out
    lsb = (15 * 62.5e-6 + 0.1e-6) / 240
    difference = 0.7e-6 / lsb
    assert "| ff_hot | 70001 | 9, 4 | 60, 60.50 | 71, 104.25 |" in printed
    assert f"{11 / 64 - difference:+.4f} |" in printed
    assert f"{14 / 64 - difference:+.4f} (miss) |" in printed
    assert f"worst: {abs(14 / 64 - difference):.4f} LSB at ss_cold sample 70002" in printed
    assert "readings = 2, misses = 1" in printed


def test_a_record_short_of_runs_fails(tmp_path, capsys):
    out = record(tmp_path, [("ff_hot", 70001, (60, 71))])
    assert script().main([str(out), "--runs", "2"]) == 1
    assert "error: found 1 run folders, expected 2" in capsys.readouterr().out


def test_a_run_without_its_serial_output_fails(tmp_path, capsys):
    out = record(tmp_path, [("ff_hot", 70001, (60, 71)), ("ff_hot", 70002, (60, 71))])
    (out / "spec" / "test_read" / "ff_hot_sample_70002" / "readout.txt").unlink()
    assert script().main([str(out), "--runs", "2"]) == 1
    assert "error: ff_hot sample 70002" in capsys.readouterr().out
