import importlib.util
from pathlib import Path


def script(name):
    spec = importlib.util.spec_from_file_location(name, Path("scripts", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logic_pins(top):
    """The analog top's connection to each SPICE pin of the logic, by the netlist generator's port order."""
    body = Path("cells", "mitcas.spice").read_text().split(f".subckt {top} ", 1)[1].split(".ends", 1)[0]
    logic = next(line for line in body.splitlines() if line.startswith("xlogic"))
    return dict(zip(script("verilog_to_spice").PORT_ORDER, logic.split()[1:-1], strict=True)), body


def test_both_views_keep_one_port_order():
    assert script("logic_to_xspice").PORTS == script("verilog_to_spice").PORT_ORDER


def test_both_tops_drive_sdo_through_the_driver_alone():
    assert script("verilog_to_spice").DRIVERS == {}
    for top in ("mitcas", "mitcas_event"):
        pins, body = logic_pins(top)
        assert pins["SDO"] == "sdo_logic"
        assert "xsdo DVDD VSS sdo_logic SDO sdo_driver" in body.splitlines()


def test_both_tops_clock_the_core_from_the_gated_clocks():
    text = Path("cells", "mitcas.spice").read_text()
    core_ports = text.split(".subckt mitcas_core ", 1)[1].splitlines()[0].split()
    for top in ("mitcas", "mitcas_event"):
        pins, body = logic_pins(top)
        core = next(line for line in body.splitlines() if line.startswith("xcore")).split()
        core_pins = dict(zip(core_ports, core[1:-1], strict=True))
        assert (pins["CLK"], pins["DCLK"], pins["CCLK"]) == ("CLK", "dclk", "cclk")
        assert (core_pins["DCLK"], core_pins["CCLK"]) == ("dclk", "cclk")
