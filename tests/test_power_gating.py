import numpy as np
import pytest

from characterisation import power_gating
from lismon.measure import MeasureError

GATES = """.subckt lismon_power_gates clk rail vddd vssa
xrail_sense rail_n rail vddd vssa lismon_inv
xclock_gate clk_n clk run_n vddd vssa lismon_nor2
.ends lismon_power_gates
"""


def test_each_gate_gets_its_own_meter_and_the_rail_is_vddd_seq():
    names, lines = power_gating.metered_gates(power_gating.gates_body(GATES))
    assert names == ["rail_sense", "clock_gate"]
    assert "xrail_sense rail_n vddd_seq vdd_rail_sense 0 lismon_inv" in lines
    assert "vm_clock_gate vddd vdd_clock_gate 0" in lines


@pytest.mark.parametrize("text", ["", GATES.replace("vddd vssa lismon_inv", "vdd vss lismon_inv"),
                                  GATES.replace("xrail_sense", "*").replace("xclock_gate", "*")])
def test_garbled_gates_fail(text):
    with pytest.raises(MeasureError):
        power_gating.metered_gates(power_gating.gates_body(text))


def record(first, second):
    time = np.linspace(0, 1e-6, 1001)
    return {"axis": time, "i(vm_a)": np.where(time < 0.5e-6, first, second), "i(vm_b)": np.full(time.size, 2e-9),
            "i(vmh)": np.full(time.size, 1e-9), "v(vddd_seq)": np.zeros(time.size), "v(ready)": np.ones(time.size)}


@pytest.mark.parametrize("first, second", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_window_mean_is_the_average_current(first, second):
    values = power_gating.window_currents(record(first, second), ["a", "b"], 0.0, 1e-6)
    assert values["a"] == pytest.approx(2e-9, rel=0.01)
    assert values["b"] == pytest.approx(2e-9, rel=1e-6)
    assert values["h"] == pytest.approx(1e-9, rel=1e-6)
    late = power_gating.window_currents(record(first, second), ["a"], 0.6e-6, 1e-6)
    assert late["a"] == pytest.approx(second, rel=1e-6)


def test_empty_window_fails():
    with pytest.raises(MeasureError):
        power_gating.window_currents(record(1e-9, 1e-9), ["a"], 2e-6, 3e-6)


def test_wake_edges_too_close_fail():
    text = power_gating.wake_source([1e-6, 1.01e-6])
    assert text.startswith("vwake wake_src 0 pwl(")
    with pytest.raises(MeasureError):
        power_gating.wake_source([1e-6, 1e-6])
