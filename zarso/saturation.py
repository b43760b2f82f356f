import argparse
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from zarso import bench, hold_study, measure, runner, sizing, trim

NETLIST = runner.ROOT / "build" / "extracted" / "dual_osc.spice"
FOLDER = runner.ROOT / "build" / "saturation"
JOBS = 2

CELL = "dual_osc"
SINK = "sink"
BASE_GATE = "nbias"
SUPPLY = 3.0
STATES = (1, 2)


class SaturationError(Exception):
    pass


# OUTPUT UNIT

@dataclass(frozen=True)
class Unit:
    """One always-on output unit of the tail DAC, as Magic wrote it in the extracted block."""
    instance: str
    model: str
    reversed: bool = False

    def quantity(self, name):
        return f"@m.x1.{self.instance.lower()}.m{self.model.lower()}[{name}]"

    @property
    def vdsat(self):
        return self.quantity("vdsat")

    @property
    def vds(self):
        return self.quantity("vds")

    @property
    def vectors(self):
        return self.vdsat, self.vds

    @property
    def sign(self):
        return -1.0 if self.reversed else 1.0


def cell_lines(text, cell=CELL):
    """Lines of the cell's subcircuit, joined over continuation lines."""
    lines = re.sub(r"\n[ \t]*\+", " ", text).splitlines()
    inside = False
    found = None
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = True
            found = []
        elif inside and words[:1] == [".ends"]:
            return found
        elif inside:
            found.append(line)
    if found is None:
        raise SaturationError(f"no subcircuit {cell} in the netlist")
    raise SaturationError(f"the subcircuit {cell} has no .ends")


def base_unit(text, cell=CELL):
    """The first always-on output unit with its drain on the sink, else the first with its source there.

    Magic writes either diffusion of a symmetric device first, and ngspice gives vds between the terminals as
    written, so a unit with its source on the sink is read with vds negated.
    """
    forward = []
    backward = []
    for line in cell_lines(text, cell):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "nfet" not in words[5].lower():
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if not gate.endswith(BASE_GATE):
            continue
        if drain == SINK:
            forward.append(Unit(words[0], words[5]))
        elif source == SINK:
            backward.append(Unit(words[0], words[5], reversed=True))
    found = forward + backward
    if not found:
        raise SaturationError(f"no nfet in {cell} with its gate on a net ending in {BASE_GATE} and a diffusion on "
                              f"{SINK}, so no always-on output unit")
    return found[0]


def read_unit(path):
    path = Path(path)
    if not path.is_file():
        raise SaturationError(f"{path}: no extracted netlist")
    try:
        return base_unit(path.read_text())
    except SaturationError as failure:
        raise SaturationError(f"{path}: {failure}") from None


# FIGURES OF ONE RUN

@dataclass(frozen=True)
class Reading:
    """Swing and least saturation headroom of the unit over the settled window of one run."""
    swing: float
    headroom: float | None = None
    time: float | None = None
    vds: float | None = None
    vdsat: float | None = None

    @property
    def started(self):
        return self.swing >= bench.STARTED_SWING

    @property
    def saturated(self):
        return self.started and self.headroom > 0


def read_run(record_path, unit):
    record = measure.read_record(record_path, ("v(ta)", "v(tb)") + unit.vectors)
    time = record["time"]
    stop = bench.RELEASE + bench.WINDOW
    if time[-1] < stop * (1 - 1e-6):
        raise SaturationError(f"{record_path}: the record ends at {time[-1]:g} s, before {stop:g} s")
    settled_from = stop - bench.SETTLED
    swing = measure.peak(time, record["v(ta)"] - record["v(tb)"], settled_from, stop)
    if swing < bench.STARTED_SWING:
        return Reading(swing)

    inside = measure.span(time, settled_from, stop)
    vds = unit.sign * record[unit.vds][inside]
    vdsat = record[unit.vdsat][inside]
    least = int(np.argmin(vds - vdsat))
    return Reading(swing, float(vds[least] - vdsat[least]), float(time[inside][least]), float(vds[least]),
                   float(vdsat[least]))


# VERDICT

@dataclass(frozen=True)
class Row:
    die: trim.Die
    point: tuple
    state: int
    reading: Reading

    def describe(self):
        return f"{self.die.describe()} at {self.point[0]:g} C, state {self.state}"


def worst_row(rows):
    """The run that never started, else the one with the least headroom, the first on a tie."""
    if not rows:
        raise SaturationError("no runs to judge")
    stopped = [row for row in rows if not row.reading.started]
    if stopped:
        return stopped[0]
    return min(rows, key=lambda row: row.reading.headroom)


def verdict(rows):
    """Exit code and the last line of the study."""
    worst = worst_row(rows)
    reading = worst.reading
    if not reading.started:
        return 2, (f"saturation: fail, {worst.describe()} never started, with a swing of {reading.swing * 1e3:.2f} mV, "
                   f"so it cannot show saturation at full swing")
    summary = f"{worst.describe()} with {reading.headroom * 1e3:.1f} mV of headroom"
    if reading.saturated:
        return 0, f"saturation: pass, least headroom at {summary}"
    return 1, f"saturation: fail, unit out of saturation at {summary}"


def table_lines(rows):
    lines = ["| Die | Temperature, C | State | Swing, V | Least vds, V | vdsat there, V | Headroom, mV | At, ns |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        reading = row.reading
        start = f"| {row.die.describe()} | {row.point[0]:g} | {row.state} | {reading.swing:.3f} "
        if not reading.started:
            lines.append(start + "| none | none | none | none |")
            continue
        lines.append(start + f"| {reading.vds:.3f} | {reading.vdsat:.3f} | {reading.headroom * 1e3:.1f} "
                             f"| {reading.time * 1e9:.2f} |")
    return lines


# MEND ATTEMPTS
# Study copies of the block, each run only where the units leave saturation first, at -40 C in state 1.

ATTEMPT_POINT = (-40.0, SUPPLY)
ATTEMPT_STATE = 1


def is_dac_mirror(match):
    """A mirror device of the DAC, the reference diode or an output unit, from its gate and its other diffusion."""
    ends = {match.group(2), match.group(4)}
    gate = match.group(3)
    mirror_gate = re.fullmatch(r"IBIAS|xdac_(nbias|g\d)", gate) is not None
    return mirror_gate and "VSS" in ends and bool(ends & {SINK, "IBIAS"})


CHANGES = {
    "tail_cap": ("10 pF from the tail node to VSS",
                 lambda text: hold_study.add_element(text, "Cstudy sink VSS 10p")),
    "wide_mirror": ("the DAC's reference and output units twice as wide",
                    lambda text: hold_study.scale_devices(text, 2.0, is_dac_mirror)),
}
CHANGES["both"] = ("both changes", hold_study.both(CHANGES["wide_mirror"][1], CHANGES["tail_cap"][1]))


# RUNS

def trimmed_codes(die, path=None):
    """The die's tail code and bank codes from the trim table."""
    codes = runner.codes_for_die(asdict(die), path)
    return codes["tail"], runner.bank_codes(codes)


def run_state(netlist, unit, die, point, state, codes, where):
    environment = sizing.point_environment(where, netlist, die, point)
    tail, cap_codes = codes
    vectors = bench.RECORD_VECTORS + unit.vectors
    deck = bench.state_deck(state, environment, tail, cap_codes=cap_codes, vectors=vectors, saves=unit.vectors)
    record = runner.simulate(deck, where, f"state{state}", outputs={"record.txt": vectors})
    try:
        return read_run(record, unit)
    except (SaturationError, measure.MeasureError) as failure:
        raise SaturationError(f"{where / f'state{state}.spice'} (log {where / f'state{state}.log'}): "
                              f"{failure}") from None


def study(netlist, folder, jobs, log=print, change=None):
    # ngspice runs in each run folder, so every path in a deck is absolute, and the block is copied so that
    # every run sees the netlist that the unit was found in.
    folder = Path(folder).resolve()
    netlist = Path(netlist).resolve()
    unit = read_unit(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    block = folder / "dual_osc.spice"
    text = netlist.read_text()
    block.write_text(CHANGES[change][1](text) if change else text)

    # Dies, points and codes
    sizes_text = runner.SIZES.read_text() if runner.SIZES.is_file() else None
    dies = trim.trim_dies()
    points = [point for point in trim.POINTS if point[1] == SUPPLY]
    if not points:
        raise SaturationError(f"no point of the operating range at {SUPPLY:g} V")
    codes = {die: trimmed_codes(die) for die in dies}

    tasks = [(index, die, point, state) for index, die in enumerate(dies) for point in points for state in STATES]
    if change:
        tasks = [task for task in tasks if (task[2], task[3]) == (ATTEMPT_POINT, ATTEMPT_STATE)]
    log(f"saturation: unit {unit.instance} of {netlist}, {len(tasks)} runs, {jobs} at a time")

    def work(task):
        index, die, point, state = task
        where = folder / f"die{index}" / f"t{point[0]:g}_v{point[1]:g}" / f"state{state}"
        return run_state(block, unit, die, point, state, codes[die], where)

    readings = runner.run_all(tasks, work, jobs)

    # The benches read the bank bits and ibias_nominal from the sizes file themselves, so it must not move
    # under them.
    if (runner.SIZES.read_text() if runner.SIZES.is_file() else None) != sizes_text:
        raise SaturationError(f"{runner.SIZES} changed during the study, rerun it")
    return [Row(die, point, state, reading) for (_, die, point, state), reading in zip(tasks, readings)]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.saturation")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="extracted netlist of dual_osc")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--change", choices=sorted(CHANGES),
                        help="run a study copy with this change, at -40 C in state 1 only")
    options = parser.parse_args(arguments)
    try:
        if options.jobs < 1:
            raise SaturationError(f"--jobs {options.jobs} is not a positive count")
        folder = options.folder / options.change if options.change else options.folder
        rows = study(options.netlist, folder, options.jobs, change=options.change)
        code, last = verdict(rows)
    except (SaturationError, hold_study.StudyError, sizing.SizingError, trim.TrimError, runner.SimulationError,
            measure.MeasureError, OSError) as failure:
        print(f"saturation: {failure}", file=sys.stderr)
        return 2
    print("\n".join(table_lines(rows)))
    print(last)
    return code


if __name__ == "__main__":
    sys.exit(main())
