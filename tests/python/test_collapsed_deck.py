import os
import stat

import pytest

from thetalin import collapsed_deck, twotone

DECK = """\
* stand-in deck
.control
echo "gain_db = 12.5"
.endc
.end
"""

NETLIST = """\
.subckt stand_in a b
R1 a b 50
.ends stand_in
"""


def fake_ngspice(folder, log_text):
    """An ngspice on the path that prints the given log and exits 0."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    (folder / "fake.log").write_text(log_text)
    script.write_text(f"#!/bin/sh\ncat {folder / 'fake.log'}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script.parent


@pytest.fixture
def setup(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "bench.sp").write_text(DECK)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    twotone._merged.clear()
    return tmp_path


def test_figures_are_passed_on(setup, monkeypatch, capsys):
    path = fake_ngspice(setup, "gain_db = 12.5\nbench: a note\n")
    monkeypatch.setenv("PATH", f"{path}{os.pathsep}{os.environ['PATH']}")
    assert collapsed_deck.main([str(setup / "bench.sp")]) == 0
    assert capsys.readouterr().out.splitlines() == ["gain_db = 12.5", "bench: a note"]


def test_missing_vector_fails_the_run(setup, monkeypatch):
    log = ("Warning from checkvalid: vector awake_gain is not available or has zero length.\n"
           "wake_gain_us = 0.1\n")
    path = fake_ngspice(setup, log)
    monkeypatch.setenv("PATH", f"{path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(twotone.SimulationError):
        collapsed_deck.main([str(setup / "bench.sp")])
