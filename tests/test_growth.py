import math

import numpy as np
import pytest

from zarso import growth, measure

TONES = (540e6, 660e6)
STEP = 20e-12
ONSET = 100e-9
QUIET = (0.0, ONSET)
STOP = 300e-9

# A 1% third harmonic of the aggressor raises the reading's floor to about 70 uV in state 1 and 7 uV in state 2.
HARMONIC = 0.01


def timeline(stop=STOP + 20e-9):
    return np.arange(0, stop + STEP / 2, STEP)


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def record(state, sigma, victim=1e-3, stop=STOP + 20e-9, harmonic=HARMONIC, quiet_tone=0.0):
    """Aggressor of 1 V on tones[state], and on the other tone quiet_tone before ONSET and a victim from it."""
    time = timeline(stop)
    held, other = TONES[state], TONES[1 - state]
    aggressor = tone(time, held, 1.0, 0.3) + tone(time, 3 * held, harmonic, 1.0)
    envelope = np.where(time >= ONSET, victim * np.exp(sigma * (time - ONSET)), quiet_tone)
    return time, aggressor + tone(time, other, envelope, 0.7)


def rate(time, differential, state, stop=STOP, quiet=QUIET, **limits):
    return growth.victim_rate(time, differential, TONES, state, ONSET, stop, quiet, **limits)


def window(state):
    length = growth.PERIODS / TONES[1 - state]
    return length, growth.STEP_FRACTION * length


# RATES

@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("sigma", [-3e7, 2e7])
def test_rate_recovered(state, sigma):
    found = rate(*record(state, sigma), state)
    assert found.sigma == pytest.approx(sigma, rel=0.03)
    assert found.windows >= growth.MINIMUM_WINDOWS
    assert ONSET < found.first_centre < found.last_centre < STOP


def test_decay_is_cut_at_the_floor():
    time, differential = record(0, -3e7)
    found = rate(time, differential, 0)
    assert 0 < found.floor < 1e-4
    ending = 1e-3 * math.exp(-3e7 * (found.last_centre - ONSET))
    assert ending > growth.FLOOR_MARGIN * found.floor
    assert found.last_centre < STOP - 50e-9


# FAILURES

@pytest.mark.parametrize("state", [0, 1])
def test_victim_in_the_floor_everywhere(state):
    time, differential = record(state, 0.0, victim=1e-6)
    with pytest.raises(measure.MeasureError, match="times the floor"):
        rate(time, differential, state)


def test_record_too_short():
    time, differential = record(0, -3e7, stop=STOP - 10e-9)
    with pytest.raises(measure.MeasureError, match="not inside the record"):
        rate(time, differential, 0)


def test_garbled_record():
    time, differential = record(0, -3e7)
    differential[len(time) // 2] = np.nan
    with pytest.raises(measure.MeasureError, match="not a finite number"):
        rate(time, differential, 0)


def test_too_few_windows_asked_for():
    with pytest.raises(ValueError, match="three windows"):
        rate(*record(0, -3e7), 0, minimum=2)


# LIMITS EITHER SIDE

def test_minimum_windows():
    time, differential = record(0, -3e7)
    length, step = window(0)
    found = rate(time, differential, 0, stop=ONSET + length + 5.5 * step)
    assert found.windows == growth.MINIMUM_WINDOWS == 6
    with pytest.raises(measure.MeasureError, match="5 of 5 windows"):
        rate(time, differential, 0, stop=ONSET + length + 4.5 * step)


def test_minimum_quiet_windows():
    time, differential = record(0, -3e7)
    length, step = window(0)
    rate(time, differential, 0, quiet=(0.0, length + 7.5 * step))
    with pytest.raises(measure.MeasureError, match="7 windows"):
        rate(time, differential, 0, quiet=(0.0, length + 6.5 * step))


@pytest.mark.parametrize("ratio, kept", [(4.1, True), (3.9, False)])
def test_floor_margin(ratio, kept):
    floor = 1e-4
    time, differential = record(0, 0.0, victim=ratio * floor, harmonic=0.0, quiet_tone=floor)
    if kept:
        found = rate(time, differential, 0)
        assert found.floor == pytest.approx(floor, rel=0.01)
        assert abs(found.sigma) < 1e4
    else:
        with pytest.raises(measure.MeasureError, match="0 of"):
            rate(time, differential, 0)


@pytest.mark.parametrize("victim, kept", [(0.049, True), (0.051, False)])
def test_ceiling(victim, kept):
    time, differential = record(0, 0.0, victim=victim)
    if kept:
        assert abs(rate(time, differential, 0).sigma) < 1e4
    else:
        with pytest.raises(measure.MeasureError, match="0 of"):
            rate(time, differential, 0)


# MARGIN BESIDE THE TRANSIENT

def test_net_conductance_by_hand():
    # C = 1 / ((2 pi 660 MHz)^2 27 nH) = 2.1537 pF, so a decay of 1e8 /s is 0.43074 mS
    assert growth.net_conductance(-1e8, 660e6, 27e-9) == pytest.approx(0.43074e-3, rel=1e-4)
    assert growth.net_conductance(2e7, 540e6, 27e-9) == pytest.approx(-2 * 3.2173e-12 * 2e7, rel=1e-4)


@pytest.mark.parametrize("predicted, measured, agree", [
    (1.0e-4, 1.49e-4, True), (1.49e-4, 1.0e-4, True),
    (1.0e-4, 1.51e-4, False), (1.51e-4, 1.0e-4, False),
    (-1.0e-4, -1.2e-4, True), (1.0e-4, -1.0e-4, False), (-1.0e-4, 1.0e-4, False), (0.0, 1.0e-4, False),
])
def test_agreement_in_sign_and_factor(predicted, measured, agree):
    assert growth.agreement(predicted, measured) == agree


def test_agreement_of_no_number_fails():
    with pytest.raises(measure.MeasureError):
        growth.agreement(float("nan"), 1e-4)
