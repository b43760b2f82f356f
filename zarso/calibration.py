import argparse
import os
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from zarso import bench, envelope, existence, measure, pending, runner, sizing, tank, trim

NETLIST = runner.ROOT / "build" / "extracted" / "dual_osc.spice"
FOLDER = runner.ROOT / "build" / "trim"
TABLE = runner.ROOT / "trim" / "dual_osc.csv"
REPORT = runner.ROOT / "reports" / "trim.md"
PENDING = runner.ROOT / "signoff" / "pending"
GENERATOR = "zarso trim (make trim)"
NOMINAL_DIE = trim.Die("tt", "typ", "typ", 1.0, 1.0)

SWEEP_START = 400e6
SWEEP_STOP = 850e6
SWEEP_POINTS = 451
# Each bank is stepped this many codes either side of the centre, about 5% of its tone.
SWEEP_CODES = 8

# A held tone is the falling zero of the series reactance nearest its target, within this fraction of it.
TONE_SEARCH = 0.1

# The second simulation must agree with the predicted tone this closely at the tt die.
AGREEMENT = 0.005

WINDOW_US = bench.WINDOW * 1e6
PENDING_SECTION = "# TRIM MISSES, WRITTEN BY ZARSO TRIM"


class CalibrationError(Exception):
    pass


# TONES WITH THE PAIR ON

def tone_deck(environment, point, tail_code, pairs, losses=(1.0, 1.0), enable=1):
    """One ngspice process that reads the series network as released, with the pair on, at each pair of bank codes.

    With enable at 0 the same runs read the network with the pair off.

    The bank bits are set by altering their sources, not their parameters, so that each run starts from the
    last operating point and skips the reset, which costs about 4 s a run on the extracted block.
    """
    if not pairs:
        raise runner.SimulationError("no bank codes to read the tones at")
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, codes in enumerate(pairs):
        control += [f"alter v{name} dc={value * point[1]:g}" for name, value in runner.cap_parameters(codes).items()]
        control += [f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
                    f"wrdata tones_{index}.txt " + " ".join(tank.NODES)]
    parameters = {"loss1": losses[0], "loss2": losses[1], "enable": enable, "tanks_enable": 0}
    return runner.bench_deck("tone bench of dual_osc at bank codes", environment, tank.TESTBENCH, parameters,
                             control, tail_code, cap_codes=pairs[0])


def held_tones(path):
    """Both held tones from one record of the series network with the pair on, None for a state without one."""
    return held_tones_of(tank.read_network(path))


def held_tones_of(network):
    zeros = tank.falling_zeros(network.frequency, network.series.imag)
    tones = []
    for target in runner.TONES:
        near = [zero for zero in zeros if abs(zero / target - 1) <= TONE_SEARCH]
        tones.append(min(near, key=lambda zero: abs(zero - target)) if near else None)
    return tuple(tones)


# RUNS

@dataclass
class Context:
    netlist: Path
    folder: Path
    sizes: sizing.Sizes
    pool: ThreadPoolExecutor
    bits: tuple
    runs: dict = field(default_factory=lambda: {"ngspice": 0, "state": 0})
    lock: threading.Lock = field(default_factory=threading.Lock)

    def count(self, kind, number=1):
        with self.lock:
            self.runs[kind] += number

    def each_point(self, work, points=trim.POINTS):
        futures = {point: self.pool.submit(work, point) for point in points}
        return {point: future.result() for point, future in futures.items()}


def point_folder(folder, point):
    return Path(folder) / f"t{point[0]:g}_v{point[1]:g}"


def point_tones(context, die, point, tail_code, pairs, folder):
    environment = sizing.point_environment(folder, context.netlist, die, point)
    outputs = {f"tones_{index}.txt": tank.NODES for index in range(len(pairs))}
    runner.simulate(tone_deck(environment, point, tail_code, pairs), folder, "tones", outputs=outputs)
    context.count("ngspice")
    return [held_tones(Path(folder) / f"tones_{index}.txt") for index in range(len(pairs))]


def window(centre, bits):
    return range(max(0, centre - SWEEP_CODES), min(2 ** bits - 1, centre + SWEEP_CODES) + 1)


def sweep_point(context, die, point, tail_code, centre, folder):
    """Each bank's codes about the centre with the other bank at the centre, as one ToneSweep."""
    firsts = [(code, centre[1]) for code in window(centre[0], context.bits[0])]
    seconds = [(centre[0], code) for code in window(centre[1], context.bits[1]) if code != centre[1]]
    found = dict(zip(firsts + seconds, point_tones(context, die, point, tail_code, firsts + seconds, folder)))
    return trim.ToneSweep(tuple(centre), {codes[0]: found[codes] for codes in firsts},
                          {code: found[(centre[0], code)] for code in window(centre[1], context.bits[1])})


def pair_point(context, die, point, folder):
    sweeps = sizing.run_pair_sweeps(context.netlist, context.sizes, die, point, folder)
    context.count("ngspice")
    return sweeps


def qualify_point(context, die, point, sweeps, cap_codes, tail_code, folder):
    """Predictions of every tail code at one point, with the pair's susceptance read at tail_code."""
    networks = {}
    for name, enabled in (("off", None), ("on", tail_code)):
        where = Path(folder) / f"network_{name}"
        environment = sizing.point_environment(where, context.netlist, die, point)
        networks[name] = tank.run_network(environment, where, cap_codes=cap_codes, tail_code=enabled)
        context.count("ngspice")
    return sizing.predict_point(sweeps, networks["off"], networks["on"])


def state_point(context, die, points, codes, folder):
    """Figures of both state benches, each a run of its own at its own point."""
    def work(state):
        where = Path(folder) / f"state{state}"
        environment = sizing.point_environment(where, context.netlist, die, points[state])
        deck = bench.state_deck(state, environment, codes[0], cap_codes=tuple(codes[1:]))
        record = runner.simulate(deck, where, f"state{state}", outputs={"record.txt": bench.RECORD_VECTORS})
        context.count("ngspice")
        context.count("state")
        return bench.state_figures(record, state)

    futures = {state: context.pool.submit(work, state) for state in (1, 2)}
    return {state: future.result() for state, future in futures.items()}


# ONE DIE

@dataclass
class DieResult:
    die: trim.Die
    start: tuple
    written: trim.Trial
    trials: list
    rounds: int
    closed: bool
    second: dict | None = None

    def misses(self):
        return self.written.misses(WINDOW_US)

    def predictor_misses(self):
        return [miss for number, trial in enumerate(self.checked_trials(), start=1)
                for miss in trial.predictor_misses(number, WINDOW_US)]

    def checked_trials(self):
        return [trial for trial in self.trials if trial.checked is not None]


def trim_die(context, index, die, start, log=print):
    """Tail and bank codes of one die, from the codes that sizing chose for it."""
    folder = context.folder / f"die{index}"
    sweeps = {}
    pair_sweeps = {}
    predicted = {}

    def sweep(tail_code, centre):
        key = (tail_code, tuple(centre))
        if key not in sweeps:
            where = folder / f"tones_tail{tail_code}_caps{centre[0]}_{centre[1]}"
            sweeps[key] = context.each_point(
                lambda point: sweep_point(context, die, point, tail_code, centre, point_folder(where, point)))
        return sweeps[key]

    def predictions(cap_codes, tail_code):
        if not pair_sweeps:
            pair_sweeps.update(context.each_point(
                lambda point: pair_point(context, die, point, point_folder(folder / "pair", point))))
        key = (cap_codes, tail_code)
        if key not in predicted:
            where = folder / f"qualifier_tail{tail_code}_caps{cap_codes[0]}_{cap_codes[1]}"
            predicted[key] = context.each_point(
                lambda point: qualify_point(context, die, point, pair_sweeps[point], cap_codes, tail_code,
                                            point_folder(where, point)))
        return predicted[key]

    def exact_tones(tail_code, cap_codes):
        return {point: found.bank1[cap_codes[0]] for point, found in sweep(tail_code, cap_codes).items()}

    # CAP AND TAIL CHOICES
    tail_code, cap_codes = start[0], tuple(start[1:])
    rounds = 0
    for rounds in range(1, trim.ROUNDS + 1):
        chosen_caps, _ = trim.pick_cap_codes(sweep(tail_code, cap_codes))
        chosen_tail, _ = trim.choose_tail(die, predictions(chosen_caps, tail_code))
        changed = (chosen_tail, chosen_caps) != (tail_code, cap_codes)
        log(f"trim: {die.describe()}, round {rounds}: tail {chosen_tail}, caps {chosen_caps[0]} and {chosen_caps[1]}")
        tail_code, cap_codes = chosen_tail, chosen_caps
        if not changed:
            break

    # TRANSIENT CHECKS
    trials = []
    offsets = (0.0, 0.0)
    for check in range(1, trim.CHECKS + 1):
        by_point = predictions(cap_codes, tail_code)
        tones = exact_tones(tail_code, cap_codes)
        chosen = {each: by_point[each][tail_code] for each in trim.POINTS}
        points = trim.state_points(chosen)
        codes = (tail_code, *cap_codes)
        figures = state_point(context, die, points, codes, folder / f"check{check}")
        trial = trim.Trial(codes, tones, offsets, chosen, points, figures)
        offsets = trim.transient_offsets(figures, trial.predicted_tones(), WINDOW_US, offsets)
        trial.offsets = offsets
        trials.append(trial)
        log(f"trim: {die.describe()}, check {check} at {trim.describe_point(points[1])} and "
            f"{trim.describe_point(points[2])}: codes {codes}, offsets {offsets[0]:+.3%} and {offsets[1]:+.3%}, "
            f"{len(trial.misses(WINDOW_US))} misses")
        if trim.needs_more_tail(figures, WINDOW_US) and tail_code < trim.CODES[-1]:
            tail_code += 1
        cap_codes, _ = trim.pick_cap_codes(sweep(tail_code, cap_codes), offsets)
        if (tail_code, *cap_codes) == codes:
            break
    else:
        # The last re-pick changed the set, which the checks can no longer reach.
        by_point = predictions(cap_codes, tail_code)
        trials.append(trim.Trial((tail_code, *cap_codes), exact_tones(tail_code, cap_codes), offsets,
                                 {each: by_point[each][tail_code] for each in trim.POINTS}))

    written = trim.best_trial(trials, WINDOW_US)
    closed = not written.misses(WINDOW_US)
    return DieResult(die, tuple(start), written, trials, rounds, closed)


def second_simulation(context, result):
    """The state benches at 27 C and 3.3 V on the written set, beside the tones predicted there before the offset."""
    folder = context.folder / "second_simulation"
    figures = state_point(context, result.die, {1: trim.NOMINAL_POINT, 2: trim.NOMINAL_POINT},
                          result.written.codes, folder)
    predicted = result.written.tones[trim.NOMINAL_POINT]
    rows = {}
    for state in (1, 2):
        found = figures[state]
        tone = found.get("freq_mhz")
        held = found.get("hold_us", 0.0) >= WINDOW_US * (1 - 1e-6)
        difference = tone * 1e6 / predicted[state - 1] - 1 if held and tone and predicted[state - 1] else None
        rows[state] = {"predicted": predicted[state - 1], "transient": tone if held else None,
                       "difference": difference}
    return rows


# TABLE

def table_text(results):
    lines = [f"# Generated by {GENERATOR}. Do not edit: rerun the command.",
             ",".join((*runner.DIE_KEYS, *runner.CODE_NAMES))]
    for result in results:
        die = result.die
        lines.append(",".join(str(value) for value in (die.process, die.res, die.cap, die.inductor_scale,
                                                        die.reference_scale, *result.written.codes)))
    return "\n".join(lines) + "\n"


# PENDING

def die_key(die):
    return f"zarso:trim:{die.process}_{die.res}_{die.cap}_{die.inductor_scale:g}_{die.reference_scale:g}"


def pending_rows(results):
    rows = []
    for result in results:
        if result.closed:
            continue
        tail, first, second = result.written.codes
        missed = "; ".join(miss.describe() for miss in result.misses())
        rows.append((die_key(result.die), f"trim cannot close {result.die.describe()}. Its best set, tail {tail} "
                     f"and caps {first} and {second}, misses {missed} (reports/trim.md)"))
    for result in results:
        for state in (1, 2):
            missed = [miss for miss in result.predictor_misses() if miss.state == state]
            if missed:
                rows.append((f"{die_key(result.die)}:predictor{state}",
                             f"the transient lost state {state} where ZARSO predicted it held, in "
                             + "; ".join(miss.describe() for miss in missed) + " (reports/trim.md)"))
    for result in results:
        for state, row in (result.second or {}).items():
            difference = row["difference"]
            if difference is None or abs(difference) > AGREEMENT:
                figure = "no held tone" if difference is None else f"{difference:+.2%}"
                rows.append((f"zarso:trim:second_simulation{state}",
                             f"at the tt die the state {state} bench's tone at 27 C and 3.3 V differs from trim's "
                             f"predicted tone by {figure}, against the {AGREEMENT:.1%} allowed (reports/trim.md)"))
    return rows


def pending_text(text, rows):
    """The pending list with every zarso:trim row replaced by rows, under trim's own section."""
    return pending.rewrite(text, rows, "zarso:trim", PENDING_SECTION)


# REPORT

def megahertz(tone):
    return "none" if tone is None else f"{tone / 1e6:.2f}"


def error_text(tone, target):
    return "" if tone is None else f" ({tone / target - 1:+.2%})"


def optional(value, scale, digits):
    return "none" if value is None else f"{value * scale:.{digits}f}"


def prediction_rows(result):
    trial = result.written
    rows = ["| Point | Tone 1, MHz | Tone 2, MHz | Margin 1, mS | Margin 2, mS | Existence 1 | Existence 2 "
            "| Swing 1, V | Swing 2, V | Start-up 1, us | Start-up 2, us | Supply, mA |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in trim.POINTS:
        tones = trim.shifted(trial.tones[point], trial.offsets)
        prediction = trial.predictions[point]
        states = [str(state) for state in (1, 2) if trial.checked and trial.checked[state] == point]
        cells = [trim.describe_point(point) + (f", state {' and '.join(states)} checked" if states else "")]
        cells += [megahertz(tone) + error_text(tone, target) for tone, target in zip(tones, runner.TONES)]
        cells += [optional(value, 1e3, 3) for value in prediction.margins]
        cells += ["none" if found is None else f"{found.factor:.3f}" for found in prediction.existences]
        cells += [optional(value, 1, 3) for value in prediction.swings]
        cells += [optional(value, 1e6, 3) for value in prediction.startups]
        cells.append(f"{prediction.supply * 1e3:.3f}")
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def check_rows(results):
    rows = ["| Die | Check | Point | Codes | State | Tone predicted, MHz | Tone, MHz | Offset | Swing predicted, V "
            "| Swing, V | Swing error | Start-up predicted, us | Start-up, us | Supply, mA |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for number, trial in enumerate(result.trials, start=1):
            if trial.checked is None:
                continue
            for state in (1, 2):
                point = trial.checked[state]
                prediction = trial.predictions[point]
                found = trial.transient[state]
                index = state - 1
                held = found.get("hold_us", 0.0) >= WINDOW_US * (1 - 1e-6)
                swing, predicted = found.get("swing_v", 0.0), prediction.swings[index]
                cells = [result.die.describe() if number == 1 and state == 1 else "", str(number),
                         trim.describe_point(point), " ".join(map(str, trial.codes)), str(state),
                         megahertz(trial.tones[point][index]),
                         f"{found['freq_mhz']:.2f}" if held else f"lost at {found.get('hold_us', 0.0):.3f} us",
                         f"{trial.offsets[index]:+.3%}" if held else "kept",
                         optional(predicted, 1, 3), f"{swing:.3f}",
                         f"{predicted / swing - 1:+.1%}" if held and predicted and swing else "none",
                         optional(prediction.startups[index], 1e6, 3),
                         f"{found['startup_us']:.3f}" if "startup_us" in found else "none",
                         f"{found.get('supply_ma', 0.0):.3f}"]
                rows.append("| " + " | ".join(cells) + " |")
    return rows


def report_text(results, command, commit, cost):
    lines = [f"<!-- Generated by {GENERATOR}. Do not edit: rerun the command. -->", "", "# Trim", "",
             "Trim picks one tail code and two bank codes for each die of the corners and the crossings, on the "
             "extracted block, and every bench reads them from `trim/dual_osc.csv` by die. The held tones are "
             "read from AC runs of the series network as released, with the pair on at the tail code. The "
             "margins, swing, start-up and supply current come from the pair sweeps and the tank networks, and "
             "each state bench is then run on the die's set at the point where that state is predicted weakest.", "",
             f"These figures were made by `{command}` on {commit}. It made {cost['ngspice']} ngspice runs, of "
             f"which {cost['state']} were state runs, in {cost['wall'] / 60:.1f} minutes and "
             f"{cost['core'] / 60:.1f} core-minutes on {cost['jobs']} jobs.", "",
             "## Code sets", "",
             "| Die | Tail | Cap 1 | Cap 2 | Start from sizing | Rounds | Checks | Closed |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        checks = sum(trial.checked is not None for trial in result.trials)
        lines.append(f"| {result.die.describe()} | {' | '.join(map(str, result.written.codes))} | "
                     f"{' '.join(map(str, result.start))} | {result.rounds} | {checks} | "
                     f"{'yes' if result.closed else 'no'} |")
    lines += ["", "## Predictions with each die's set", "",
              "Tones carry the offset that the die's last transient check showed, and the error is against "
              "540 and 660 MHz. The bars are 1% at 27 C and 3.3 V and 1.5% elsewhere, margins of 0.2 mS, "
              f"existence margins of {existence.EXISTENCE_MIN:g}, a swing of 1.1 V, a start-up of 0.8 us and 2.7 mA "
              "of supply current. The existence margins take the pair's susceptance from an AC run with the pair on "
              "at the written tail code."]
    for result in results:
        lines += ["", f"### {result.die.describe()}", "",
                  f"Codes {' '.join(map(str, result.written.codes))}, offsets {result.written.offsets[0]:+.3%} and "
                  f"{result.written.offsets[1]:+.3%}.", "", *prediction_rows(result)]
    lines += ["", "## Transient checks", "",
              "Each check runs each state bench at the point where that state is predicted weakest, the least "
              "existence margin first and then the least margin. The offset is the held tone "
              "against the tone predicted there, and the swing error is the predicted swing against the "
              "transient's. A state that the bench lost keeps the offset from before.", "", *check_rows(results)]
    lines += ["", "## Predictor misses", "",
              "A predictor miss is a state that a transient check lost where ZARSO predicted it held. Each is kept "
              "here even when a later check closed the die.", ""]
    predictor = [(result, miss) for result in results for miss in result.predictor_misses()]
    if not predictor:
        lines.append("No transient check lost a state that ZARSO predicted held.")
    for result, miss in predictor:
        lines.append(f"- {result.die.describe()}, {miss.describe()}.")
    lines += ["", "## Second simulation at the tt die", ""]
    for result in results:
        if result.second is None:
            continue
        lines += [f"The state benches were run on {result.die.describe()} at 27 C and 3.3 V with codes "
                  f"{' '.join(map(str, result.written.codes))}, and set beside the tones that trim predicted there "
                  f"before the offset. They must agree within {AGREEMENT:.1%}.", "",
                  "| State | Predicted, MHz | State bench, MHz | Difference |", "|---|---|---|---|"]
        for state, row in result.second.items():
            difference = "none" if row["difference"] is None else f"{row['difference']:+.3%}"
            transient = "not held" if row["transient"] is None else f"{row['transient']:.2f}"
            lines.append(f"| {state} | {megahertz(row['predicted'])} | {transient} | {difference} |")
    lines += ["", "## Misses", ""]
    missed = [(result, result.misses()) for result in results if not result.closed]
    if not missed:
        lines.append("Every die's set meets every bar.")
    for result, misses in missed:
        lines.append(f"- {result.die.describe()}, codes {' '.join(map(str, result.written.codes))}: "
                     + "; ".join(miss.describe() for miss in misses) + ".")
    return "\n".join(lines) + "\n"


def describe_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=runner.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=runner.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with changes not yet committed" if dirty else "")


# COMMAND

def starting_codes(die):
    """The die's codes in the sizes file, or the tt die's for a die that sizing did not qualify."""
    sized = die if die not in trim.EXTRA_DIES else NOMINAL_DIE
    try:
        return (sizing.previous_tail_code(sized), *sizing.sized_bank_codes(sized))
    except sizing.SizingError as failure:
        raise CalibrationError(str(failure)) from None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="zarso trim")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="extracted netlist of dual_osc")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)
    began = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if not options.netlist.is_file():
            raise CalibrationError(f"{options.netlist}: no extracted netlist, run signoff extract")
        dies = trim.trim_dies()
        starts = [starting_codes(die) for die in dies]
        with ThreadPoolExecutor(max_workers=options.jobs) as pool, \
                ThreadPoolExecutor(max_workers=len(dies)) as die_pool:
            context = Context(options.netlist.resolve(), options.folder.resolve(), sizing.read_sizes(), pool,
                              runner.bank_bits())
            futures = [die_pool.submit(trim_die, context, index, die, start)
                       for index, (die, start) in enumerate(zip(dies, starts))]
            results = [future.result() for future in futures]
            nominal = [result for result in results if result.die == NOMINAL_DIE]
            if len(nominal) != 1:
                raise CalibrationError(f"no die {NOMINAL_DIE.describe()} among the corners")
            nominal[0].second = second_simulation(context, nominal[0])
    except (CalibrationError, trim.TrimError, sizing.SizingError, runner.SimulationError, measure.MeasureError,
            envelope.EnvelopeError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cost = dict(context.runs, jobs=options.jobs, wall=time.monotonic() - began,
                core=after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime)
    TABLE.write_text(table_text(results))
    REPORT.write_text(report_text(results, "make trim", describe_commit(), cost))
    PENDING.write_text(pending_text(PENDING.read_text(), pending_rows(results)))
    for result in results:
        state = "closed" if result.closed else f"open, {len(result.misses())} misses"
        print(f"trim: {result.die.describe()}: codes {' '.join(map(str, result.written.codes))}, {state}")
    print(f"trim: {cost['ngspice']} ngspice runs, {cost['state']} state runs, {cost['core'] / 60:.1f} core-minutes, "
          f"written to {TABLE}, {REPORT} and {PENDING}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
