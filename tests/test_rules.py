import pytest

from lismon import rules
from lismon.rules import RulesError
from tests.cases.rules_layouts import spacing_case, tie_case, u_case, wide_pair_case

# layer, width of the wide line, run, spacing
SPACINGS = [
    ("Metal1", 0.31, 1.1, 0.22),
    ("Metal1", 10.1, 10.1, 0.6),
    ("Metal3", 0.4, 1.1, 0.24),
    ("Metal5", 10.1, 10.1, 0.6),
    ("TopMetal2", 5.1, 50.1, 5.0),
]

# a wide line beside a wide neighbour or within its own polygon, Metal2 0.5 um wide over 4 um
NEIGHBOURS = {
    "wide pair": lambda path, space: wide_pair_case(path, "Metal2", 0.5, 4.0, space),
    "wide pair in pieces": lambda path, space: wide_pair_case(path, "Metal2", 0.5, 4.0, space, piece=0.8),
    "u-shaped polygon": lambda path, space: u_case(path, "Metal2", 0.5, 4.0, space),
}


@pytest.mark.parametrize("tie_left", [True, False])
def test_tie_just_within_reach(tmp_path, tie_left):
    assert rules.check(tie_case(tmp_path / "tie.gds", 19.99, tie_left)) == []


@pytest.mark.parametrize("tie_left", [True, False])
def test_tie_just_beyond_reach(tmp_path, tie_left):
    found = rules.check(tie_case(tmp_path / "tie.gds", 20.01, tie_left))
    assert len(found) == 1 and found[0].startswith("LU.b")


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("layer, width, run, space", SPACINGS)
def test_spacing_at_limit(tmp_path, layer, width, run, space, wide_left):
    assert rules.check(spacing_case(tmp_path / "space.gds", layer, width, run, space, wide_left)) == []


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("layer, width, run, space", SPACINGS)
def test_spacing_below_limit(tmp_path, layer, width, run, space, wide_left):
    found = rules.check(spacing_case(tmp_path / "space.gds", layer, width, run, space - 0.005, wide_left))
    assert found and all(line.startswith(layer + ":") for line in found)


@pytest.mark.parametrize("layer, width, run, space", SPACINGS)
def test_short_run_is_exempt(tmp_path, layer, width, run, space):
    short = run - 0.1 if run < 10 else run - 0.2
    assert rules.check(spacing_case(tmp_path / "space.gds", layer, width, short, space - 0.005)) == []


@pytest.mark.parametrize("case", NEIGHBOURS)
def test_wide_neighbour_at_limit(tmp_path, case):
    assert rules.check(NEIGHBOURS[case](tmp_path / "space.gds", 0.24)) == []


@pytest.mark.parametrize("case", NEIGHBOURS)
def test_wide_neighbour_below_limit(tmp_path, case):
    found = rules.check(NEIGHBOURS[case](tmp_path / "space.gds", 0.23))
    assert len(found) == 1 and found[0].startswith("Metal2: 0.230 um")


def test_run_of_1_um_is_exempt(tmp_path):
    assert rules.check(wide_pair_case(tmp_path / "space.gds", "Metal2", 0.5, 1.0, 0.23)) == []


@pytest.mark.parametrize("width, run", [(10.0, 10.1), (10.1, 10.0)])
def test_wide_rule_thresholds(tmp_path, width, run):
    assert rules.check(spacing_case(tmp_path / "space.gds", "Metal4", width, run, 0.5)) == []
    found = rules.check(spacing_case(tmp_path / "space.gds", "Metal4", width, run, 0.23))
    assert len(found) == 1 and "at least 0.24 um" in found[0]


def test_narrow_lines_are_exempt(tmp_path):
    assert rules.check(spacing_case(tmp_path / "space.gds", "Metal2", 0.39, 5.0, 0.21)) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RulesError):
        rules.check(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_unreadable_layout_fails(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"not a stream file\n" * 4)
    with pytest.raises(RulesError):
        rules.check(broken)
    assert rules.main([str(broken)]) == 1
