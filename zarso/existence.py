import math
from dataclasses import dataclass

import numpy as np

from zarso import measure, runner, tank

# BARS
EXISTENCE_MIN = 1.25

# The factor is bisected on a log scale between these bounds, a fixed number of times.
FLOOR = 1 / 16
CEILING = 16.0
BISECTIONS = 40


class ExistenceError(measure.MeasureError):
    pass


@dataclass(frozen=True)
class Existence:
    """How far the running tank's parallel resistance can fall before the state stops existing or starting.

    bound names what ends the state at the factor: "window" where the zero-phase point leaves the window,
    "start" where k1 no longer exceeds the network's conductance, or "ceiling" and "floor" where the bisection
    met its bounds.
    """
    state: int
    factor: float
    bound: str
    zero_phase: float | None

    def describe(self):
        where = "none" if self.zero_phase is None else f"{self.zero_phase / 1e6:.2f} MHz"
        return f"{self.factor:.3f} ({self.bound}, zero phase {where})"


# INPUTS

def _checked(frequency, *arrays):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3:
        raise ExistenceError("the AC result has fewer than three frequencies")
    if not np.all(np.isfinite(frequency)) or not np.all(np.diff(frequency) > 0):
        raise ExistenceError("the AC result's frequencies are not finite and rising")
    checked = []
    for array in arrays:
        array = np.asarray(array, dtype=complex)
        if array.shape != frequency.shape:
            raise ExistenceError(f"the AC result has {array.size} values against {frequency.size} frequencies")
        if not np.all(np.isfinite(array)):
            raise ExistenceError("the AC result holds a value that is not finite")
        checked.append(array)
    return frequency, checked


def resonance(frequency, impedance):
    zeros = tank.falling_zeros(frequency, impedance.imag)
    if len(zeros) != 1:
        raise ExistenceError(f"the running tank has {len(zeros)} resonances in the sweep, where one is expected")
    return zeros[0]


# NETWORK AT A FACTOR

def zero_phase(frequency, impedance, centre, span=tank.EXISTENCE_SPAN):
    """The falling zero of the reactance nearest centre and within span of it, or None."""
    near = [zero for zero in tank.falling_zeros(frequency, impedance.imag) if abs(zero - centre) <= span * centre]
    return min(near, key=lambda zero: abs(zero - centre)) if near else None


def lossier(series, running, conductance, factor):
    """The series impedance with the running tank's parallel resistance divided by factor.

    The extra conductance (factor - 1) / R sits across the running tank, whose impedance in the series sum
    becomes Z / (1 + Z G).
    """
    added = (factor - 1) * conductance
    return series + running / (1 + running * added) - running


def verdict(frequency, series, running, pair, conductance, centre, k1, factor, span):
    """Whether the state exists and starts at one factor, what stops it, and its zero-phase point."""
    changed = lossier(series, running, conductance, factor)
    found = zero_phase(frequency, 1 / (1 / changed + pair), centre, span)
    if found is None:
        return False, "window", None
    if k1 <= float(np.interp(found, frequency, (1 / changed).real)):
        return False, "start", found
    return True, "", found


def existence_margin(frequency, series, running, state, k1, pair=None, span=tank.EXISTENCE_SPAN, tone=None):
    """Existence margin of a state from one AC result.

    series is the impedance of the series network across TA and TB as released with the pair off, running that
    of the running tank alone, and pair the admittance that the pair adds across TA and TB when it is on, whose
    susceptance moves the zero-phase point. k1 is the pair's negative conductance, which must exceed the
    series network's conductance at the zero-phase point. The zero-phase point must lie within span of tone, or
    of the running tank's own resonance where no tone is given.
    """
    if not isinstance(k1, (int, float)) or not math.isfinite(k1):
        raise ExistenceError(f"k1 is {k1!r}, not a finite number")
    pair = np.zeros(len(frequency), dtype=complex) if pair is None else pair
    frequency, (series, running, pair) = _checked(frequency, series, running, pair)
    own = resonance(frequency, running)
    conductance = float(np.interp(own, frequency, (1 / running).real))
    if conductance <= 0:
        raise ExistenceError(f"the running tank has no loss at {own / 1e6:.1f} MHz")
    centre = own if tone is None else tone

    def judge(factor):
        return verdict(frequency, series, running, pair, conductance, centre, k1, factor, span)

    # A lossless running tank can move the zero-phase point out of the top of the window, so the search starts
    # at the factor of one and goes only the way that the state at one points.
    held_at_one, bound, at_one = judge(1.0)
    if held_at_one:
        held, bound, _ = judge(CEILING)
        if held:
            return Existence(state, CEILING, "ceiling", at_one)
        low, high = 0.0, math.log(CEILING)
    else:
        held, _, _ = judge(FLOOR)
        if not held:
            return Existence(state, FLOOR, "floor", at_one)
        low, high = math.log(FLOOR), 0.0

    # BISECTION
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        held, stopped, _ = judge(math.exp(middle))
        if held:
            low = middle
        else:
            high, bound = middle, stopped
    return Existence(state, math.exp(low), bound, at_one)


# THE BLOCK'S AC RESULTS

def pair_admittance(network_on, network_off):
    if not np.array_equal(network_on.frequency, network_off.frequency):
        raise ExistenceError("the networks with the pair on and off were read at different frequencies")
    return 1 / network_on.series - 1 / network_off.series


def small_signal_k1(network_on, network_off, state=None):
    """The pair's negative conductance from the two AC results, at the running tank's resonance."""
    pair = pair_admittance(network_on, network_off)
    states = (state,) if state else (1, 2)
    values = [-float(np.interp(resonance(network_off.frequency, network_off.tank(each)), network_off.frequency,
                               pair.real)) for each in states]
    return values[0] if state else tuple(values)


def block_margin(network_off, network_on, state, k1=None):
    """Existence margin of one state of the block, from its tank bench with the pair off and on.

    k1 defaults to the pair's negative conductance from the same two results. The window is centred on the
    state's tone rather than on the running tank's own resonance, since the pair's loading holds the block's
    zero-phase point several percent below that resonance.
    """
    if k1 is None:
        k1 = small_signal_k1(network_on, network_off, state)
    return existence_margin(network_off.frequency, network_off.series, network_off.tank(state), state, k1,
                            pair_admittance(network_on, network_off), tone=runner.TONES[state - 1])


def state_margins(network_off, network_on, k1):
    """Existence margins of both states at one k1, with the pair's susceptance from the two AC results.

    Only the susceptance of the pair is taken from the AC results, so that a tail code other than the one the
    pair was on at can be judged with its own k1 from the pair's DC fit.
    """
    susceptance = 1j * pair_admittance(network_on, network_off).imag
    return tuple(existence_margin(network_off.frequency, network_off.series, network_off.tank(state), state, k1,
                                  susceptance, tone=runner.TONES[state - 1]) for state in (1, 2))


def least(margins):
    """The existence with the smallest factor, the first on a tie."""
    margins = list(margins)
    if not margins:
        raise ExistenceError("no existence margin to compare")
    return min(margins, key=lambda each: each.factor)
