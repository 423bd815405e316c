import math

import numpy as np
import pytest

from model import blocks, dac, stimulus
from model.measure import BadInput, coherent_spectrum, endpoint_errors

LSB = 1e-3 / 256


def ideal_output(conductance=0.0, errors=None):
    """Output units of exact weight, each losing `conductance` siemens per LSB as its output rises."""
    currents = dac.WEIGHTS * LSB + (0 if errors is None else np.asarray(errors) * LSB)
    low, high = stimulus.UNIT_VOLTAGES
    units = np.column_stack([currents, currents - conductance * dac.WEIGHTS * (high - low)])
    return dac.Output(stimulus.UNIT_VOLTAGES, np.zeros(2), units)


def quiet_settling(delay=1e-9, tau=0.2e-9, charge=0.0):
    shape = (len(dac.WEIGHTS), 2)
    return dac.Settling(np.full(shape, delay), np.full(shape, tau), np.full(shape, charge))


LOAD = dac.Load(500.0, 4.4e-12, 4.2e-12)


def sndr(output, settling=None, noise=0.0):
    settling = settling or quiet_settling()
    records = dac.record(dac.sine_codes(), [output, output], [settling, settling], LOAD, noise, points=8)
    return [coherent_spectrum(record, dac.CYCLES, band=dac.SAMPLES // 2) for record in records]


def test_settled_voltage_solves_the_load_equation():
    output = ideal_output(conductance=2e-6 / 255)
    bits = dac.words(range(256))
    voltage = output.settle(bits)
    carried = output.leakage_current(voltage) + output.unit_currents(bits, voltage).sum(axis=1)
    assert np.allclose(voltage, 500 * carried, rtol=1e-12, atol=1e-15)
    assert voltage[255] < 255 * LSB * 500


def test_output_conductance_bows_the_transfer_by_its_known_amount():
    # full-scale conductance G gives V = R I / (1 + R G I / I_fs), an INL of R G 255 / 4 LSB at mid-scale
    conductance = 1e-6 / 255
    positive, _ = dac.transfer(ideal_output(conductance), ideal_output(conductance))
    inl, _ = endpoint_errors(positive)
    expected = 500 * conductance * 255 * 255 / 4
    assert np.max(np.abs(inl)) == pytest.approx(expected, rel=0.02)
    assert inl[128] > 0


def test_unit_errors_in_both_orders():
    for unit, error in ((0, 0.5), (14, -0.5)):
        errors = np.zeros(len(dac.WEIGHTS))
        errors[unit] = error
        positive, negative = dac.transfer(ideal_output(errors=errors), ideal_output(errors=errors))
        inl, _ = endpoint_errors(positive)
        shift = error * (255 - 16 * (unit + 1)) / (255 + error)
        assert inl[(unit + 1) * 16] == pytest.approx(shift, abs=1e-6)
        assert inl[unit * 16 + 15] == pytest.approx(-error * (unit * 16 + 15) / (255 + error), abs=1e-6)


def test_ideal_record_gives_the_first_zone_figure():
    for sndr_db, sfdr_dbc in sndr(ideal_output()):
        assert sndr_db == pytest.approx(51.0, abs=0.2)
        assert sfdr_dbc > 60


def test_binary_units_swapped_cost_the_sndr():
    errors = np.zeros(len(dac.WEIGHTS))
    errors[15], errors[16] = -4, 4
    for sndr_db, _ in sndr(ideal_output(errors=errors)):
        assert sndr_db < 40


def test_noise_adds_its_power_in_the_first_zone():
    # noise of one LSB / sqrt(12) rms sits 49.9 dB under a full-scale sine
    volts = LSB * 500 / math.sqrt(12)
    for (quiet, _), (noisy, _) in zip(sndr(ideal_output()), sndr(ideal_output(), noise=volts)):
        expected = -10 * math.log10(10 ** (-quiet / 10) + 10 ** (-49.89 / 10))
        assert noisy == pytest.approx(expected, abs=0.2)


def test_settling_outside_the_model_fails():
    with pytest.raises(BadInput):
        sndr(ideal_output(), quiet_settling(tau=10e-9))


def test_interval_means_of_a_step_and_a_glitch():
    edges = np.arange(101) * 0.5e-9
    step = dac.interval_step(edges[:-1], edges[1:], 2e-9, 1e-9)
    glitch = dac.interval_glitch(edges[:-1], edges[1:], 2e-9, 1e-9)
    assert np.all(step[:4] == 0)
    assert np.sum(1 - step) * 0.5e-9 == pytest.approx(3e-9, rel=1e-6)
    assert np.sum(glitch) * 0.5e-9 == pytest.approx(1.0, rel=1e-6)


def synthetic_step(delay, tau, charge, before, after, edge=100e-9, time=None):
    time = np.arange(0, 300e-9, 0.02e-9) if time is None else time
    since = np.maximum(time - edge - delay, 0)
    current = before + (after - before) * (1 - np.exp(-since / tau)) + charge / tau * np.exp(-since / tau) * (since > 0)
    return time, current


@pytest.mark.parametrize("before,after", [(0.0, 62.5e-6), (62.5e-6, 0.0)])
def test_transition_recovers_delay_tau_and_charge(before, after):
    time, current = synthetic_step(0.8e-9, 0.3e-9, 0.0, before, after)
    delay, tau, charge = blocks.transition(time, current, 100e-9)
    assert delay == pytest.approx(0.8e-9, abs=5e-12)
    assert tau == pytest.approx(0.3e-9, rel=0.01)
    assert abs(charge) < 1e-17


@pytest.mark.parametrize("sign", [1, -1])
def test_transition_keeps_the_glitch_sign(sign):
    # a glitch sharp against the step, so the 50 % and 90 % points stay those of the step
    time = np.arange(0, 300e-9, 0.01e-9)
    _, current = synthetic_step(1e-9, 0.5e-9, 0.0, 0.0, 62.5e-6, time=time)
    pulse = (time > 100e-9 - 5e-9) & (time < 100e-9 - 4e-9)
    current = current + sign * 10e-15 / 1e-9 * pulse
    _, _, charge = blocks.transition(time, current, 100e-9)
    assert charge == pytest.approx(sign * 10e-15, rel=0.02)


def test_flat_current_has_no_transition():
    time = np.arange(0, 300e-9, 0.1e-9)
    with pytest.raises(BadInput):
        blocks.transition(time, np.full(len(time), 62.5e-6), 100e-9)


def test_sensed_units_give_both_outputs():
    low, high = stimulus.UNIT_VOLTAGES
    currents = np.append(dac.WEIGHTS, 16) * LSB * (1 + 0.01 * np.sin(np.arange(len(dac.WEIGHTS) + 1)))
    slope = -1e-9 * np.append(dac.WEIGHTS, 16)
    ioutp, ioutn = blocks.unit_outputs(currents, currents + slope * (high - low))
    assert np.allclose(ioutp.units[:, 0], currents[:-1], rtol=1e-12)
    assert np.allclose(ioutn.units[:, 1], (currents + slope * (high - low))[:-1], rtol=1e-12)
    assert np.all(ioutp.leakage == 0)


def test_unit_that_carries_nothing_fails():
    currents = np.append(dac.WEIGHTS, 16) * LSB
    currents[4] = 0
    with pytest.raises(BadInput):
        blocks.unit_outputs(currents, currents)


def test_unit_errors_against_the_mean_lsb():
    currents = np.append(dac.WEIGHTS, 16) * LSB
    currents[3] += 0.2 * LSB
    currents[19] -= 0.1 * LSB
    errors = blocks.unit_errors(currents)
    lsb = (255 + 0.2) / 255
    assert errors[3] == pytest.approx((16.2) / lsb - 16)
    assert errors[19] == pytest.approx(15.9 / lsb - 16)
    assert errors[0] < 0


def test_spike_ahead_of_the_step_does_not_set_the_delay():
    time = np.arange(0, 300e-9, 0.01e-9)
    _, current = synthetic_step(1e-9, 0.3e-9, 0.0, 0.0, 3.90625e-6, time=time)
    spike = (time > 100.3e-9) & (time < 100.4e-9)
    current = current + 2 * 3.90625e-6 * spike
    delay, tau, charge = blocks.transition(time, current, 100e-9)
    assert delay == pytest.approx(1e-9, abs=10e-12)
    assert tau == pytest.approx(0.3e-9, rel=0.02)
    assert charge == pytest.approx(2 * 3.90625e-6 * 0.1e-9, rel=0.1)


def held_step(tail, time=None):
    """Both outputs' unit currents through the model's held step, each unit moving at once at each edge, with a
    slow tail on top; the clock rises at each of stimulus.STEP_EDGES."""
    time = np.arange(0, stimulus.STEP_STOP, 0.1e-9) if time is None else time
    clock = np.where(np.mod(time, stimulus.PERIOD) < stimulus.PERIOD / 2, 1.8, 0.0)
    low, high = stimulus.STEP_EDGES
    on_positive = (time < low) | (time >= high)
    units = dac.WEIGHTS * LSB
    share = 1 + tail.per_lsb * blocks.tail_shape(time, stimulus.STEP_EDGES, tail.slow, tail.rise)
    positive = np.outer(on_positive * share, units)
    negative = np.outer(~on_positive * share, units)
    return time, clock, np.hstack([positive, negative])


def test_tail_fit_recovers_a_known_tail():
    known = dac.Tail(2.5e-6, 120e-9, 8e-9)
    time, clock, currents = held_step(known)
    tail, residual = blocks.tail_fit(time, clock, currents, 0.9)
    assert tail.per_lsb == pytest.approx(known.per_lsb, rel=0.05)
    assert tail.slow == pytest.approx(known.slow, rel=0.05)
    assert tail.rise == pytest.approx(known.rise, rel=0.2)
    assert residual < 5e-6


def test_step_without_a_tail_fits_none():
    time, clock, currents = held_step(dac.NO_TAIL)
    tail, residual = blocks.tail_fit(time, clock, currents, 0.9)
    assert abs(tail.per_lsb) < 1e-12
    assert residual < 1e-12


def test_tail_shares_of_one_edge_and_of_a_periodic_record():
    tail = dac.Tail(1e-6, 100e-9, 5e-9)
    points = 50
    single = tail.shares(np.array([0, 255, 0, 0]), points, periodic=False)
    step = stimulus.PERIOD / points
    ends = np.arange(points + 1) * step
    mean = [tau * (np.exp(-ends[:-1] / tau) - np.exp(-ends[1:] / tau)) / step for tau in (100e-9, 5e-9)]
    assert np.allclose(single[1], 255e-6 * (mean[0] - mean[1]), rtol=1e-9)
    assert np.all(single[0] == 0)
    later = 255e-6 * (np.exp(-stimulus.PERIOD / 100e-9) * mean[0] - np.exp(-stimulus.PERIOD / 5e-9) * mean[1])
    assert np.allclose(single[2], later, rtol=1e-9)

    # every clock moves the same, so a periodic record sits at the sum of every edge's share
    steady = tail.shares(np.full(8, 10.0), points)
    sum_slow = 10e-6 / (1 - np.exp(-stimulus.PERIOD / 100e-9))
    sum_rise = 10e-6 / (1 - np.exp(-stimulus.PERIOD / 5e-9))
    end = stimulus.PERIOD * (points - 0.5) / points
    assert steady[3, -1] == pytest.approx(sum_slow * np.exp(-end / 100e-9) - sum_rise * np.exp(-end / 5e-9), rel=0.01)


def test_tail_raises_the_output_after_a_full_scale_rise():
    tail = dac.Tail(2e-6, 150e-9, 5e-9)
    codes = [0] * 4 + [255] * 8
    output, settling = ideal_output(), quiet_settling()
    plain, _ = dac.record(codes, [output, output], [settling, settling], LOAD, points=50, periodic=False)
    tailed, _ = dac.record(codes, [output, output], [settling, settling], LOAD, points=50, tail=tail, periodic=False)
    lsb_volts = LSB * 500
    after = np.arange(1, 51) * stimulus.PERIOD / 50
    for clock in range(4, 12):
        since = after + (clock - 4) * stimulus.PERIOD
        expected = 255 * 2e-6 * 255 * (np.exp(-since / 150e-9) - np.exp(-since / 5e-9))
        rise = (tailed - plain).reshape(-1, 50)[clock] / lsb_volts
        assert rise[-5] == pytest.approx(expected[-5], rel=0.03)
    assert np.all(plain.reshape(-1, 50)[:4] == tailed.reshape(-1, 50)[:4])
