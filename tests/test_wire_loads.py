import csv
import pathlib
import re

import pytest

from sizing import wire_loads

ROOT = pathlib.Path(__file__).resolve().parents[1]

LAYERS = {name: (0.036, 40.0 + index, 0.2 - 0.01 * index) for index, name in enumerate(wire_loads.METALS)}
VIAS = {f"V{index}": 10.0 * index for index in range(1, 8)}


def table_rows():
    with wire_loads.TABLE.open() as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_device_area_folds_wide_devices_into_eight_fin_fingers():
    # 16 fins fold into two fingers of 8, plus a diffusion break and two fin rows
    expected = 3 * wire_loads.GATE_PITCH_UM * 10 * wire_loads.FIN_PITCH_UM
    assert wire_loads.device_area("N1 d g s b nmos_slvt l=20n nfin=16") == pytest.approx(expected)
    assert wire_loads.device_area("N1 d g s b nmos_slvt l=20n nfin=4 nf=3") == pytest.approx(
        4 * wire_loads.GATE_PITCH_UM * 6 * wire_loads.FIN_PITCH_UM)


def test_route_of_a_straight_net():
    wire = wire_loads.route([(0.0, 0.0), (10.0, 0.0)], "signal", LAYERS, VIAS)
    _, r_m4, c_m4 = LAYERS["M4"]
    assert wire["length_um"] == pytest.approx(10.0)
    assert wire["c_ff"] == pytest.approx(10.0 * c_m4)
    # two pins, each a V1 to V3 stack, and no bend
    assert wire["vias"] == 6
    assert wire["r_ohm"] == pytest.approx(10.0 * r_m4 + 2 * (10 + 20 + 30) + 40)


def test_route_splits_length_by_direction_and_counts_bends():
    wire = wire_loads.route([(0.0, 0.0), (4.0, 3.0)], "signal", LAYERS, VIAS)
    assert wire["length_um"] == pytest.approx(7.0)
    assert wire["c_ff"] == pytest.approx(4.0 * LAYERS["M4"][2] + 3.0 * LAYERS["M5"][2])
    assert wire["vias"] == 7


def test_clock_tracks_halve_resistance_and_double_capacitance():
    single = wire_loads.route([(0.0, 0.0), (30.0, 0.0)], "signal", LAYERS, VIAS)
    clock_layers = dict(LAYERS, M6=LAYERS["M4"], M7=LAYERS["M5"])
    double = wire_loads.route([(0.0, 0.0), (30.0, 0.0)], "clock", clock_layers, VIAS)
    assert double["c_ff"] == pytest.approx(2 * single["c_ff"])
    assert double["r_ohm"] < single["r_ohm"]


def test_spanning_tree_length_does_not_depend_on_pin_order():
    points = [(0.0, 0.0), (10.0, 0.0), (10.0, 5.0), (2.0, 8.0)]
    forward = wire_loads.route(points, "signal", LAYERS, VIAS)["length_um"]
    backward = wire_loads.route(points[::-1], "signal", LAYERS, VIAS)["length_um"]
    assert forward == pytest.approx(backward)
    # the tree never exceeds the chain through the pins in order
    assert forward <= 10 + 5 + 8 + 3


def test_resistance_follows_the_farthest_load_from_the_driver():
    points = [(0.0, 0.0), (1.0, 0.0), (21.0, 0.0)]
    near = wire_loads.route(points, "signal", LAYERS, VIAS, driver=0)
    middle = wire_loads.route(points, "signal", LAYERS, VIAS, driver=1)
    assert near["r_ohm"] > middle["r_ohm"]


def test_a_value_needs_a_number():
    assert wire_loads.value("{15f*cfac}") == pytest.approx(15e-15)
    assert wire_loads.value("{11.2meg/256*rfac}") == pytest.approx(11.2e6)
    with pytest.raises(ValueError):
        wire_loads.value("{cfac}")


def test_missing_kit_data_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(wire_loads, "SET_RC", tmp_path / "setRC.tcl")
    (tmp_path / "setRC.tcl").write_text("set_layer_rc -layer M2 -resistance 0.04 -capacitance 0.18\n")
    with pytest.raises(RuntimeError):
        wire_loads.read_layers()


def test_committed_table_and_include_are_the_generators():
    rows, _, _, layers = wire_loads.build()
    assert wire_loads.stale_files(rows, layers, ROOT / "build" / "wire_loads_test") == []


def test_every_tabled_net_is_loaded_in_its_netlist():
    rows = table_rows()
    assert rows
    texts = {cell: (ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("rx_slice",) + wire_loads.DETAILED}
    for row in rows:
        text, net = texts[row["block"]], row["net"]
        name = f"wire_{net}" if row["block"] == "rx_slice" else f"wire_{row['block']}_{net}"
        assert re.search(rf"^Cw_\S+ \S+ vss {{{name}\*cfac\*wlf", text, re.M), f"{row['block']}: {net} has no wire load"
        if row["resistive"] == "1":
            assert re.search(rf"^Rw_{net} \S+ \S+ {{wire_r_{net}\*rfac}}", text, re.M), f"{net} has no wire resistance"
    for cell, text in texts.items():
        used = set(re.findall(r"\{(wire_\w+?)\*", text))
        tabled = {f"wire_{r['net']}" if cell == "rx_slice" else f"wire_{cell}_{r['net']}"
                  for r in rows if r["block"] == cell}
        assert used - {f"wire_r_{r['net']}" for r in rows} <= tabled, f"{cell} uses loads the table lacks"
