import numpy as np
import pytest

from model.measure import BadInput, coherent_spectrum, read_record

CASES = "tests/cases"
SAMPLES = 4096
CYCLES = 211


def tone(cycles=CYCLES, harmonic=None, level_db=None, samples=SAMPLES):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    record = np.sin(phase)
    if harmonic:
        record += 10 ** (level_db / 20) * np.sin(harmonic * phase + 0.3)
    return record


def test_ideal_8_bit_sine():
    codes = np.rint(127.5 + 127.5 * tone())
    sndr, sfdr = coherent_spectrum(codes, CYCLES)
    assert sndr == pytest.approx(6.02 * 8 + 1.76, abs=0.15)
    assert sfdr > sndr + 10


@pytest.mark.parametrize("level_db", [-40.0, -55.0])
def test_harmonic_of_known_level(level_db):
    sndr, sfdr = coherent_spectrum(tone(harmonic=3, level_db=level_db), CYCLES)
    assert sfdr == pytest.approx(-level_db, abs=0.01)
    assert sndr == pytest.approx(-level_db, abs=0.01)


def test_harmonic_beyond_the_band_folds_back():
    # the 11th harmonic of bin 211 is bin 2321, which a 4096-point record shows at 4096 - 2321 = 1775
    record = tone(harmonic=11, level_db=-50.0)
    sndr, sfdr = coherent_spectrum(record, CYCLES)
    assert sfdr == pytest.approx(50.0, abs=0.01)


def test_largest_spur_sets_sfdr_and_all_spurs_set_sndr():
    for order in ((2, 3), (3, 2)):
        record = tone()
        phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
        record += 10 ** (-50 / 20) * np.sin(order[0] * phase) + 10 ** (-60 / 20) * np.sin(order[1] * phase)
        sndr, sfdr = coherent_spectrum(record, CYCLES)
        assert sfdr == pytest.approx(50.0, abs=0.01)
        assert sndr == pytest.approx(-10 * np.log10(1e-5 + 1e-6), abs=0.01)


def test_band_limits_the_sum():
    oversampled = np.repeat(np.rint(127.5 + 127.5 * tone()), 8)
    whole, _ = coherent_spectrum(oversampled, CYCLES)
    first_zone, _ = coherent_spectrum(oversampled, CYCLES, band=SAMPLES // 2)
    assert first_zone > whole + 5
    # the hold's sinc response takes about 1.1 dB of the quantization noise out of the first zone
    assert first_zone == pytest.approx(51.0, abs=0.2)


@pytest.mark.parametrize("cycles", [210, 2048, 0, 211.0])
def test_incoherent_or_out_of_band_tone_fails(cycles):
    with pytest.raises(BadInput):
        coherent_spectrum(tone(), cycles)


def test_record_of_wrong_length_fails():
    with pytest.raises(BadInput):
        coherent_spectrum(tone(samples=4000), CYCLES)


def test_record_with_nan_fails():
    record = tone()
    record[7] = np.nan
    with pytest.raises(BadInput):
        coherent_spectrum(record, CYCLES)


@pytest.mark.parametrize("name", ["record_garbled.txt", "no_such_record.txt"])
def test_bad_record_file_fails(name):
    with pytest.raises(BadInput):
        read_record(f"{CASES}/{name}")


def test_short_record_file_fails():
    with pytest.raises(BadInput):
        coherent_spectrum(read_record(f"{CASES}/record_short.txt"), 3)


def test_record_file_round_trip(tmp_path):
    codes = np.rint(127.5 + 127.5 * tone())
    path = tmp_path / "record.txt"
    np.savetxt(path, np.column_stack([np.arange(SAMPLES) * 50e-9, codes]))
    assert np.array_equal(read_record(path), codes)
