from pathlib import Path

import numpy as np
import pytest

from zarso import measure, pair, runner

TT = {"process": "tt", "res": "typ", "cap": "typ", "inductor_scale": 1.0, "reference_scale": 1.0}

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = np.arange(-500, 501) * 0.01


def tt_environment(folder):
    return runner.tt_environment(folder, ROOT / "build" / "netlist" / "dual_osc.spice")


# FIT

def test_cubic_is_recovered():
    fit = pair.fit_cubic(SWEEP, 2.1e-3 * SWEEP - 0.22e-3 * SWEEP**3, 2.64)
    assert fit.k1 == pytest.approx(2.1e-3, rel=1e-6)
    assert fit.k3 == pytest.approx(-0.22e-3, rel=1e-6)
    assert fit.residual < 1e-12
    assert fit.points == 529


def test_tanh_over_a_small_window_gives_its_taylor_terms():
    current, knee = 1.5e-3, 2.0
    fit = pair.fit_cubic(SWEEP, current * np.tanh(SWEEP / knee), pair.WINDOW_FLOOR)
    assert fit.k1 == pytest.approx(current / knee, rel=0.02)
    assert fit.k3 == pytest.approx(-current / (3 * knee**3), rel=0.02)


@pytest.mark.parametrize("swing, window", [(0.0, 0.3), (0.24, 0.3), (0.26, 0.312), (2.2, 2.64)])
def test_window_is_the_swing_with_a_floor(swing, window):
    assert pair.fit_window(swing) == pytest.approx(window)


@pytest.mark.parametrize("swing", [-0.1, float("nan")])
def test_window_of_no_swing(swing):
    with pytest.raises(measure.MeasureError):
        pair.fit_window(swing)


def test_fit_needs_its_points():
    voltage = np.linspace(-0.3, 0.3, pair.MINIMUM_POINTS)
    assert pair.fit_cubic(voltage, voltage, 0.3).points == pair.MINIMUM_POINTS
    voltage = np.linspace(-0.3, 0.3, pair.MINIMUM_POINTS - 1)
    with pytest.raises(measure.MeasureError, match="points"):
        pair.fit_cubic(voltage, voltage, 0.3)


def test_fit_beyond_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="does not cover"):
        pair.fit_cubic(SWEEP, SWEEP, 6.0)


def test_fit_of_a_garbled_sweep_fails():
    current = SWEEP.copy()
    current[500] = np.nan
    with pytest.raises(measure.MeasureError, match="not a number"):
        pair.fit_cubic(SWEEP, current, 1.0)
    with pytest.raises(measure.MeasureError, match="shape"):
        pair.fit_cubic(SWEEP, current[:-1], 1.0)


# SWEEP RECORD

def test_sweep_record_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vpair)\n-0.1 -2e-4\n0 0\n0.1 2e-4\n")
    voltage, current = pair.read_sweep(path)
    assert list(voltage) == [-0.1, 0, 0.1] and list(current) == [-2e-4, 0, 2e-4]


@pytest.mark.parametrize("name, message", [
    ("sweep_absent.txt", "no waveform record"),
    ("sweep_garbled.txt", "unparsed line"),
    ("sweep_no_current.txt", "no column"),
])
def test_broken_sweep_record(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        pair.read_sweep(CASES / name)


# SECOND SIMULATION

def test_fit_matches_small_signal_conductance(tmp_path):
    environment = tt_environment(tmp_path)
    code = runner.codes_for_die(TT)["tail"]
    voltage, current = pair.run_sweep(environment, tmp_path, code)
    fit = pair.fit_cubic(voltage, current, pair.fit_window(0.0))

    # The conductance k1 + 3 k3 v^2 at 0 and at 0.2 V gives k1 and k3 by hand.
    control = ["set wr_singlescale", "set wr_vecnames",
               "ac lin 1 1k 1k", "wrdata centre.txt i(vpair)",
               "alter vpair dc = 0.2", "ac lin 1 1k 1k", "wrdata offset.txt i(vpair)"]
    runner.simulate(pair.pair_deck(environment, code, control), tmp_path, "small")
    centre, offset = (np.loadtxt(tmp_path / name, skiprows=1, ndmin=2)[0, 1] for name in ("centre.txt", "offset.txt"))
    assert centre == pytest.approx(fit.k1, rel=0.05)
    assert 1e-3 < centre < 5e-3
    assert (offset - centre) / (3 * 0.2**2) == pytest.approx(fit.k3, rel=0.1)
