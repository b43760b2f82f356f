import math

import numpy as np
import pytest
import sympy as sp
from scipy.integrate import solve_ivp
from sympy.physics import units
from sympy.physics.units.systems.si import SI, dimsys_SI

from zarso import theory
from zarso.theory import A1, C1, C2, R1, R2, a, k1, k3

# NORMALISED BENCH
# C2 = L2 = 1 puts the victim at w2 = 1, and 540/660 MHz puts the aggressor at 9/11.
# A window of 22 pi holds 11 victim and 9 aggressor periods, so every mixing product is orthogonal over it.
AGGRESSOR_TONE = 9 / 11
AGGRESSOR_AMPLITUDE = 1.0
CUBIC = -0.004
VICTIM_CONDUCTANCE = 0.01
VICTIM_START = 0.01
WINDOW = 22 * math.pi
WINDOWS = 10
SAMPLES_PER_WINDOW = 11 * 64
MAX_STEP = 0.5
MAX_EVALUATIONS = 400_000


def difference_is_zero(left, right):
    return sp.simplify(left - right) == 0


def dimension(quantity):
    return tuple(sorted(dimsys_SI.get_dimensional_dependencies(
        units.Dimension(SI.get_dimensional_expr(quantity))).items(), key=str))


# AVERAGED EQUATIONS

def test_averaged_amplitude_equation():
    expected = a / (2 * C2) * (k1 + sp.Rational(3, 4) * k3 * a**2 + sp.Rational(3, 2) * k3 * A1**2 - 1 / R2)
    assert difference_is_zero(theory.averaged_rate(), expected)


def test_phase_constant_at_first_order():
    assert theory.averaged_equations()[1] == 0


def test_small_victim_rate_and_lambda():
    expected_lambda = 1 / R2 - sp.Rational(3, 2) * k3 * A1**2 - k1
    assert difference_is_zero(theory.self_excitation_term(), expected_lambda)
    assert difference_is_zero(theory.small_victim_rate(), -expected_lambda / (2 * C2))


def test_mixing_products_listed():
    products = theory.mixing_products()
    assert products["s^2 v2"] == {(0, 1), (2, 1), (2, -1)}
    assert products["s v2^2"] == {(1, 0), (1, 2), (1, -2)}
    assert products["s^3"] == {(1, 0), (3, 0)}
    assert products["v2^3"] == {(0, 1), (0, 3)}


def test_no_product_on_the_victim_tone():
    assert theory.resonant_products(540, 660) == []
    assert theory.resonant_products(660, 540) == []
    assert theory.resonant_products(9, 11) == []


def test_resonance_found_when_present():
    # 3 w1 = w2 and 2 w1 - w2 = w2 must both be caught, or the empty lists above prove nothing.
    assert ("s^3", (3, 0)) in theory.resonant_products(220, 660)
    assert ("s^2 v2", (2, -1)) in theory.resonant_products(660, 660)


# LIMIT CYCLE

def test_limit_cycle_term():
    assert difference_is_zero(theory.limit_cycle_term(), 2 / R1 - 2 * k1)
    assert difference_is_zero(theory.limit_cycle_amplitude_squared(), sp.Rational(4, 3) * (1 / R1 - k1) / k3)


def test_limit_cycle_slope():
    assert difference_is_zero(theory.limit_cycle_slope(), (1 / R1 - k1) / C1)


def test_limit_cycle_real_and_stable_only_with_negative_k3_and_start():
    excess, size = sp.symbols("excess size", positive=True)
    started = {k1: 1 / R1 + excess}
    unstarted = {k1: 1 / R1 - excess}

    squared = theory.limit_cycle_amplitude_squared()
    slope = theory.limit_cycle_slope()
    assert sp.simplify(squared.subs(started).subs(k3, -size)).is_positive
    assert sp.simplify(slope.subs(started)).is_negative
    assert sp.simplify(squared.subs(started).subs(k3, size)).is_negative
    assert sp.simplify(squared.subs(unstarted).subs(k3, size)).is_positive
    assert sp.simplify(slope.subs(unstarted)).is_positive


# STATE MARGINS

def test_state_margins():
    margin1, margin2 = theory.state_margin_expressions()
    assert difference_is_zero(margin1, k1 + 1 / R2 - 2 / R1)
    assert difference_is_zero(margin2, k1 + 1 / R1 - 2 / R2)


def test_printed_conditions_are_reversed():
    margin1, margin2 = theory.state_margin_expressions()
    printed = theory.printed_forms()
    assert difference_is_zero(printed["eq11"], -margin1)
    assert difference_is_zero(printed["eq12"], -margin2)


def test_numeric_margins_by_hand():
    margin1, margin2 = theory.numeric_margins(3e-3, 1000.0, 1500.0)
    assert margin1 == pytest.approx((3 + 1 / 1.5 - 2) * 1e-3, rel=1e-12)
    assert margin2 == pytest.approx((3 + 1 - 2 / 1.5) * 1e-3, rel=1e-12)
    assert margin1 * 1e3 == pytest.approx(1.6667, abs=1e-4)
    assert margin2 * 1e3 == pytest.approx(2.6667, abs=1e-4)


def test_numeric_margins_on_arrays():
    margin1, margin2 = theory.numeric_margins(np.array([1e-3, 3e-3]), 1000.0, 1500.0)
    assert margin1 == pytest.approx([-0.3333e-3, 1.6667e-3], abs=1e-7)
    assert margin2 == pytest.approx([0.6667e-3, 2.6667e-3], abs=1e-7)


def test_printed_eq10_differs():
    gain, resistance = sp.symbols("gain resistance", positive=True)
    derived = theory.limit_cycle_term().subs({k1: gain * units.siemens, R1: resistance * units.ohm})
    printed = theory.printed_forms()["eq10"].subs({k1: gain * units.siemens, R1: resistance * units.ohm})

    # 2/R1 is a conductance, and 2/k1 a resistance, so the printed sum has no single dimension.
    assert {dimension(term) for term in sp.Add.make_args(derived)} == {dimension(units.siemens)}
    assert {dimension(term) for term in sp.Add.make_args(printed)} == {dimension(units.siemens), dimension(units.ohm)}

    derived_value = float(theory.limit_cycle_term().subs({k1: 3e-3, R1: 1000}))
    printed_value = float(theory.printed_forms()["eq10"].subs({k1: 3e-3, R1: 1000}))
    assert derived_value == pytest.approx(-4e-3)
    assert printed_value == pytest.approx(2e-3 - 2 / 3e-3)
    assert abs(printed_value - derived_value) > 100


# EQ. 6 INTEGRATED

def victim_envelope_rate(gain):
    """Growth rate of the victim's w2 component, fitted over windows of the integrated eq. 6."""
    evaluations = 0

    def slope(time, state):
        nonlocal evaluations
        evaluations += 1
        if evaluations > MAX_EVALUATIONS:
            raise RuntimeError(f"more than {MAX_EVALUATIONS} evaluations of eq. 6")
        victim, victim_slope = state
        v = victim + AGGRESSOR_AMPLITUDE * math.sin(AGGRESSOR_TONE * time)
        v_slope = victim_slope + AGGRESSOR_AMPLITUDE * AGGRESSOR_TONE * math.cos(AGGRESSOR_TONE * time)
        current = (gain + 3 * CUBIC * v**2) * v_slope - VICTIM_CONDUCTANCE * victim_slope
        return [victim_slope, current - victim]

    # Start on the forced response at w1, so that the free victim starts near VICTIM_START.
    drive = (gain + 0.75 * CUBIC * AGGRESSOR_AMPLITUDE**2) * AGGRESSOR_AMPLITUDE * AGGRESSOR_TONE
    forced = drive / (1 - AGGRESSOR_TONE**2)

    times = np.arange(WINDOWS * SAMPLES_PER_WINDOW) * (WINDOW / SAMPLES_PER_WINDOW)
    result = solve_ivp(slope, (0, WINDOWS * WINDOW), [forced + VICTIM_START, 0.0], method="DOP853",
                       t_eval=times, rtol=1e-9, atol=1e-12, max_step=MAX_STEP)
    assert result.success, result.message

    victim = result.y[0].reshape(WINDOWS, SAMPLES_PER_WINDOW)
    phases = np.exp(-1j * times.reshape(WINDOWS, SAMPLES_PER_WINDOW))
    envelope = np.abs(2 * np.mean(victim * phases, axis=1))
    centres = (np.arange(WINDOWS) + 0.5) * WINDOW
    return np.polyfit(centres, np.log(envelope), 1)[0]


def predicted_rate(gain):
    rate = theory.small_victim_rate().subs({
        k1: gain, k3: CUBIC, A1: AGGRESSOR_AMPLITUDE, R2: 1 / VICTIM_CONDUCTANCE, C2: 1})
    return float(rate)


@pytest.mark.parametrize("gain, sign", [(0.008, -1), (0.024, 1)])
def test_integrated_rate_matches_average(gain, sign):
    predicted = predicted_rate(gain)
    assert math.copysign(1, predicted) == sign
    assert predicted == pytest.approx(-(VICTIM_CONDUCTANCE - 1.5 * CUBIC * AGGRESSOR_AMPLITUDE**2 - gain) / 2)
    assert victim_envelope_rate(gain) == pytest.approx(predicted, rel=0.10)
