"""Candidate file lookup and peak finding of the current map."""

import pytest

from thetalin import current_map, twotone


def test_candidate_replaces_only_its_own_files(tmp_path):
    (tmp_path / "base").mkdir()
    (tmp_path / "base" / "lna_core.spice").write_text("* base core\n")
    (tmp_path / "base" / "thetalin.spice").write_text("* base top\n")
    (tmp_path / "child").mkdir()
    (tmp_path / "child" / "based_on").write_text("base\n")
    (tmp_path / "child" / "thetalin.spice").write_text("* child top\n")

    cells, includes = current_map.candidate_files(tmp_path / "child")
    names = {path.name: path for path in cells + includes}
    assert names["lna_core.spice"] == tmp_path / "base" / "lna_core.spice"
    assert names["thetalin.spice"] == tmp_path / "child" / "thetalin.spice"
    assert names["lna_dac.spice"] == twotone.ROOT / "spice" / "lna_dac.spice"


def test_candidate_extra_files_come_before_the_top_level(tmp_path):
    (tmp_path / "old").mkdir()
    (tmp_path / "old" / "thetalin.spice").write_text("* old top\n")
    (tmp_path / "old" / "old_wires.spice").write_text("* old wires\n")

    _, includes = current_map.candidate_files(tmp_path / "old")
    names = [path.name for path in includes]
    assert "old_wires.spice" in names
    assert names.index("old_wires.spice") < names.index("thetalin.spice")


def test_design_uses_project_files():
    cells, includes = current_map.candidate_files(None)
    assert cells == list(twotone.CELL_FILES)
    assert includes == list(twotone.INCLUDES)


def test_missing_candidate_fails(tmp_path):
    with pytest.raises(twotone.SimulationError):
        current_map.candidate_files(tmp_path / "nokit")


def test_candidate_loop_fails(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "based_on").write_text("a\n")
    with pytest.raises(twotone.SimulationError):
        current_map.candidate_files(tmp_path / "a")


@pytest.mark.parametrize("reverse", [False, True])
def test_peak_is_the_highest_point_in_either_order(reverse):
    rows = [(0.5, 1.0, -4.0, None), (0.75, 2.0, 3.5, None), (1.0, 3.0, 1.0, None),
            (1.25, 4.0, 2.0, None), (1.5, 5.0, -1.0, None)]
    if reverse:
        rows = rows[::-1]
    current, iip3, maxima = current_map.peak_of(rows)
    assert current == 2.0
    assert iip3 == 3.5
    assert maxima == 2
