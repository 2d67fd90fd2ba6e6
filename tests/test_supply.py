import json

import numpy as np
import pytest

from lismon import kit_cells, post
from lismon.kit_cells import KitCellError
from lismon.measure import MeasureError

HIGH = 0.6
PERIOD = 100e-9


def levels(time, edges, start_high=False):
    """A logic level that toggles at each edge, with 2 ns ramps."""
    level = np.full_like(time, 1.2 if start_high else 0.0)
    for index, edge in enumerate(edges):
        rising = (index % 2 == 0) != start_high
        ramp = np.clip((time - edge) / 2e-9, 0, 1)
        level = level + (1.2 * ramp if rising else -1.2 * ramp)
    return level


def sequence(after_analog=40e-9, discharged_analog=20e-9, discharged_logic=300e-9):
    """One run with known currents: discharged_analog and discharged_logic in Sleep after reset,
    20 uA and 2 uA while enabled, 30 nA and 300 nA in Ready, after_analog and 250 nA after the wake,
    and a 10 fC spike on vddd at every rising clk edge (100 nA averaged over whole periods). Both
    sleep currents before the wake are ten times higher until 0.5 us, and the whole run is finely
    stepped."""
    time = np.arange(0, 14e-6 + 0.5e-9, 1e-9)
    rising = np.arange(50e-9, 14e-6, PERIOD)
    clock_edges = np.sort(np.concatenate([rising, rising + 50e-9]))
    data = {
        "axis": time,
        "v(clk)": levels(time, clock_edges),
        "v(rst_n)": levels(time, [0.2e-6]),
        "v(wake)": levels(time, [3.0e-6, 10.9e-6]),
        "v(enable)": levels(time, [3.2e-6, 7.8e-6]),
        "v(preset)": levels(time, [4.2e-6, 7.8e-6], start_high=True),
        "v(track)": levels(time, [3.2e-6, 7.7e-6]),
        "v(ready)": levels(time, [7.8e-6, 11.1e-6]),
        "v(pacing)": np.ones_like(time),
        "vrbias": np.full_like(time, 0.05),
    }
    enabled = data["v(enable)"] > HIGH
    ready = data["v(ready)"] > HIGH
    before = time < data["axis"][np.argmax(data["v(wake)"] > HIGH)]
    early = np.where(time < 0.5e-6, 10, 1)
    sleep_analog = np.where(before, discharged_analog * early, after_analog)
    sleep_logic = np.where(before, discharged_logic * early, 250e-9)
    data["ianalog"] = np.where(enabled, 20e-6, np.where(ready, 30e-9, sleep_analog))
    spikes = np.zeros_like(time)
    for edge in rising:
        spikes += np.clip(10e-6 * (1 - np.abs(time - edge) / 1e-9), 0, None)
    data["ilogic"] = np.where(enabled, 2e-6, np.where(ready, 300e-9, sleep_logic)) + spikes
    return data


def report(data):
    current, resistor_voltage = post.supply_figures(data, HIGH)
    return post.supply_report(current), resistor_voltage


# time average

def test_time_average_weights_by_time():
    time = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(2e-9, 100e-9, 50)])
    current = np.where(time <= 1e-9, 1e-3, 10e-9)
    current[1000] = 1e-3
    expected = (1e-3 * 1e-9 + 10e-9 * 98e-9 + (1e-3 + 10e-9) / 2 * 1e-9) / 100e-9
    assert post.time_average(time, current, 0, 100e-9) == pytest.approx(expected, rel=1e-9)
    assert np.mean(current) > 10 * expected


def test_time_average_rejects_window_outside_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        post.time_average(time, np.ones(11), 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        post.time_average(time, np.ones(11), 0.5e-6, 0.5e-6)


# supply figures

def test_supply_figures_of_known_sequence():
    figures, resistor_voltage = report(sequence())
    assert figures["iactive_ua"] == pytest.approx(22.1, rel=1e-3)
    assert figures["iactive_vddd_ua"] == pytest.approx(2.1, rel=1e-3)
    assert figures["iactive_vdda_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["idischarged_vdda_na"] == pytest.approx(20.0, rel=1e-3)
    assert figures["idischarged_vddd_na"] == pytest.approx(400.0, rel=1e-3)
    assert figures["iready_vdda_na"] == pytest.approx(30.0, rel=1e-3)
    assert figures["iready_vddd_na"] == pytest.approx(400.0, rel=1e-3)
    assert figures["iafter_vdda_na"] == pytest.approx(40.0, rel=1e-3)
    assert figures["iafter_vddd_na"] == pytest.approx(350.0, rel=1e-3)
    assert figures["idischarged_na"] == pytest.approx(420.0, rel=1e-3)
    assert figures["iready_na"] == pytest.approx(430.0, rel=1e-3)
    assert figures["iafter_na"] == pytest.approx(390.0, rel=1e-3)
    assert figures["isleep_na"] == pytest.approx(430.0, rel=1e-3)
    assert figures["isleep_vdda_na"] == pytest.approx(30.0, rel=1e-3)
    assert figures["isleep_vddd_na"] == pytest.approx(400.0, rel=1e-3)
    assert resistor_voltage == pytest.approx(0.05)


def test_active_window_is_the_end_of_settle():
    data = sequence()
    # a 1 uA step on vddd early in Settle must not reach the figure
    early_settle = (data["axis"] > 4.3e-6) & (data["axis"] < 6.5e-6)
    data["ilogic"] = data["ilogic"] + np.where(early_settle, 1e-6, 0)
    figures, _ = report(data)
    assert figures["iactive_vddd_ua"] == pytest.approx(2.1, rel=1e-3)
    data["v(preset)"] = levels(data["axis"], [7.3e-6, 7.8e-6], start_high=True)
    with pytest.raises(MeasureError):
        report(data)


def test_supply_figures_take_the_worst_sleep_window_in_every_order():
    figures, _ = report(sequence(after_analog=200e-9))
    assert figures["isleep_na"] == pytest.approx(550.0, rel=1e-3)
    assert figures["isleep_vddd_na"] == pytest.approx(350.0, rel=1e-3)
    figures, _ = report(sequence(after_analog=10e-9))
    assert figures["isleep_na"] == pytest.approx(430.0, rel=1e-3)
    assert figures["iafter_na"] == pytest.approx(360.0, rel=1e-3)
    figures, _ = report(sequence(discharged_analog=100e-9))
    assert figures["isleep_na"] == pytest.approx(500.0, rel=1e-3)
    assert figures["isleep_vdda_na"] == pytest.approx(100.0, rel=1e-3)
    figures, _ = report(sequence(discharged_logic=1e-9))
    assert figures["isleep_na"] == pytest.approx(430.0, rel=1e-3)
    assert figures["idischarged_na"] == pytest.approx(121.0, rel=1e-3)


def test_supply_figures_need_a_return_to_sleep():
    data = sequence()
    data["v(ready)"] = levels(data["axis"], [7.8e-6])
    with pytest.raises(MeasureError):
        post.supply_figures(data, HIGH)


def test_supply_figures_need_the_amplifier_on_in_settle():
    data = sequence()
    data["v(enable)"] = levels(data["axis"], [3.2e-6, 6.4e-6])
    with pytest.raises(MeasureError):
        post.supply_figures(data, HIGH)


def test_supply_figures_need_sleep_before_the_wake():
    data = sequence()
    data["v(preset)"] = levels(data["axis"], [2.0e-6, 2.2e-6, 4.2e-6, 7.8e-6], start_high=True)
    with pytest.raises(MeasureError):
        post.supply_figures(data, HIGH)


def test_supply_figures_reject_a_short_window():
    data = sequence()
    data["v(wake)"] = levels(data["axis"], [3.0e-6, 9.6e-6])
    with pytest.raises(MeasureError):
        post.supply_figures(data, HIGH)
    data = sequence()
    data["v(wake)"] = levels(data["axis"], [2.2e-6, 10.9e-6])
    with pytest.raises(MeasureError):
        post.supply_figures(data, HIGH)


def test_supply_figures_reject_switching_in_a_coarse_stretch():
    data = sequence()
    data["v(pacing)"] = np.where((data["axis"] > 7.75e-6) & (data["axis"] < 7.85e-6), 0.0, 1.0)
    with pytest.raises(MeasureError):
        post.supply_figures(data, HIGH)
    data = sequence()
    data["v(pacing)"] = np.where((data["axis"] > 7.75e-6) & (data["axis"] < 7.85e-6), 0.5, 1.0)
    post.supply_figures(data, HIGH)
    data = sequence()
    data["v(pacing)"] = np.where((data["axis"] > 0.19e-6) & (data["axis"] < 0.21e-6), 0.0, 1.0)
    with pytest.raises(MeasureError):
        post.supply_figures(data, HIGH)


def test_supply_ramp_before_reset_is_no_switching_event():
    data = sequence()
    ramp = np.clip(data["axis"] / 100e-9, 0, 1)
    data["v(preset)"] = data["v(preset)"] * ramp
    data["v(pacing)"] = np.where(data["axis"] < 0.15e-6, 0.0, 1.0)
    figures, _ = report(data)
    assert figures["idischarged_na"] == pytest.approx(420.0, rel=1e-3)


def test_supply_figures_need_a_finely_stepped_active_window():
    data = sequence()
    data["v(pacing)"] = np.where((data["axis"] > 7.3e-6) & (data["axis"] < 7.4e-6), 0.5, 1.0)
    with pytest.raises(MeasureError):
        post.supply_figures(data, HIGH)


def test_supply_without_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    with pytest.raises(MeasureError):
        post.supply()
    (tmp_path / "supply.raw").write_bytes(b"Title: garbled\nNo. Points: 10\n\x00\x01")
    with pytest.raises(MeasureError):
        post.supply()


# kit cells

KIT_VERILOG = """
`timescale 1ns/10ps
module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
	specify
		ifnone
			(posedge A => (Y : A)) = (0.0,0.0);
		(A => Y) = (0.0,0.0);
	endspecify
endmodule

module sg13g2_or2_1 (X, A, B);
	output X;
	input A, B;
	or (X, A, B);
endmodule
"""

PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
        "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}


def netlist(connections=None):
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]},
                  "rst_n": {"direction": "input", "bits": [3]},
                  "q": {"direction": "output", "bits": [4]}},
        "cells": {"$flop": {"type": "sg13g2_dfrbpq_1",
                            "connections": connections or {"Q": [4], "CLK": [2], "D": [5], "RESET_B": [3]}},
                  "$inverter": {"type": "sg13g2_inv_1", "connections": {"Y": [5], "A": [4]}}},
        "netnames": {"q": {"hide_name": 0, "bits": [4]}, "state": {"hide_name": 0, "bits": [4, 5]},
                     "$abc$1": {"hide_name": 1, "bits": [5]}},
    }}}


def test_verilog_models_keep_the_named_cells_without_ifnone():
    text = kit_cells.verilog_models(["sg13g2_inv_1"], KIT_VERILOG)
    assert "module sg13g2_inv_1 (Y, A);" in text
    assert "sg13g2_or2_1" not in text
    assert "ifnone" not in text
    assert "(A => Y) = (0.0,0.0);" in text


def test_verilog_models_reject_an_unknown_cell():
    with pytest.raises(KitCellError):
        kit_cells.verilog_models(["sg13g2_nokit_1"], KIT_VERILOG)


def test_instantiated_cells_of_a_source():
    source = "    sg13g2_or2_1 clock_gate (\n        .X(gated_clk),\n"
    assert kit_cells.instantiated_cells(source) == ["sg13g2_or2_1"]


SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 q
*2 state\\[1\\]
*PORTS
q O
*D_NET *1 0.002
*END
*D_NET *2 0.0005
*END
"""


def test_spef_capacitance_of_each_net():
    assert kit_cells.spef_capacitance(SPEF) == pytest.approx({"q": 2e-15, "state[1]": 0.5e-15})


def test_spef_capacitance_rejects_garbled_files():
    with pytest.raises(KitCellError):
        kit_cells.spef_capacitance(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(KitCellError):
        kit_cells.spef_capacitance(SPEF.replace("*2 state", "*3 state"))
    with pytest.raises(KitCellError):
        kit_cells.spef_capacitance(SPEF.replace("0.0005", "lots"))
    with pytest.raises(KitCellError):
        kit_cells.spef_capacitance("*C_UNIT 1 PF\n")


def test_spice_subcircuit_follows_the_given_ports_and_the_kit_pin_order():
    lines = kit_cells.spice_subcircuit(netlist(), "top", PINS, "top.json", ["q", "clk", "rst_n"],
                                       {"q": 2e-15}).splitlines()
    assert lines[1] == ".subckt top q clk rst_n vdd vss"
    assert "x2 state_1 q vdd vss sg13g2_inv_1" in lines
    assert "x1 q clk state_1 rst_n vdd vss sg13g2_dfrbpq_1" in lines
    assert "xcw_q q vss cparasitic c=2f" in lines
    assert lines[-1] == ".ends top"


def test_spice_names_never_start_with_a_digit():
    assert kit_cells.spice_name("_01_") == "n01"
    assert kit_cells.spice_name("reset_sync[1]") == "reset_sync_1"


def test_spice_subcircuit_rejects_constants_unknown_cells_ports_and_nets():
    ports = ["clk", "rst_n", "q"]
    with pytest.raises(KitCellError):
        kit_cells.spice_subcircuit(netlist({"Q": [4], "CLK": [2], "D": ["1"], "RESET_B": [3]}),
                                   "top", PINS, "top.json", ports, {})
    with pytest.raises(KitCellError):
        kit_cells.spice_subcircuit(netlist(), "top", {"sg13g2_inv_1": PINS["sg13g2_inv_1"]}, "top.json", ports, {})
    with pytest.raises(KitCellError):
        kit_cells.spice_subcircuit(netlist(), "other", PINS, "top.json", ports, {})
    with pytest.raises(KitCellError):
        kit_cells.spice_subcircuit(netlist(), "top", PINS, "top.json", ["clk", "q"], {})
    with pytest.raises(KitCellError):
        kit_cells.spice_subcircuit(netlist(), "top", PINS, "top.json", ports, {"nowhere": 1e-15})


def test_spice_pins_need_subcircuits():
    assert kit_cells.spice_pins(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n") == {
        "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
    with pytest.raises(KitCellError):
        kit_cells.spice_pins("* nothing here\n")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "top.json"
    garbled.write_text(json.dumps(netlist())[:40])
    spef = tmp_path / "top.spef"
    spef.write_text(SPEF)
    command = ["kit_cells", "spice", str(garbled), str(spef), "top", "clk,rst_n,q", str(tmp_path / "out.spice")]
    assert kit_cells.main(command) == 1
    assert not (tmp_path / "out.spice").exists()


def test_open_output_of_a_dummy_load_gets_a_node_of_its_own():
    module = netlist()
    module["modules"]["top"]["cells"]["$load"] = {"type": "sg13g2_inv_1", "connections": {"A": [2]}}
    lines = kit_cells.spice_subcircuit(module, "top", PINS, "top.json", ["q", "clk", "rst_n"], {}).splitlines()
    assert "x3 open_3_Y clk vdd vss sg13g2_inv_1" in lines


def test_open_input_is_refused():
    module = netlist()
    module["modules"]["top"]["cells"]["$load"] = {"type": "sg13g2_inv_1", "connections": {"Y": [6]}}
    with pytest.raises(KitCellError):
        kit_cells.spice_subcircuit(module, "top", PINS, "top.json", ["q", "clk", "rst_n"], {})
