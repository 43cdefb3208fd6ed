"""The package model in the decks: the two-tone deck, the ac and stab loops, the map and the search report."""

import re

import pytest

from thetalin import iip3_bench, package_map, package_search, search, twotone

ROOT = twotone.ROOT


def two_tone(package):
    return twotone.two_tone_deck(16, -35.0, 1.8, header="/h/header.spice", netlist="/h/netlist.spice",
                                 package=package).splitlines()


def test_two_tone_deck_bare_has_no_package():
    lines = two_tone(False)
    assert not any("package" in line for line in lines)
    assert "VDD vdd 0 DC 1.8" in lines
    assert any(line.startswith("RSOURCE tone2 rf_in ") for line in lines)


def test_two_tone_deck_puts_the_board_behind_the_package():
    lines = two_tone(True)
    assert f".include {twotone.PACKAGE_MODEL.resolve()}" in lines
    assert "XPKG ant rf_in vdd_board vdd 0 board package" in lines
    assert "VDD vdd_board board DC 1.8" in lines
    assert any(line.startswith("VTONE1 tone1 board ") for line in lines)
    assert any(line.startswith("RSOURCE tone2 ant ") for line in lines)
    # the die keeps node 0: the register levels and the mixer stay on it
    assert any(line.startswith("XDUT ") and line.endswith(" vdd 0 vdd 0 thetalin") for line in lines)
    assert "XMIX rf_out 0 mixer_load" in lines


@pytest.mark.parametrize("value, flag, expected", [
    (None, False, False), (None, True, True), ("1.0", False, True), ("1", False, True),
    ("0", False, False), ("0.0", True, True)])
def test_package_parameter(monkeypatch, value, flag, expected):
    if value is None:
        monkeypatch.delenv("SIGNOFF_PACKAGE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PACKAGE", value)
    assert iip3_bench.package_asked(flag) is expected


@pytest.mark.parametrize("value", ["2", "yes", ""])
def test_package_parameter_refuses_other_values(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_PACKAGE", value)
    with pytest.raises(search.SearchError):
        iip3_bench.package_asked(False)


@pytest.mark.parametrize("deck", ["ac.sp", "stab.sp"])
def test_loop_restores_the_bare_die_after_each_package_run(deck):
    """Every package element the loop sets is set back to the instance line's bare value."""
    text = (ROOT / "benches" / deck).read_text()
    instance = re.search(r"^XPKG ant rf_in vdd_board vdd 0 board package (.*)$", text, re.M)
    assert instance is not None
    bare = dict(item.split("=") for item in instance.group(1).split())
    names = {"lvdd": "l.xpkg.lvdd", "rvdd": "r.xpkg.rvdd", "lvss": "l.xpkg.lvss", "rvss": "r.xpkg.rvss",
             "lrf": "l.xpkg.lrf", "cpad": "c.xpkg.cpad"}
    block = text[text.index("if $package_run = 1"):]
    block = block[:block.index("\nend\n")]
    sets = re.findall(r"alter (\S+) = (\S+)", block)
    altered = {name for name, _ in sets if ".xpkg." in name}
    assert altered == set(names.values())
    last = {}
    for name, value in sets:
        last[name] = value
    for key, name in names.items():
        assert last[name] == bare[key], name


def test_stab_grid_is_the_rows_grid():
    text = (ROOT / "benches" / "stab.sp").read_text()
    assert "foreach lvss 1e-15 0.2n 0.4n" in text
    assert "foreach lvdd 0.5n 1.5n" in text


def figures(values):
    return {("mu", "sweep", package_map.SWEEP_CODE, lg, lvss, package_map.NOMINAL["lvdd"]): value
            for (lg, lvss), value in values.items()}


def test_largest_inductance_stops_at_the_first_failure():
    values = {(0, value): 1.03 for value in package_map.SWEEP_VSS_NH}
    values[(0, 0.8)] = 0.7
    values[(0, 1.5)] = 1.02
    assert package_map.largest_inductance(figures(values), 0) == (0.7, 0.8)


def test_largest_inductance_held_over_the_sweep_and_failed_at_once():
    held = {(0, value): 1.03 for value in package_map.SWEEP_VSS_NH}
    assert package_map.largest_inductance(figures(held), 0) == (package_map.SWEEP_VSS_NH[-1], None)
    failed = {(0, value): 0.5 for value in package_map.SWEEP_VSS_NH}
    assert package_map.largest_inductance(figures(failed), 0) == (None, 0.0)


def test_zero_lead_is_a_femtohenry():
    assert package_map.henries(0) == pytest.approx(1e-15)
    assert package_map.henries(0.4) == pytest.approx(0.4e-9)


def test_search_report_reads_the_benchs_written_code_line():
    line = ("written code 18: upper sideband worse, slopes 2.61 / 2.67 (lower / upper), "
            "the figure the one farthest from 3")
    match = package_search.WRITTEN.search(line)
    assert match.groups() == ("18", "2.61", "2.67")
