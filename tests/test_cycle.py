import re

import pytest

from lismon import clock, cycle, sequenced

RTL_HEAD = """module lismon_seq #(
    parameter int START_CYCLES  = 7,
    parameter int SETTLE_CYCLES = 18
) (
"""

COSIM = """    lismon_seq #(
        .SETTLE_CYCLES(120)
    ) long_settle (
"""


def test_counts_come_from_the_rtl_defaults():
    assert cycle.counts(RTL_HEAD) == (7, 18)
    swapped = RTL_HEAD.replace("START_CYCLES  = 7", "START_CYCLES  = 18").replace("SETTLE_CYCLES = 18", "SETTLE_CYCLES = 7")
    assert cycle.counts(swapped) == (18, 7)
    for garbled in (RTL_HEAD.replace("START_CYCLES  = 7", "START_CYCLES"), RTL_HEAD.replace("SETTLE", "SETTLING"), ""):
        with pytest.raises(ValueError):
            cycle.counts(garbled)


def test_long_count_comes_from_the_cosimulation():
    assert cycle.long_count(COSIM) == 120
    assert cycle.long_count(COSIM.replace("120", "95")) == 95
    with pytest.raises(ValueError):
        cycle.long_count(COSIM.replace("long_settle", "product"))


def test_clock_period_of_a_deck():
    assert cycle.clock_period("vclk clk 0 pulse(0 {vddd} 50n 2n 2n 48n 100n)\n") == pytest.approx(100e-9)
    assert cycle.clock_period("VCLK clk 0 pulse(0 1.2 0 1n 1n 0.1u 0.2u)\n") == pytest.approx(200e-9)
    for garbled in ("vclk clk 0 pulse(0 1.2 0 1n 1n 100n)\n", "vclk clk 0 dc 0\n", "vclk clk 0 pulse(0 1 0 1 1 1 1x)\n"):
        with pytest.raises(ValueError):
            cycle.clock_period(garbled)


def test_trim_times_of_the_product_cycle():
    times = cycle.Cycle(7, 18).trim_times()
    assert times["ten"] == pytest.approx(0.1e-6)
    assert times["trelease"] == pytest.approx(0.8e-6)
    assert times["thold"] == pytest.approx(2.6e-6)
    assert times["tready"] == pytest.approx(2.7e-6)
    assert times["tread"] == pytest.approx(4.7e-6)
    swapped = cycle.Cycle(18, 7).trim_times()
    assert swapped["trelease"] == pytest.approx(1.9e-6)
    assert swapped["thold"] == pytest.approx(2.6e-6)


def test_counts_must_make_a_cycle():
    with pytest.raises(ValueError):
        cycle.Cycle(0, 18)


def test_every_bench_follows_the_rtl():
    assert cycle.stale() == []
    start_cycles, settle_cycles = cycle.counts(cycle.RTL.read_text())
    assert (sequenced.CYCLE.start_cycles, sequenced.CYCLE.settle_cycles) == (start_cycles, settle_cycles)
    assert clock.counts(cycle.RTL.read_text()) == (start_cycles, settle_cycles)
    assert clock.PERIOD == cycle.PERIOD


@pytest.mark.parametrize("counts", [(7, 19), (8, 18), (18, 7), (10, 35)])
def test_a_changed_count_makes_the_trim_stale(counts):
    assert cycle.stale(cycle.Cycle(*counts, 120)) == [cycle.TRIM_CONTROL]


def test_written_block_carries_the_counts():
    text = cycle.TRIM_CONTROL.read_text()
    changed = cycle.with_trim_block(text, cycle.Cycle(10, 35))
    assert "alterparam trelease=1100n" in changed and "alterparam thold=4600n" in changed
    assert "at=6700n" in changed and "tran 10n 6800n" in changed
    assert cycle.with_trim_block(changed, sequenced.CYCLE) == text
    with pytest.raises(ValueError):
        cycle.with_trim_block(text.replace(cycle.BLOCK_END, ""), sequenced.CYCLE)
    with pytest.raises(ValueError):
        cycle.with_trim_block(text + "\n" + cycle.trim_block(sequenced.CYCLE) + "\n", sequenced.CYCLE)


def test_bench_timelines_hold_the_product_cycle():
    ready = sequenced.CYCLE.ready_after_request()
    latest = sequenced.WAKE_DELAY + ready + cycle.HELD_AFTER_READY
    assert sequenced.CYCLE_LENGTH - latest >= 0.8e-6
    assert sequenced.HELD_STOP > latest
    assert sequenced.LINEARITY_RELEASE - (sequenced.LINEARITY_REQUEST + ready + cycle.HELD_AFTER_READY) >= 0.5e-6
    long_ready = sequenced.WAKE_DELAY + sequenced.CYCLE.ready_after_request(sequenced.CYCLE.long_cycles)
    assert sequenced.STOP - sequenced.LONG_START > long_ready
    assert sequenced.FULL_SCALE_STOP - sequenced.FULL_SCALE_LONG_START > long_ready
    for start in (sequenced.CYCLE_LENGTH, sequenced.LONG_START, sequenced.FULL_SCALE_START,
                  sequenced.FULL_SCALE_LONG_START, sequenced.LINEARITY_PERIOD):
        assert start / cycle.PERIOD == pytest.approx(round(start / cycle.PERIOD), abs=1e-6)


BENCH_FILES = [*cycle.ROOT.glob("benches/*.sp*"), *cycle.ROOT.glob("benches/*.control"),
               *cycle.ROOT.glob("characterisation/*.sp"), *cycle.ROOT.glob("characterisation/*.py"),
               *cycle.ROOT.glob("lismon/*.py"), *cycle.ROOT.glob("tests/cases/*.sp*")]
PRODUCT_EDGE = re.compile(r"^\s*alterparam\s+(trelease|thold|tready)\s*=\s*(\S+)", re.MULTILINE)


def test_no_bench_sets_a_product_edge_of_its_own():
    found = []
    for path in BENCH_FILES:
        text = path.read_text()
        if path == cycle.TRIM_CONTROL:
            text = cycle.with_trim_block(text, sequenced.CYCLE).replace(cycle.trim_block(sequenced.CYCLE), "")
        for name, value in PRODUCT_EDGE.findall(text):
            # the far defaults that park an edge beyond every run
            if cycle.spice_number(value) < 1:
                found.append(f"{path.name}: {name}={value}")
    assert found == []
