"""Log parsers of the datasheet plots against known, garbled and missing inputs."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "plots" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
LogError = plots.LogError


def test_ac_log():
    label, curves = plots.parse_ac(CASES / "datasheet_ac.log")
    assert label.startswith("datasheet_ac, plain ngspice at tt")
    assert sorted(curves) == [0, 15, 31]
    assert curves[15]["freq"] == [2.42, 2.44, 2.46]
    assert curves[15]["gain"][1] == pytest.approx(14.6992)
    assert curves[0]["nf"][1] == pytest.approx(3.09472)
    assert curves[31]["s11"][1] == pytest.approx(-13.3268)


def test_modes_log():
    label, code, curves = plots.parse_modes(CASES / "datasheet_modes.log")
    assert label.startswith("datasheet_ac, plain ngspice at tt")
    assert code == 16
    assert sorted(curves) == [0, 1]
    assert curves[1]["freq"] == [2.42, 2.44, 2.46]
    assert curves[0]["gain"][1] - curves[1]["gain"][1] == pytest.approx(17.8881)


def test_modes_log_needs_both_modes(tmp_path):
    lines = (CASES / "datasheet_modes.log").read_text().splitlines()
    (tmp_path / "high.log").write_text("\n".join(line for line in lines if not line.startswith("mode 1")))
    with pytest.raises(LogError, match="both modes"):
        plots.parse_modes(tmp_path / "high.log")


def test_power_log():
    label, code, points = plots.parse_power(CASES / "datasheet_power.log")
    assert code == 15
    assert [point.pin_dbm for point in points] == [-40.0, -35.0, -30.0]
    assert points[1].im3_dbm == (-101.10, -101.52)
    assert points[2].floor_dbm is None

    # single-power intercept of the worse (lower) sideband at -35 dBm
    _, side, iip3, _ = plots.intercept_lines(points)
    assert side == 0
    assert iip3 == pytest.approx(-35.0 + (-20.31 + 101.10) / 2)

    # mean of the two single-power figures, as the iip3 bench takes it
    lower = (-35.0 + (-20.31 + 101.10) / 2 + -30.0 + (-15.32 + 85.05) / 2) / 2
    assert plots.two_power_iip3(points) == pytest.approx(lower)


def test_held_log():
    label, code, points = plots.parse_held(CASES / "datasheet_held.log")
    assert code == 15
    assert [point.temperature_c for point in points] == [-20.0, 27.0, 85.0]
    assert points[0].iip3_dbm == pytest.approx(0.61)
    assert points[1].sideband == "upper"
    assert points[1].slopes == pytest.approx((3.57, 3.21))
    assert not points[1].valid and points[0].valid


def test_model_log_reads_only_model_lines():
    assert plots.parse_model(CASES / "trim_model.log") == {
        14: (5.01, (3.02, 3.02), True), 15: (5.12, (3.01, 3.01), True), 16: (4.87, (2.99, 2.99), True)}


def test_code_sweep_table():
    points = plots.parse_code_sweep(CASES / "code_sweep.rst")
    assert sorted(points) == list(range(32))
    assert points[15] == (2.945, 5.5, (3.0, 3.0), True)
    assert points[5][3] is False


@pytest.mark.parametrize("parser, name", [
    (plots.parse_ac, "datasheet_ac_garbled.log"),
    (plots.parse_modes, "datasheet_modes_garbled.log"),
    (plots.parse_power, "datasheet_power_garbled.log"),
    (plots.parse_held, "datasheet_held_garbled.log"),
    (plots.parse_model, "trim_model_garbled.log"),
    (plots.parse_code_sweep, "code_sweep_garbled.rst"),
])
def test_garbled_line_fails(parser, name):
    with pytest.raises(LogError, match="garbled"):
        parser(CASES / name)


def test_wrong_run_line_fails():
    with pytest.raises(LogError, match="run power_sweep"):
        plots.parse_power(CASES / "datasheet_held.log")


@pytest.mark.parametrize("parser", [
    plots.parse_ac, plots.parse_modes, plots.parse_power, plots.parse_held, plots.parse_model, plots.parse_code_sweep])
def test_missing_file_fails(parser, tmp_path):
    with pytest.raises(LogError, match="not found"):
        parser(tmp_path / "absent.log")


def test_missing_model_log_fails_after_the_other_plots(tmp_path, capsys):
    logs, images = tmp_path / "logs", tmp_path / "images"
    logs.mkdir()
    for case, name in (("datasheet_ac.log", "ac"), ("datasheet_modes.log", "modes"),
                       ("datasheet_power.log", "power"), ("datasheet_held.log", "held")):
        shutil.copy(CASES / case, logs / plots.LOG_NAMES[name])

    status = plots.main(["--logs", str(logs), "--images", str(images),
                         "--code-sweep", str(CASES / "code_sweep.rst")])
    assert status == 1
    assert "trim_model_tt.log: not found" in capsys.readouterr().err
    written = sorted(path.name for path in images.iterdir())
    assert written == sorted(plots.IMAGE_NAMES[name] for name in ("ac", "modes", "power", "held"))
