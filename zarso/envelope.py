import math

import numpy as np
from scipy import optimize

PHASES = 512
GRID_POINTS = 400


class EnvelopeError(Exception):
    pass


# DESCRIBING FUNCTION

def _cycle(voltage, values, amplitude):
    if amplitude > np.max(np.abs(voltage)) * (1 + 1e-9):
        raise EnvelopeError(f"an amplitude of {amplitude:.3g} V lies outside the sweep")
    phase = 2 * np.pi * np.arange(PHASES) / PHASES
    return phase, np.interp(amplitude * np.cos(phase), voltage, values)


def describing_conductance(voltage, current, amplitude):
    """Fundamental of the pair's current over its drive, at a cosine drive of the given peak."""
    if amplitude <= 0:
        raise EnvelopeError("the amplitude must be positive")
    phase, drawn = _cycle(voltage, current, amplitude)
    return float(2 * np.mean(drawn * np.cos(phase)) / amplitude)


def cycle_average(voltage, values, amplitude):
    """Mean of a swept quantity over one cycle of a cosine drive."""
    if amplitude == 0:
        return float(np.interp(0.0, voltage, values))
    return float(np.mean(_cycle(voltage, values, amplitude)[1]))


# SETTLED AMPLITUDE

def settled_amplitude(voltage, current, load):
    """Peak drive at which the pair's describing conductance equals the load's conductance.

    Returns None when the pair's small-signal conductance does not exceed the load, so that nothing starts.
    """
    smallest = 1e-4
    largest = float(np.max(np.abs(voltage)))
    if describing_conductance(voltage, current, smallest) <= load:
        return None
    if describing_conductance(voltage, current, largest) >= load:
        raise EnvelopeError(f"the pair still exceeds {load * 1e3:.3g} mS at the sweep's end of {largest:g} V")
    return float(optimize.brentq(lambda amplitude: describing_conductance(voltage, current, amplitude) - load,
                                 smallest, largest, xtol=1e-6))


# START-UP

def growth_time(voltage, current, load, capacitance, start, stop):
    """Time for the envelope to grow from start to stop, with dA/dt = A (G(A) - G) / 2C."""
    if stop <= start:
        return 0.0
    logarithms = np.linspace(math.log(start), math.log(stop), GRID_POINTS)
    excess = np.array([describing_conductance(voltage, current, math.exp(value)) - load for value in logarithms])
    if np.any(excess <= 0):
        return math.inf
    return float(np.trapezoid(2 * capacitance / excess, logarithms))


def startup_time(voltage, current, before, after, seed, release, share=0.9):
    """Time from enable to a share of the swing settled after release.

    before and after are (conductance, capacitance) of the load seen by the pair while the other tank is
    shorted and once it is released.
    """
    settled = settled_amplitude(voltage, current, after[0])
    if settled is None:
        return math.inf
    target = share * settled
    reached = settled_amplitude(voltage, current, before[0])
    if reached is None:
        return math.inf
    if reached > target:
        early = growth_time(voltage, current, before[0], before[1], seed, target)
        if early <= release:
            return early

    # The envelope stalls short of the target before release and grows on after it.
    ceiling = min(reached, target) * (1 - 1e-3)
    stalled = growth_time(voltage, current, before[0], before[1], seed, ceiling)
    start = ceiling if stalled <= release else _amplitude_at(voltage, current, before, seed, release)
    return release + growth_time(voltage, current, after[0], after[1], start, target)


def _amplitude_at(voltage, current, load, seed, time):
    settled = settled_amplitude(voltage, current, load[0])
    return float(optimize.brentq(lambda amplitude: growth_time(voltage, current, load[0], load[1], seed, amplitude)
                                 - time, seed, settled * (1 - 1e-6), xtol=1e-9))


# LOAD OF A NETWORK

def load_at(frequency, impedance, at):
    """Conductance and capacitance of an impedance's admittance at one frequency.

    The capacitance is half the slope of the susceptance against angular frequency, which is the
    capacitance of a parallel tank at its resonance.
    """
    admittance = 1 / np.asarray(impedance)
    index = int(np.searchsorted(frequency, at))
    if index <= 0 or index >= len(frequency):
        raise EnvelopeError(f"{at / 1e6:.2f} MHz lies outside the network's sweep")
    low, high = index - 1, index
    fraction = (at - frequency[low]) / (frequency[high] - frequency[low])
    conductance = admittance.real[low] + fraction * (admittance.real[high] - admittance.real[low])
    slope = (admittance.imag[high] - admittance.imag[low]) / (2 * np.pi * (frequency[high] - frequency[low]))
    if slope <= 0:
        raise EnvelopeError(f"the susceptance falls at {at / 1e6:.2f} MHz, so no resonance lies there")
    return float(conductance), float(slope / 2)
