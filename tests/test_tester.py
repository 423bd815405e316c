import numpy as np
import pytest

from model.measure import BadInput
from model.tester import extreme_units, frames, sample_at_edges, unit_currents


def shifted(count):
    return [1] + [int(bit) for bit in f"{count:08b}"]


def test_two_frames_read_back():
    bits = [0] * 20 + shifted(71) + [0] * 30 + shifted(200) + [0] * 5
    assert frames(bits) == [71, 200]


def test_a_frame_cut_short_is_not_read():
    bits = [0] * 5 + shifted(64)[:6]
    assert frames(bits) == []


def test_all_ones_count():
    assert frames([0] + shifted(255) + [0]) == [255]


def test_sampling_at_clock_edges():
    period, step = 50e-9, 0.5e-9
    time = np.arange(0, 20 * period, step)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    wanted = [0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    # the line changes on falling edges, half a period after each rising edge
    signal = np.zeros_like(time)
    for index, bit in enumerate(wanted):
        signal[(time >= index * period - period / 2) & (time < (index + 1) * period - period / 2)] = 1.8 * bit
    read = sample_at_edges(time, clock, signal, 0.9)
    assert list(read[:len(wanted) - 1]) == wanted[1:]


def test_units_from_levels_both_orders():
    levels = np.arange(16) * 62.5e-6
    levels[9:] += 0.2e-6
    levels[4:] -= 0.1e-6
    currents = unit_currents(levels)
    assert currents[8] == pytest.approx(62.7e-6)
    assert currents[3] == pytest.approx(62.4e-6)
    assert extreme_units(currents) == (8, 3)
    assert extreme_units(currents[::-1]) == (14 - 8, 14 - 3)


def test_wrong_number_of_levels_fails():
    with pytest.raises(BadInput):
        unit_currents(np.arange(15))


def synthetic_run(folder, counts, logged=(8, 3)):
    from model import stimulus

    currents = np.full(15, 62.5e-6)
    currents[8] += 0.4e-6
    currents[3] -= 0.3e-6
    levels = np.concatenate([[0.0], np.cumsum(currents)])
    starts, stops = stimulus.read_windows()
    changes = stops + 2e-9 - stimulus.READ_HOLD * stimulus.PERIOD
    time = np.arange(0, stimulus.read_stair_stop(), 1e-9)
    index = np.clip(np.searchsorted(changes, time, side="right") - 1, 0, 15)
    np.savetxt(folder / "levels.txt", np.column_stack([time, levels[index]]))
    period, step = 50e-9, 1e-9
    bits = [0] * 10 + shifted(counts[0]) + [0] * 40 + shifted(counts[1]) + [0] * 10
    time = np.arange(0, len(bits) * period, step)
    clock = np.where((time % period) >= period / 2, 0.0, 1.8)
    line = np.zeros_like(time)
    for number, bit in enumerate(bits):
        line[(time >= number * period - period / 2) & (time < (number + 1) * period - period / 2)] = 1.8 * bit
    np.savetxt(folder / "readout.txt", np.column_stack([time, clock, line]))
    (folder / "run.log").write_text(f"unit_large = {logged[0]}\nunit_small = {logged[1]}\n")


def test_reading_of_a_known_pair(tmp_path, capsys):
    from model import tester

    synthetic_run(tmp_path, (60, 105))
    assert tester.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    lsb = (15 * 62.5e-6 + 0.1e-6) / 240
    assert float(printed["dc_difference_lsb"]) == pytest.approx(0.7e-6 / lsb, rel=1e-4)
    assert float(printed["reading_lsb"]) == pytest.approx(45 / 64)
    assert float(printed["read_err_lsb"]) == pytest.approx(abs(45 / 64 - 0.7e-6 / lsb), rel=1e-4)


def test_reading_of_other_units_fails(tmp_path):
    from model import tester

    synthetic_run(tmp_path, (60, 105), logged=(3, 8))
    assert tester.main([str(tmp_path)]) == 1


def test_reading_with_a_missing_file_fails(tmp_path):
    from model import tester

    synthetic_run(tmp_path, (60, 105))
    (tmp_path / "readout.txt").unlink()
    assert tester.main([str(tmp_path)]) == 1


def test_reading_with_the_second_frame_cut_fails(tmp_path):
    from model import tester

    synthetic_run(tmp_path, (60, 105))
    readout = np.loadtxt(tmp_path / "readout.txt")
    cut = (10 + 9 + 40 + 6) * 50e-9
    np.savetxt(tmp_path / "readout.txt", readout[readout[:, 0] < cut])
    assert tester.main([str(tmp_path)]) == 1
