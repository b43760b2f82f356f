import math
from dataclasses import dataclass

import numpy as np

from zarso import measure, pair, runner, tank

# The fit window follows the predicted swing, so it is refitted until the window moves less than 1%.
FIT_PASSES = 12
WINDOW_TOLERANCE = 0.01


class NoLimitCycle(measure.MeasureError):
    pass


# LIMIT CYCLE AND MARGINS

def limit_cycle_amplitude(k1, k3, resistance):
    """Peak amplitude of the van der Pol limit cycle, from (3/4) k3 A^2 = 1/R - k1."""
    if k1 <= 1 / resistance:
        raise NoLimitCycle(f"k1 = {k1 * 1e3:.4g} mS does not exceed 1/R = {1e3 / resistance:.4g} mS, so nothing starts")
    if k3 >= 0:
        raise NoLimitCycle(f"k3 = {k3:.4g} A/V3 is not negative, so the cycle has no real amplitude")
    return math.sqrt(4 * (k1 - 1 / resistance) / (-3 * k3))


def margin_state1(k1, k3, r1, r2):
    """Eq. 9 for tank 2 as victim of the 540 MHz state, with R1 at 540 MHz and R2 at 660 MHz."""
    amplitude = limit_cycle_amplitude(k1, k3, r1)
    return 1 / r2 - 1.5 * k3 * amplitude**2 - k1


def margin_state2(k1, k3, r1, r2):
    """Eq. 9 for tank 1 as victim of the 660 MHz state, with R1 at 540 MHz and R2 at 660 MHz."""
    amplitude = limit_cycle_amplitude(k1, k3, r2)
    return 1 / r1 - 1.5 * k3 * amplitude**2 - k1


MARGINS = {1: margin_state1, 2: margin_state2}


def averaged_slope(voltage, current, amplitude, points=720):
    """Mean slope of the swept pair over one cycle of amplitude sin(theta), the victim's gain without the cubic fit."""
    if not 0 < amplitude <= np.max(np.abs(voltage)):
        raise measure.MeasureError(f"amplitude {amplitude:.4g} V is outside the sweep")
    theta = 2 * np.pi * np.arange(points) / points
    return float(np.mean(np.interp(amplitude * np.sin(theta), voltage, np.gradient(current, voltage))))


# PREDICTION

@dataclass(frozen=True)
class Resistances:
    r1_w1: float
    r1_w2: float
    r2_w1: float
    r2_w2: float

    @classmethod
    def from_network(cls, network):
        return cls(*(network.resistance(number, tone) for number in (1, 2) for tone in runner.TONES))

    def aggressor(self, state):
        return self.r1_w1 if state == 1 else self.r2_w2


@dataclass(frozen=True)
class StatePrediction:
    state: int
    verdict: str
    reason: str
    zero_phase: float | None = None
    fit: pair.CubicFit | None = None
    amplitude: float | None = None
    margin: float | None = None


def settled_fit(voltage, current, resistance):
    """Cubic fit whose window is 1.2 times the limit-cycle amplitude that the same fit predicts."""
    window = pair.WINDOW_FLOOR
    for _ in range(FIT_PASSES):
        fit = pair.fit_cubic(voltage, current, window)
        amplitude = limit_cycle_amplitude(fit.k1, fit.k3, resistance)
        following = pair.fit_window(amplitude)
        if abs(following - window) <= WINDOW_TOLERANCE * window:
            return fit, amplitude
        window = following
    raise measure.MeasureError(f"the fit window did not settle in {FIT_PASSES} passes, last at +-{window:.3g} V")


def predict_state(state, voltage, current, network, resistances):
    """Existence, start and the eq. 9 margin of one state, checked in that order."""
    zero_phase = network.zero_phase(state)
    if zero_phase is None:
        return StatePrediction(state, "cannot exist",
                               f"no zero-phase point of the series network within "
                               f"{100 * tank.EXISTENCE_SPAN:.0f}% of tank {state}'s resonance")

    small_signal = pair.fit_cubic(voltage, current, pair.WINDOW_FLOOR)
    conductance = network.series_conductance(zero_phase)
    if small_signal.k1 <= conductance:
        return StatePrediction(state, "cannot start",
                               f"small-signal k1 = {small_signal.k1 * 1e3:.4g} mS is not above the series "
                               f"conductance {conductance * 1e3:.4g} mS at {zero_phase / 1e6:.2f} MHz", zero_phase)

    try:
        fit, amplitude = settled_fit(voltage, current, resistances.aggressor(state))
    except NoLimitCycle as failure:
        return StatePrediction(state, "cannot start", str(failure), zero_phase)
    margin = MARGINS[state](fit.k1, fit.k3, resistances.r1_w1, resistances.r2_w2)
    verdict = "held" if margin > 0 else "lost"
    return StatePrediction(state, verdict, f"margin {margin * 1e3:+.4g} mS", zero_phase, fit, amplitude, margin)

