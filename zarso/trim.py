import itertools
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from zarso import existence, runner

LIMITS = runner.ROOT / "signoff" / "dual_osc.limits.toml"
CROSSINGS = runner.ROOT / "signoff" / "crossings.toml"

# BARS
MARGIN_MIN = 0.2e-3
SWING_MIN = 1.1
STARTUP_MAX = 0.8e-6
SUPPLY_MAX = 2.7e-3
TONE_NOMINAL = 0.01
TONE_ANY = 0.015

ROUNDS = 3
CHECKS = 3

# The operating range. An implant keeps its code over all of it, so each die is qualified at every point.
POINTS = ((-40.0, 3.0), (-40.0, 3.6), (85.0, 3.0), (85.0, 3.6), (27.0, 3.3))
NOMINAL_POINT = (27.0, 3.3)

CODES = range(2 ** runner.TAIL_BITS)


class TrimError(Exception):
    pass


# DIES

@dataclass(frozen=True)
class Die:
    process: str
    res: str
    cap: str
    inductor_scale: float
    reference_scale: float

    def describe(self):
        return (f"{self.process} with {self.res} R, {self.cap} C, inductors x{self.inductor_scale:g} "
                f"and reference x{self.reference_scale:g}")


def _corner_tables(path, seen=()):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no configuration file")
    if path.resolve() in seen:
        raise TrimError(f"{path}: included twice")
    try:
        text = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as garbled:
        raise TrimError(f"{path}: {garbled}") from None
    corners = []
    include = text.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        corners += _corner_tables(runner.ROOT / name, seen + (path.resolve(),))
    for corner in text.get("corner", []):
        corners.append((path, corner))
    return corners


# The process corners with typical passives, as most ss and ff dies are. Trim qualifies them beside the corners' dies.
EXTRA_DIES = (Die("ss", "typ", "typ", 1.0, 1.0), Die("ff", "typ", "typ", 1.0, 1.0))


def read_dies(paths=(LIMITS, CROSSINGS)):
    """Every die of the corners in the configuration files, each once, in the order first met."""
    dies = []
    for path in paths:
        for source, corner in _corner_tables(path):
            try:
                parameters = corner.get("params", {})
                die = Die(corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                          float(parameters["inductor_scale"]), float(parameters["reference_scale"]))
            except (KeyError, TypeError, ValueError) as garbled:
                raise TrimError(f"{source}: corner {corner.get('name', '?')} lacks or garbles {garbled}") from None
            if die not in dies:
                dies.append(die)
    if not dies:
        raise TrimError(f"no corner in {', '.join(str(path) for path in paths)}")
    return dies


def trim_dies(paths=(LIMITS, CROSSINGS)):
    """The dies that trim writes a row for, the corners' and crossings' dies first."""
    dies = read_dies(paths)
    return dies + [die for die in EXTRA_DIES if die not in dies]


# PREDICTION OF ONE CODE AT ONE POINT

@dataclass(frozen=True)
class Miss:
    """One missed bar of a die, with its figure, and how far past the bar it lies as a fraction of the bar."""
    point: tuple | None
    bar: str
    figure: str
    shortfall: float

    def describe(self):
        where = f" at {describe_point(self.point)}" if self.point else ""
        return f"{self.bar}{where}, {self.figure}"


def worst(misses):
    return max((miss.shortfall for miss in misses), default=0.0)


@dataclass(frozen=True)
class Prediction:
    """What ZARSO predicts for one tail code at one temperature and supply, over both states."""
    code: int
    margins: tuple
    swings: tuple
    startups: tuple
    supplies: tuple
    verdicts: tuple = ("held", "held")
    reasons: tuple = field(default=("", ""))
    existences: tuple = (None, None)

    def misses(self, point=None):
        """Each bar that this prediction misses, empty when it qualifies."""
        missed = []
        for state in (1, 2):
            index = state - 1
            if self.margins[index] is None:
                missed.append(Miss(point, f"state {state}", f"{self.verdicts[index]} ({self.reasons[index]})",
                                   math.inf))
                continue
            found = self.existences[index]
            if found is not None and found.factor < existence.EXISTENCE_MIN:
                missed.append(Miss(point, f"existence{state}", f"{found.factor:.3f} ({found.bound})",
                                   (existence.EXISTENCE_MIN - found.factor) / existence.EXISTENCE_MIN))
            margin, swing, startup, supply = (self.margins[index], self.swings[index], self.startups[index],
                                              self.supplies[index])
            if margin < MARGIN_MIN:
                missed.append(Miss(point, f"margin{state}", f"{margin * 1e3:.3f} mS",
                                   (MARGIN_MIN - margin) / MARGIN_MIN))
            if not swing >= SWING_MIN:
                missed.append(Miss(point, f"swing{state}", f"{swing:.3f} V", (SWING_MIN - swing) / SWING_MIN))
            if not startup <= STARTUP_MAX:
                missed.append(Miss(point, f"startup{state}", f"{startup * 1e6:.3f} us",
                                   (startup - STARTUP_MAX) / STARTUP_MAX))
            if not supply <= SUPPLY_MAX:
                missed.append(Miss(point, f"supply{state}", f"{supply * 1e3:.3f} mA", (supply - SUPPLY_MAX) / SUPPLY_MAX))
        return missed

    def shortfalls(self):
        """Each bar that this prediction misses, as text, empty when it qualifies."""
        return [f"{miss.bar} {miss.figure}" for miss in self.misses()]

    @property
    def supply(self):
        return max(value for value in self.supplies if value is not None)


def describe_point(point):
    return f"{point[0]:g} C and {point[1]:g} V"


# QUALIFIER

def binding_point(predictions):
    """The point that sets a die's code, the one whose own lowest passing code is highest, the first on a tie."""
    def own_lowest(point):
        passing = [each for each, prediction in predictions[point].items() if not prediction.shortfalls()]
        return min(passing) if passing else len(CODES)
    return max(POINTS, key=own_lowest)


def state_point(predictions, state):
    """The point where one state stands weakest at the code that predictions hold for each point.

    The least existence margin decides, then the least eq. 9 margin, then the order of POINTS. A point where the
    state is predicted not to hold at all comes first.
    """
    index = state - 1

    def standing(point):
        prediction = predictions[point]
        found = prediction.existences[index]
        margin = prediction.margins[index]
        return (margin is not None, math.inf if found is None else found.factor,
                -math.inf if margin is None else margin)

    return min(POINTS, key=standing)


def state_points(predictions):
    return {state: state_point(predictions, state) for state in (1, 2)}


def _passing(die, predictions):
    """Codes that meet every bar at each point, after checking that the predictions cover every point and code."""
    missing = [point for point in POINTS if point not in predictions]
    if missing:
        raise TrimError(f"die {die.describe()}: no prediction at {describe_point(missing[0])}")
    passing = {}
    for point in POINTS:
        codes = predictions[point]
        if sorted(codes) != list(CODES):
            raise TrimError(f"die {die.describe()}: predictions at {describe_point(point)} do not cover codes "
                            f"0 to {CODES[-1]}")
        passing[point] = {code for code, prediction in codes.items() if not prediction.shortfalls()}
    return passing


def lowest_code(die, predictions):
    """The lowest tail code that meets every bar at every point of one die.

    predictions maps each point to a mapping of tail code to Prediction. Where no code qualifies, TrimError
    names the die and the point that stops it.
    """
    passing = _passing(die, predictions)
    for code in CODES:
        if all(code in passing[point] for point in POINTS):
            return code

    # Name the point that no code passes, or else the two points whose codes never meet.
    for point in POINTS:
        if not passing[point]:
            top = predictions[point][CODES[-1]]
            raise TrimError(f"die {die.describe()}: no tail code qualifies at {describe_point(point)}, "
                            f"code {CODES[-1]} misses {', '.join(top.shortfalls())}")
    low = max(POINTS, key=lambda point: min(passing[point]))
    high = min(POINTS, key=lambda point: max(passing[point]))
    raise TrimError(f"die {die.describe()}: no tail code qualifies at both {describe_point(low)} (from code "
                    f"{min(passing[low])}) and {describe_point(high)} (up to code {max(passing[high])})")


def code_misses(predictions, code):
    return [miss for point in POINTS for miss in predictions[point][code].misses(point)]


def choose_tail(die, predictions):
    """The lowest qualifying tail code with no misses, or else the code that misses fewest bars, then least."""
    passing = _passing(die, predictions)
    for code in CODES:
        if all(code in passing[point] for point in POINTS):
            return code, []
    misses = {code: code_misses(predictions, code) for code in CODES}
    code = min(CODES, key=lambda each: (len(misses[each]), worst(misses[each]), each))
    return code, misses[code]


# TONES

@dataclass(frozen=True)
class ToneSweep:
    """Held tones at one point with the pair on, each bank stepped through its codes with the other at the centre.

    bank1 and bank2 map each code of that bank to both tones, None for a state with no tone there.
    """
    centre: tuple
    bank1: dict
    bank2: dict

    def tones(self, codes):
        """Both tones at a pair of codes, the centre's tones moved by each bank's own step."""
        try:
            middle, first, second = self.bank1[self.centre[0]], self.bank1[codes[0]], self.bank2[codes[1]]
        except KeyError as absent:
            raise TrimError(f"no tone at bank code {absent} in the sweep about {self.centre}") from None
        return tuple(None if None in (centre, one, two) else one + two - centre
                     for centre, one, two in zip(middle, first, second))


def tone_bar(point):
    return TONE_NOMINAL if point == NOMINAL_POINT else TONE_ANY


def shifted(tones, offsets):
    return tuple(None if tone is None else tone * (1 + offset) for tone, offset in zip(tones, offsets))


def tone_misses(tones, offsets=(0.0, 0.0)):
    """Each tone past its bar, where tones maps every point to both predicted tones before the offsets."""
    missed = []
    for point in POINTS:
        if point not in tones:
            raise TrimError(f"no tones at {describe_point(point)}")
        for state, (tone, target) in enumerate(zip(shifted(tones[point], offsets), runner.TONES), start=1):
            bar = tone_bar(point)
            if tone is None:
                missed.append(Miss(point, f"tone{state}", "none, no zero-phase point near the tone", math.inf))
                continue
            error = tone / target - 1
            if abs(error) > bar:
                missed.append(Miss(point, f"tone{state}", f"{tone / 1e6:.2f} MHz, {error:+.2%} against "
                                   f"{bar:.1%}", (abs(error) - bar) / bar))
    return missed


def tone_errors(tones, offsets=(0.0, 0.0)):
    """Each state's largest tone error over the points, as a fraction of that point's bar."""
    errors = []
    for index, target in enumerate(runner.TONES):
        found = [shifted(tones[point], offsets)[index] for point in POINTS]
        errors.append(math.inf if None in found else
                      max(abs(tone / target - 1) / tone_bar(point) for tone, point in zip(found, POINTS)))
    return errors


def pick_cap_codes(sweeps, offsets=(0.0, 0.0)):
    """The pair of bank codes that misses the fewest tone bars, then leaves the smallest tone errors.

    sweeps maps each point to its ToneSweep. Returns the codes and their misses.
    """
    absent = [point for point in POINTS if point not in sweeps]
    if absent:
        raise TrimError(f"no tone sweep at {describe_point(absent[0])}")
    firsts = sorted(set.intersection(*(set(sweep.bank1) for sweep in sweeps.values())))
    seconds = sorted(set.intersection(*(set(sweep.bank2) for sweep in sweeps.values())))
    if not firsts or not seconds:
        raise TrimError("the tone sweeps share no bank code")
    scored = []
    for codes in itertools.product(firsts, seconds):
        tones = {point: sweep.tones(codes) for point, sweep in sweeps.items()}
        missed = tone_misses(tones, offsets)
        errors = sorted(tone_errors(tones, offsets), reverse=True)
        scored.append(((len(missed), *errors, codes), codes, missed))
    _, codes, missed = min(scored, key=lambda each: each[0])
    return codes, missed


# TRANSIENT CHECK

def is_held(found, window_us):
    return found.get("hold_us", 0.0) >= window_us * (1 - 1e-6)


def transient_misses(figures, points, window_us):
    """Bars that the state benches miss, where figures maps each state to its printed figures and points each state
    to the point it was run at."""
    missed = []
    for state in (1, 2):
        found = figures[state]
        point = points[state]
        held = found.get("hold_us", 0.0)
        if not is_held(found, window_us):
            missed.append(Miss(point, f"hold{state} transient", f"{held:.3f} us", (window_us - held) / window_us))
        swing = found.get("swing_v", 0.0)
        if swing < SWING_MIN:
            missed.append(Miss(point, f"swing{state} transient", f"{swing:.3f} V", (SWING_MIN - swing) / SWING_MIN))
        startup = found.get("startup_us", math.inf) * 1e-6
        if not startup <= STARTUP_MAX:
            missed.append(Miss(point, f"startup{state} transient", f"{startup * 1e6:.3f} us",
                               (startup - STARTUP_MAX) / STARTUP_MAX))
    return missed


def needs_more_tail(figures, window_us):
    """True where either state's transient lost its state, or its swing is under the bar or its start-up over it."""
    return any(not is_held(found, window_us) or found.get("swing_v", 0.0) < SWING_MIN
               or not found.get("startup_us", math.inf) * 1e-6 <= STARTUP_MAX for found in figures.values())


def transient_offsets(figures, predicted, window_us, previous=(0.0, 0.0)):
    """Each state's held tone against its predicted tone at its checked point, kept from before where it was lost.

    predicted holds each state's tone at the point where that state was run.
    """
    offsets = []
    for state in (1, 2):
        found = figures[state]
        tone = predicted[state - 1]
        held = is_held(found, window_us) and "freq_mhz" in found
        offsets.append(found["freq_mhz"] * 1e6 / tone - 1 if held and tone else previous[state - 1])
    return tuple(offsets)


# CODE SETS

def predicted_held(prediction, index):
    """True where the margin predicts a hold and the state exists at its own loss, an existence margin of one."""
    found = prediction.existences[index]
    return prediction.verdicts[index] == "held" and (found is None or found.factor >= 1)


@dataclass(frozen=True)
class PredictorMiss:
    """A state that the transient lost at a point where ZARSO predicted that it held."""
    check: int
    state: int
    point: tuple
    codes: tuple
    hold_us: float
    margin: float
    existence: object

    def describe(self):
        where = "not computed" if self.existence is None else f"{self.existence.factor:.3f}"
        return (f"check {self.check}, codes {' '.join(map(str, self.codes))}: state {self.state} lost at "
                f"{self.hold_us:.3f} us at {describe_point(self.point)}, where ZARSO predicted a margin of "
                f"{self.margin * 1e3:.3f} mS and an existence margin of {where}")


@dataclass
class Trial:
    """One code set of a die, with what trim predicted and, where it was checked, what the state benches read.

    checked maps each state to the point its bench was run at.
    """
    codes: tuple
    tones: dict
    offsets: tuple
    predictions: dict
    checked: dict | None = None
    transient: dict | None = None

    def predicted_tones(self):
        """Each state's tone at its own checked point, before the offsets."""
        return tuple(self.tones[self.checked[state]][state - 1] for state in (1, 2))

    def predictor_misses(self, check, window_us):
        missed = []
        for state in (1, 2):
            point = self.checked[state]
            prediction = self.predictions[point]
            index = state - 1
            if predicted_held(prediction, index) and not is_held(self.transient[state], window_us):
                missed.append(PredictorMiss(check, state, point, self.codes,
                                            self.transient[state].get("hold_us", 0.0), prediction.margins[index],
                                            prediction.existences[index]))
        return missed

    def misses(self, window_us):
        missed = tone_misses(self.tones, self.offsets)
        missed += [miss for point in POINTS for miss in self.predictions[point].misses(point)]
        if self.checked is None:
            missed.append(Miss(None, "transient check", "not run, the checks were used up", math.inf))
        else:
            missed += transient_misses(self.transient, self.checked, window_us)
        return missed


def best_trial(trials, window_us):
    """The checked trial that misses the fewest bars, then by the smallest miss, then the latest, whose offsets are
    newest. A trial that the checks never reached comes after every checked one.
    """
    if not trials:
        raise TrimError("no code set was tried")
    scored = [(trial.checked is None, len(trial.misses(window_us)), worst(trial.misses(window_us)), -index)
              for index, trial in enumerate(trials)]
    return trials[-min(scored)[3]]
