import re

import numpy as np
import pytest

from lismon import clock, post


def level_at(corners, time):
    for (start, low), (stop, high) in zip(corners, corners[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    raise AssertionError(f"no corner around {time}")


RTL_HEAD = """module lismon_seq #(
    parameter int START_CYCLES  = 10,
    parameter int SETTLE_CYCLES = 35
) (
"""


def test_counts_come_from_the_rtl_defaults():
    assert clock.counts(RTL_HEAD) == (10, 35)
    assert clock.counts(RTL_HEAD.replace("= 10", "= 5").replace("= 35", "= 15")) == (5, 15)
    with pytest.raises(ValueError):
        clock.counts(RTL_HEAD.replace("SETTLE_CYCLES = 35", "SETTLE_CYCLES"))


def test_timeline_paces_the_end_of_settle_finely():
    for start_cycles, settle_cycles in ((10, 35), (5, 15)):
        plan = clock.timeline(start_cycles, settle_cycles)
        hold = plan["wake_rise"] + (clock.SYNC_CYCLES + start_cycles + settle_cycles) * clock.PERIOD
        for time in np.arange(hold - clock.ACTIVE_SPAN, hold, 10e-9):
            assert clock.pacing_at(plan["stretches"], time) == "fine"
        assert clock.pacing_at(plan["stretches"], plan["wake_rise"] - 50e-9) == "fine"
        assert clock.pacing_at(plan["stretches"], plan["wake_rise"] + (clock.POWER_UP_CYCLES + 1) * clock.PERIOD) == "medium"
        assert clock.pacing_at(plan["stretches"], (plan["wake_rise"] + clock.RESET_RELEASE) / 2 + 0.3e-6) == "coarse"
        assert plan["wake_fall"] - hold > post.SLEEP_DELAY + clock.WINDOW
    shorter = clock.timeline(5, 15)["stop"]
    assert clock.timeline(10, 35)["stop"] - shorter == pytest.approx(2.5e-6)


def test_clock_corners_follow_the_pacing():
    stretches = [(0.0, 100e-9, "fine"), (100e-9, 200e-9, "medium")]
    corners = clock.clock_corners(300e-9, stretches)
    starts = [time for time, _ in corners]
    assert sum(1 for time in starts if time < 100e-9) == 2 * 46
    assert sum(1 for time in starts if 100e-9 <= time < 200e-9) == 2 * (round((clock.EDGE + clock.SETTLE) / clock.MEDIUM) + 1)
    assert sum(1 for time in starts if 200e-9 <= time < 300e-9) == 2 * 2
    assert corners[0] == (0.0, 1.0) and corners[1][1] < 1.0
    assert all(later > earlier for (earlier, _), (later, _) in zip(corners, corners[1:]))


def test_edges_cross_half_supply_one_ns_in():
    corners = clock.clock_corners(200e-9, [(0.0, 100e-9, "fine")])
    assert level_at(corners, 1e-9) == pytest.approx(0.5)
    assert level_at(corners, 51e-9) == pytest.approx(0.5)
    assert level_at(corners, 151e-9) == pytest.approx(0.5)
    assert level_at(corners, 25e-9) == pytest.approx(0.0)
    assert level_at(corners, 75e-9) == pytest.approx(1.0)
    assert level_at(corners, 125e-9) == pytest.approx(0.0)


def test_pacing_level_steps_between_stretches():
    stretches = [(100e-9, 200e-9, "fine"), (300e-9, 400e-9, "medium")]
    corners = clock.pacing_corners(500e-9, stretches)
    assert level_at(corners, 50e-9) == 0.0
    assert level_at(corners, 100e-9) == 1.0
    assert level_at(corners, 199e-9) == 1.0
    assert level_at(corners, 250e-9) == 0.0
    assert level_at(corners, 350e-9) == 0.5
    assert level_at(corners, 450e-9) == 0.0


def test_ramp_reaches_the_supply_in_corners_of_one_ns():
    corners = clock.ramp_corners()
    assert corners[0] == (0.0, 0.0)
    assert corners[-1] == (pytest.approx(clock.RAMP), 1.0)
    assert len(corners) == round(clock.RAMP / clock.RAMP_STEP) + 1


def test_source_scales_by_supply_on_continuation_lines():
    text = clock.source("vclk", "clk_src", [(0.0, 1.0), (1e-9, 0.5), (2e-9, 0.0)], "vddd")
    assert text.startswith("vclk clk_src 0 pwl(\n+ 0.00n {vddd*1.000} 1.00n {vddd*0.500} 2.00n {vddd*0.000})")


def test_level_corners_toggle_on_combed_edges():
    corners = clock.level_corners([617e-9, 8517e-9])
    assert corners[0] == (0.0, 0.0)
    assert level_at(corners, 618e-9) == pytest.approx(0.5)
    assert level_at(corners, 5e-6) == pytest.approx(1.0)
    assert level_at(corners, 8519e-9) == pytest.approx(0.0)
    assert sum(1 for time, _ in corners if 617e-9 <= time <= 619e-9) == 21


def test_level_corners_refuse_overlapping_edges():
    with pytest.raises(ValueError):
        clock.level_corners([617e-9, 618e-9])


def test_bench_needs_the_counts(tmp_path, monkeypatch):
    text = clock.bench(RTL_HEAD)
    assert text.count("pwl(") == 7
    assert ".param tstop=13900n" in text
    rtl = tmp_path / "lismon_seq.sv"
    rtl.write_text("module lismon_seq;\nendmodule\n")
    monkeypatch.setattr(clock, "RTL", rtl)
    assert clock.main(["clock", str(tmp_path / "clock.spice")]) == 1
    assert not (tmp_path / "clock.spice").exists()


def test_periodic_clock_falls_at_zero_and_rises_half_a_period_later():
    text = clock.periodic_source("vclk", "clk_src")
    corners = [(float(time[:-1]), float(level)) for time, level in
               re.findall(r"([0-9.]+n) \{vddd\*([0-9.]+)\}", text)]
    assert text.strip().endswith("r=0")
    assert corners[0] == (0.0, 1.0)
    assert (2.0, 0.0) in corners and (52.0, 1.0) in corners
    assert corners[-1] == (100.0, 1.0)
    assert all(later[0] > earlier[0] for earlier, later in zip(corners, corners[1:]))


def test_wake_rise_is_combed_while_the_rail_rises():
    corners = clock.level_corners([100e-9, 300e-9], clock.RAIL_COMB)
    rising = [time for time, _ in corners if 100e-9 <= time <= 100e-9 + clock.RAIL_COMB]
    falling = [time for time, _ in corners if 300e-9 <= time <= 300e-9 + clock.RAIL_COMB]
    settle = clock.EDGE + clock.SETTLE
    assert len(rising) == round(settle / clock.FINE) + round((clock.RAIL_COMB - settle) / clock.RAIL_SPACING) + 1
    assert len(falling) == round((clock.EDGE + clock.SETTLE) / clock.FINE) + 1
    assert level_at(corners, 101e-9) == pytest.approx(0.5)
    assert level_at(corners, 301e-9) == pytest.approx(0.5)


def test_rail_pacing_combs_the_whole_half_period():
    corners = clock.clock_corners(200e-9, [(0.0, 100e-9, "rail")])
    starts = [time for time, _ in corners if time < 100e-9]
    settle = clock.EDGE + clock.SETTLE
    half = clock.PERIOD / 2
    assert len(starts) == (round(settle / clock.FINE) + round((half - settle) / clock.RAIL_SPACING)
                           + round(clock.READY_EDGE / clock.FINE) + round((half - clock.READY_EDGE) / clock.RAIL_SPACING))
    assert max(later - earlier for earlier, later in zip(starts, starts[1:])) == pytest.approx(clock.RAIL_SPACING)
    assert starts[1] - starts[0] == pytest.approx(clock.FINE)


def test_only_the_ready_edge_is_combed_finely_past_the_edge():
    corners = clock.clock_corners(400e-9, [(0.0, 300e-9, "rail")])
    times = np.array([time for time, _ in corners])

    def fine_after(start):
        inside = times[(times >= start) & (times <= start + clock.READY_EDGE + 1e-12)]
        return len(inside)

    assert fine_after(50e-9) == round(clock.READY_EDGE / clock.FINE) + 1
    assert fine_after(150e-9) < fine_after(50e-9)
    assert fine_after(250e-9) == fine_after(150e-9)
    assert fine_after(0.0) == fine_after(150e-9)

