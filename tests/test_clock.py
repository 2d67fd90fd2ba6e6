import pytest

from lismon import clock


def level_at(time):
    corners = clock.points()
    for (start, low), (stop, high) in zip(corners, corners[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    raise AssertionError(f"no corner around {time}")


def test_one_period_from_the_falling_edge():
    corners = clock.points()
    assert corners[0] == (0.0, 1.0)
    assert corners[-1] == (pytest.approx(100e-9), 1.0)
    times = [time for time, _ in corners]
    assert times == sorted(times)


def test_edges_cross_half_supply_one_ns_in():
    assert level_at(1e-9) == pytest.approx(0.5)
    assert level_at(51e-9) == pytest.approx(0.5)
    assert level_at(25e-9) == pytest.approx(0.0)
    assert level_at(75e-9) == pytest.approx(1.0)


def test_corners_every_tenth_of_a_nanosecond_on_both_edges():
    for start in (0.0, 50e-9):
        near = [time for time, _ in clock.points() if start <= time <= start + 2e-9]
        assert len(near) == 21
        gaps = [later - earlier for earlier, later in zip(near, near[1:])]
        assert max(gaps) == pytest.approx(0.1e-9)


def test_source_line_repeats_and_scales_by_supply():
    line = clock.source("vclk", "clk_src")
    assert line.startswith("vclk clk_src 0 pwl(0.00n {vddd*1.00} 0.10n {vddd*0.95} ")
    assert line.rstrip().endswith(") r=0")


def test_level_source_toggles_on_combed_edges():
    line = clock.level_source("vwake", "wake_src", [617e-9, 8517e-9])
    assert line.startswith("vwake wake_src 0 pwl(0.00n {vddd*0.00} 617.00n {vddd*0.00} 617.10n {vddd*0.05} ")
    assert "619.00n {vddd*1.00}" in line
    assert "8519.00n {vddd*0.00}" in line


def test_level_source_refuses_overlapping_edges():
    with pytest.raises(ValueError):
        clock.level_source("vwake", "wake_src", [617e-9, 618e-9])
