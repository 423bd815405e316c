import importlib.util
from pathlib import Path


def script(name):
    spec = importlib.util.spec_from_file_location(name, Path("scripts", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_both_logic_views_drive_sdo_through_one_kit_cell():
    kit_cells = script("verilog_to_spice").DRIVERS
    event_model = script("logic_to_xspice").DRIVERS
    assert kit_cells == event_model
    assert kit_cells["SDO"] == "sky130_fd_sc_hd__buf_16"
