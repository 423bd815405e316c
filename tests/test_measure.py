import numpy as np
import pytest

from model import linearity
from model.measure import BadInput, count_difference_lsb, endpoint_errors, line_errors, read_table, transfer, worst_linearity

CASES = "tests/cases"
LSB = 3.90625e-6


def write_transfer(path, values):
    path.write_text("".join(f"{code} {value:.12e}\n" for code, value in enumerate(values)))
    return path


def bowed_ramp():
    codes = np.arange(256)
    values = codes + 0.4 * np.sin(np.pi * codes / 255)
    values[100:] += 0.3
    values[-1] = 255.3
    return codes, values


def test_ramp_of_known_inl_and_dnl():
    codes, values = bowed_ramp()
    inl, dnl = endpoint_errors(values * LSB)
    lsb = 255.3 / 255
    expected = values / lsb - codes
    assert np.allclose(inl, expected, atol=1e-9)
    assert dnl[99] == pytest.approx((values[100] - values[99]) / lsb - 1)
    assert dnl[99] > 0.29
    assert np.max(np.abs(inl)) == pytest.approx(np.max(np.abs(expected)))


def test_falling_output_reads_the_same():
    _, values = bowed_ramp()
    rising = endpoint_errors(values * LSB)
    falling = endpoint_errors((255.3 - values) * LSB)
    assert np.allclose(np.abs(rising[0]), np.abs(falling[0]), atol=1e-9)
    assert np.allclose(np.abs(rising[1]), np.abs(falling[1]), atol=1e-9)


def test_worst_of_two_outputs_in_both_orders():
    codes = np.arange(256.0)
    small = codes + 0.1 * np.sin(np.pi * codes / 255)
    large = codes + 0.6 * np.sin(np.pi * codes / 255)
    for pair in ([small, large], [large, small]):
        inl, _ = worst_linearity(pair)
        assert inl == pytest.approx(0.6, abs=2e-4)


def test_linearity_command_prints_both_figures(tmp_path, capsys):
    _, values = bowed_ramp()
    path = write_transfer(tmp_path / "ioutp.txt", values * LSB)
    assert linearity.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    inl, dnl = endpoint_errors(values)
    assert float(printed["inl_lsb"]) == pytest.approx(np.max(np.abs(inl)), abs=1e-5)
    assert float(printed["dnl_lsb"]) == pytest.approx(np.max(np.abs(dnl)), abs=1e-5)


@pytest.mark.parametrize("name", ["transfer_garbled.txt", "transfer_short.txt", "transfer_fractional.txt",
                                  "no_such_file.txt"])
def test_bad_transfer_fails(name):
    with pytest.raises(BadInput):
        transfer(f"{CASES}/{name}")
    assert linearity.main([f"{CASES}/{name}"]) == 1


def test_flat_curve_fails():
    with pytest.raises(BadInput):
        endpoint_errors(np.ones(256))


def test_count_difference_both_signs():
    assert count_difference_lsb(60, 70) == pytest.approx(10 / 64)
    assert count_difference_lsb(70, 60) == pytest.approx(-10 / 64)
    assert count_difference_lsb(64, 64) == 0


@pytest.mark.parametrize("counts", [(0, 64), (64, 255), (64.5, 64), (-1, 64), (64, 300)])
def test_count_out_of_range_fails(counts):
    with pytest.raises(BadInput):
        count_difference_lsb(*counts)


def test_line_errors_of_a_sampled_record():
    codes = np.array([0, 255, 10, 200, 128])
    samples = codes * LSB
    samples[4] += 0.5 * LSB
    errors = line_errors(samples, codes)
    assert errors[4] == pytest.approx(0.5)
    assert np.allclose(errors[:4], 0)


def test_staircase_record_gives_both_curves(tmp_path, capsys):
    from model import stimulus

    _, values = bowed_ramp()
    windows = stimulus.hold_windows()
    time = np.arange(0, windows[1][-1] + 5e-9, 1e-9)
    codes = np.clip(np.searchsorted([stimulus.hold_start(code) for code in range(256)], time, side="right") - 1, 0, 255)
    ioutp = values[codes] * LSB
    ioutn = (255.3 - values[codes]) * LSB
    path = tmp_path / "linearity.txt"
    np.savetxt(path, np.column_stack([time, ioutp, ioutn]))
    assert linearity.main(["--staircase", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    inl, dnl = endpoint_errors(values)
    assert float(printed["inl_lsb"]) == pytest.approx(np.max(np.abs(inl)), abs=1e-4)
    assert float(printed["dnl_lsb"]) == pytest.approx(np.max(np.abs(dnl)), abs=1e-4)


def test_table_with_trailing_columns_keeps_the_first(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1 2 3 4 5\n1 2 3 4 5 6\n")
    assert read_table(path, 4, trailing=True).tolist() == [[0, 1, 2, 3], [1, 2, 3, 4]]
    with pytest.raises(BadInput):
        read_table(path, 4)


def test_table_whose_rows_change_width_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1 2 3 4 5\n1 2 3 4 5\n")
    with pytest.raises(BadInput):
        read_table(path, 4, trailing=True)
