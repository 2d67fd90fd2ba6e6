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
