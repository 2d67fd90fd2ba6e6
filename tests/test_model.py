import math
import re
from pathlib import Path

import numpy as np
import pytest

from lismon import measure, model, records
from lismon.measure import MeasureError

CASES = Path(__file__).parent / "cases"

AMPLIFIER = {"gm1": 22e-6, "g1": 0.35e-6, "c1": 0.45e-12, "gm2": 300e-6, "g2": 11e-6, "c2": 0.5e-12,
             "rc": 85e3, "cc": 0.8e-12}
LOAD = 1 / 100e3


# amplifier fit

def amplifier_nodes(frequency, values, vn, inject):
    """Node voltages of the two-stage amplifier with a resistive load, solved at each frequency."""
    first, out = [], []
    for omega in 2 * np.pi * np.asarray(frequency):
        miller = 1 / (values["rc"] + 1 / (1j * omega * values["cc"]))
        matrix = np.array([
            [values["g1"] + 1j * omega * values["c1"] + miller, -miller],
            [values["gm2"] - miller, values["g2"] + 1j * omega * values["c2"] + miller + LOAD],
        ])
        solution = np.linalg.solve(matrix, [values["gm1"] * vn, inject])
        first.append(solution[0])
        out.append(solution[1])
    first, out = np.array(first), np.array(out)
    count = len(frequency)
    return {"vp": np.zeros(count, complex), "vn": np.full(count, vn, complex), "first": first, "out": out,
            "load": out * LOAD, "inject": np.full(count, inject, complex)}


def fitted(values):
    frequency = np.logspace(3, 7, 40)
    experiments = [amplifier_nodes(frequency, values, 1.0, 0.0), amplifier_nodes(frequency, values, 0.0, 1.0)]
    return model.two_stage(frequency, experiments, values["rc"], values["cc"])


def test_two_stage_recovers_the_amplifier():
    result = fitted(AMPLIFIER)
    for name in ("gm1", "g1", "c1", "gm2", "g2", "c2"):
        assert result[name] == pytest.approx(AMPLIFIER[name], rel=0.01), name


def test_two_stage_follows_a_doubled_transconductance():
    doubled = {**AMPLIFIER, "gm1": 2 * AMPLIFIER["gm1"]}
    assert fitted(doubled)["gm1"] / fitted(AMPLIFIER)["gm1"] == pytest.approx(2, rel=0.01)


def test_two_stage_rejects_an_inverted_input():
    frequency = np.logspace(3, 7, 40)
    experiments = [amplifier_nodes(frequency, AMPLIFIER, 1.0, 0.0), amplifier_nodes(frequency, AMPLIFIER, 0.0, 1.0)]
    experiments[0]["vn"], experiments[0]["vp"] = experiments[0]["vp"], experiments[0]["vn"]
    with pytest.raises(MeasureError):
        model.two_stage(frequency, experiments, AMPLIFIER["rc"], AMPLIFIER["cc"])


def test_two_stage_needs_every_trace():
    frequency = np.logspace(3, 7, 40)
    experiment = amplifier_nodes(frequency, AMPLIFIER, 1.0, 0.0)
    del experiment["first"]
    with pytest.raises(MeasureError):
        model.two_stage(frequency, [experiment], AMPLIFIER["rc"], AMPLIFIER["cc"])


def test_two_stage_rejects_a_truncated_trace():
    frequency = np.logspace(3, 7, 40)
    experiment = amplifier_nodes(frequency, AMPLIFIER, 1.0, 0.0)
    experiment["out"] = experiment["out"][:-3]
    with pytest.raises(MeasureError):
        model.two_stage(frequency, [experiment], AMPLIFIER["rc"], AMPLIFIER["cc"])


# start-up and slew

def test_start_time_constant_of_an_exponential():
    time = np.linspace(0, 5e-6, 50001)
    tau = 0.1e-6
    rise = np.where(time > 1e-6, 0.057 * (1 - np.exp(-(time - 1e-6) / tau)), 0.0)
    assert model.start_time_constant(time, rise, 1e-6, 0.057, 5e-6) == pytest.approx(tau, rel=0.01)


def test_start_time_constant_needs_a_positive_final():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(MeasureError):
        model.start_time_constant(time, np.zeros_like(time), 1e-6, 0.0, 5e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_rate_of_a_ramp(sign):
    time = np.linspace(0, 2e-6, 20001)
    slope = sign * 2.5e6
    ramp = 0.6 + np.clip(slope * (time - 0.5e-6), min(0, sign * 0.2), max(0, sign * 0.2))
    assert model.slew_rate(time, ramp, 0.5e-6, 0.6, 0.6 + sign * 0.2) == pytest.approx(slope, rel=0.01)


def test_slew_rate_rejects_a_step_that_never_arrives():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        model.slew_rate(time, np.full_like(time, 0.6), 0.5e-6, 0.6, 0.8)


# nonlinearity

def test_best_fit_nonlinearity_of_a_parabola():
    currents = np.linspace(0, 6e-6, 601)
    values = 0.3 + 0.1 * (currents / 6e-6) ** 2
    # the least-squares line of x squared on [0, 1] is x - 1/6, so the largest error is 1/6 of the span
    assert measure.best_fit_nonlinearity_pct(currents, values) == pytest.approx(100 / 6, rel=0.01)


def test_best_fit_is_below_end_point_for_a_bow():
    from lismon import measure

    currents = np.linspace(0, 6e-6, 61)
    values = 0.3 + 1e5 * currents + 1e-3 * np.sin(np.pi * currents / 6e-6)
    end_point = measure.nonlinearity_pct(currents, values)
    best_fit = measure.best_fit_nonlinearity_pct(currents, values)
    assert end_point == pytest.approx(100 * 1e-3 / 0.6, rel=0.01)
    assert best_fit < 0.7 * end_point


def test_best_fit_ignores_the_order_of_points():
    currents = np.linspace(0, 6e-6, 61)
    values = 0.3 + 0.1 * (currents / 6e-6) ** 2
    order = np.random.default_rng(1).permutation(len(currents))
    assert measure.best_fit_nonlinearity_pct(currents[order], values[order]) == pytest.approx(
        measure.best_fit_nonlinearity_pct(currents, values))


@pytest.mark.parametrize("values", [[0.3, 0.6], [0.3, float("nan"), 0.9], [0.3, 0.3, 0.3]])
def test_best_fit_rejects_bad_points(values):
    with pytest.raises(MeasureError):
        measure.best_fit_nonlinearity_pct(np.linspace(0, 6e-6, len(values)), values)


# agreement

def test_settle_error_in_both_orders():
    assert model.settle_error_pct(3.1, 2.9) == pytest.approx(100 * 0.2 / 2.9)
    assert model.settle_error_pct(2.9, 3.1) == pytest.approx(100 * 0.2 / 3.1)


def test_settle_error_needs_a_transistor_figure():
    with pytest.raises(MeasureError):
        model.settle_error_pct(2.9, 0.0)
    with pytest.raises(MeasureError):
        model.settle_error_pct(float("nan"), 2.9)


# netlist reading

def test_miller_devices_from_an_extracted_core():
    text = (CASES / "core_miller.spice").read_text()
    capacitor, resistor = model.miller_devices(text)
    assert capacitor == "cap_cmim l=23u w=23u"
    assert resistor == "rhigh l=26u w=0.5u b=0"


def test_miller_devices_from_the_schematic():
    text = (Path(__file__).parent.parent / "cells" / "lismon_ota.spice").read_text()
    capacitor, resistor = model.miller_devices(text)
    assert capacitor.startswith("cap_cmim ")
    assert resistor.startswith("rhigh ")


def test_miller_devices_missing_from_a_garbled_core():
    text = (CASES / "core_miller.spice").read_text().replace("xota_ccmid", "xota_c")
    with pytest.raises(MeasureError):
        model.miller_devices(text)


def test_model_card_lists_every_parameter():
    card = model.model_card({"gm1": 22e-6, "cf": 4e-12})
    assert card == ".model lismon_fit lismon_va gm1=2.2e-05 cf=4e-12"


# wake figures of the model

def model_cycle(tau, ready_at=4.8e-6, hold_at=4.7e-6):
    time = np.linspace(0, 9e-6, 90001)
    wake = np.where(time > 0.5e-6, 1.2, 0.0)
    ready = np.where(time > ready_at, 1.2, 0.0)
    vout = 0.3 + 0.3 * np.where(time > 1.5e-6, 1 - np.exp(-(np.minimum(time, hold_at) - 1.5e-6) / tau), 0.0)
    return time, wake, ready, vout


def test_bounded_wake_figures_of_a_settled_output():
    time, wake, ready, vout = model_cycle(0.4e-6)
    figures = model.bounded_wake_figures(time, wake, ready, vout, 0.6, 1.2)
    # the band is 3 mV, 1% of the 0.3 V step, so settling takes tau ln(100) after the release at 1.5 us
    assert figures["settle_us"] == pytest.approx(1.0 + 0.4 * math.log(100), rel=0.01)
    assert figures["ready_margin_us"] == pytest.approx(4.3 - 1.0 - 0.4 * math.log(100), rel=0.01)
    assert figures["settled"] == 1


def test_bounded_wake_figures_of_a_held_unsettled_output():
    time, wake, ready, vout = model_cycle(2.4e-6)
    figures = model.bounded_wake_figures(time, wake, ready, vout, 0.6, 1.2)
    assert figures["settled"] == 0
    assert figures["ready_margin_us"] == pytest.approx(-2.0)
    assert figures["settle_us"] == pytest.approx(6.3)


def test_bounded_wake_figures_need_the_whole_window():
    time, wake, ready, vout = model_cycle(0.4e-6, ready_at=8e-6)
    with pytest.raises(MeasureError):
        model.bounded_wake_figures(time, wake, ready, vout, 0.6, 1.2)


# records

def model_run(tmp_path, text):
    folder = tmp_path / "model_tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    (tmp_path / "model_tt" / "spice").mkdir()
    (tmp_path / "model_tt" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def test_records_read_the_printed_parameters(tmp_path):
    from lismon import records

    run = records.Run("tt", model_run(tmp_path, (CASES / "model_command.log").read_text()))
    assert run.code == 25
    assert run.vdd == 1.2
    assert run.values["cf"] == pytest.approx(3.99559e-12)
    assert run.values["r_park"] == pytest.approx(1440.96)
    assert set(run.values) == set(records.PARAMETERS)


def test_records_refuse_a_missing_parameter(tmp_path):
    from lismon import records

    text = "\n".join(line for line in (CASES / "model_command.log").read_text().splitlines()
                     if not line.startswith("model_cf "))
    with pytest.raises(MeasureError):
        records.Run("tt", model_run(tmp_path, text))


def test_records_refuse_a_garbled_parameter(tmp_path):
    from lismon import records

    text = (CASES / "model_command.log").read_text().replace("model_cf = 3.99559e-12", "model_cf = 3.99x")
    with pytest.raises(MeasureError):
        records.Run("tt", model_run(tmp_path, text))


FIXTURE = "vclk clk 0 pulse(0 {vddd} 50n 2n 2n 48n 100n)\n"


def counts_rtl(start, settle):
    return (f"parameter int START_CYCLES = {start},\n"
            f"parameter int SETTLE_CYCLES = {settle}\n")


@pytest.mark.parametrize("start, settle, first", [(7, 18, 3.35e-6), (10, 35, 5.35e-6)])
def test_record_pacing_follows_the_ready_edge(start, settle, first):
    edges = records.ready_edges(FIXTURE, counts_rtl(start, settle))
    assert len(edges) == len(records.CURRENTS)
    assert edges[0] == pytest.approx(first)
    assert np.diff(edges) == pytest.approx(records.PERIOD)


def test_record_pacing_needs_the_clock_source_and_the_counts():
    with pytest.raises(MeasureError):
        records.ready_edges(FIXTURE.replace("pulse", "pwl"), counts_rtl(7, 18))
    with pytest.raises(MeasureError):
        records.ready_edges(FIXTURE, "parameter int START_CYCLES = 7\n")


def test_record_pacing_combs_each_edge_finely():
    text = records.pacing_source([1e-6, 2e-6])
    times = [float(value[:-1]) * 1e-9 for value in re.findall(r"(\d+\.\d+n) 0", text)]
    assert len(times) == 2 * (round(records.PACING_LENGTH / records.PACING_SPACING) + 1)
    assert times[1] - times[0] == pytest.approx(records.PACING_SPACING)
    assert max(times) == pytest.approx(2e-6 + records.PACING_LENGTH)
    with pytest.raises(MeasureError):
        records.pacing_source([1e-6, 1e-6 + records.PACING_LENGTH / 2])


def test_record_rates_reach_one_wake_a_period():
    from lismon import records

    rates = records.rates()
    assert rates[0] == pytest.approx(1.0)
    assert rates[-1] == pytest.approx(1 / records.PERIOD)
    assert np.all(np.diff(rates) > 0)


# sequencer charge of a wake

def supply_trace(current, awake):
    """A 1 V wake at 1 us, ready at 1 us plus awake, and the logic current stepping with the wake."""
    time = np.linspace(0, 10e-6, 10001)
    ready_at = 1e-6 + awake
    return {"axis": time, "v(wake)": np.where(time >= 1e-6, 1.0, 0.0),
            "v(ready)": np.where(time >= ready_at, 1.0, 0.0),
            "ilogic": np.where((time >= 1e-6) & (time < ready_at), current, 10e-9)}


@pytest.mark.parametrize("current, awake", [(5e-6, 4.8e-6), (10e-6, 2.4e-6)])
def test_sequencer_charge_of_a_step(current, awake):
    charge = records.sequencer_charge(supply_trace(current, awake), 10e-9)
    assert charge == pytest.approx((current - 10e-9) * awake, rel=0.01)


def test_sequencer_charge_needs_a_second_after_ready():
    data = supply_trace(5e-6, 8.5e-6)
    with pytest.raises(MeasureError):
        records.sequencer_charge(data, 10e-9)


def test_sequencer_charge_rejects_a_supply_run_without_its_files(tmp_path):
    with pytest.raises(MeasureError):
        records.SupplyRun("tt", tmp_path)
