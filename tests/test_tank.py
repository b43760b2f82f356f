import math
from pathlib import Path

import numpy as np
import pytest

from zarso import envelope, measure, runner, tank

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

INDUCTANCE = 27e-9
SERIES_RESISTANCE = 8.482


def tt_environment(folder):
    return runner.tt_environment(folder, ROOT / "build" / "netlist" / "dual_osc.spice")


def loss_for_q(q, frequency=540e6):
    return 2 * math.pi * frequency * INDUCTANCE / (q * SERIES_RESISTANCE)


def parallel_tank(frequency, resistance, tone):
    capacitance = 1 / ((2 * math.pi * tone) ** 2 * INDUCTANCE)
    omega = 2 * math.pi * frequency
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * INDUCTANCE))


def synthetic_network(resistance1=1000.0, resistance2=1500.0):
    frequency = np.linspace(tank.SWEEP_START, tank.SWEEP_STOP, tank.SWEEP_POINTS)
    tank1 = parallel_tank(frequency, resistance1, 540e6)
    tank2 = parallel_tank(frequency, resistance2, 660e6)
    return tank.Network(frequency, tank1 + tank2, tank1, tank2)


# PARALLEL RLC

def test_parallel_rlc_resistances(tmp_path):
    deck = (CASES / "tank_parallel_rlc.spice").read_text()
    runner.simulate(deck, tmp_path, "rlc")
    network = tank.read_network(tmp_path / "network.txt")
    assert network.resonance(1) == pytest.approx(540e6, rel=1e-3)
    assert network.resonance(2) == pytest.approx(660e6, rel=1e-3)
    for tone in (540e6, 660e6):
        assert network.resistance(1, tone) == pytest.approx(1000, rel=0.01)
        assert network.resistance(2, tone) == pytest.approx(1500, rel=0.01)

    # Before release the pair sees its tank in series with the 20 ohm of the closed switch.
    for number, resistance in ((1, 1000), (2, 1500)):
        resonance = network.started_resonance(number)
        assert resonance == pytest.approx(network.resonance(number), rel=1e-3)
        conductance, _ = envelope.load_at(network.frequency, network.started(number), resonance)
        assert conductance == pytest.approx(1 / (resistance + 20), rel=0.01)


def test_synthetic_network_matches_its_parts():
    network = synthetic_network()
    assert network.resistance(1, 600e6) == pytest.approx(1000, rel=1e-6)
    assert network.resistance(2, 500e6) == pytest.approx(1500, rel=1e-6)
    assert network.resonance(1) == pytest.approx(540e6, rel=1e-4)


# INDUCTOR MODEL IN THE BLOCK'S TANK

# A listed miss: with the banks drawn, each open unit's pull-up adds loss that this inductor-only hand value
# leaves out, and tank 1 read 967 ohm against 989 ohm.
@pytest.mark.xfail(strict=True, reason="the open banks' pull devices add loss beyond the inductor's")
def test_tank_resistance_matches_the_inductor_by_hand(tmp_path):
    network = tank.run_network(tt_environment(tmp_path), tmp_path)
    omega_inductance = 2 * math.pi * 540e6 * INDUCTANCE
    quality = omega_inductance / SERIES_RESISTANCE
    assert network.resistance(1, 540e6) == pytest.approx(quality * omega_inductance, rel=0.02)
    assert network.resistance(2, 540e6) == pytest.approx(quality * omega_inductance, rel=0.02)


@pytest.mark.parametrize("q, exists", [(5, False), (12, True)])
def test_state_one_exists_only_with_enough_q(tmp_path, q, exists):
    network = tank.run_network(tt_environment(tmp_path), tmp_path, losses=(loss_for_q(q), 1.0))
    zero_phase = network.zero_phase(1)
    assert (zero_phase is not None) == exists
    if exists:
        assert abs(zero_phase / network.resonance(1) - 1) <= tank.EXISTENCE_SPAN


# EXISTENCE ON SYNTHETIC NETWORKS

def test_low_q_tank_has_no_zero_phase_point():
    assert synthetic_network(resistance1=1000).zero_phase(1) is not None
    assert synthetic_network(resistance1=300).zero_phase(1) is None


def test_rising_reactance_is_no_resonance():
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    assert tank.falling_zeros(frequency, np.array([-1.0, 1.0, 3.0, 5.0])) == []
    assert tank.falling_zeros(frequency, np.array([3.0, 1.0, -1.0, -3.0])) == [pytest.approx(2.5)]


def test_tank_without_a_resonance_fails():
    network = synthetic_network()
    shifted = tank.Network(network.frequency, network.series, network.tank1 * 0 + 5j, network.tank2)
    with pytest.raises(measure.MeasureError, match="no resonance"):
        shifted.resonance(1)


def test_tank_with_two_resonances_fails():
    frequency = np.linspace(1.0, 5.0, 5)
    reactance = 1j * np.array([1.0, -1.0, 1.0, -1.0, -2.0])
    with pytest.raises(measure.MeasureError, match="2 resonances"):
        tank.Network(frequency, reactance, reactance, reactance).resonance(1)


@pytest.mark.parametrize("series, closest", [
    ([1, 1, 1, 1, -1, -1, 1, 1, 1, 1, 1, -1, -1], 98.75),
    ([1, 1, -1, -1, 1, 1, 1, 1, 1, -1, -1, -1, -1], 101.25),
])
def test_closest_zero_phase_point_is_taken(series, closest):
    frequency = 97.0 + 0.5 * np.arange(13)
    own = 1j * (100.0 - frequency + 0.01)
    network = tank.Network(frequency, 1j * np.array(series, dtype=float), own, own)
    assert network.resonance(1) == pytest.approx(100.01)
    assert network.zero_phase(1) == pytest.approx(closest)


def test_resistance_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        synthetic_network().resistance(1, 900e6)


def test_lossless_tank_fails():
    network = synthetic_network()
    lossless = tank.Network(network.frequency, network.series, 1j * network.tank1.imag, network.tank2)
    with pytest.raises(measure.MeasureError, match="no loss"):
        lossless.resistance(1, 540e6)


# RECORD

@pytest.mark.parametrize("name, message", [
    ("network_absent.txt", "no AC record"),
    ("network_garbled.txt", "unparsed line"),
    ("network_wrong_nodes.txt", "header"),
])
def test_broken_network_record(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        tank.read_network(CASES / name)


@pytest.mark.parametrize("offset, exists", [(0.029, True), (0.031, False), (-0.029, True), (-0.031, False)])
def test_zero_phase_point_either_side_of_the_span(offset, exists):
    frequency = np.linspace(90.0, 110.0, 2001)
    own = 1j * (100.0 - frequency)
    series = 1j * (100.0 * (1 + offset) - frequency)
    assert (tank.Network(frequency, series, own, own).zero_phase(1) is not None) == exists


# LOSS OF ONE CLOSED UNIT

def bank_table(number):
    return runner.read_sizes()[f"bank{number}"]


def on_resistance(tmp_path, width, fingers):
    """The switch's resistance from a DC run of one device at 3.3 V of gate drive and 10 mV across it."""
    deck = (CASES / "switch_on_resistance.spice").read_text()
    deck = deck.replace(".param width=25.6 fingers=5", f".param width={width:g} fingers={fingers}")
    runner.simulate(deck, tmp_path, "switch")
    for line in (tmp_path / "switch.log").read_text().splitlines():
        if line.startswith("resistance = "):
            return float(line.split("=")[1])
    raise AssertionError("the switch deck printed no resistance")


def test_one_closed_unit_adds_the_loss_of_its_switch(tmp_path):
    # Closing tank 1's top bit puts its two groups of units in series with the switch across the tank,
    # which adds (w C)^2 R / (1 + (w C R)^2) of conductance at the tone, C being half a group.
    table = bank_table(1)
    bit = table["bits"] - 1
    resistance = on_resistance(tmp_path / "switch", table["switch_widths"][bit], table["switch_fingers"][bit])
    units = 2 ** bit
    side = table["unit_side"]
    capacitance = units * (2.0 * side * side + 0.38 * 2 * side) * 1e-15 / 2
    omega = 2 * math.pi * runner.TONES[0]
    expected = (omega * capacitance) ** 2 * resistance / (1 + (omega * capacitance * resistance) ** 2)

    networks = tank.run_code_networks(tt_environment(tmp_path), tmp_path, [(0, 0), (2 ** bit, 0)])
    added = 1 / networks[1].resistance(1, runner.TONES[0]) - 1 / networks[0].resistance(1, runner.TONES[0])
    assert added == pytest.approx(expected, rel=0.2)
