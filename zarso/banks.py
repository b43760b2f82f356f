import math
import re
from dataclasses import dataclass, replace

import numpy as np

from zarso import runner, tank

# TONE BARS
# The tt die's largest step must pass the tone-against-code check's 1% with room, and every die's must stay
# under twice the landing tolerance, so that some code lands within it.
TOLERANCE = 0.01
STEP_LIMIT = 0.009
WIDEST_STEP = 0.018

# The target code must lie this many codes inside each end of the bank. One step is the requirement, and the
# second absorbs the spread of the held-tone offset between dies.
GUARD = 2

# Magic's extraction adds this much capm edge charge, in fF per um of edge, beside the kit's perimeter term.
EDGE_CHARGE = 0.42

# MIM MODEL AT THE TYPICAL CORNER
AREA_CAPACITANCE = 2.0
PERIMETER_CAPACITANCE = 0.38

# SWITCHES
# The on-resistance width product of nfet_g5v0d10v5 at L = 0.5 um and 3.3 V of gate drive, tt and 27 C,
# from a DC run of one 10 um device (215.6 ohm).
ON_RESISTANCE_WIDTH = 2156.0
QUALITY = 30.0
MAX_FINGER = 32.0
GRID = 0.01

# A resize aims a quarter code further in than the guard, so that the rounding of sides to the grid stays inside.
AIM = GUARD + 0.25

BITS_RANGE = range(4, 7)
SAMPLE_STEP = 4
ROUNDS = 6


class BankError(Exception):
    pass


# SIZES OF ONE BANK

@dataclass(frozen=True)
class Bank:
    bits: int
    unit_side: float
    fixed_units: int
    fixed_side: float
    switch_widths: tuple = ()
    switch_fingers: tuple = ()
    switch_length: float = 0.5
    pull_width: float = 0.5
    pull_length: float = 4.0

    @property
    def top(self):
        return 2 ** self.bits - 1

    @property
    def step(self):
        """Capacitance in F that one code adds, two units in series."""
        return mim_capacitance(self.unit_side) / 2

    @property
    def fixed(self):
        return self.fixed_units * mim_capacitance(self.fixed_side)

    def table(self):
        return {"bits": self.bits, "unit_side": self.unit_side, "switch_widths": list(self.switch_widths),
                "switch_fingers": list(self.switch_fingers), "switch_length": self.switch_length,
                "pull_width": self.pull_width, "pull_length": self.pull_length, "fixed_units": self.fixed_units,
                "fixed_side": self.fixed_side}

    @classmethod
    def from_table(cls, table, name):
        if not isinstance(table, dict):
            raise BankError(f"the sizes have no [{name}] table")
        try:
            bank = cls(bits=table["bits"], unit_side=table["unit_side"], fixed_units=table["fixed_units"],
                       fixed_side=table["fixed_side"], switch_widths=tuple(table["switch_widths"]),
                       switch_fingers=tuple(table["switch_fingers"]), switch_length=table["switch_length"],
                       pull_width=table["pull_width"], pull_length=table["pull_length"])
        except (KeyError, TypeError) as garbled:
            raise BankError(f"[{name}] lacks or garbles {garbled}") from None
        counts = (bank.bits, bank.fixed_units, *bank.switch_fingers)
        sizes = (bank.unit_side, bank.fixed_side, *bank.switch_widths, bank.switch_length, bank.pull_width,
                 bank.pull_length)
        if any(isinstance(value, bool) or not isinstance(value, int) or value < 1 for value in counts):
            raise BankError(f"[{name}] has a count that is not a positive whole number")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 for value in sizes):
            raise BankError(f"[{name}] has a size that is not a positive number")
        if len(bank.switch_widths) != bank.bits or len(bank.switch_fingers) != bank.bits:
            raise BankError(f"[{name}] lists switches for other than {bank.bits} bits")
        if any(count % 2 == 0 for count in bank.switch_fingers):
            raise BankError(f"[{name}] has an even finger count, which gives its two nodes unequal junctions")
        return bank


def read_banks(tables):
    return tuple(Bank.from_table(tables.get(name), name) for name in runner.BANKS)


# MIM GEOMETRY

def mim_capacitance(side):
    """Typical capacitance in F of one square unit, side in um."""
    return (AREA_CAPACITANCE * side * side + PERIMETER_CAPACITANCE * 2 * side) * 1e-15


def side_for(capacitance):
    """Side in um of the square unit of a capacitance in F, on the grid."""
    femto = capacitance * 1e15
    side = (-2 * PERIMETER_CAPACITANCE + math.sqrt(4 * PERIMETER_CAPACITANCE ** 2 + 4 * AREA_CAPACITANCE * femto)) / (
        2 * AREA_CAPACITANCE)
    return round(round(side / GRID) * GRID, 2)


def edge_growth(width, length):
    """Growth in um of both sides of a unit that adds Magic's edge charge to the kit model's capacitance."""
    extra = EDGE_CHARGE * 2 * (width + length)
    linear = AREA_CAPACITANCE * (width + length) + 2 * PERIMETER_CAPACITANCE
    return (-linear + math.sqrt(linear ** 2 + 4 * AREA_CAPACITANCE * extra)) / (2 * AREA_CAPACITANCE)


def with_edge_charge(text):
    """A netlist whose every MIM unit carries Magic's edge charge, as a grown side."""
    def grow(match):
        width, length = float(match.group(2)), float(match.group(4))
        growth = edge_growth(width, length)
        return f"{match.group(1)}{width + growth:.4f}{match.group(3)}{length + growth:.4f}"
    grown, count = re.subn(r"(sky130_fd_pr__cap_mim_m3_1\s+W=)([0-9.]+)(\s+L=)([0-9.]+)", grow, text)
    if count == 0:
        raise BankError("the netlist has no cap_mim_m3_1 unit to grow")
    return grown


# SWITCHES

def switch_widths(bank, tone):
    """Finger widths and odd finger counts of each bit's switch, for a unit quality factor at the tone."""
    on_resistance = 1 / (QUALITY * 2 * math.pi * tone * bank.step)
    lsb = ON_RESISTANCE_WIDTH / on_resistance
    widths, fingers = [], []
    for bit in range(bank.bits):
        total = lsb * 2 ** bit
        count = math.ceil(total / MAX_FINGER)
        count += 1 - count % 2
        widths.append(round(total / count / GRID) * GRID)
        fingers.append(count)
    return replace(bank, switch_widths=tuple(round(width, 2) for width in widths), switch_fingers=tuple(fingers))


# TONE RUNS

def code_pairs(banks, centre=None):
    """Codes of a tone run: each bank at every fourth code and its top, with the other bank at its centre code.

    The centre defaults to the middle of each bank. A die's own codes make a better centre, since each bank
    moves the other tone a little.
    """
    centre = centre or tuple(bank.top // 2 + 1 for bank in banks)
    pairs = []
    for index, bank in enumerate(banks):
        for code in sorted({*range(0, bank.top, SAMPLE_STEP), bank.top}):
            pair = list(centre)
            pair[index] = code
            pairs.append(tuple(pair))
    return pairs


def held_tones(network, offsets=(0.0, 0.0)):
    """Both tones of the series network as released, less the held-tone offsets, None where a state has no tone.

    A state's zero-phase point vanishes when the other bank brings the two tanks close, so a run that moves
    one bank reads only that bank's own tone for sure.
    """
    tones = []
    for number in (1, 2):
        tone = network.zero_phase(number)
        tones.append(None if tone is None else tone * (1 - offsets[number - 1]))
    return tuple(tones)


def run_tones(environment, folder, pairs, offsets=(0.0, 0.0)):
    """Both tones at each pair of bank codes, from one ngspice process."""
    networks = tank.run_code_networks(environment, folder, pairs)
    return {pair: held_tones(network, offsets) for pair, network in zip(pairs, networks)}


# FITS AND CODES

@dataclass(frozen=True)
class Fit:
    """1 / f^2 of a bank's own tone as a straight line in its code."""
    intercept: float
    slope: float

    def code_for(self, tone):
        return (tone ** -2 - self.intercept) / self.slope

    def tone_at(self, code):
        return (self.intercept + self.slope * code) ** -0.5

    def largest_step(self):
        """Largest relative tone step, the first one, where the capacitance is least."""
        return 1 - self.tone_at(1) / self.tone_at(0)


def fit_bank(tones, index, centre):
    """Fit of bank index's own tone from the runs with the other bank at its centre code.

    Codes where the state has no zero-phase point, because the other tank lies too close, are left out.
    """
    points = [(pair[index], found[index]) for pair, found in tones.items()
              if pair[1 - index] == centre[1 - index] and found[index] is not None]
    if len(points) < 2:
        raise BankError(f"bank {index + 1}'s own tone has a zero-phase point at {len(points)} of its codes, "
                        f"fewer than two")
    codes = np.array([code for code, _ in points], dtype=float)
    inverse = np.array([tone ** -2 for _, tone in points])
    slope, intercept = np.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise BankError(f"bank {index + 1}'s tone does not fall with its code")
    return Fit(float(intercept), float(slope))


@dataclass(frozen=True)
class Reach:
    """The target codes of one bank over every die and reading, as real numbers, and its largest steps."""
    lowest: float
    highest: float
    largest_step: float
    widest_step: float

    def fits(self, bank):
        return (self.lowest >= GUARD and self.highest <= bank.top - GUARD and self.largest_step <= STEP_LIMIT
                and self.widest_step <= WIDEST_STEP)


def reach(fits, index, nominal):
    """Target codes of bank index over fits, the bank's fits at each die and reading.

    nominal holds the fits of the tt die, whose largest step the tone-against-code check judges.
    """
    codes = [fit.code_for(runner.TONES[index]) for fit in fits]
    return Reach(min(codes), max(codes), max(fit.largest_step() for fit in nominal),
                 max(fit.largest_step() for fit in fits))


def resized(bank, target, tone, bit_counts=BITS_RANGE):
    """The bank whose range puts target's codes AIM codes inside each end, with the least of bit_counts that does."""
    span = target.highest - target.lowest
    for bits in bit_counts:
        top = 2 ** bits - 1
        if top - 2 * AIM <= 0:
            continue
        scale = span / (top - 2 * AIM)
        step = bank.step * scale
        if target.largest_step * scale > STEP_LIMIT or target.widest_step * scale > WIDEST_STEP:
            continue

        # The fixed part gives up what the lowest target takes from the bank above AIM codes.
        fixed = bank.fixed - (AIM * step - target.lowest * bank.step)
        if fixed <= 0:
            raise BankError("the bank would need a fixed part below zero")
        grown = replace(bank, bits=bits, unit_side=side_for(2 * step),
                        fixed_side=side_for(fixed / bank.fixed_units))
        return switch_widths(grown, tone)
    raise BankError(f"no bank of {', '.join(str(bits) for bits in bit_counts)} bits spans {span:.1f} codes of "
                    f"today's step with steps under {STEP_LIMIT:.1%}")


def nearest_code(fit, tone, bank):
    """The code whose predicted tone lies nearest the target, and that tone's relative error."""
    code = min(range(bank.top + 1), key=lambda each: abs(fit.tone_at(each) - tone))
    return code, fit.tone_at(code) / tone - 1


def check_landing(tones, targets=runner.TONES):
    """Each tone's relative error, which must lie within TOLERANCE."""
    if any(tone is None for tone in tones):
        raise BankError("a state has no zero-phase point at the landing codes")
    errors = [tone / target - 1 for tone, target in zip(tones, targets)]
    missed = [f"tone {number} {tone / 1e6:.2f} MHz is {error:+.2%} from {target / 1e6:.0f} MHz"
              for number, (tone, target, error) in enumerate(zip(tones, targets, errors), start=1)
              if abs(error) > TOLERANCE]
    return errors, missed

