"""Core model fit against synthetic sweeps and port currents of known answer."""

import math

import numpy as np
import pytest

from thetalin import core_model, twotone
from thetalin.core_model import CAPACITANCE_NAMES, CAPACITANCES, DEVICES, DRIVES, SOURCES, ModelError

CENTRE = (0.65, 0.7, -0.004)


def known_coefficients():
    rng = np.random.default_rng(3)
    values = {name: float(rng.uniform(-2, 2)) * 10.0 ** (-2 + sum(powers)) for name, powers in
              core_model.TERMS.items()}
    values.update(gm=0.05, gds=0.003, gmb=0.006)
    return values


def expansion_current(coefficients, offsets, id0=3e-3):
    current = np.full_like(offsets[0], id0)
    for name, powers in core_model.TERMS.items():
        term = coefficients[name]
        for offset, power in zip(offsets, powers):
            term = term * offset ** power
        current = current + term
    return current


def sweep_grid():
    gate, drain, body = np.meshgrid(np.linspace(-0.06, 0.06, 9), np.linspace(-0.1, 0.1, 5),
                                    np.linspace(-0.03, 0.03, 5), indexing="ij")
    return gate.ravel(), drain.ravel(), body.ravel()


# Expansion fit

def test_fit_recovers_every_coefficient():
    coefficients = known_coefficients()
    offsets = sweep_grid()
    current = expansion_current(coefficients, offsets)
    variables = [offset + middle for offset, middle in zip(offsets, CENTRE)]
    fit = core_model.fit_expansion(variables, current, CENTRE)
    assert fit.id0 == pytest.approx(3e-3, rel=1e-9)
    for name, value in coefficients.items():
        assert fit.coefficients[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name
    assert fit.rms_error < 1e-9


def test_fit_refuses_a_sweep_that_cannot_set_every_term():
    gate, drain, _ = sweep_grid()
    body = np.zeros_like(gate)
    current = 3e-3 + 0.05 * gate
    with pytest.raises(ModelError, match="rank"):
        core_model.fit_expansion([gate + 0.65, drain + 0.7, body], current, CENTRE)


def test_gradient_matches_a_difference():
    coefficients = known_coefficients()
    offsets = sweep_grid()
    variables = [offset + middle for offset, middle in zip(offsets, CENTRE)]
    fit = core_model.fit_expansion(variables, expansion_current(coefficients, offsets), CENTRE)
    point = (CENTRE[0] + 0.03, CENTRE[1] - 0.05, CENTRE[2] + 0.01)
    step = 1e-6
    for axis in range(3):
        up = [np.array([value + (step if index == axis else 0.0)]) - middle
              for index, (value, middle) in enumerate(zip(point, CENTRE))]
        down = [np.array([value - (step if index == axis else 0.0)]) - middle
                for index, (value, middle) in enumerate(zip(point, CENTRE))]
        numeric = (expansion_current(coefficients, up) - expansion_current(coefficients, down))[0] / (2 * step)
        assert fit.gradient(point)[axis] == pytest.approx(numeric, rel=1e-5)


# Capacitances from port currents

def port_currents(capacitances, conductances, volts, omega):
    """Currents into the core ports, with node x solved from its current law."""
    def branch(node, values):
        total = 0j
        for (owner, name, (first, second)) in CAPACITANCES:
            value = capacitances[core_model.capacitance_key(owner, name)]
            if node in (first, second):
                sign = 1 if node == first else -1
                total += sign * 1j * omega * value * (values[first] - values[second])
        for device, (drain, gate, source, bulk) in DEVICES.items():
            gm, gds, gmb = conductances[device]
            current = (gm * (values[gate] - values[source]) + gds * (values[drain] - values[source])
                       + gmb * (values[bulk] - values[source])
                       + 1j * omega * capacitances[f"cm_{device}"] * (values[gate] - values[source]))
            total += current if node == drain else -current if node == source else 0
        return total

    zero = dict(volts, x=0j)
    one = dict(volts, x=1 + 0j)
    node_x = -branch("x", zero) / (branch("x", one) - branch("x", zero))
    values = dict(volts, x=node_x)
    return {port: branch(port, values) for port in SOURCES}, node_x


def write_ac_tables(folder, stem, capacitances, conductances):
    omega = 2 * math.pi * core_model.FREQUENCY_HZ
    for drive in DRIVES:
        volts = {port: (1 + 0j) if port == drive else 0j for port in SOURCES}
        volts["vss"] = 0j
        currents, node_x = port_currents(capacitances, conductances, volts, omega)
        columns = []
        for port, name in SOURCES.items():
            # ngspice gives the current into the source's + node, the negative of the port current
            columns += [-currents[port].real, -currents[port].imag]
        columns += [node_x.real, node_x.imag]
        names = ["frequency"] + [f"i({name})" for name in SOURCES.values() for _ in range(2)] + ["v(xcore.x)"] * 2
        row = [core_model.FREQUENCY_HZ] + columns
        (folder / f"ac_{stem}_{drive}.txt").write_text(" ".join(names) + "\n" + " ".join(f"{v:.15e}" for v in row))


class Flat:
    """An expansion with only its conductances set."""

    def __init__(self, gm, gds, gmb):
        self.values = (gm, gds, gmb)

    def gradient(self, terminals):
        return self.values


def test_capacitances_come_back_from_port_currents(tmp_path):
    rng = np.random.default_rng(5)
    capacitances = {name: float(rng.uniform(50e-15, 900e-15)) for name in CAPACITANCE_NAMES}
    capacitances["cm_m1"] = -90e-15
    capacitances["cm_m2"] = -480e-15
    conductances = {"m1": (0.05, 0.003, 0.006), "m2": (0.058, 0.0026, 0.007)}
    write_ac_tables(tmp_path, "15", capacitances, conductances)
    bias = core_model.Bias(15, 0.65, 0.004, 0.71, 1.77, 0.84, 0.65, 1.4e-4, 3e-3, 0.8, 14.7, -16, 2.5, 3e-5, 1e-12)
    fitted = core_model.fit_capacitances(tmp_path, 15, {device: Flat(*conductances[device]) for device in DEVICES},
                                         bias)
    for name, value in capacitances.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-19), name


def test_drain_noise_of_a_lone_device():
    # with no cascode loss the shorted-port output noise is M1's own
    expansions = {}
    for device, gm in (("m1", 0.05), ("m2", 0.06)):
        coefficients = {name: 0.0 for name in core_model.TERMS}
        coefficients["gm"] = gm
        expansions[device] = core_model.Expansion(CENTRE, 3e-3, coefficients, (0.1, 0.1, 0.1), 0.0, 0.0)
    capacitances = {name: 0.0 for name in CAPACITANCE_NAMES}
    densities = core_model.drain_noise_densities(4e-11, expansions, capacitances)
    assert densities["m1"] == pytest.approx(1.6e-21, rel=1e-9)
    assert densities["m2"] == pytest.approx(1.6e-21 * 0.06 / 0.05, rel=1e-9)


# Files and netlists

def test_table_reads_complex_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency i(VG) i(VG) v(x)\n2.44e9 1.0 -2.0 0.5\n")
    table = core_model.read_table(path)
    assert table["i(VG)"][0] == complex(1.0, -2.0)
    assert table["v(x)"][0] == 0.5


@pytest.mark.parametrize("text", ["frequency i(VG) i(VG)\n2.44e9 1.0 nan?\n", "frequency i(VG)\n", ""])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        core_model.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError, match="wrote no"):
        core_model.read_table(tmp_path / "ac_00_g.txt")


def test_top_variant_replaces_each_instance_once():
    text = core_model.top_variant("thetalin_probe", {"XDAC": ["IDAC vdd top DC 1e-4"]})
    assert ".subckt thetalin_probe" in text and ".ends thetalin_probe" in text
    assert "IDAC vdd top DC 1e-4" in text
    assert "lna_dac" not in text


def test_top_variant_fails_on_an_instance_it_cannot_find():
    with pytest.raises(ModelError, match="XNOPE"):
        core_model.top_variant("thetalin", {"XNOPE": ["R1 a b 1"]})


def test_echo_line_with_a_word_for_a_number_fails():
    with pytest.raises(ModelError, match="unreadable"):
        core_model.parse_lines("bias code 3: vg=0.6 vs=oops\n", "bias")


def test_echo_lines_by_code():
    records = core_model.parse_lines("noise code 3: drain_noise=4e-11\nnoise code 15: drain_noise=5e-11\n", "noise")
    assert records == {3: {"drain_noise": 4e-11}, 15: {"drain_noise": 5e-11}}


def top_ports():
    for line in (twotone.ROOT / "spice" / "thetalin.spice").read_text().splitlines():
        if line.startswith(".subckt thetalin "):
            return line.split()[2:]
    raise AssertionError("no .subckt thetalin line")


def instance_nodes(deck):
    (line,) = [line for line in deck.splitlines() if line.startswith("XDUT ")]
    return line.split()[1:-1]


def test_decks_connect_every_port_of_the_top_level(tmp_path):
    ports = top_ports()
    setup = core_model.Setup(None, "* header", [], 1.8, tmp_path)
    for deck in (core_model.bias_deck(setup, [15]),
                 twotone.two_tone_deck(15, -30.0, 1.8, header="h.spice", netlist="n.spice")):
        nodes = instance_nodes(deck)
        assert len(nodes) == len(ports)
        assert nodes[ports.index("en")] == nodes[ports.index("vdd")]
        assert nodes[ports.index("lg")] == "0"


def solver_of(deck):
    (line,) = [line for line in deck.splitlines() if line.startswith(".option")]
    return "klu" if "klu" in line.split() else "sparse"


def test_model_runs_keep_the_default_solver(tmp_path, monkeypatch):
    # KLU put the model run's fundamental 15 dB low, while the transistor
    # runs gave the same levels with it
    decks = {}
    monkeypatch.setattr(core_model, "model_top", lambda fit: "* model top\n")
    monkeypatch.setattr(twotone, "execute", lambda folder, deck, **options: decks.setdefault("model", deck))
    setup = core_model.Setup("h.spice", "* header", [], 1.8, tmp_path)
    fit = type("Fit", (), {"code": 15})()
    core_model.model_two_tone(setup, fit, -30.0, tmp_path / "model")

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "model" / "model_top.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(twotone, "execute", lambda folder, deck, **options: decks.setdefault("transistors", deck))
    twotone.run_two_tone(15, -30.0, folder=tmp_path / "transistors")

    assert solver_of(decks["model"]) == "sparse"
    assert solver_of(decks["transistors"]) == "klu"
