import importlib.util
import json
from pathlib import Path

import pytest


def script():
    spec = importlib.util.spec_from_file_location("flow", Path("scripts", "flow.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = script()

SLOW = "slack slow 2.9656 0.6403 20.4647 2.3091"
FAST = "slack fast 4.2534 0.1930 22.0272 1.1683"


def flow_folder(tmp_path, setup=2.9656, hold=0.193, drc=0, antenna=0, slew=0, capacitance=0, fanout=0):
    logs = tmp_path / "logs" / flow.DESIGN
    logs.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
         "finish__timing__drv__max_slew": slew, "finish__timing__drv__max_cap": capacitance,
         "finish__timing__drv__max_fanout": fanout}))
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}))
    return tmp_path


def test_worst_of_both_corners_in_either_order(tmp_path):
    folder = flow_folder(tmp_path)
    for text in (f"{SLOW}\n{FAST}\n", f"noise\n{FAST}\n{SLOW}\n"):
        setup, hold, counts, table = flow.figures(folder, text)
        assert (setup, hold, sum(counts.values())) == (2.9656, 0.193, 0)
        assert table["slow"]["latch_hold"] == 2.3091
        assert table["fast"]["latch_setup"] == 22.0272


def test_negative_slack_keeps_its_sign(tmp_path):
    folder = flow_folder(tmp_path, hold=-0.25)
    _, hold, _, _ = flow.figures(folder, f"{SLOW}\nslack fast 4.2534 -0.2500 22.0272 1.1683\n")
    assert hold == -0.25


def test_every_kind_of_violation_counts(tmp_path):
    folder = flow_folder(tmp_path, drc=3, antenna=2, slew=1, capacitance=7, fanout=4)
    counts = flow.figures(folder, f"{SLOW}\n{FAST}\n")[2]
    assert counts == {"drc": 3, "antenna": 2, "max_slew": 1, "max_capacitance": 7, "max_fanout": 4}


@pytest.mark.parametrize("key", ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                                 "finish__timing__drv__max_fanout"])
@pytest.mark.parametrize("value", [None, -1, 1.5, "1"])
def test_missing_or_odd_electrical_counts_fail(tmp_path, key, value):
    folder = flow_folder(tmp_path)
    report = folder / "logs" / flow.DESIGN / "6_report.json"
    data = json.loads(report.read_text())
    if value is None:
        del data[key]
    else:
        data[key] = value
    report.write_text(json.dumps(data))
    with pytest.raises(flow.FlowError):
        flow.figures(folder, f"{SLOW}\n{FAST}\n")


def test_report_and_corners_must_agree(tmp_path):
    folder = flow_folder(tmp_path, setup=5.93)
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.figures(folder, f"{SLOW}\n{FAST}\n")


@pytest.mark.parametrize("text", [SLOW, f"{SLOW}\nslack fast 4.2534 0.1930 22.0272\n",
                                  f"{SLOW}\nslack fast 4.2534 nan 22.0272 1.1683\n",
                                  f"{SLOW}\nslack fast 4.2534 0.19x 22.0272 1.1683\n", ""])
def test_missing_or_garbled_slack_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.figures(flow_folder(tmp_path), text)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_key", "text_value"])
def test_missing_or_garbled_report_fails(tmp_path, damage):
    folder = flow_folder(tmp_path)
    report = folder / "logs" / flow.DESIGN / "6_report.json"
    if damage == "missing":
        report.unlink()
    elif damage == "garbled":
        report.write_text('{"finish__timing__setup__ws": 2.9')
    elif damage == "no_key":
        report.write_text(json.dumps({"finish__timing__setup__ws": 2.9656}))
    else:
        report.write_text(json.dumps({"finish__timing__setup__ws": "2.9656", "finish__timing__hold__ws": 0.193}))
    with pytest.raises(flow.FlowError):
        flow.figures(folder, f"{SLOW}\n{FAST}\n")


def test_final_report_must_read_both_corners(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text("read_liberty -corner slow ss.lib\nread_liberty -corner fast ff.lib\n")
    assert flow.libraries(log) == [("slow", "ss.lib"), ("fast", "ff.lib")]
    log.write_text("read_liberty -corner slow ss.lib\nread_liberty tt.lib\n")
    with pytest.raises(flow.FlowError, match="not slow and fast"):
        flow.libraries(log)
    with pytest.raises(flow.FlowError):
        flow.libraries(tmp_path / "absent.log")


def test_failed_flow_fails(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\texit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(flow.FlowError, match="make exited with 2"):
        flow.main(["--out", str(tmp_path / "run")])
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.main(["--out", str(tmp_path / "run")])
