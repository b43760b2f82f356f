import argparse
import itertools
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from zarso import banks as bank_sizing
from zarso import bench, envelope, existence, margin, measure, pair, runner, schematic, tank, trim
from zarso.trim import Die

NETLIST = runner.ROOT / "build" / "netlist" / "dual_osc.spice"
FOLDER = runner.ROOT / "build" / "sizing"
GENERATOR = "zarso sizing (python3 -m zarso sizing)"

# GRID
# Every candidate costs two ngspice runs at each point of each die, so the grid is bounded by count.
N_FINGERS = (4, 8)
# Eight p fingers held state 2 on the schematic but lost it within 20 ns of release at every tail code on the
# extracted block at tt, so the grid keeps four.
P_FINGERS = (4,)
# Reference fingers, LSB fingers and IBIAS in uA. The reference has the units' 40 um finger, so the
# mirror keeps one finger shape, and IBIAS equals the LSB.
DACS = ((1, 1, 100.0), (1, 1, 120.0))
MAX_CANDIDATES = 16

# Fixed parts of the block, which sizing does not search
N_WIDTH = 6.0
P_WIDTH = 10.0
PAIR_LENGTH = 0.5
UNIT_WIDTH = 40.0
UNIT_LENGTH = 1.0
BASE_LSB = 8
DUMMY_FINGERS = 2

# The lowest qualifying code must lie this many codes inside the DAC's range at both ends.
CODE_GUARD = 2

SWEEP_VECTORS = ("i(vpair)", "i(vsupply)")


class SizingError(Exception):
    pass


# SIZES

@dataclass(frozen=True)
class Sizes:
    n_fingers: int
    p_fingers: int
    reference_fingers: int
    lsb_fingers: int
    ibias_nominal_ua: float
    n_width: float = N_WIDTH
    p_width: float = P_WIDTH
    length: float = PAIR_LENGTH
    unit_width: float = UNIT_WIDTH
    unit_length: float = UNIT_LENGTH
    base_lsb: int = BASE_LSB
    dummy_fingers: int = DUMMY_FINGERS

    @property
    def name(self):
        return (f"n{self.n_fingers}_p{self.p_fingers}_r{self.reference_fingers}_u{self.lsb_fingers}"
                f"_i{self.ibias_nominal_ua:g}")

    @property
    def lsb(self):
        return self.ibias_nominal_ua * 1e-6 * self.lsb_fingers / self.reference_fingers

    def tail_current(self, code, reference_scale=1.0):
        return (self.base_lsb + code) * self.lsb * reference_scale

    def tables(self):
        return {
            "pair": {"n_fingers": self.n_fingers, "n_width": self.n_width, "p_fingers": self.p_fingers,
                     "p_width": self.p_width, "length": self.length},
            "tail_dac": {"unit_width": self.unit_width, "unit_length": self.unit_length,
                         "reference_fingers": self.reference_fingers, "lsb_fingers": self.lsb_fingers,
                         "base_lsb": self.base_lsb, "dummy_fingers": self.dummy_fingers,
                         "ibias_nominal_ua": self.ibias_nominal_ua},
        }

    @classmethod
    def from_tables(cls, tables):
        try:
            values = {**tables["pair"], **tables["tail_dac"]}
            found = {name: values[name] for name in cls.__dataclass_fields__}
        except (KeyError, TypeError) as garbled:
            raise SizingError(f"sizes lack or garble {garbled}") from None
        for name, value in found.items():
            counted = cls.__dataclass_fields__[name].type is int
            if isinstance(value, bool) or not isinstance(value, int if counted else (int, float)) or value <= 0:
                raise SizingError(f"sizes give {name} = {value!r}, not a positive {'count' if counted else 'number'}")
        return cls(**found)


def read_sizes(path=runner.SIZES):
    try:
        return Sizes.from_tables(runner.read_sizes(path))
    except runner.SimulationError as failure:
        raise SizingError(str(failure)) from None


def read_banks(path=runner.SIZES):
    try:
        return bank_sizing.read_banks(runner.read_sizes(path))
    except (runner.SimulationError, bank_sizing.BankError) as failure:
        raise SizingError(str(failure)) from None


def device_sizes(sizes, banks=()):
    """W, L and multiplier of every sized device, by subcircuit and instance."""
    unit = (sizes.unit_width, sizes.unit_length)
    found = {
        ("core_pair_n", "xma"): (sizes.n_width, sizes.length, sizes.n_fingers),
        ("core_pair_n", "xmb"): (sizes.n_width, sizes.length, sizes.n_fingers),
        ("core_pair_p", "xma"): (sizes.p_width, sizes.length, sizes.p_fingers),
        ("core_pair_p", "xmb"): (sizes.p_width, sizes.length, sizes.p_fingers),
        ("tail_dac", "xmref"): (*unit, sizes.reference_fingers),
        ("tail_dac", "xmbase"): (*unit, sizes.base_lsb * sizes.lsb_fingers),
        ("tail_dac", "xmdum"): (*unit, sizes.dummy_fingers),
    }
    for bit in range(runner.TAIL_BITS):
        found[("tail_dac", f"xmu{bit}")] = (*unit, sizes.lsb_fingers * 2 ** bit)
    for number, bank in enumerate(banks, start=1):
        found[("cap_bank", f"xc{number}")] = (bank.fixed_side, bank.fixed_side, bank.fixed_units)
        pull = (bank.pull_width, bank.pull_length, 1)
        for bit in range(bank.bits):
            for side in "ab":
                found[("cap_bank", f"xc{number}{side}{bit}")] = (bank.unit_side, bank.unit_side, 2 ** bit)
                found[("cap_bank", f"xmd{number}{side}{bit}")] = pull
                found[("cap_bank", f"xmu{number}{side}{bit}")] = pull
            found[("cap_bank", f"xms{number}_{bit}")] = (bank.switch_widths[bit], bank.switch_length,
                                                         bank.switch_fingers[bit])
    return found


def size_names(line):
    """Names of the width, length and the two multipliers on a device line."""
    return ("W", "L", "MF", "m") if "cap_mim" in line.lower() else ("W", "L", "mult", "m")


# NETLIST

def _instances(text):
    """Each device line of the netlist with its subcircuit, joined over continuation lines."""
    lines = text.replace("\n+", " ").splitlines()
    subcircuit = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            subcircuit = words[1]
        elif words[:1] == [".ends"]:
            subcircuit = None
        elif words and words[0].startswith("x") and subcircuit:
            yield index, subcircuit, words[0], lines


def _parameter(line, name):
    match = re.search(rf"(?<![\w.]){name}=([^\s']+)", line, re.IGNORECASE)
    return match.group(1) if match else None


def netlist_mismatches(text, sizes, banks=()):
    """Every sized device whose W, L or multiplier in the netlist differs from the sizes, as text."""
    expected = device_sizes(sizes, banks)
    seen = set()
    mismatches = []
    for index, subcircuit, instance, lines in _instances(text):
        key = (subcircuit, instance)
        if key not in expected:
            continue
        seen.add(key)
        line = lines[index]
        width, length, count = expected[key]
        written = line.split()[0]
        for name, value in zip(size_names(line), (width, length, count, count)):
            found = _parameter(line, name)
            if found is None:
                found = re.search(rf"(?<![\w.]){name}=('[^']*')", line, re.IGNORECASE)
                found = found.group(1) if found else None
                agrees = False
            else:
                try:
                    agrees = math.isclose(float(found), value, rel_tol=1e-9)
                except ValueError:
                    agrees = False
            if not agrees:
                mismatches.append(f"{subcircuit} {written} {name}={found}, where the sizes give {value:g}")
    for key in sorted(set(expected) - seen):
        mismatches.append(f"{key[0]} {key[1]} is not in the netlist")
    return mismatches


def apply_sizes(text, sizes, banks=()):
    """The netlist with every sized device set to the sizes."""
    expected = device_sizes(sizes, banks)
    lines = text.replace("\n+", " ").splitlines()
    for index, subcircuit, instance, _ in list(_instances(text)):
        key = (subcircuit, instance)
        if key not in expected:
            continue
        width, length, count = expected[key]
        line = lines[index]
        for name, value in zip(size_names(line), (width, length, count, count)):
            line, replaced = re.subn(rf"(?<![\w.]){name}=[^\s']+", f"{name}={value:g}", line, flags=re.IGNORECASE)
            if replaced != 1:
                raise SizingError(f"{subcircuit} {instance}: {replaced} values of {name} in the netlist")
        lines[index] = line
    missing = set(expected) - {(subcircuit, instance) for _, subcircuit, instance, _ in _instances(text)}
    if missing:
        raise SizingError(f"the netlist has no {', '.join(' '.join(key) for key in sorted(missing))}")
    return "\n".join(lines) + "\n"


# POINT HEADER

def point_header(die, point):
    """Kit models of a die at one temperature and supply, laid out as sign-off lays out its corners."""
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SizingError(f"{combined}: no kit models under PDK_ROOT")
    parameters = {"typ": "nom"}
    rescaps = {"typ": "typical"}
    rescap = f"res_{rescaps.get(die.res, die.res)}__cap_{rescaps.get(die.cap, die.cap)}"
    lines = [
        f"* {die.describe()} at {trim.describe_point(point)}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{die.process}.spice",
        f".include {combined}/continuous/parameters_res_{parameters.get(die.res, die.res)}.spice",
        f".include {combined}/continuous/parameters_cap_{parameters.get(die.cap, die.cap)}.spice",
        *(f".include {combined}/continuous/models_{kind}.spice"
          for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f".include {combined}/corners/{die.process}.spice",
        f".include {combined}/corners/{die.process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {point[0]:g}",
        f".param vdd={point[1]:g}",
        f".param inductor_scale={die.inductor_scale:g}",
        f".param reference_scale={die.reference_scale:g}",
    ]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise SizingError(f"{line.split()[1]}: no such kit file for {die.describe()}")
    return "\n".join(lines) + "\n"


def point_environment(folder, netlist, die, point):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(point_header(die, point))
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                SIGNOFF_CORNER=f"{die.process} {trim.describe_point(point)}")


# RUNS AT ONE POINT

def code_sweep_deck(environment, ibias_nominal):
    """One ngspice process that sweeps the pair at every tail code."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for code in trim.CODES:
        control += [*(f"alterparam {name}={value}" for name, value in runner.tail_parameters(code).items()),
                    "reset",
                    f"dc vpair {-pair.SWEEP_LIMIT:g} {pair.SWEEP_LIMIT:g} {pair.SWEEP_STEP:g}",
                    f"wrdata sweep_{code}.txt " + " ".join(SWEEP_VECTORS)]
    return runner.bench_deck("pair bench of dual_osc at every tail code", environment, pair.TESTBENCH,
                             {"ibias_nominal": ibias_nominal}, control, 0)


def read_code_sweep(folder, code):
    record = measure.read_record(Path(folder) / f"sweep_{code}.txt", SWEEP_VECTORS, scale="v-sweep")
    return record["v-sweep"], record["i(vpair)"], -record["i(vsupply)"]


def run_pair_sweeps(netlist, sizes, die, point, folder):
    """The pair's sweep at every tail code of one die at one point, which the bank codes leave as it is."""
    folder = Path(folder)
    environment = point_environment(folder, netlist, die, point)
    outputs = {f"sweep_{code}.txt": SWEEP_VECTORS for code in trim.CODES}
    runner.simulate(code_sweep_deck(environment, sizes.ibias_nominal_ua * 1e-6), folder, "pair", outputs=outputs)
    return {code: read_code_sweep(folder, code) for code in trim.CODES}


def run_point(netlist, sizes, die, point, folder, cap_codes=(0, 0)):
    """The pair at every code and the tank network of one die at one point, with the banks at cap_codes."""
    folder = Path(folder)
    sweeps = run_pair_sweeps(netlist, sizes, die, point, folder / "pair")
    environment = point_environment(folder / "tank", netlist, die, point)
    network = tank.run_network(environment, folder / "tank", cap_codes=cap_codes)
    return sweeps, network


# PREDICTION

def predict_state(state, voltage, current, supply, network, resistances):
    """Margin, swing, start-up and supply current of one state, all from the pair sweep and the network."""
    prediction = margin.predict_state(state, voltage, current, network, resistances)
    if prediction.margin is None:
        return prediction, 0.0, math.inf, envelope.cycle_average(voltage, supply, 0.0)
    after = envelope.load_at(network.frequency, network.series, prediction.zero_phase)
    before = envelope.load_at(network.frequency, network.started(state), network.started_resonance(state))
    swing = envelope.settled_amplitude(voltage, current, after[0])
    if swing is None:
        return prediction, 0.0, math.inf, envelope.cycle_average(voltage, supply, 0.0)
    startup = envelope.startup_time(voltage, current, before, after, bench.INITIAL_DIFFERENTIAL, bench.RELEASE)
    return prediction, swing, startup, envelope.cycle_average(voltage, supply, swing)


def predict_code(code, voltage, current, supply, network, network_on=None):
    """Prediction of one tail code, with both existence margins where the network with the pair on is given."""
    resistances = margin.Resistances.from_network(network)
    states = [predict_state(state, voltage, current, supply, network, resistances) for state in (1, 2)]
    existences = (None, None)
    if network_on is not None:
        existences = existence.state_margins(network, network_on,
                                             pair.fit_cubic(voltage, current, pair.WINDOW_FLOOR).k1)
    return trim.Prediction(
        code=code,
        margins=tuple(prediction.margin for prediction, *_ in states),
        swings=tuple(swing for _, swing, _, _ in states),
        startups=tuple(startup for _, _, startup, _ in states),
        supplies=tuple(supply for *_, supply in states),
        verdicts=tuple(prediction.verdict for prediction, *_ in states),
        reasons=tuple(prediction.reason for prediction, *_ in states),
        existences=existences,
    )


def predict_point(sweeps, network, network_on=None):
    return {code: predict_code(code, *sweeps[code], network, network_on) for code in trim.CODES}


# CHOICE

@dataclass(frozen=True)
class Outcome:
    sizes: Sizes
    codes: dict
    supply: float | None
    reason: str


def judge(sizes, dies, predictions):
    """Codes of every die for one candidate, or the reason it is rejected.

    predictions maps each die to what trim.lowest_code takes.
    """
    codes = {}
    for die in dies:
        try:
            code = trim.lowest_code(die, predictions[die])
        except trim.TrimError as failure:
            return Outcome(sizes, codes, None, str(failure))
        if not CODE_GUARD <= code <= trim.CODES[-1] - CODE_GUARD:
            return Outcome(sizes, codes, None, f"die {die.describe()} takes code {code}, fewer than {CODE_GUARD} "
                                               f"codes inside the DAC's range")
        codes[die] = code
    nominal = predictions[dies[0]][trim.NOMINAL_POINT][codes[dies[0]]]
    return Outcome(sizes, codes, nominal.supply, "")


def ranked(outcomes):
    """The qualifying candidates from the lowest supply current at the nominal die up, in grid order on a tie."""
    qualifying = [outcome for outcome in outcomes if not outcome.reason]
    if not qualifying:
        raise SizingError("no candidate qualifies:\n" + "\n".join(f"  {outcome.sizes.name}: {outcome.reason}"
                                                                   for outcome in outcomes))
    return sorted(qualifying, key=lambda outcome: outcome.supply)


def choose(outcomes):
    """The qualifying candidate with the lowest supply current at the nominal die, the first on a tie."""
    return ranked(outcomes)[0]


def grid():
    candidates = [Sizes(n_fingers=n, p_fingers=p, reference_fingers=reference, lsb_fingers=lsb,
                        ibias_nominal_ua=ibias)
                  for n, p, (reference, lsb, ibias) in itertools.product(N_FINGERS, P_FINGERS, DACS)]
    if len(candidates) > MAX_CANDIDATES:
        raise SizingError(f"the grid holds {len(candidates)} candidates, over the bound of {MAX_CANDIDATES}")
    return candidates


# SEARCH

def evaluate(candidates, dies, netlist, folder, jobs, log=print, banks=(), cap_codes=None):
    """Run every candidate at every point of every die, jobs runs at a time, and judge each.

    cap_codes maps each die to its bank codes, which default to the middle of each bank.
    """
    base = Path(netlist).read_text()
    middle = tuple(bank.top // 2 + 1 for bank in banks) or (0, 0)
    folder = Path(folder)
    tasks = []
    for sizes in candidates:
        candidate_netlist = folder / sizes.name / "dual_osc.spice"
        candidate_netlist.parent.mkdir(parents=True, exist_ok=True)
        candidate_netlist.write_text(bank_sizing.with_edge_charge(apply_sizes(base, sizes, banks)))
        for die_index, die in enumerate(dies):
            for point in trim.POINTS:
                where = folder / sizes.name / f"die{die_index}" / f"t{point[0]:g}_v{point[1]:g}"
                tasks.append((sizes, die, point, candidate_netlist, where))

    def work(task):
        sizes, die, point, candidate_netlist, where = task
        codes = (cap_codes or {}).get(die, middle)
        sweeps, network = run_point(candidate_netlist, sizes, die, point, where, codes)
        return predict_point(sweeps, network)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(work, tasks))

    outcomes = []
    by_candidate = {}
    for (sizes, die, point, _, _), predicted in zip(tasks, results):
        by_candidate.setdefault(sizes, {}).setdefault(die, {})[point] = predicted
    for sizes in candidates:
        outcome = judge(sizes, dies, by_candidate[sizes])
        outcomes.append(outcome)
        if outcome.reason:
            log(f"{sizes.name}: rejected, {outcome.reason}")
        else:
            codes = " ".join(str(code) for code in outcome.codes.values())
            log(f"{sizes.name}: qualifies with codes {codes}, {outcome.supply * 1e3:.3f} mA at the nominal die")
    return outcomes


# BANKS

def reading_netlists(base, sizes, banks, folder):
    """The candidate netlist as drawn and with Magic's capm edge charge, the two readings the banks must cover."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = apply_sizes(base, sizes, banks)
    netlists = {"drawn": folder / "drawn.spice", "edge": folder / "edge.spice"}
    netlists["drawn"].write_text(drawn)
    netlists["edge"].write_text(bank_sizing.with_edge_charge(drawn))
    return netlists


def bank_tones(netlists, dies, folder, jobs, pairs, offsets=(0.0, 0.0)):
    """Tones at 27 C and 3.3 V of every die in every reading, at pairs(die) of bank codes."""
    folder = Path(folder)
    tasks = [(reading, index, die) for reading in netlists for index, die in enumerate(dies)]

    def work(task):
        reading, index, die = task
        where = folder / reading / f"die{index}"
        environment = point_environment(where, netlists[reading], die, trim.NOMINAL_POINT)
        return bank_sizing.run_tones(environment, where, pairs(die), offsets)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(work, tasks))
    return {(reading, die): tones for (reading, _, die), tones in zip(tasks, results)}


def size_banks(base, sizes, banks, dies, folder, jobs, log=print, offsets=(0.0, 0.0), centres=None):
    """Banks whose range reaches both tones at every die in both readings, and each bank's fit there.

    centres maps each die to the bank codes that hold the other bank still while one is read. Each round
    centres every die on the codes that the round before found.
    """
    centres = dict(centres or {})
    for round_index in range(bank_sizing.ROUNDS):
        where = Path(folder) / f"round{round_index}"
        netlists = reading_netlists(base, sizes, banks, where)
        middle = tuple(bank.top // 2 + 1 for bank in banks)
        tones = bank_tones(netlists, dies, where, jobs,
                           lambda die: bank_sizing.code_pairs(banks, centres.get(die, middle)), offsets)
        fits = {(reading, die): tuple(bank_sizing.fit_bank(found, index, centres.get(die, middle)) for index in (0, 1))
                for (reading, die), found in tones.items()}
        nominal = [each for (_, die), each in fits.items() if die == dies[0]]
        reaches = [bank_sizing.reach([each[index] for each in fits.values()], index,
                                     [each[index] for each in nominal]) for index in (0, 1)]
        for number, (bank, found) in enumerate(zip(banks, reaches), start=1):
            log(f"bank {number}, round {round_index}: {bank.bits} bits of {bank.step * 1e15:.1f} fF, fixed "
                f"{bank.fixed * 1e12:.3f} pF, target codes {found.lowest:.1f} to {found.highest:.1f}, "
                f"largest step {found.largest_step:.2%} at the tt die and {found.widest_step:.2%} at any")
        settled = all(found.fits(bank) for found, bank in zip(reaches, banks))
        codes = die_codes(fits, banks, dies)
        if settled and all(centres.get(die) == codes[die] for die in dies):
            return banks, fits, codes
        centres = codes
        if not settled:
            # The top level and its benches are drawn with the banks' present bit counts, so a resize keeps them.
            banks = tuple(bank if found.fits(bank)
                          else bank_sizing.resized(bank, found, runner.TONES[index], (bank.bits,))
                          for index, (bank, found) in enumerate(zip(banks, reaches)))
    raise SizingError(f"the banks did not settle in {bank_sizing.ROUNDS} rounds")


def first_with_banks(candidates, base, banks, dies, folder, jobs, log=print):
    """The first candidate whose banks reach every die, with those banks, their fits and each die's codes.

    A candidate's pair sets part of the tank capacitance and its spread over the dies, so a candidate that
    qualifies may need a bank range that the drawn bits cannot span. The next candidate is then tried.
    """
    failures = []
    for sizes in candidates:
        try:
            return (sizes, *size_banks(base, sizes, banks, dies, Path(folder) / sizes.name, jobs, log))
        except (SizingError, bank_sizing.BankError) as failure:
            log(f"{sizes.name}: rejected, {failure}")
            failures.append(f"  {sizes.name}: {failure}")
    raise SizingError("no qualifying candidate has banks that reach every die:\n" + "\n".join(failures))


def die_codes(fits, banks, dies):
    """Each die's bank codes, those nearest both tones in the edge-charge reading, which extraction gives."""
    codes = {}
    for die in dies:
        codes[die] = tuple(bank_sizing.nearest_code(fits[("edge", die)][index], runner.TONES[index], bank)[0]
                           for index, bank in enumerate(banks))
    return codes


def held_offsets(netlist, sizes, die, tail_code, cap_codes, tones, folder):
    """Fraction by which each state's held tone sits below the tone of the series network, from the state benches."""
    offsets = []
    for state in (1, 2):
        where = Path(folder) / f"state{state}"
        environment = point_environment(where, netlist, die, trim.NOMINAL_POINT)
        deck = bench.state_deck(state, environment, tail_code, cap_codes=cap_codes)
        record = runner.simulate(deck, where, f"state{state}", outputs={"record.txt": bench.RECORD_VECTORS})
        figures = bench.state_figures(record, state)
        held = figures.get("hold_us", 0.0)
        if held < bench.WINDOW * 1e6 * (1 - 1e-6) or "freq_mhz" not in figures:
            raise SizingError(f"state {state} held {held:.3f} us of the {bench.WINDOW * 1e6:g} us window at the tt "
                              "die, so no held tone was read")
        offsets.append(1 - figures["freq_mhz"] * 1e6 / tones[state - 1])
    return tuple(offsets)


# SIZES FILE

def die_entry(die, path=runner.SIZES):
    """The die's [[die]] entry of the sizes file as it stands."""
    for entry in runner.read_sizes(path).get("die", []):
        try:
            same = (Die(entry["process"], entry["res"], entry["cap"], float(entry["inductor_scale"]),
                        float(entry["reference_scale"])) == die)
        except (KeyError, TypeError, ValueError) as garbled:
            raise SizingError(f"{path}: a [[die]] entry lacks or garbles {garbled}") from None
        if same:
            return entry
    raise SizingError(f"{path}: no entry for the die {die.describe()}")


def previous_tail_code(die, path=runner.SIZES):
    """The die's tail code in the sizes file as it stands, before this run rewrites it."""
    try:
        return die_entry(die, path)["tail"]
    except KeyError:
        raise SizingError(f"{path}: no tail code for the die {die.describe()}") from None


def sized_bank_codes(die, path=runner.SIZES):
    """The die's bank codes in the sizes file."""
    entry = die_entry(die, path)
    try:
        return entry["cap1"], entry["cap2"]
    except KeyError:
        raise SizingError(f"{path}: no bank codes for the die {die.describe()}") from None


def sizes_text(outcome, dies, banks, cap_codes):
    tables = {**outcome.sizes.tables(), **{name: bank.table() for name, bank in zip(runner.BANKS, banks)}}
    lines = [f"# Generated by {GENERATOR}. Do not edit: rerun the command.", ""]
    for table, values in tables.items():
        lines.append(f"[{table}]")
        lines += [f"{name} = {value!r}" for name, value in values.items()]
        lines.append("")
    lines.append("# Lowest qualifying tail code and the bank codes that land the tones, of each die")
    for die in dies:
        lines += ["[[die]]", f"process = \"{die.process}\"", f"res = \"{die.res}\"", f"cap = \"{die.cap}\"",
                  f"inductor_scale = {die.inductor_scale!r}", f"reference_scale = {die.reference_scale!r}",
                  f"tail = {outcome.codes[die]}", f"cap1 = {cap_codes[die][0]}", f"cap2 = {cap_codes[die][1]}", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="zarso sizing")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="schematic netlist of dual_osc")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--output", type=Path, default=runner.SIZES)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--keep-tail", action="store_true",
                        help="take the pair and DAC from the sizes file and size the banks only")
    parser.add_argument("--extracted", type=Path,
                        help="extracted netlist of the block, on which the state benches read the held tones")
    options = parser.parse_args(arguments)
    try:
        if not options.netlist.is_file():
            raise SizingError(f"{options.netlist}: no schematic netlist, run make netlists")
        base = options.netlist.read_text()
        dies = trim.read_dies()
        banks = bank_sizing.read_banks(runner.read_sizes())

        # PAIR AND DAC
        if options.keep_tail:
            candidates = [read_sizes()]
            print(f"sizing: pair and DAC kept as {candidates[0].name}")
        else:
            candidates = grid()
            print(f"sizing: {len(candidates)} candidates at {len(dies)} dies and {len(trim.POINTS)} points, "
                  f"{options.jobs} runs at a time")
            candidates = [outcome.sizes for outcome in ranked(evaluate(candidates, dies, options.netlist,
                                                                       options.folder / "grid", options.jobs,
                                                                       banks=banks))]

        # HELD-TONE OFFSETS AT THE TT DIE
        # The held tones are read on the extracted block where there is one, so that the offsets also carry
        # the wiring that the schematic lacks. That block was drawn from the sizes file as it stands, so the
        # tones it is set beside come from those banks at that file's codes. The banks are not sized first
        # without offsets in that case, since a range centred for the held tones may not reach the tones of
        # the network, and the resize would fail before the offsets are read.
        nominal = dies[0]
        if options.extracted:
            if not options.extracted.is_file():
                raise SizingError(f"{options.extracted}: no extracted netlist")
            sizes = candidates[0]
            codes = {die: sized_bank_codes(die) for die in dies}
        else:
            sizes, banks, fits, codes = first_with_banks(candidates, base, banks, dies, options.folder / "banks",
                                                         options.jobs)
        at = codes[nominal]
        netlists = reading_netlists(base, sizes, banks, options.folder / "offsets")
        held_netlist = (options.extracted or netlists["edge"]).resolve()
        tones = bank_sizing.run_tones(point_environment(options.folder / "offsets" / "ac", netlists["edge"], nominal,
                                                        trim.NOMINAL_POINT),
                                      options.folder / "offsets" / "ac", [at])[at]
        offsets = held_offsets(held_netlist, sizes, nominal, previous_tail_code(nominal), at, tones,
                               options.folder / "offsets")
        print(f"sizing: held tones on {held_netlist.name} sit {offsets[0]:.2%} and {offsets[1]:.2%} below the "
              f"series network's tones at the tt die")
        banks, fits, codes = size_banks(base, sizes, banks, dies, options.folder / "held", options.jobs,
                                        offsets=offsets, centres=codes)

        # LANDING AND QUALIFIER WITH THE BANKS AT THEIR CODES
        netlists = reading_netlists(base, sizes, banks, options.folder / "landing")
        landed = bank_tones({"edge": netlists["edge"]}, dies, options.folder / "landing", options.jobs,
                            lambda die: [codes[die]], offsets)
        for die in dies:
            errors, missed = bank_sizing.check_landing(landed[("edge", die)][codes[die]])
            print(f"sizing: {die.describe()} lands at codes {codes[die][0]} and {codes[die][1]}, "
                  f"{errors[0]:+.2%} and {errors[1]:+.2%}")
            if missed:
                raise SizingError(f"die {die.describe()}: {'; '.join(missed)}")
        chosen = evaluate([sizes], dies, options.netlist, options.folder / "qualifier", options.jobs, banks=banks,
                          cap_codes=codes)[0]
        if chosen.reason:
            raise SizingError(f"with the banks at their codes: {chosen.reason}")
    except (SizingError, trim.TrimError, runner.SimulationError, measure.MeasureError, envelope.EnvelopeError,
            bank_sizing.BankError) as failure:
        print(f"sizing: {failure}", file=sys.stderr)
        return 1
    options.output.write_text(sizes_text(chosen, dies, banks, codes))
    print(f"sizing: chose {chosen.sizes.name}, {chosen.supply * 1e3:.3f} mA at the nominal die, "
          f"written to {options.output}")
    return schematic.main(["--sizes", str(options.output)]) if options.output == runner.SIZES else 0


if __name__ == "__main__":
    sys.exit(main())
