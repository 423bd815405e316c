import re
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path("scripts").resolve()))

import model_bench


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
