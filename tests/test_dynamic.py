import numpy as np
import pytest

from model import dynamic, stimulus
from model.measure import BadInput

TAU = 2e-9


def staircase(codes, errors=None, tau=TAU, step=0.1e-9):
    """Output voltage of an ideal DAC into a first-order load, each code from its output edge."""
    levels = np.array(codes, dtype=float) + (0 if errors is None else np.asarray(errors))
    edges = stimulus.output_edges(len(codes))
    time = np.arange(0, stimulus.stop_time(len(codes)), step)
    value = np.zeros_like(time)
    previous = 0.0
    for k, start in enumerate(edges):
        stop = edges[k + 1] if k + 1 < len(edges) else time[-1] + step
        inside = (time >= start) & (time < stop)
        value[inside] = levels[k] + (previous - levels[k]) * np.exp(-(time[inside] - start) / tau)
        previous = value[inside][-1]
    return time, value * stimulus.LSB_VOLTS


def test_ramp_error_of_a_known_code():
    codes = stimulus.ramp_codes()
    errors = np.zeros(256)
    errors[77] = 0.6
    time, value = staircase(codes, errors)
    assert dynamic.record_error(time, value, codes) == pytest.approx(0.6, abs=0.01)


def test_sign_of_an_error_does_not_matter():
    codes = stimulus.sine_codes()
    for sign in (1, -1):
        errors = np.zeros(len(codes))
        errors[10] = sign * 0.4
        time, value = staircase(codes, errors)
        assert dynamic.record_error(time, value, codes) == pytest.approx(0.4, abs=0.01)


def test_slow_output_reads_short():
    codes = stimulus.ramp_codes()
    time, value = staircase(codes, tau=40e-9)
    assert dynamic.record_error(time, value, codes) > 0.3


def step_record(codes, rise, fall, step=0.1e-9):
    """An output that moves to each code from its output edge with one time constant rising and another falling;
    codes holds the warm-up code first."""
    edges = stimulus.output_edges(len(codes) - 1)
    time = np.arange(0, stimulus.stop_time(len(codes) - 1), step)
    value = np.full_like(time, float(codes[0]))
    for k, start in enumerate(edges, 1):
        if codes[k] == codes[k - 1]:
            continue
        later = time >= start
        tau = rise if codes[k] > codes[k - 1] else fall
        value[later] = codes[k] + (value[later][0] - codes[k]) * np.exp(-(time[later] - start) / tau)
    clock = np.zeros_like(time)
    for start in edges:
        clock[(time >= start) & (time < start + stimulus.PERIOD / 2)] = 1.8
    return time, value * stimulus.LSB_VOLTS, clock


def step_codes():
    return [0] + stimulus.step_codes()


def settle_file(path, positive, negative, extra=0):
    """A settle record: time, IOUTP, clock, IOUTN, then extra columns."""
    time, ioutp, clock = step_record(step_codes(), *positive, step=0.25e-9)
    _, ioutn, _ = step_record([255 - code for code in step_codes()], *negative, step=0.25e-9)
    columns = [time, ioutp, clock, ioutn] + [np.ones_like(time)] * extra
    np.savetxt(path, np.column_stack(columns))
    return path


def test_settling_of_a_first_order_step():
    time, value, clock = step_record(step_codes(), TAU, TAU)
    settled = dynamic.output_settling(time, value, clock, step_codes(), 0.9)
    assert settled == pytest.approx(TAU * np.log(255 / 0.5), abs=0.2e-9)


def test_twice_the_time_constant_doubles_the_settling():
    results = []
    for tau in (TAU, 2 * TAU):
        time, value, clock = step_record(step_codes(), tau, tau)
        results.append(dynamic.output_settling(time, value, clock, step_codes(), 0.9))
    assert results[1] == pytest.approx(2 * results[0], rel=0.03)


@pytest.mark.parametrize("slow", ["ioutp rise", "ioutp fall", "ioutn rise", "ioutn fall"])
def test_the_slowest_edge_of_either_output_is_reported(tmp_path, capsys, slow):
    taus = {name: TAU for name in ("ioutp rise", "ioutp fall", "ioutn rise", "ioutn fall")}
    taus[slow] = 1.5 * TAU
    path = settle_file(tmp_path / "settle.txt", (taus["ioutp rise"], taus["ioutp fall"]),
                       (taus["ioutn rise"], taus["ioutn fall"]), extra=2)
    assert dynamic.main(["settle", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(1.5 * TAU * np.log(255 / 0.5) * 1e9, abs=0.2)
    output = slow.split()[0]
    other = "ioutn" if output == "ioutp" else "ioutp"
    assert float(printed[f"settle_{output}_ns"]) == float(printed["settle_ns"])
    assert float(printed[f"settle_{other}_ns"]) == pytest.approx(TAU * np.log(255 / 0.5) * 1e9, abs=0.2)


def test_flat_record_fails(tmp_path, capsys):
    time, _, clock = step_record(step_codes(), TAU, TAU, step=0.25e-9)
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.column_stack([time, np.zeros_like(time), clock, np.zeros_like(time)]))
    assert dynamic.main(["settle", str(path)]) == 1
    assert "error:" in capsys.readouterr().out


def test_small_step_fails():
    codes = [0] + [32] * 8 + [0] * 8
    time, value, clock = step_record(codes, TAU, TAU)
    with pytest.raises(BadInput, match="moved"):
        dynamic.output_settling(time, value, clock, step_codes(), 0.9)


def test_output_that_moves_before_its_edge_fails():
    codes = step_codes()
    time, value, clock = step_record(codes, TAU, TAU)
    early = np.roll(value, int(round(2e-9 / 0.1e-9)) * -1)
    with pytest.raises(BadInput):
        dynamic.output_settling(time, early, clock, codes, 0.9)


def test_settle_record_of_the_wrong_width_fails(tmp_path):
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.zeros((10, 3)))
    assert dynamic.main(["settle", str(path)]) == 1


def test_record_cut_short_fails():
    codes = stimulus.ramp_codes()
    time, value = staircase(codes)
    keep = time < stimulus.stop_time(len(codes)) / 2
    with pytest.raises(BadInput):
        dynamic.record_error(time[keep], value[keep], codes)


def test_command_fails_on_a_missing_file(capsys):
    assert dynamic.main(["ramp", "tests/cases/no_such_file.txt"]) == 1
    assert "error:" in capsys.readouterr().out


def test_wave_command_prints_the_sample_error(tmp_path, capsys):
    codes = stimulus.sine_codes()
    errors = np.zeros(len(codes))
    errors[20] = -0.3
    time, value = staircase(codes, errors, step=0.5e-9)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert dynamic.main(["wave", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sample_err_lsb"]) == pytest.approx(0.3, abs=0.01)


def test_supply_is_the_mean_over_one_sine_cycle(tmp_path, capsys):
    start, stop = stimulus.supply_window()
    time = np.arange(0, stop + 5e-9, 0.5e-9)
    analog = -np.full_like(time, 1.2e-3)
    digital = -np.where(np.arange(len(time)) % 2, 0.4e-3, 0.2e-3)
    digital[time < start - 1e-9] = -5e-3
    path = tmp_path / "supply.txt"
    np.savetxt(path, np.column_stack([time, analog, digital]))
    assert dynamic.main(["supply", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["avdd_ma"]) == pytest.approx(1.2, abs=1e-3)
    assert float(printed["dvdd_ma"]) == pytest.approx(0.3, abs=0.01)
    assert float(printed["supply_ma"]) == pytest.approx(1.5, abs=0.01)


def test_supply_window_is_one_whole_cycle_of_changes():
    codes = stimulus.supply_codes()
    start, stop = stimulus.supply_window()
    assert stop - start == pytest.approx(stimulus.SUPPLY_SAMPLES * stimulus.PERIOD)
    inside = [k for k, edge in enumerate(stimulus.output_edges(len(codes))) if start <= edge < stop]
    changes = sorted((codes[k - 1], codes[k]) for k in inside)
    cycle = codes[2:]
    assert changes == sorted((cycle[k - 1], cycle[k]) for k in range(len(cycle)))
    pattern = stimulus.pattern(codes)
    inside = [k for k in range(1, len(pattern)) if start <= stimulus.edge(k) - stimulus.LAUNCH < stop]
    assert sorted((pattern[k - 1], pattern[k]) for k in inside) == changes


def test_output_within_its_band_throughout_fails():
    time = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(BadInput):
        dynamic.settle_time(time, np.full_like(time, 0.2), 0.0, time[-1], 0.5 * stimulus.LSB_VOLTS)


def test_settling_reads_between_the_simulators_points():
    band = 0.5 * stimulus.LSB_VOLTS
    for step in (0.01e-9, 1e-9, 3e-9):
        time = np.arange(0, 100e-9, step)
        value = 255 * stimulus.LSB_VOLTS * np.exp(-time / TAU)
        settled = dynamic.settle_time(time, value, 0.0, time[-1], band)
        assert settled == pytest.approx(TAU * np.log(255 / 0.5), abs=step**2 / (8 * TAU) + 1e-12)
