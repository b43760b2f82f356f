import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from zarso import bench, envelope, measure, pair, runner, sizing, trim

FOLDER = runner.ROOT / "build" / "swing_study"
CORNER_DIES = 3
STATES = (1, 2)
MAX_JOBS = 2

# The driven pair runs 300 ns at a 2 ps step and is read over whole periods of its last 100 ns.
DRIVEN_STOP = 300e-9
DRIVEN_READ = 100e-9
DRIVEN_STEP = 2e-12
DRIVEN_GRID = 1e-12
DRIVEN_VECTORS = ("i(vpair)",)

# The swing bar guards the 1.0 V row by 10%, so the predicted swing must lie within 9% of the transient's.
SWING_TOLERANCE = 0.09


class StudyError(Exception):
    pass


# COMPARISON

def swing_ratio(predicted, transient):
    """Predicted swing over the transient's, failing on a figure that is missing or not a number."""
    for name, value in (("predicted", predicted), ("transient", transient)):
        if value is None:
            raise StudyError(f"no {name} swing")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"the {name} swing {value!r} is not a finite number")
    if transient <= 0:
        return math.nan
    return predicted / transient


def swing_agrees(predicted, transient, tolerance=SWING_TOLERANCE):
    """True when the predicted swing lies within tolerance of the transient's, false for a run that never started."""
    ratio = swing_ratio(predicted, transient)
    if not math.isfinite(ratio) or predicted <= 0:
        return False
    return abs(ratio - 1) <= tolerance


@dataclass(frozen=True)
class Row:
    die: trim.Die
    point: tuple
    code: int
    state: int
    predicted_swing: float
    transient_swing: float
    predicted_startup: float
    transient_startup: float | None
    marker: str = ""
    note: str = ""
    zero_phase: float | None = None
    transient_frequency: float | None = None
    shifted_swing: float | None = None
    static_conductance: float | None = None
    driven_conductance: float | None = None

    @property
    def ratio(self):
        return swing_ratio(self.predicted_swing, self.transient_swing)

    @property
    def agrees(self):
        return swing_agrees(self.predicted_swing, self.transient_swing)


def row_from_figures(die, point, code, state, prediction, figures, marker="", note=""):
    """One row from the prediction at a point and code and the state bench's figures."""
    if "swing_v" not in figures:
        raise StudyError(f"state {state}: no swing_v among the bench figures")
    swing = figures["swing_v"]
    startup = figures.get("startup_us")
    if swing > 0 and startup is None:
        raise StudyError(f"state {state}: a swing of {swing:.3f} V but no startup_us")
    index = state - 1
    return Row(die, point, code, state, prediction.swings[index], swing, prediction.startups[index],
               None if startup is None else startup * 1e-6, marker, note)


def at_running_tone(row, sweep, network, figures):
    """The row with the zero-phase point, the transient's tone, the swing that the DC I-V gives at that tone and
    the DC I-V's describing conductance at the transient's swing.

    The tank bench runs with the pair off, so the pair's own capacitance pulls the running tone below the
    zero-phase point, where the series network's conductance differs.
    """
    if row.transient_swing <= 0 or "freq_mhz" not in figures:
        return row
    voltage, current, _ = sweep
    tone = figures["freq_mhz"] * 1e6
    conductance, _ = envelope.load_at(network.frequency, network.series, tone)
    shifted = envelope.settled_amplitude(voltage, current, conductance)
    return replace(row, zero_phase=network.zero_phase(row.state), transient_frequency=tone,
                   shifted_swing=0.0 if shifted is None else shifted,
                   static_conductance=envelope.describing_conductance(voltage, current, row.transient_swing))


# PREDICTION

def die_name(die):
    return die.process


def corner_dies():
    dies = trim.read_dies()[:CORNER_DIES]
    if len(dies) < CORNER_DIES:
        raise StudyError(f"{len(dies)} dies in the limits file, where {CORNER_DIES} corner dies are needed")
    names = [die_name(die) for die in dies]
    if len(set(names)) != len(names):
        raise StudyError(f"the corner dies share a process name: {', '.join(names)}")
    return dies


def point_folder(folder, die, point):
    return Path(folder) / die_name(die) / f"t{point[0]:g}_v{point[1]:g}"


def choice(die, predictions, code=None):
    """Code, point, code marker and note of a die's transients.

    The point is the die's binding point. The code is the given one, else the lowest qualifying code, else the
    top code when none qualifies.
    """
    point = trim.binding_point(predictions)
    if code is not None:
        return code, point, "set", ""
    try:
        return trim.lowest_code(die, predictions), point, "", ""
    except trim.TrimError as failure:
        return trim.CODES[-1], point, "top", f"no code qualifies, top code run: {failure}"


# RUNS

def predict_die_points(dies, netlist, sizes, folder, jobs):
    """Sweeps, network and predictions of every code at every point of each die, by die and point."""
    tasks = [(die, point) for die in dies for point in trim.POINTS]

    def work(task):
        die, point = task
        sweeps, network = sizing.run_point(netlist, sizes, die, point, point_folder(folder, die, point),
                                           sizing.sized_bank_codes(die))
        return sweeps, network, sizing.predict_point(sweeps, network)

    results = runner.run_all(tasks, work, jobs)
    found = {die: {} for die in dies}
    for (die, point), result in zip(tasks, results):
        found[die][point] = result
    return found


def run_transient(netlist, die, point, code, state, folder):
    """Figures of one state bench with the die's models at the point, naming the deck and log on any error."""
    folder = Path(folder) / die_name(die) / f"state{state}"
    environment = sizing.point_environment(folder, netlist, die, point)
    deck = bench.state_deck(state, environment, code, cap_codes=sizing.sized_bank_codes(die))
    record = runner.simulate(deck, folder, f"state{state}", outputs={"record.txt": bench.RECORD_VECTORS})
    try:
        return bench.state_figures(record, state)
    except (bench.BenchError, measure.MeasureError) as failure:
        raise StudyError(f"{folder / f'state{state}.spice'} (log {folder / f'state{state}.log'}): {failure}") from None


# DRIVEN PAIR

def driven_deck(environment, code, tone, amplitude):
    """The pair bench with its differential source turned into a sine of the running tone and swing."""
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran {DRIVEN_STEP:g} {DRIVEN_STOP:g} 0 {DRIVEN_STEP:g}",
               "wrdata record.txt " + " ".join(DRIVEN_VECTORS)]
    lines = runner.bench_deck("driven pair bench of dual_osc", environment, pair.TESTBENCH, {}, control,
                              code).splitlines()
    sources = [index for index, line in enumerate(lines) if line.lower().split()[:1] == ["vpair"]]
    if len(sources) != 1:
        raise StudyError(f"{pair.TESTBENCH}: {len(sources)} lines of VPAIR, where one is needed")
    name, plus, minus = lines[sources[0]].split()[:3]
    lines[sources[0]] = f"{name} {plus} {minus} SIN(0 {amplitude:.6g} {tone:.6g})"
    return "\n".join(lines) + "\n"


def in_phase_conductance(record_path, tone, amplitude):
    """Fundamental of the pair's current in phase with its sine drive, over the drive, on the last whole periods."""
    record = measure.read_record(record_path, DRIVEN_VECTORS)
    time = record["time"]
    length = math.floor(DRIVEN_READ * tone) / tone
    measure.span(time, DRIVEN_STOP - length, DRIVEN_STOP)
    grid = DRIVEN_STOP - length + DRIVEN_GRID * np.arange(round(length / DRIVEN_GRID))
    current = np.interp(grid, time, record["i(vpair)"])
    return float(2 * np.mean(current * np.sin(2 * math.pi * tone * grid)) / amplitude)


def run_driven(netlist, die, point, row, folder):
    folder = Path(folder) / die_name(die) / f"state{row.state}_driven"
    environment = sizing.point_environment(folder, netlist, die, point)
    deck = driven_deck(environment, row.code, row.transient_frequency, row.transient_swing)
    record = runner.simulate(deck, folder, "driven", outputs={"record.txt": DRIVEN_VECTORS})
    try:
        return in_phase_conductance(record, row.transient_frequency, row.transient_swing)
    except measure.MeasureError as failure:
        raise StudyError(f"{folder / 'driven.spice'} (log {folder / 'driven.log'}): {failure}") from None


# STUDY

def study(netlist, folder, jobs, code=None, log=print):
    sizes_text = runner.SIZES.read_text() if runner.SIZES.is_file() else None
    sizes = sizing.read_sizes()
    dies = corner_dies()
    # ngspice runs in each run folder, so every path in a deck is absolute.
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sized_netlist = folder / "dual_osc.spice"
    sized_netlist.write_text(sizing.apply_sizes(Path(netlist).read_text(), sizes, sizing.read_banks()))

    # Codes
    log(f"swing study: {sizes.name} at {len(dies)} dies and {len(trim.POINTS)} points, {jobs} runs at a time")
    found = predict_die_points(dies, sized_netlist, sizes, folder, jobs)
    choices = {}
    for die in dies:
        choices[die] = choice(die, {point: predicted for point, (*_, predicted) in found[die].items()}, code)
        chosen, point, marker, _ = choices[die]
        log(f"{die_name(die)}: code {chosen}{f' ({marker})' if marker else ''} at {trim.describe_point(point)}")

    # Transients
    tasks = [(die, state) for die in dies for state in STATES]

    def transient(task):
        die, state = task
        chosen, point, *_ = choices[die]
        return run_transient(sized_netlist, die, point, chosen, state, folder)

    results = runner.run_all(tasks, transient, jobs)
    rows = []
    for (die, state), figures in zip(tasks, results):
        chosen, point, marker, note = choices[die]
        sweeps, network, predicted = found[die][point]
        row = row_from_figures(die, point, chosen, state, predicted[chosen], figures, marker, note)
        rows.append(at_running_tone(row, sweeps[chosen], network, figures))

    # Driven pair at each running tone and swing
    started = [index for index, row in enumerate(rows) if row.transient_frequency is not None]

    def driven(index):
        row = rows[index]
        return run_driven(sized_netlist, row.die, row.point, row, folder)

    for index, conductance in zip(started, runner.run_all(started, driven, jobs)):
        rows[index] = replace(rows[index], driven_conductance=conductance)

    # The state benches read ibias_nominal from the sizes file themselves, so it must not move under them.
    if (runner.SIZES.read_text() if runner.SIZES.is_file() else None) != sizes_text:
        raise StudyError(f"{runner.SIZES} changed during the study, rerun it")
    return rows


# TABLE

def startup_text(value):
    if value is None or not math.isfinite(value):
        return "none"
    return f"{value * 1e6:.3f}"


def table_lines(rows):
    lines = ["| Die | Point | Code | State | Predicted swing, V | Transient swing, V | Ratio "
             "| Predicted start-up, us | Transient start-up, us | Within 9% |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        code = f"{row.code} ({row.marker})" if row.marker else str(row.code)
        ratio = f"{row.ratio:.3f}" if math.isfinite(row.ratio) else "none"
        lines.append(f"| {die_name(row.die)} | {trim.describe_point(row.point)} | {code} | {row.state} "
                     f"| {row.predicted_swing:.3f} | {row.transient_swing:.3f} | {ratio} "
                     f"| {startup_text(row.predicted_startup)} | {startup_text(row.transient_startup)} "
                     f"| {'yes' if row.agrees else 'no'} |")
    return lines


def shift_lines(rows):
    lines = ["| Die | State | Zero-phase point, MHz | Transient tone, MHz | Swing at the transient's tone, V "
             "| Its ratio | Pair conductance from DC, mS | Driven, mS | Driven over DC |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.driven_conductance is None:
            lines.append(f"| {die_name(row.die)} | {row.state} | none | none | none | none | none | none | none |")
            continue
        lines.append(f"| {die_name(row.die)} | {row.state} | {row.zero_phase / 1e6:.2f} "
                     f"| {row.transient_frequency / 1e6:.2f} | {row.shifted_swing:.3f} "
                     f"| {row.shifted_swing / row.transient_swing:.3f} | {row.static_conductance * 1e3:.3f} "
                     f"| {row.driven_conductance * 1e3:.3f} "
                     f"| {row.driven_conductance / row.static_conductance:.3f} |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.swing_study")
    parser.add_argument("--netlist", type=Path, default=sizing.NETLIST, help="schematic netlist of dual_osc")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--code", type=int, choices=trim.CODES, help="run every die at this code instead")
    options = parser.parse_args(arguments)
    try:
        if not options.netlist.is_file():
            raise StudyError(f"{options.netlist}: no schematic netlist, run make netlists")
        rows = study(options.netlist, options.folder, options.jobs, options.code)
    except (StudyError, sizing.SizingError, trim.TrimError, runner.SimulationError, measure.MeasureError,
            envelope.EnvelopeError) as failure:
        print(f"swing study: {failure}", file=sys.stderr)
        return 1
    print("\n".join(table_lines(rows)))
    print()
    print("\n".join(shift_lines(rows)))
    notes = {die_name(row.die): row.note for row in rows if row.note}
    for name, note in notes.items():
        print(f"{name}: {note}")
    missed = [row for row in rows if not row.agrees]
    if missed:
        print(f"swing study: {len(missed)} of {len(rows)} predicted swings miss the transient's by more than "
              f"{SWING_TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
