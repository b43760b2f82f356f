import math

import numpy as np
import pytest
from scipy.optimize import brentq

from zarso import existence, measure, tank

INDUCTANCE = 27e-9
FREQUENCY = np.linspace(400e6, 850e6, 901)
TONES = (540e6, 660e6)
R1 = 989.0
R2 = 1480.0
WIDE_K1 = 1.0


def parallel_tank(resistance, tone, frequency=FREQUENCY):
    omega = 2 * np.pi * np.asarray(frequency)
    capacitance = 1 / ((2 * np.pi * tone) ** 2 * INDUCTANCE)
    return 1 / (1 / resistance + 1 / (1j * omega * INDUCTANCE) + 1j * omega * capacitance)


def ideal_margin(r1=R1, r2=R2, state=2, k1=WIDE_K1, **options):
    tank1, tank2 = parallel_tank(r1, TONES[0]), parallel_tank(r2, TONES[1])
    running = (tank1, tank2)[state - 1]
    return existence.existence_margin(FREQUENCY, tank1 + tank2, running, state, k1, **options)


# CLOSED FORM

def closed_form_window_edge(r1=R1, span=tank.EXISTENCE_SPAN):
    """Tank 2's resistance at which the zero-phase point near 660 MHz reaches the lower edge of the window.

    On the edge the reactance of the two tanks in series is zero at (1 - span) 660 MHz, and its root in R2 is
    found by bisection on the closed form.
    """
    edge = (1 - span) * TONES[1]

    def reactance(r2):
        return float((parallel_tank(r1, TONES[0], edge) + parallel_tank(r2, TONES[1], edge)).imag)

    return brentq(reactance, 400.0, 2000.0, xtol=1e-6)


def test_window_edge_by_hand():
    # At 728.4 ohm the zero lies at 640.2 MHz, 3% under 660 MHz, read on a fine grid.
    fine = np.linspace(600e6, 700e6, 100001)
    for r2, inside in ((740.0, True), (716.0, False)):
        network = parallel_tank(R1, TONES[0], fine) + parallel_tank(r2, TONES[1], fine)
        zeros = tank.falling_zeros(fine, network.imag)
        assert bool(zeros and zeros[-1] >= 0.97 * TONES[1]) == inside
    assert closed_form_window_edge() == pytest.approx(728.4, abs=0.5)


def test_function_against_closed_form():
    found = ideal_margin()
    limit = closed_form_window_edge()
    assert found.bound == "window"
    assert R2 / found.factor == pytest.approx(limit, rel=0.05)
    assert found.factor == pytest.approx(R2 / limit, rel=0.01)


def test_zero_phase_at_factor_one():
    found = ideal_margin()
    assert found.zero_phase == pytest.approx(656.2e6, rel=1e-3)


# BAR

@pytest.mark.parametrize("scale, passes", ((1.27, True), (1.23, False)))
def test_just_either_side_of_the_bar(scale, passes):
    found = ideal_margin(r2=scale * closed_form_window_edge())
    assert found.factor == pytest.approx(scale, rel=0.01)
    assert (found.factor >= existence.EXISTENCE_MIN) == passes


def test_start_bound():
    # Tank 2's own conductance at 660 MHz is 0.68 mS, so 0.5 mS of k1 starts nothing at any factor above 1.
    found = ideal_margin(k1=0.5e-3)
    assert found.bound in ("start", "floor")
    assert found.factor < 1


def test_start_bound_between():
    # k1 of 1.2 mS starts tank 2 until its conductance at the zero-phase point reaches that figure.
    found = ideal_margin(k1=1.2e-3)
    assert found.bound == "start"
    assert 1 < found.factor < ideal_margin().factor


def test_ceiling():
    found = ideal_margin(r1=1e6, r2=1e6)
    assert found.bound == "ceiling"
    assert found.factor == existence.CEILING


def test_pair_susceptance_moves_the_point():
    capacitance = 100e-15
    pair = 1j * 2 * np.pi * FREQUENCY * capacitance
    loaded = ideal_margin(pair=pair)
    assert loaded.zero_phase < ideal_margin().zero_phase
    assert loaded.factor < ideal_margin().factor


# ORDER OF THE TANKS

def test_unequal_tanks_in_both_orders():
    first = ideal_margin(r1=R1, r2=R2)
    second = ideal_margin(r1=R2, r2=R1)
    assert second.factor < first.factor
    assert existence.least([first, second]) is second
    assert existence.least([second, first]) is second


def test_each_state_reads_its_own_running_tank():
    state1 = ideal_margin(state=1)
    state2 = ideal_margin(state=2)
    assert state1.zero_phase == pytest.approx(548.1e6, rel=1e-3)
    assert state2.zero_phase == pytest.approx(656.2e6, rel=1e-3)
    assert state1.factor != pytest.approx(state2.factor, rel=0.01)


def test_least_of_nothing_fails():
    with pytest.raises(existence.ExistenceError):
        existence.least([])


# GARBLED INPUT

def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        tank.read_network(tmp_path / "network.txt")


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "network.txt"
    record.write_text("frequency v(ta)\n1 2\n")
    with pytest.raises(measure.MeasureError):
        tank.read_network(record)


@pytest.mark.parametrize("garble", ("nan", "reversed", "short", "length"))
def test_garbled_arrays_fail(garble):
    tank1, tank2 = parallel_tank(R1, TONES[0]), parallel_tank(R2, TONES[1])
    frequency, series, running = FREQUENCY.copy(), tank1 + tank2, tank2.copy()
    if garble == "nan":
        series[100] = complex(math.nan, 0)
    elif garble == "reversed":
        frequency = frequency[::-1]
    elif garble == "short":
        frequency, series, running = frequency[:2], series[:2], running[:2]
    else:
        running = running[:-1]
    with pytest.raises(existence.ExistenceError):
        existence.existence_margin(frequency, series, running, 2, WIDE_K1)


def test_running_tank_without_resonance_fails():
    tank1 = parallel_tank(R1, TONES[0])
    with pytest.raises(existence.ExistenceError):
        existence.existence_margin(FREQUENCY, tank1, np.full(len(FREQUENCY), 100 + 0j), 2, WIDE_K1)


@pytest.mark.parametrize("k1", (math.nan, None, "1"))
def test_garbled_k1_fails(k1):
    with pytest.raises(existence.ExistenceError):
        ideal_margin(k1=k1)


def test_networks_on_different_grids_fail():
    network = tank.Network(FREQUENCY, parallel_tank(R1, TONES[0]), parallel_tank(R1, TONES[0]),
                           parallel_tank(R2, TONES[1]))
    other = tank.Network(FREQUENCY * 1.001, network.series, network.tank1, network.tank2)
    with pytest.raises(existence.ExistenceError):
        existence.block_margin(network, other, 2)


# WINDOW ON THE STATE'S TONE

def shifted_network(capacitance=150e-15):
    """Ideal tanks with a capacitance across both, as the block's pair adds, tank 2 tuned 4% above its tone."""
    tank1, tank2 = parallel_tank(R1, TONES[0]), parallel_tank(R2, 1.04 * TONES[1])
    series = tank1 + tank2
    pair = 1j * 2 * np.pi * FREQUENCY * capacitance
    return series, tank2, pair


def test_window_on_the_tone_keeps_a_state_that_runs_below_its_tank():
    series, running, pair = shifted_network()
    own = existence.existence_margin(FREQUENCY, series, running, 2, WIDE_K1, pair)
    on_tone = existence.existence_margin(FREQUENCY, series, running, 2, WIDE_K1, pair, tone=TONES[1])
    assert own.factor < 1 < on_tone.factor
    assert abs(on_tone.zero_phase / TONES[1] - 1) <= tank.EXISTENCE_SPAN


def test_state_missing_at_one_is_bisected_below_one():
    series, running, pair = shifted_network(capacitance=400e-15)
    found = existence.existence_margin(FREQUENCY, series, running, 2, WIDE_K1, pair, tone=TONES[1])
    assert found.zero_phase is None
    assert existence.FLOOR < found.factor < 1
    assert found.bound == "window"


def test_both_states_from_two_networks():
    tank1, tank2 = parallel_tank(R1, TONES[0]), parallel_tank(R2, TONES[1])
    off = tank.Network(FREQUENCY, tank1 + tank2, tank1, tank2)
    pair = 1j * 2 * np.pi * FREQUENCY * 50e-15 - 2e-3
    on = tank.Network(FREQUENCY, 1 / (1 / off.series + pair), tank1, tank2)
    first, second = existence.state_margins(off, on, 2e-3)
    assert (first.state, second.state) == (1, 2)
    alone = existence.existence_margin(FREQUENCY, off.series, tank2, 2, 2e-3, 1j * pair.imag, tone=TONES[1])
    assert second.factor == pytest.approx(alone.factor, rel=1e-9)
    assert existence.least([first, second]) is (first if first.factor < second.factor else second)
