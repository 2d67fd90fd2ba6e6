from pathlib import Path

import pytest

from lismon import crossings
from lismon.measure import MeasureError

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 55
unit = "deg"
about = "Phase margin of the loop"

[[spec]]
name = "active_current"
figure = "supply.iactive_ua"
max = 30
unit = "uA"
corners = ["tt"]
about = "Active supply current"

[[spec]]
name = "sleep_current"
figure = "supply.isleep_na"
max = 500
unit = "nA"
about = "Power-down supply current"

[[spec]]
name = "sleep_current_stretch"
figure = "supply.isleep_na"
max = 50
unit = "nA"
stretch = true
about = "Power-down supply current, stretch goal"
"""

CONFIG = """
include = "limits.toml"

[[corner]]
name = "ss_low_hot"
process = "ss"
vdd = 1.08
temp = 70
res = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_hot_vddd_low"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"
params = {vddd = 1.27}
"""

TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_case(root, corner, bench, printed, rows, exit_code=0, date="2026-01-01T10:00:00Z"):
    folder = root / "runs" / corner
    (folder / bench / "spec" / bench / corner).mkdir(parents=True)
    (folder / f"{bench}.log").write_text(f"run = {date} signoff sim x {bench} --corner {corner}\nexit = {exit_code}\n")
    (folder / bench / "spec" / bench / corner / "run.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in printed.items()))
    lines = [f"| {about} | limit | {value} | unit | {corner} | {value} | {value} | {status} |\n"
             for about, value, status in rows]
    (folder / bench / "spec" / "table.md").write_text(TABLE_HEAD + "".join(lines))
    (folder / bench / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nx,y,1,u,schematic\n")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    return tmp_path


def build(project):
    return crossings.table(project / "crossings.toml", project / "runs", root=project)


def cells_of(text, crossing):
    lines = text.splitlines()
    start = lines.index(f"   * - {crossing}")
    return [line[len("     - "):] for line in lines[start + 1:start + 10]]


def test_rows_bound_at_every_corner():
    rows = [{"name": "a", "figure": "loop.x"}, {"name": "b", "figure": "loop.y", "corners": ["tt"]},
            {"name": "c", "figure": "loop.z", "stretch": True}, {"name": "d", "figure": "supply.x"}]
    assert [row["name"] for row in crossings.every_corner_rows(rows, "loop")] == ["a"]


def test_table_of_met_and_missed_crossings(project):
    write_case(project, "ss_low_hot", "loop",
               {"phase_margin_0ua_deg": 97.8, "phase_margin_3ua_deg": 95.72, "phase_margin_6ua_deg": 90.88,
                "start_phase_margin_deg": 97.75, "trim_code": 0},
               [("Phase margin of the loop", "90.88", "met on the schematic")])
    write_case(project, "ff_hot_vddd_low", "supply", {"iactive_ua": 42.68, "isleep_na": 612.5},
               [("Active supply current", "42.68", "missed on the schematic"),
                ("Power-down supply current", "612.5", "missed on the schematic")], exit_code=1,
               date="2026-01-01T11:00:00Z")
    text, failed = build(project)
    assert failed
    assert "   * - tt" not in text
    assert "from 2026-01-01T10:00:00Z to 2026-01-01T11:00:00Z (schematic)" in " ".join(text.splitlines())
    ss = cells_of(text, "ss_low_hot")
    assert ss[0] == "ss, 1.08 V, 70 C, wcs passives"
    assert ss[2] == "97.8, 95.72, 90.88, 97.75"
    assert ss[4] == "0 (end code)"
    assert "linearity not run" in ss[8] and "phase_margin" not in ss[8]
    ff = cells_of(text, "ff_hot_vddd_low")
    assert ff[0] == "ff, 1.32 V, 70 C, bcs passives, vddd 1.27 V"
    assert ff[6] == "42.68 uA, 612.5 nA"
    # active current binds at typical alone, the stretch row gates nothing
    assert "sleep_current missed on the schematic (612.5 nA)" in ff[8]
    assert "active_current" not in ff[8] and "stretch" not in ff[8]


def test_every_case_met(project):
    for corner in ("ss_low_hot", "ff_hot_vddd_low"):
        for bench in crossings.BENCHES:
            rows = [("Phase margin of the loop", "90", "met on the schematic")] if bench == "loop" else []
            if bench == "supply":
                rows = [("Power-down supply current", "40.31", "met on the schematic")]
            write_case(project, corner, bench, {"trim_code": 7, "isleep_na": 40.31}, rows)
    text, failed = build(project)
    assert not failed
    assert cells_of(text, "ss_low_hot")[8] == "none"


def test_run_without_figures_is_a_failure(project):
    write_case(project, "ss_low_hot", "loop", {}, [], exit_code=1)
    write_case(project, "ss_low_hot", "wake", {"wake_us": 2.838, "ready_margin_us": 0.6607,
                                               "ready_margin_6ua_us": 0.95, "settling_residue_mv": 0.049}, [])
    text, failed = build(project)
    assert failed
    cells = cells_of(text, "ss_low_hot")
    assert cells[2] == "no figure (exit 1)"
    assert cells[7] == "2.838, 0.6607, 0.95, 0.049 mV"
    assert "phase_margin no figure" in cells[8]


def test_trim_codes_that_differ_are_both_given(project):
    write_case(project, "ss_low_hot", "loop", {"trim_code": 3}, [])
    write_case(project, "ss_low_hot", "linearity", {"trim_code": 4, "inl_pct_fs": 0.01, "span_v_adc_kept": 0.594},
               [])
    cells = cells_of(build(project)[0], "ss_low_hot")
    assert cells[4] == "3 (loop), 4 (linearity)"
    assert cells[3] == "0.01, 100.0 kOhm"


@pytest.mark.parametrize("code, text", [(0, "0 (end code)"), (63, "63 (end code)"), (1, "1"), (62, "62")])
def test_end_codes_are_marked(project, code, text):
    write_case(project, "ss_low_hot", "loop", {"trim_code": code}, [])
    assert cells_of(build(project)[0], "ss_low_hot")[4] == text


def test_an_end_code_is_marked_where_codes_differ(project):
    write_case(project, "ss_low_hot", "loop", {"trim_code": 63}, [])
    write_case(project, "ss_low_hot", "linearity", {"trim_code": 62, "inl_pct_fs": 0.01, "span_v_adc_kept": 0.594},
               [])
    assert cells_of(build(project)[0], "ss_low_hot")[4] == "63 (end code) (loop), 62 (linearity)"


def test_config_without_crossings_fails(project):
    (project / "crossings.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(MeasureError):
        build(project)


def test_garbled_config_fails(project):
    (project / "crossings.toml").write_text("include = \n")
    with pytest.raises(MeasureError):
        build(project)


def test_section_is_replaced_between_markers(tmp_path):
    document = tmp_path / "review.rst"
    document.write_text(f"Crossings\n=========\n\n{crossings.BEGIN}\nold\n{crossings.END}\n\nAfter.\n")
    crossings.replace_section(document, f"{crossings.BEGIN}\nnew\n{crossings.END}")
    assert document.read_text() == f"Crossings\n=========\n\n{crossings.BEGIN}\nnew\n{crossings.END}\n\nAfter.\n"


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "review.rst"
    document.write_text("Crossings\n=========\n")
    with pytest.raises(MeasureError):
        crossings.replace_section(document, "table")


def test_caption_names_the_extracted_core(project):
    write_case(project, "ss_low_hot", "loop", {"phase_margin_6ua_deg": 85.9}, [])
    log = project / "runs" / "ss_low_hot" / "loop.log"
    log.write_text(log.read_text() + "Not a sign-off. Schematic of sg13g2_buf_1, lismon_feedback, lismon_th; runs in x\n")
    text, _ = build(project)
    assert "(lismon_core extracted, other blocks schematic)" in " ".join(text.splitlines())
