import sys
from pathlib import Path

import numpy as np
import pytest

from model import dac, stimulus
from model.measure import line_errors

sys.path.insert(0, str(Path("scripts").resolve()))

import wave_bench

LSB = 1e-3 / 256


def ideal():
    currents = dac.WEIGHTS * LSB
    output = dac.Output(stimulus.UNIT_VOLTAGES, np.zeros(2), np.column_stack([currents, currents]))
    shape = (len(dac.WEIGHTS), 2)
    settling = dac.Settling(np.full(shape, 1e-9), np.full(shape, 0.2e-9), np.zeros(shape))
    return [output, output], [settling, settling]


def test_model_samples_of_ideal_units_are_their_codes():
    codes = stimulus.sine_codes()
    samples = wave_bench.model_samples(codes, *ideal(), dac.NO_TAIL)
    assert np.allclose(samples / (LSB * dac.LOAD_OHMS), codes, rtol=0, atol=1e-6)


def test_tail_after_the_full_scale_rise_reaches_the_samples():
    codes = stimulus.sine_codes()
    tail = dac.Tail(2e-6, 150e-9, 5e-9)
    samples = wave_bench.model_samples(codes, *ideal(), tail)
    errors = line_errors(samples, codes)
    assert np.max(np.abs(errors)) > 0.02
    assert samples[1] / (LSB * dac.LOAD_OHMS) > 255.05


def test_mismatch_on_fails_before_any_run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.param MC_MM_SWITCH=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(SystemExit, match="mismatch"):
        wave_bench.model_agreement(tmp_path)
    assert not list(tmp_path.glob("*.sp"))
