import importlib.util
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model.measure import BadInput
from model.tester import unit_readings, unit_table
from tests.test_tester import synthetic_run


def script():
    spec = importlib.util.spec_from_file_location("read_all", "scripts/read_all.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_readings_against_the_mean_count():
    counts = [64] * 15
    counts[2], counts[9] = 60, 71
    readings = unit_readings(counts)
    mean = (13 * 64 + 60 + 71) / 15
    assert readings[2] == pytest.approx((60 - mean) / -64)
    assert readings[9] == pytest.approx((71 - mean) / -64)
    assert sum(readings) == pytest.approx(0, abs=1e-12)


def test_table_of_known_units():
    currents = np.full(15, 62.5e-6)
    currents[4] += 0.25 * 3.90625e-6
    counts = [66] * 15
    counts[4] = 50
    rows = unit_table(currents, 3.90625e-6, counts)
    unit, error, count, read, miss = rows[4]
    assert (unit, count) == (5, 50)
    assert error == pytest.approx(0.25 * 14 / 15)
    assert read == pytest.approx(16 * 14 / 15 / 64)
    assert miss == pytest.approx(0)


def test_a_unit_not_read_keeps_its_dc_error():
    counts = [64] * 15
    counts[7] = None
    rows = unit_table(np.full(15, 62.5e-6), 3.90625e-6, counts)
    assert rows[7][2:] == (None, None, None)
    assert rows[0][3] == pytest.approx(0)


@pytest.mark.parametrize("counts", [[64] * 14, [64] * 14 + [255], [64] * 14 + [0], [64] * 14 + [64.5], [None] * 15])
def test_garbled_counts_fail(counts):
    with pytest.raises(BadInput):
        unit_table(np.full(15, 62.5e-6), 3.90625e-6, counts)


def test_deck_forces_the_pair(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = script().deck(15, 1, tmp_path).read_text()
    control = text[text.index("* largest and smallest unit"):]
    forced = control.index("let large = 14\nlet small = 0\nlet most = step[14]\nlet least = step[0]\n")
    assert control.index("\nend\n") < forced < control.index('echo "unit_large = $&large"')
    assert not re.search(r"(?m)^\.include \.\./", text)


def test_deck_without_the_choice_fails(tmp_path, monkeypatch):
    read_all = script()
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(read_all, "CHOICE", 'echo "unit_first = $&large"')
    with pytest.raises(SystemExit):
        read_all.deck(1, 2, tmp_path)


def test_pairs_cover_every_unit():
    pairs = script().PAIRS
    assert sorted({unit for pair in pairs for unit in pair}) == list(range(1, 16))


def test_runs_gathered_into_counts(tmp_path):
    read_all = script()
    runs = []
    for number, (first, second) in enumerate(read_all.PAIRS):
        folder = tmp_path / f"units_{first}_{second}"
        folder.mkdir()
        synthetic_run(folder, (60 + number, 100 - number), logged=(first - 1, second - 1))
        runs.append(((first, second), folder, None))
    (tmp_path / "units_13_14" / "readout.txt").unlink()
    counts, repeat, currents, lsb, problems = read_all.gather(runs, 1.8)
    assert counts[:6] == [60, 100, 61, 99, 62, 98]
    assert counts[12:14] == [None, None] and counts[14] == 67
    assert repeat == 93
    assert sorted(problems) == [13, 14]
    assert currents[8] - currents[0] == pytest.approx(0.4e-6)


def test_run_of_another_pair_is_not_gathered(tmp_path):
    read_all = script()
    for name, logged in (("good", (2, 3)), ("wrong", (2, 3))):
        (tmp_path / name).mkdir()
        synthetic_run(tmp_path / name, (60, 70), logged=logged)
    runs = [((3, 4), tmp_path / "good", None), ((1, 2), tmp_path / "wrong", None)]
    counts, repeat, currents, lsb, problems = read_all.gather(runs, 1.8)
    assert counts[:4] == [None, None, 60, 70] and sorted(problems) == [1, 2]


def test_no_staircase_at_all_fails(tmp_path):
    read_all = script()
    with pytest.raises(SystemExit):
        read_all.gather([((1, 2), tmp_path, "ngspice exit 1: []")], 1.8)


def test_command_lists_every_kit_cell_of_test_read():
    config = tomllib.loads(Path("signoff/read_all/mitcas.toml").read_text())
    (bench,) = config["bench"]
    texts = [Path("benches/test_read.sp").read_text()]
    logic = Path("build/logic/mitcas_logic_event.spice")
    if not logic.is_file():
        pytest.fail(f"{logic} is not built; run make build")
    texts.append(logic.read_text())
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", "".join(texts)))
    assert used <= set(bench["cell"])
    assert set(tomllib.loads(Path("signoff/mitcas.toml").read_text())["library"]["cells"]) <= set(bench["cell"])
