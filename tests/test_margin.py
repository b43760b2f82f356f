import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_tank import synthetic_network
from zarso import bench, margin, measure, pair, runner, theory

ROOT = Path(__file__).resolve().parents[1]
SWEEP = np.arange(-500, 501) * 0.01


# HAND CALCULATION

def test_margins_by_hand():
    # A1^2 = 4 (3 - 1) / 3 V^2, A2^2 = 4 (3 - 2/3) / 3 V^2, with k3 = -1 mA/V3
    assert margin.limit_cycle_amplitude(3e-3, -1e-3, 1000) ** 2 == pytest.approx(8 / 3)
    assert margin.margin_state1(3e-3, -1e-3, 1000, 1500) == pytest.approx(1.6667e-3, rel=1e-4)
    assert margin.margin_state2(3e-3, -1e-3, 1000, 1500) == pytest.approx(2.6667e-3, rel=1e-4)


@pytest.mark.parametrize("k1, k3, r1, r2", [(3e-3, -1e-3, 1000, 1500), (1.6e-3, -0.22e-3, 985, 1446),
                                            (2.5e-3, -0.5e-3, 1400, 900)])
def test_margins_follow_the_derivation(k1, k3, r1, r2):
    derived1, derived2 = theory.numeric_margins(k1, r1, r2)
    assert margin.margin_state1(k1, k3, r1, r2) == pytest.approx(derived1, rel=1e-9)
    assert margin.margin_state2(k1, k3, r1, r2) == pytest.approx(derived2, rel=1e-9)


@pytest.mark.parametrize("k1, k3", [(1e-3, -1e-3), (0.9e-3, -1e-3), (3e-3, 0.0), (3e-3, 1e-4)])
def test_no_limit_cycle(k1, k3):
    with pytest.raises(margin.NoLimitCycle):
        margin.limit_cycle_amplitude(k1, k3, 1000)


def test_limit_cycle_just_started():
    assert margin.limit_cycle_amplitude(1.001e-3, -1e-3, 1000) == pytest.approx(np.sqrt(4e-6 / 3e-3), rel=1e-6)


# SWAPPED TANK RESISTANCES

@pytest.mark.parametrize("r1, r2", [(1000, 1500), (1500, 1000)])
def test_swap_flips_state_two_only_inside_the_band(r1, r2):
    low, high = sorted((2 / r1 - 1 / r2, 2 / r2 - 1 / r1))
    for k1 in np.linspace(1.01e-3, 3e-3, 60):
        straight = margin.margin_state2(k1, -1e-3, r1, r2)
        swapped = margin.margin_state2(k1, -1e-3, r2, r1)
        assert (np.sign(straight) != np.sign(swapped)) == (low < k1 < high)


# ROW BOUNDARY

@pytest.mark.parametrize("wanted, meets", [(0.099e-3, False), (0.101e-3, True)])
def test_printed_margin_either_side_of_the_row(wanted, meets):
    r1, r2 = 1000, 1500
    k1 = wanted + 2 / r1 - 1 / r2
    figure = margin.margin_state1(k1, -1e-3, r1, r2) * 1e3
    line, = bench.figure_lines({"margin1_ms": figure})
    printed = float(re.fullmatch(r"margin1_ms = (\S+)", line).group(1))
    assert printed == pytest.approx(wanted * 1e3, rel=1e-5)
    assert (printed >= 0.1) == meets


# PREDICTION

def tanh_pair(current=1.5e-3, knee=0.7):
    return SWEEP, current * np.tanh(SWEEP / knee)


def test_settled_window_is_the_predicted_swing():
    voltage, current = tanh_pair()
    fit, amplitude = margin.settled_fit(voltage, current, 1000)
    assert fit.window == pytest.approx(pair.fit_window(amplitude), rel=margin.WINDOW_TOLERANCE)
    assert 1.0 < amplitude < 2.5


def test_window_beyond_the_sweep_fails():
    voltage, current = tanh_pair(current=6e-3)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        margin.settled_fit(voltage, current, 1000)


def test_prediction_of_a_sound_design():
    voltage, current = tanh_pair()
    network = synthetic_network()
    resistances = margin.Resistances.from_network(network)
    prediction = margin.predict_state(1, voltage, current, network, resistances)
    assert prediction.verdict in ("held", "lost")
    assert prediction.margin == pytest.approx(
        margin.margin_state1(prediction.fit.k1, prediction.fit.k3, resistances.r1_w1, resistances.r2_w2))


def test_prediction_where_the_state_cannot_exist():
    voltage, current = tanh_pair()
    network = synthetic_network(resistance1=300)
    prediction = margin.predict_state(1, voltage, current, network, margin.Resistances.from_network(network))
    assert prediction.verdict == "cannot exist" and prediction.margin is None


def test_prediction_where_the_state_cannot_start():
    voltage, current = tanh_pair(current=0.3e-3)
    network = synthetic_network()
    prediction = margin.predict_state(1, voltage, current, network, margin.Resistances.from_network(network))
    assert prediction.verdict == "cannot start" and prediction.margin is None


# BENCH

def test_margin_bench_on_the_schematic(tmp_path):
    environment = runner.tt_environment(tmp_path, ROOT / "build" / "netlist" / "dual_osc.spice")
    result = subprocess.run([sys.executable, "-m", "zarso.bench", "margin"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = {"margin1_ms", "margin2_ms", "k1_ms", "k3", "r1_w1_ohm", "r1_w2_ohm", "r2_w1_ohm", "r2_w2_ohm"}
    assert expected <= set(figures)
    assert float(figures["k3"]) < 0
    assert float(figures["r1_w1_ohm"]) < float(figures["r1_w2_ohm"])


# AVERAGE WITHOUT THE CUBIC

def test_averaged_slope_of_a_cubic_is_its_eq_8_term():
    # k1 + (3/2) k3 A^2 = 2 - 1.5 * 0.2 * 4 = 0.8 mS
    voltage = np.arange(-5000, 5001) * 1e-3
    current = 2e-3 * voltage - 0.2e-3 * voltage**3
    assert margin.averaged_slope(voltage, current, 2.0) == pytest.approx(0.8e-3, rel=1e-4)


@pytest.mark.parametrize("amplitude", [0.0, 5.5])
def test_averaged_slope_outside_the_sweep(amplitude):
    with pytest.raises(measure.MeasureError, match="outside"):
        margin.averaged_slope(SWEEP, SWEEP, amplitude)


@pytest.mark.parametrize("scale, verdict", [(1.01, "held"), (0.99, "cannot start")])
def test_start_either_side_of_the_series_conductance(scale, verdict):
    network = synthetic_network()
    conductance = network.series_conductance(network.zero_phase(1))
    knee = 1.0
    current = scale * conductance * knee * np.tanh(SWEEP / knee)
    small_signal = pair.fit_cubic(SWEEP, current, pair.WINDOW_FLOOR).k1
    assert (small_signal > conductance) == (scale > 1)
    prediction = margin.predict_state(1, SWEEP, current, network, margin.Resistances.from_network(network))
    assert (prediction.verdict != "cannot start") == (verdict != "cannot start")


def test_fit_window_that_does_not_settle(monkeypatch):
    monkeypatch.setattr(margin, "FIT_PASSES", 1)
    voltage, current = tanh_pair()
    with pytest.raises(measure.MeasureError, match="did not settle"):
        margin.settled_fit(voltage, current, 1000)
