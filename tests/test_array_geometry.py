import importlib.util

import pytest


def script():
    spec = importlib.util.spec_from_file_location("array_geometry", "scripts/array_geometry.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


geometry = script()


def gate(unit, x, y, fraction=1.0):
    return (unit, x, y, 6.4, 28.92 * fraction, 4 * fraction)


def symmetric_array():
    """Every unit in common centroid about (100, 100), as the drawn array places them."""
    gates = []
    for index, unit in enumerate(list(range(15)) + [19]):
        a, b = 10.2 * (index % 7 + 0.5), 32.0 * (index // 7 + 1)
        gates += [gate(unit, 100 + sx * a, 100 + sy * b) for sx, sy in ((1, 1), (-1, 1), (-1, -1), (1, -1))]
    gates += [gate(15, 125.5, 100), gate(15, 74.5, 100), gate(16, 115.3, 100, 0.5), gate(16, 84.7, 100, 0.5)]
    gates += [gate(17, 105.1, 100, 0.5), gate(18, 94.9, 100, 0.25)]
    return gates


def moved(gates, unit, dx, dy):
    return [(u, x + dx, y + dy, *rest) if u == unit else (u, x, y, *rest) for u, x, y, *rest in gates]


def test_a_displaced_unit_gives_its_known_error():
    gates = symmetric_array()
    centre, reach = geometry.centre_and_reach(gates)
    shifted = moved(gates, 3, 100.0, 0.0)
    errors = geometry.unit_errors(shifted, centre, reach, 0, "linear")
    # 16 LSB at 0.1 mm from the centre under 1 %/mm
    assert errors[3] == pytest.approx(16 * 0.01 * 0.1, rel=1e-12)
    assert errors[5] == pytest.approx(0, abs=1e-15)
    assert geometry.unit_errors(shifted, centre, reach, 90, "linear")[3] == pytest.approx(0, abs=1e-15)


def test_quadratic_gradient_has_the_linear_slope_at_the_edge():
    centre, reach = (0.0, 0.0), (200.0, 100.0)
    far = [(0, 200.0, 0.0, 1e-9, 1e-9, 1.0)]
    near = [(0, 199.0, 0.0, 1e-9, 1e-9, 1.0)]
    slope = (geometry.unit_errors(far, centre, reach, 0, "quadratic")[0]
             - geometry.unit_errors(near, centre, reach, 0, "quadratic")[0]) / 1e-3
    assert slope == pytest.approx(0.01, rel=1e-2)


def test_inl_of_one_unit_error_is_known():
    # C0 turns on first, at code 16: INL is largest there, 0.016 x 239 of 255.016
    assert geometry.worst_inl({0: 0.016}) == pytest.approx(0.016 * 239 / 255.016, rel=1e-9)
    assert geometry.worst_inl({}) == pytest.approx(0, abs=1e-12)


def test_binary_bits_drive_their_units():
    currents = geometry.code_currents({15: 0.5, 18: 0.25})
    assert currents[8] == pytest.approx(8.5)
    assert currents[1] == pytest.approx(1.25)
    assert currents[255] == pytest.approx(255.75)


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_worst_centroid_in_both_orders(first, second):
    gates = moved(moved(symmetric_array(), first, 4.0, 0.0), second, 0.0, 2.0)
    figures = geometry.report(gates)
    # four gates moved together carry the centroid with them
    assert figures["centroid_offset_um"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0, 7), (7, 0)])
def test_worst_inl_in_both_orders(first, second):
    gates = moved(moved(symmetric_array(), first, 60.0, 0.0), second, 0.0, 20.0)
    centre, reach = geometry.centre_and_reach(gates)
    figures = geometry.report(gates)
    worst = max(geometry.worst_inl(geometry.unit_errors(gates, centre, reach, angle, kind))
                for kind in ("linear", "quadratic") for angle in geometry.DIRECTIONS)
    assert figures["gradient_inl_lsb"] == pytest.approx(worst, rel=1e-12)
    assert figures["gradient_inl_lsb"] > 0.0008


def test_missing_unit_fails():
    gates = [g for g in symmetric_array() if g[0] != 17]
    with pytest.raises(geometry.GeometryError):
        geometry.check_weights(gates)


def test_missing_gds_fails(tmp_path, capsys):
    assert geometry.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout at all" * 10)
    assert geometry.main([str(path)]) == 1
    assert capsys.readouterr().out.startswith("error:")


def netlist(lines):
    return ".subckt unit_array AVDD VSS MASTER FCAS C0\n" + "\n".join(lines) + "\n.ends\n"


def test_netlist_weights_follow_the_c_port(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(netlist([
        "X0 d1_a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=28.92 l=6.4",
        "X1 d1_a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=14.46 l=6.4",
        "X2 C0 FCAS d1_a d1_a sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=40 l=2",
        "X3 AVDD AVDD AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=28.92 l=6.4",
    ]))
    weights, count = geometry.netlist_weights(path)
    assert count == 2
    assert weights == {0: pytest.approx(6.0)}


def test_netlist_with_an_orphan_drain_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(netlist(["X0 d1_b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4"]))
    with pytest.raises(geometry.GeometryError):
        geometry.netlist_weights(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(geometry.GeometryError):
        geometry.netlist_weights(tmp_path / "absent.spice")


def test_netlist_that_differs_from_the_gds_fails(tmp_path):
    gates = symmetric_array()
    path = tmp_path / "array.spice"
    lines = []
    for number, (unit, *_, weight) in enumerate(gates):
        lines.append(f"X{number} d1_{unit} MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w={28.92 * weight / 4:g} l=6.4")
    for unit in geometry.WEIGHTS:
        lines.append(f"Y{unit} C{unit} FCAS d1_{unit} d1_{unit} sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2")
    path.write_text(netlist([line.replace("Y", "X", 1) for line in lines]))
    geometry.match_netlist(gates, path)
    path.write_text(netlist([line.replace("Y", "X", 1) for line in lines[1:]]))
    with pytest.raises(geometry.GeometryError):
        geometry.match_netlist(gates, path)
