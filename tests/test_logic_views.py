import importlib.util
from pathlib import Path


def script(name):
    spec = importlib.util.spec_from_file_location(name, Path("scripts", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_both_tops_drive_sdo_through_the_driver_alone():
    assert script("verilog_to_spice").DRIVERS == {}
    text = Path("cells", "mitcas.spice").read_text()
    for top in ("mitcas", "mitcas_event"):
        body = text.split(f".subckt {top} ", 1)[1].split(".ends", 1)[0]
        logic = next(line for line in body.splitlines() if line.startswith("xlogic"))
        assert logic.split()[-2] == "sdo_logic"
        assert "xsdo DVDD VSS sdo_logic SDO sdo_driver" in body.splitlines()

