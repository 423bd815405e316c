import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import blocks, dac, stimulus
from model.measure import BadInput

sys.path.insert(0, str(Path("scripts").resolve()))

import model_bench

LSB = 1e-3 / 256


def test_sensed_top_senses_every_unit_apart(tmp_path):
    text = model_bench.sensed_netlist(tmp_path).read_text()
    assert len(re.findall(r"(?m)^vunit\d+ c\d+ unit\d+ 0$", text)) == 20
    assert len(re.findall(r"(?m)^vpositive\d+ positive\d+ IOUTP 0$", text)) == 19
    assert len(re.findall(r"(?m)^vnegative\d+ negative\d+ IOUTN 0$", text)) == 19
    assert re.search(r"(?m)^xswitch19 unit19 acas gp19 gn19 gt19 tmir VSS VSS unit_switch weight=16$", text)
    assert re.search(r"(?m)^xanalog .* mitcas_analog_sensed$", text)
    assert "IOUTP IOUTN" not in "\n".join(line for line in text.splitlines() if line.startswith("xswitch"))


def test_sensed_top_follows_the_array_ports(tmp_path, monkeypatch):
    source = Path("cells/mitcas.spice").read_text()
    swapped = source.replace("xswitch15 c15 ", "xswitch15 c16 ").replace("xswitch16 c16 ", "xswitch16 c15 ")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "mitcas.spice").write_text(swapped)
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    text = model_bench.sensed_netlist(tmp_path).read_text()
    assert re.search(r"(?m)^vunit15 c16 unit15 0$", text)
    assert re.search(r"(?m)^vunit16 c15 unit16 0$", text)


def test_missing_switch_fails(tmp_path, monkeypatch):
    source = Path("cells/mitcas.spice").read_text()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "mitcas.spice").write_text(re.sub(r"(?m)^xswitch18 .*\n", "", source))
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        model_bench.sensed_netlist(tmp_path)


def test_model_benches_list_every_block_and_kit_cell_of_their_decks(tmp_path, monkeypatch):
    config = tomllib.loads(Path("signoff/mitcas.toml").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    texts = [model_bench.blocks_deck(tmp_path).read_text(), model_bench.noise_deck(tmp_path).read_text(),
             model_bench.agree_deck(tmp_path).read_text()]
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", "".join(texts)))
    for name in ("model", "model_agree"):
        (bench,) = [bench for bench in config["bench"] if bench["name"] == name]
        assert used <= set(bench["cell"])
        assert set(config["library"]["cells"]) <= set(bench["cell"])



def test_noise_deck_leaves_klu(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = model_bench.noise_deck(tmp_path).read_text().splitlines()
    assert lines.index(".options sparse") > lines.index(".include header.spice")
    assert ".options sparse" not in model_bench.blocks_deck(tmp_path).read_text()


def unit_row(currents):
    return " ".join(f"{value: .10e}" for value in [1.8, *currents]) + "\n"


def unit_currents(error_unit=None, error=0.0):
    currents = np.append(dac.WEIGHTS, 16) * LSB
    if error_unit is not None:
        currents[error_unit] += error * LSB
    return currents


def test_operating_currents_read_one_whole_row(tmp_path):
    path = tmp_path / "units_low.txt"
    path.write_text(unit_row(unit_currents()))
    assert np.allclose(model_bench.operating_currents(path), unit_currents(), rtol=1e-10)


@pytest.mark.parametrize("name", ["units_short.txt", "units_long.txt", "units_two_rows.txt", "units_garbled.txt",
                                  "no_such_file.txt"])
def test_bad_operating_currents_fail(name):
    with pytest.raises(BadInput):
        model_bench.operating_currents(f"tests/cases/{name}")


def staircase_file(path, positive_error=(None, 0.0)):
    """A staircase record of ideal units, one unit's error on IOUTP alone, held through each code's window."""
    _, negative = dac.transfer(*blocks.unit_outputs(unit_currents(), unit_currents()))
    positive, _ = dac.transfer(*blocks.unit_outputs(unit_currents(*positive_error), unit_currents(*positive_error)))
    starts = [stimulus.hold_start(code) for code in range(256)]
    stops = starts[1:] + [stimulus.hold_windows()[1][-1] + 2e-9]
    rows = []
    for code, (start, stop) in enumerate(zip(starts, stops)):
        rows += [(start, positive[code], negative[code]), (stop - 1e-12, positive[code], negative[code])]
    np.savetxt(path, np.array(rows))


def agree_output(tmp_path, capsys, record_error, model_error):
    staircase_file(tmp_path / "staircase.txt", record_error)
    (tmp_path / "units_low.txt").write_text(unit_row(unit_currents(*model_error)))
    (tmp_path / "units_high.txt").write_text(unit_row(unit_currents(*model_error)))
    model_bench.agree_figures(tmp_path, [100.0, 130.0])
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("record_error,model_error", [((5, 0.08), (None, 0.0)), ((None, 0.0), (5, 0.08))])
def test_agreement_of_a_known_unit_error_in_both_orders(tmp_path, capsys, record_error, model_error):
    # thermometer unit 5 joins at code 96: INL there is e (255 - 96) / (255 + e), the largest of the curve
    printed = agree_output(tmp_path, capsys, record_error, model_error)
    assert float(printed["inl_err_lsb"]) == pytest.approx(0.08 * 159 / 255.08, abs=2e-5)
    assert float(printed["sample_check_lsb"]) < 1e-4
    assert float(printed["units_cpu_s"]) == pytest.approx(30.0)


def test_agreement_fails_on_another_sample(tmp_path, capsys):
    with pytest.raises(SystemExit):
        agree_output(tmp_path, capsys, (0, 0.05), (None, 0.0))


def test_agreement_fails_on_a_missing_operating_point(tmp_path, capsys):
    staircase_file(tmp_path / "staircase.txt")
    (tmp_path / "units_low.txt").write_text(unit_row(unit_currents()))
    with pytest.raises(BadInput):
        model_bench.agree_figures(tmp_path, [100.0, 130.0])
