import re

import numpy as np
import pytest

from lismon import sequenced, spice
from lismon.measure import MeasureError


def test_receiver_line_is_split_from_the_fixture():
    receiver, rest = sequenced.receiver_first("xbuf a b vddd 0 sg13g2_buf_1\nXDUT vdda 0 iin lismon\nc1 a 0 1p\n")
    assert receiver == "XDUT vdda 0 iin lismon"
    assert "xdut" not in rest.lower()
    assert "xbuf" in rest and "c1" in rest


@pytest.mark.parametrize("text", ["xbuf a b vddd 0 sg13g2_buf_1\n", "xdut a lismon\nxdut b lismon\n"])
def test_receiver_line_must_be_single(text):
    with pytest.raises(MeasureError):
        sequenced.receiver_first(text)


def test_sequenced_fixture_has_one_receiver():
    receiver, _ = sequenced.receiver_first(spice.bench_file("sequenced.spice"))
    assert receiver.split()[-1] == "lismon"


def wake_record(held=0.6012, ready=5e-6, stop=8e-6, vrbias=0.057):
    """A product wake: clamp falls at 2 us, ready rises at the given time, vout settles to held by 4 us."""
    time = np.linspace(0, stop, 8001)
    step = np.clip((time - 2e-6) / 2e-6, 0, 1)
    return {
        "axis": time,
        "v(clamp)": np.where(time < 2e-6, 1.2, 0.0),
        "v(ready)": np.where(time < ready, 0.0, 1.2),
        "v(vout)": 0.3 + (held - 0.3) * step,
        "vrbias": np.full(time.size, vrbias),
    }


@pytest.fixture
def typical(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_RES", "typ")


@pytest.mark.parametrize("held, error", [(0.6012, 1.2), (0.5988, -1.2), (0.6024, 2.4)])
def test_held_figures_of_a_known_wake(typical, held, error):
    figures = sequenced.held_figures(wake_record(held), 0.6, trimmed=0.6002)
    assert figures["held_v"] == pytest.approx(held)
    assert figures["held_error_mv"] == pytest.approx(error, abs=1e-6)
    assert figures["trim_to_wake_mv"] == pytest.approx((held - 0.6002) * 1e3, abs=1e-6)


def test_held_figures_fail_on_a_record_that_ends_early(typical):
    with pytest.raises(MeasureError):
        sequenced.held_figures(wake_record(stop=6e-6), 0.6, trimmed=0.6)


def test_held_figures_fail_without_ready(typical):
    with pytest.raises(MeasureError):
        sequenced.held_figures(wake_record(ready=9e-6), 0.6, trimmed=0.6)


def test_held_figures_fail_on_a_missing_trace(typical):
    record = wake_record()
    del record["v(vout)"]
    with pytest.raises(MeasureError):
        sequenced.held_figures(record, 0.6, trimmed=0.6)


def test_held_figures_fail_on_a_dead_bias(typical):
    with pytest.raises(MeasureError):
        sequenced.held_figures(wake_record(vrbias=0.001), 0.6, trimmed=0.6)


class Bench:
    vdd = 1.2


def full_scale_record(final=0.9, step=0.06, tau=0.3e-6, ready_delay=3.0e-6, long_hold=True):
    """The full-scale part of a wake record: vout decays by exp(-t/tau) onto final after each release,
    1.2 us after the wake edge; track falls 0.1 us before ready, which comes ready_delay after the wake."""
    time = np.arange(0, sequenced.FULL_SCALE_STOP + 1e-9, 2e-9)
    wake = np.zeros(time.size)
    ready = np.zeros(time.size)
    track = np.zeros(time.size)
    vout = np.full(time.size, 0.3)
    for begin, hold in ((sequenced.FULL_SCALE_START, ready_delay - 0.1e-6),
                        (sequenced.FULL_SCALE_LONG_START, 13.3e-6 if long_hold else None)):
        request = begin + sequenced.WAKE_DELAY
        release = request + 1.2e-6
        wake[time >= request] = 1.2
        end = begin + (sequenced.CYCLE_LENGTH if begin == sequenced.FULL_SCALE_START else sequenced.LONG_LENGTH)
        active = (time >= release) & (time < end)
        vout[active] = final + step * np.exp(-(time[active] - release) / tau)
        track[(time >= request + 0.5e-6) & (time < end)] = 1.2
        if hold is not None:
            track[(time >= request + hold) & (time < end)] = 0.0
            ready[(time >= request + hold + 0.1e-6) & (time < end)] = 1.2
        wake[time >= end] = 0.0
    return {"axis": time, "v(wake)": wake, "v(ready)": ready, "v(track)": track, "v(vout)": vout}


@pytest.mark.parametrize("ready_delay", [3.0e-6, 2.4e-6])
def test_full_scale_cycle_of_a_known_settling(ready_delay):
    final, step, tau = 0.9, 0.06, 0.3e-6
    figures = sequenced.full_scale_cycle(Bench(), full_scale_record(final, step, tau, ready_delay))
    settled = 1.2e-6 + tau * np.log(step / (0.005 * final))
    assert figures["final_v"] == pytest.approx(final, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(settled * 1e6, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx((ready_delay - settled) * 1e6, abs=0.01)
    hold = ready_delay - 0.1e-6 - 1.2e-6
    residue = step * np.exp(-(hold - 35e-9) / tau) * 1e3
    assert figures["settling_residue_mv"] == pytest.approx(residue, rel=0.1)


def test_full_scale_cycle_keeps_the_sign_of_an_undershoot():
    figures = sequenced.full_scale_cycle(Bench(), full_scale_record(step=-0.06, ready_delay=2.0e-6))
    assert figures["settling_residue_mv"] < -1


def test_full_scale_cycle_fails_without_a_hold_edge_in_the_long_cycle():
    with pytest.raises(MeasureError):
        sequenced.full_scale_cycle(Bench(), full_scale_record(long_hold=False))


def test_full_scale_cycle_fails_on_a_short_or_incomplete_record():
    record = full_scale_record()
    short = {name: values[record["axis"] < sequenced.FULL_SCALE_LONG_START] for name, values in record.items()}
    with pytest.raises(MeasureError):
        sequenced.full_scale_cycle(Bench(), short)
    del record["v(track)"]
    with pytest.raises(MeasureError):
        sequenced.full_scale_cycle(Bench(), record)


def test_wake_sources_follow_the_bench_timeline():
    text = sequenced.wake_sources(full_scale=True)
    assert f"{sequenced.FULL_SCALE_START + sequenced.WAKE_DELAY:.6g}" in text.split("vwake")[1].split("\n")[0]
    assert f"{sequenced.FULL_SCALE:g}" in text.split("ipd")[1].split("\n")[0]
    assert "6e-06" not in sequenced.wake_sources()


def test_static_fixture_has_the_product_drivers_in_line():
    text = sequenced.static_fixture()
    assert ".include" not in text
    assert ".subckt lismon_nand2" in text and ".subckt lismon_nor2" in text
    for control in ("enable", "clamp", "track", "preset"):
        assert re.search(rf"^x{control}_drive {control} {control}_n vddd 0 lismon_inv$", text, re.MULTILINE)


def test_static_fixture_needs_the_always_on_cells(monkeypatch):
    monkeypatch.setattr(spice, "bench_file", lambda name: "vdda vdda 0 {vdd}\n")
    with pytest.raises(MeasureError):
        sequenced.static_fixture()
