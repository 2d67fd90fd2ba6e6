import re
from pathlib import Path

import pytest

from lismon import mismatch
from lismon.measure import MeasureError

CASES = Path(__file__).parent / "cases"
SAMPLE = (CASES / "wake_sample.log").read_text()


def with_figures(text=SAMPLE, **figures):
    for name, value in figures.items():
        text = re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.MULTILINE)
    return text


def write_run(folder, texts, corner="tt"):
    for index, text in enumerate(texts, start=1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(text)
    return folder


def test_sample_figures_of_a_wake_run():
    figures = mismatch.sample_figures(SAMPLE, "case")
    assert figures == {"trim_code": 25, "trim_held_v": 0.600153, "settle_us": 2.021, "wake_us": 2.838,
                       "ready_margin_us": 0.8163, "held_v": 0.60015, "held_v_adc_kept": 0.60015}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_of_known_samples(tmp_path, order):
    runs = [
        with_figures(held_v=0.601, held_v_adc_kept=0.60101, trim_held_v=0.6005, settle_us=2.8, ready_margin_us=2.1,
                     trim_code=5, wake_us=4.837),
        with_figures(held_v=0.597, held_v_adc_kept=0.59699, trim_held_v=0.598, settle_us=3.0, ready_margin_us=1.9,
                     trim_code=6, wake_us=4.9),
        with_figures(held_v=0.596, held_v_adc_kept=0.59604, trim_held_v=0.596, settle_us=2.9, ready_margin_us=2.0,
                     trim_code=5, wake_us=4.837),
        with_figures(held_v=0.603, held_v_adc_kept=0.60298, trim_held_v=0.6025, settle_us=2.9, ready_margin_us=2.2,
                     trim_code=5, wake_us=4.837),
    ][::order]
    figures = mismatch.summary(mismatch.read_samples(write_run(tmp_path, runs), 4))
    assert figures["held_error_mean_mv"] == pytest.approx(-0.75)
    assert figures["held_error_sigma_mv"] == pytest.approx(3.304, abs=1e-3)
    assert figures["held_error_3sigma_mv"] == pytest.approx(9.912, abs=3e-3)
    assert figures["trim_to_wake_mean_uv"] == pytest.approx(5.0)
    assert figures["trim_to_wake_worst_uv"] == pytest.approx(-1010)
    assert figures["trim_to_wake_outside_50uv"] == 3
    assert figures["held_error_worst_mv"] == pytest.approx(-4.0)
    assert figures["settle_mean_us"] == pytest.approx(2.9)
    assert figures["settle_min_us"] == pytest.approx(2.8)
    assert figures["settle_max_us"] == pytest.approx(3.0)
    assert figures["ready_margin_worst_us"] == pytest.approx(1.9)
    assert figures["wake_worst_us"] == pytest.approx(4.9)
    assert figures["trim_codes"] == "5:3 6:1"
    assert (figures["trim_code_min"], figures["trim_code_max"]) == (5, 6)
    assert figures["end_code_samples"] == 0


def test_worst_error_keeps_its_sign(tmp_path):
    runs = [with_figures(held_v=0.6052), with_figures(held_v=0.5951)]
    figures = mismatch.summary(mismatch.read_samples(write_run(tmp_path, runs), 2))
    assert figures["held_error_worst_mv"] == pytest.approx(5.2)


@pytest.mark.parametrize("order", [1, -1])
def test_end_codes_are_counted(tmp_path, order):
    runs = [with_figures(trim_code=0), with_figures(trim_code=1), with_figures(trim_code=62),
            with_figures(trim_code=63), with_figures(trim_code=63)][::order]
    figures = mismatch.summary(mismatch.read_samples(write_run(tmp_path, runs), 5))
    assert figures["end_code_samples"] == 3
    assert (figures["trim_code_min"], figures["trim_code_max"]) == (0, 63)


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, [SAMPLE, SAMPLE])
    with pytest.raises(MeasureError):
        mismatch.read_samples(tmp_path, 3)


def test_extra_sample_fails(tmp_path):
    write_run(tmp_path, [SAMPLE, SAMPLE, SAMPLE])
    with pytest.raises(MeasureError):
        mismatch.read_samples(tmp_path, 2)


def test_sample_without_its_log_fails(tmp_path):
    write_run(tmp_path, [SAMPLE, SAMPLE])
    (tmp_path / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(MeasureError):
        mismatch.read_samples(tmp_path, 2)


@pytest.mark.parametrize("text", [
    with_figures(held_v="0.59x"),
    with_figures(held_v="nan"),
    with_figures(trim_code=64),
    with_figures(trim_code=-1),
    with_figures(trim_code=4.5),
    SAMPLE.replace("trim_held_v = ", "trim_held = "),
    SAMPLE.replace("settle_us = ", "settle = "),
    SAMPLE.replace("held_v_adc_kept = ", "held_v_kept = "),
    SAMPLE + "held_v = 0.6\n",
    SAMPLE[:SAMPLE.index("held_v")],
    "",
])
def test_garbled_sample_fails(text):
    with pytest.raises(MeasureError):
        mismatch.sample_figures(text, "case")


def test_command_fails_without_samples(tmp_path, capsys):
    assert mismatch.main(["mismatch", str(tmp_path), "30"]) == 1
    assert "no figure" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_trim_to_wake_of_each_sample(tmp_path, order, capsys):
    runs = [with_figures(trim_code=24, trim_held_v=0.601505, held_v_adc_kept=0.601537),
            with_figures(trim_code=31, trim_held_v=0.5989, held_v_adc_kept=0.598849)][::order]
    write_run(tmp_path, runs)
    assert mismatch.main(["mismatch", str(tmp_path), "2"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if re.match(r"^\s+\d+\s", line)]
    expected = [["24", "0.601505", "0.601537", "32.0"], ["31", "0.598900", "0.598849", "-51.0"]][::order]
    assert [row[1:] for row in rows] == expected
    figures = mismatch.summary(mismatch.read_samples(tmp_path, 2))
    assert figures["trim_to_wake_worst_uv"] == pytest.approx(-51)
    assert figures["trim_to_wake_outside_50uv"] == 1
