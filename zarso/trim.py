import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from zarso import runner

LIMITS = runner.ROOT / "signoff" / "dual_osc.limits.toml"
CROSSINGS = runner.ROOT / "signoff" / "crossings.toml"

# BARS
MARGIN_MIN = 0.2e-3
SWING_MIN = 1.1
STARTUP_MAX = 0.8e-6
SUPPLY_MAX = 2.7e-3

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


# PREDICTION OF ONE CODE AT ONE POINT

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

    def shortfalls(self):
        """Each bar that this prediction misses, as text, empty when it qualifies."""
        missed = []
        for state in (1, 2):
            index = state - 1
            if self.margins[index] is None:
                missed.append(f"state {state} {self.verdicts[index]} ({self.reasons[index]})")
                continue
            if self.margins[index] < MARGIN_MIN:
                missed.append(f"margin{state} {self.margins[index] * 1e3:.3f} mS")
            if not self.swings[index] >= SWING_MIN:
                missed.append(f"swing{state} {self.swings[index]:.3f} V")
            if not self.startups[index] <= STARTUP_MAX:
                missed.append(f"startup{state} {self.startups[index] * 1e6:.3f} us")
            if not self.supplies[index] <= SUPPLY_MAX:
                missed.append(f"supply{state} {self.supplies[index] * 1e3:.3f} mA")
        return missed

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


def lowest_code(die, predictions):
    """The lowest tail code that meets every bar at every point of one die.

    predictions maps each point to a mapping of tail code to Prediction. Where no code qualifies, TrimError
    names the die and the point that stops it.
    """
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
