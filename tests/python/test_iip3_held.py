"""Which end of the temperature range sets the held IIP3."""

import pytest

from thetalin import iip3_bench, search
from thetalin.iip3_bench import HeldEnd, held_figure
from thetalin.measure import PINS_DBM, Intercept

LOW, HIGH = PINS_DBM


def end(temperature, iip3, slopes, singles_low, singles_high):
    point = Intercept(iip3_dbm=iip3, slope=slopes[1], sideband="upper",
                      sideband_iip3_dbm=(iip3 + 0.2, iip3), sideband_slope=slopes)
    return HeldEnd(temperature, point, {LOW: singles_low, HIGH: singles_high})


def test_lower_valid_end_sets_the_figure():
    cold = end(-20, 0.35, (2.89, 2.85), (0.6, 0.5), (0.4, 0.35))
    hot = end(85, 1.2, (3.0, 3.1), (1.3, 1.2), (1.25, 1.2))
    figure, slope, notes = held_figure([cold, hot])
    assert figure is cold and slope == 2.85 and notes == []


def test_invalid_end_below_at_both_powers_is_set_aside():
    # The 85 C end at tt, extracted blocks: slopes 2.61 / 2.49, IM3 far below
    cold = end(-20, 0.35, (2.89, 2.85), (0.6, 0.5), (0.4, 0.35))
    hot = end(85, 3.94, (2.61, 2.49), (4.4, 4.3), (4.0, 3.94))
    figure, slope, notes = held_figure([cold, hot])
    assert figure is cold and slope == 2.85
    assert "below" in notes[0] and "undecided" not in notes[0]


def test_invalid_end_not_below_at_one_power_fails_the_slope_row():
    cold = end(-20, 0.35, (2.89, 2.85), (0.6, 0.5), (0.4, 0.35))
    hot = end(85, 0.9, (2.2, 2.3), (0.45, 0.55), (0.8, 0.9))
    figure, slope, notes = held_figure([cold, hot])
    assert figure is hot and slope == 2.2
    assert "undecided" in notes[0]


def test_no_valid_end():
    cold = end(-20, 0.35, (3.6, 2.85), (0.6, 0.5), (0.4, 0.35))
    hot = end(85, 3.94, (2.61, 2.49), (4.4, 4.3), (4.0, 3.94))
    figure, slope, notes = held_figure([cold, hot])
    assert figure is cold and slope == 3.6
    assert "no end" in notes[0]


def test_corner_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert iip3_bench.corner_temperature() == 27
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert iip3_bench.corner_temperature() == -20
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(search.SearchError):
        iip3_bench.corner_temperature()
