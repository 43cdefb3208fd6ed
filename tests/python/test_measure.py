"""Two-tone measurement against synthetic waveforms of known IIP3."""

import math

import numpy as np
import pytest

from thetalin import measure, twotone
from thetalin.measure import MeasurementError, ToneLevels, Waveform

F1, F2 = 2.430e9, 2.450e9
LOWER, UPPER = 2 * F1 - F2, 2 * F2 - F1


def uniform_time(stop=120e-9, step=4e-12):
    return np.arange(0.0, stop + step / 2, step)


def ragged_time(stop=120e-9, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 4e-12, int(stop / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def tones(time, components):
    """Sum of cosines from {frequency: (amplitude, phase)}."""
    value = np.zeros_like(time)
    for frequency, (amplitude, phase) in components.items():
        value += amplitude * np.cos(2 * math.pi * frequency * time + phase)
    return value


def input_amplitude(pin_dbm):
    """Tone amplitude across a matched 50 ohm input."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def polynomial(time, pin_dbm, a1, a3, a5=0.0):
    amplitude = input_amplitude(pin_dbm)
    x = amplitude * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time))
    return a1 * x + a3 * x**3 + a5 * x**5


def polynomial_levels(pin_dbm, a1, a3, a5=0.0):
    """Closed-form two-tone levels of a1 x + a3 x^3 + a5 x^5."""
    amplitude = input_amplitude(pin_dbm)
    fund = a1 * amplitude + 9 / 4 * a3 * amplitude**3 + 25 / 4 * a5 * amplitude**5
    im3 = 3 / 4 * a3 * amplitude**3 + 25 / 8 * a5 * amplitude**5
    return measure.amplitude_dbm(fund), measure.amplitude_dbm(im3)


def write_wrdata(path, time, *columns, header=None):
    with open(path, "w") as stream:
        if header:
            stream.write(" ".join(header) + "\n")
        for row in zip(time, *columns):
            stream.write(" " + "  ".join(f"{v:.8e}" for v in row) + " \n")
    return path


def dbm(amplitude):
    return measure.amplitude_dbm(amplitude)


# Levels of known tones

@pytest.mark.parametrize("grid", [uniform_time, ragged_time])
def test_levels_of_known_tones(grid):
    time = grid()
    parts = {
        F1: (0.30, 0.4),
        F2: (0.12, -1.1),
        LOWER: (3e-4, 2.0),
        UPPER: (7e-5, -0.3),
    }
    levels = measure.two_tone_levels(Waveform(time, tones(time, parts)))

    assert levels.fund_dbm == pytest.approx((dbm(0.30), dbm(0.12)), abs=0.01)
    assert levels.im3_dbm == pytest.approx((dbm(3e-4), dbm(7e-5)), abs=0.02)
    assert levels.floor_dbm < dbm(7e-5) - 40


def test_dbm_reference():
    assert measure.amplitude_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert measure.emf_amplitude(-30.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-6))


def test_single_power_formula():
    levels = ToneLevels(fund_dbm=(-20.0, -21.0), im3_dbm=(-80.0, -71.0))
    assert measure.single_iip3(-35.0, levels) == pytest.approx((-5.0, -10.0))


# Intercept of a cubic amplifier

def test_cubic_iip3_and_slope():
    a1, a3 = 10.0, -40.0
    time = ragged_time()
    low = measure.two_tone_levels(Waveform(time, polynomial(time, -35.0, a1, a3)))
    high = measure.two_tone_levels(Waveform(time, polynomial(time, -30.0, a1, a3)))
    result = measure.intercept(-35.0, low, -30.0, high)

    expected = []
    for pin in (-35.0, -30.0):
        fund, im3 = polynomial_levels(pin, a1, a3)
        expected.append(pin + (fund - im3) / 2)
    theory = dbm(math.sqrt(4 / 3 * abs(a1 / a3)))

    assert result.iip3_dbm == pytest.approx(sum(expected) / 2, abs=0.05)
    assert result.iip3_dbm == pytest.approx(theory, abs=0.1)
    assert result.slope == pytest.approx(3.0, abs=0.02)
    assert result.valid


def test_quintic_cancellation_gives_invalid_slope():
    # Fifth order cancels the third near -30 dBm, so IM3 barely grows
    a1, a5 = 10.0, 1.0e4
    amplitude = input_amplitude(-29.0)
    a3 = -25 / 8 * a5 * amplitude**2 / (3 / 4)
    levels = [ToneLevels(*[(v, v) for v in polynomial_levels(pin, a1, a3, a5)]) for pin in (-35.0, -30.0)]
    result = measure.intercept(-35.0, levels[0], -30.0, levels[1])

    assert 0.1 < result.slope < 1.3
    assert not result.valid


# Worse sideband

@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_worse_sideband_is_reported(worse):
    time = uniform_time()
    strong, weak = 4e-4, 1e-4
    im3 = (strong, weak) if worse == "lower" else (weak, strong)
    waves = []
    for scale in (1.0, 10 ** (5 / 20)):
        parts = {
            F1: (0.2 * scale, 0.0),
            F2: (0.2 * scale, 1.0),
            LOWER: (im3[0] * scale**3, 0.5),
            UPPER: (im3[1] * scale**3, -0.5),
        }
        waves.append(measure.two_tone_levels(Waveform(time, tones(time, parts))))
    result = measure.intercept(-35.0, waves[0], -30.0, waves[1])

    expected_worse = -35.0 + (dbm(0.2) - dbm(strong)) / 2
    expected_better = -35.0 + (dbm(0.2) - dbm(weak)) / 2
    index = 0 if worse == "lower" else 1
    assert result.sideband == worse
    assert result.iip3_dbm == pytest.approx(expected_worse, abs=0.02)
    assert result.sideband_iip3_dbm[1 - index] == pytest.approx(expected_better, abs=0.02)
    assert result.slope == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("steep", ["lower", "upper"])
def test_one_invalid_sideband_makes_the_code_invalid(steep):
    # Both IM3 products start at one level; one grows by 3 dB/dB and the
    # other by 3.57, which is how code 15 measured at tt. The better-looking
    # sideband's slope alone must not pass the code.
    time = uniform_time()
    waves = []
    for step_db in (0.0, 5.0):
        scale = 10 ** (step_db / 20)
        fast = 10 ** (3.57 * step_db / 20)
        slow = scale**3
        im3 = (fast, slow) if steep == "lower" else (slow, fast)
        parts = {
            F1: (0.2 * scale, 0.0),
            F2: (0.2 * scale, 1.0),
            LOWER: (1e-4 * im3[0], 0.5),
            UPPER: (1e-4 * im3[1], -0.5),
        }
        waves.append(measure.two_tone_levels(Waveform(time, tones(time, parts))))
    result = measure.intercept(-35.0, waves[0], -30.0, waves[1])

    index = 0 if steep == "lower" else 1
    assert result.sideband == steep
    assert result.sideband_slope[index] == pytest.approx(3.57, abs=0.01)
    assert result.sideband_slope[1 - index] == pytest.approx(3.0, abs=0.01)
    assert result.slope == pytest.approx(3.57, abs=0.01)
    assert result.outer_slope == pytest.approx(3.57, abs=0.01)
    assert not result.valid


def test_worse_sideband_valid_other_invalid():
    # the worse sideband passes and the better one does not: still invalid
    low = ToneLevels(fund_dbm=(-20.0, -20.0), im3_dbm=(-80.0, -78.0))
    high = ToneLevels(fund_dbm=(-15.0, -15.0), im3_dbm=(-62.0, -63.0))
    result = measure.intercept(-35.0, low, -30.0, high)
    assert result.sideband == "upper"
    assert result.slope == pytest.approx(3.0)
    assert result.sideband_slope[0] == pytest.approx(3.6)
    assert not result.valid
    assert result.outer_slope == pytest.approx(3.6)


def test_both_sidebands_valid():
    low = ToneLevels(fund_dbm=(-20.0, -20.0), im3_dbm=(-80.0, -78.0))
    high = ToneLevels(fund_dbm=(-15.0, -15.0), im3_dbm=(-66.0, -63.0))
    result = measure.intercept(-35.0, low, -30.0, high)
    assert result.sideband_slope == pytest.approx((2.8, 3.0))
    assert result.valid


def test_sideband_pairs_with_adjacent_tone():
    low = ToneLevels(fund_dbm=(-20.0, -26.0), im3_dbm=(-80.0, -80.0))
    high = ToneLevels(fund_dbm=(-15.0, -21.0), im3_dbm=(-65.0, -65.0))
    result = measure.intercept(-35.0, low, -30.0, high)

    assert result.sideband_iip3_dbm == pytest.approx((-5.0, -8.0))
    assert result.sideband == "upper"
    assert result.iip3_dbm == pytest.approx(-8.0)


def test_equal_powers_rejected():
    levels = ToneLevels(fund_dbm=(-20.0, -20.0), im3_dbm=(-80.0, -80.0))
    with pytest.raises(MeasurementError):
        measure.intercept(-30.0, levels, -30.0, levels)


# Files

def test_file_round_trip_with_header(tmp_path):
    time = ragged_time()
    paths = []
    for pin in (-35.0, -30.0):
        value = polynomial(time, pin, 10.0, -40.0)
        supply = np.full_like(time, 3e-3)
        paths.append(write_wrdata(tmp_path / f"{pin:g}.txt", time, value, supply,
                                  header=["time", "v(rf_out)", "i(vdd)"]))
    by_name = measure.measure_files(*paths, column="v(rf_out)")
    by_index = measure.measure_files(*paths, column=1)

    assert by_name.iip3_dbm == pytest.approx(by_index.iip3_dbm)
    assert by_name.iip3_dbm == pytest.approx(dbm(math.sqrt(4 / 3 * 10 / 40)), abs=0.1)


def test_command_line(tmp_path, capsys):
    time = uniform_time()
    paths = [write_wrdata(tmp_path / f"{pin:g}.txt", time, polynomial(time, pin, 10.0, -40.0))
             for pin in (-35.0, -30.0)]
    assert measure.main([str(p) for p in paths]) == 0
    assert "im3_slope 3.0" in capsys.readouterr().out
    assert measure.main([str(tmp_path / "absent.txt"), str(paths[1])]) == 1


# Inputs that must fail

def clean_wave(time=None):
    time = uniform_time() if time is None else time
    return Waveform(time, polynomial(time, -35.0, 10.0, -40.0))


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_truncated_waveform():
    with pytest.raises(MeasurementError, match="covers"):
        measure.two_tone_levels(clean_wave(uniform_time(stop=110e-9)))


def test_truncated_file(tmp_path):
    time = uniform_time()
    path = write_wrdata(tmp_path / "cut.txt", time, clean_wave(time).value)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n" + lines[len(lines) * 3 // 4][:20] + "\n")
    with pytest.raises(MeasurementError):
        measure.two_tone_levels(measure.read_wrdata(path))


def test_window_before_settling():
    with pytest.raises(MeasurementError, match="settling"):
        measure.two_tone_levels(clean_wave(), start=10e-9)


def test_non_coherent_window():
    with pytest.raises(MeasurementError, match="whole number"):
        measure.two_tone_levels(clean_wave(), length=95e-9)


def test_off_bin_tones():
    time = uniform_time()
    parts = {2.433e9: (0.3, 0.0), 2.453e9: (0.3, 0.0), 2.413e9: (1e-4, 0.0), 2.473e9: (1e-4, 0.0)}
    with pytest.raises(MeasurementError, match="tones not found"):
        measure.two_tone_levels(Waveform(time, tones(time, parts)))


def test_no_tones():
    time = uniform_time()
    noise = np.random.default_rng(3).normal(0.0, 1e-3, time.size)
    with pytest.raises(MeasurementError, match="tones not found"):
        measure.two_tone_levels(Waveform(time, noise))


def test_nan_sample(tmp_path):
    time = uniform_time()
    value = clean_wave(time).value.copy()
    value[12345] = np.nan
    path = write_wrdata(tmp_path / "nan.txt", time, value)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.read_wrdata(path)


@pytest.mark.parametrize("bad", [
    " 6.0e-08  1.2e-03x \n",
    " 6.0e-08 \n",
    "Error: no such vector v(rf_out)\n",
    " 6.0e-08  1.2e-03  5.0e-01 \n",
])
def test_garbled_line(tmp_path, bad):
    time = uniform_time()
    path = write_wrdata(tmp_path / "garbled.txt", time, clean_wave(time).value)
    lines = path.read_text().splitlines(keepends=True)
    lines.insert(len(lines) // 2, bad)
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path)


def test_time_backwards(tmp_path):
    time = uniform_time()
    value = clean_wave(time).value
    time = time.copy()
    time[500], time[501] = time[501], time[500]
    path = write_wrdata(tmp_path / "backwards.txt", time, value)
    with pytest.raises(MeasurementError, match="backwards"):
        measure.read_wrdata(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path)


def test_unknown_column(tmp_path):
    time = uniform_time()
    path = write_wrdata(tmp_path / "named.txt", time, clean_wave(time).value, header=["time", "v(rf_out)"])
    with pytest.raises(MeasurementError, match="no column"):
        measure.read_wrdata(path, column="v(rf_in)")


# Two-tone deck

STAND_IN = """\
* stand-in thetalin: 50 ohm input, cubic output, 1 kohm supply load
.subckt thetalin rf_in rf_out iref atest trim0 trim1 trim2 trim3 trim4 ven ien en lg vdd vss
RIN rf_in vss 50
BOUT rf_out vss V=10*V(rf_in)-40*V(rf_in)*V(rf_in)*V(rf_in)
RLOAD vdd vss 1k
RIREF iref vss 10k
RATEST atest vss 1Meg
RT0 trim0 vss 1Meg
RT1 trim1 vss 1Meg
RT2 trim2 vss 1Meg
RT3 trim3 vss 1Meg
RT4 trim4 vss 1Meg
RVEN ven vss 1Meg
RIEN ien vss 1Meg
.ends thetalin
"""


def deck_lines(**options):
    arguments = dict(code=0b10110, pin_dbm=-35.0, vdd=1.8, header="/h/header.spice",
                     netlist="/h/netlist.spice", includes=["/p/top.spice"], load_includes=["/p/load.spice"],
                     load_lines=["XLOAD rf_out 0 mixer_load"])
    arguments.update(options)
    return twotone.two_tone_deck(**arguments).splitlines()


def test_deck_includes_in_order():
    lines = deck_lines()
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == ["/h/header.spice", "/h/netlist.spice", "/p/top.spice", "/p/load.spice"]
    assert "XLOAD rf_out 0 mixer_load" in lines
    assert lines[0].startswith("*")


def test_deck_without_signoff_uses_plain_library():
    lines = deck_lines(header=None, netlist=None)
    assert any(line.startswith(".lib ") and line.endswith(" tt") and "sky130.lib.spice" in line for line in lines)


def test_deck_sources_and_analysis():
    lines = deck_lines(pin_dbm=-30.0, vdd=1.62)
    text = "\n".join(lines)
    emf = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10))

    tones = [line for line in lines if line.startswith("VTONE")]
    assert len(tones) == 2
    assert all(float(line.split("SIN(")[1].split()[1]) == pytest.approx(emf, rel=1e-8) for line in tones)
    assert [float(line.split("SIN(")[1].split()[2].rstrip(")")) for line in tones] == [2.43e9, 2.45e9]
    assert "RSOURCE tone2 rf_in 50" in lines
    assert "IREF 0 iref DC 2e-05" in lines
    assert "VDD vdd 0 DC 1.62" in lines
    assert ".tran 4e-12 1.2e-07 0 4e-12" in lines
    assert "uic" not in text.lower()
    assert any(line.startswith(".option") and "num_threads=1" in line for line in lines)
    assert any(line.startswith("wrdata") and "v(rf_out)" in line for line in lines)


@pytest.mark.parametrize("code, sel, high", [
    (0b10110, 0, {"trim1", "trim2", "trim4"}),
    (0, 0, set()),
    (31, 1, {"trim0", "trim1", "trim2", "trim3", "trim4", "ven"}),
    (1, 2, {"trim0", "ien"}),
])
def test_deck_register_levels(code, sel, high):
    lines = deck_lines(code=code, sel=sel, vdd=1.8)
    for pin in ["trim0", "trim1", "trim2", "trim3", "trim4", "ven", "ien"]:
        expected = "1.8" if pin in high else "0"
        assert f"V{pin.upper()} {pin} 0 DC {expected}" in lines


def test_signoff_files_must_exist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(twotone.SimulationError, match="SIGNOFF_HEADER"):
        twotone.signoff_setup()


def test_signoff_vdd_must_be_a_number(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(twotone.SimulationError, match="SIGNOFF_VDD"):
        twotone.signoff_setup()


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: unknown subckt'; exit 1", "exited"),
    ("exit 0", "no rf_out.txt"),
    ("echo 'Error: no such vector'; exit 0", "reported an error"),
    ("printf ' time v(rf_out) i(VDD)\\n 0 0 0\\n 1e-9 0 0\\n' > rf_out.txt", "unusable"),
])
def test_run_fails_loudly(tmp_path, monkeypatch, body, message):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(twotone.SimulationError, match=message):
        twotone.run_two_tone(5, -35.0, tmp_path / "run", ngspice=fake_ngspice(tmp_path, body))


def test_run_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(twotone.SimulationError, match="SIGNOFF_DIR"):
        twotone.run_two_tone(5, -35.0)


def test_ngspice_run_of_cubic_stand_in(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    top = tmp_path / "stand_in.spice"
    top.write_text(STAND_IN)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(twotone, "INCLUDES", [top])
    monkeypatch.setattr(twotone, "LOAD_INCLUDES", [])
    monkeypatch.setattr(twotone, "LOAD_LINES", [])

    runs = [twotone.run_two_tone(9, pin, tmp_path / f"run{pin:g}") for pin in (-35.0, -30.0)]
    levels = [measure.two_tone_levels(run.waveform) for run in runs]
    result = measure.intercept(-35.0, levels[0], -30.0, levels[1])

    expected = []
    for pin in (-35.0, -30.0):
        fund, im3 = polynomial_levels(pin, 10.0, -40.0)
        expected.append(pin + (fund - im3) / 2)
    assert result.iip3_dbm == pytest.approx(sum(expected) / 2, abs=0.05)
    assert result.slope == pytest.approx(3.0, abs=0.02)
    assert runs[0].supply_current_a == pytest.approx(1.8e-3, rel=1e-6)
