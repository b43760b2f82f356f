import argparse
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from zarso import calibration, pending, runner, tail_sweep, trim

CONFIGURATION = trim.CROSSINGS
NETLIST = runner.ROOT / "build" / "extracted" / "dual_osc.spice"
FOLDER = runner.ROOT / "build" / "crossings"
REPORT = runner.ROOT / "reports" / "crossings.md"
PENDING = calibration.PENDING
GENERATOR = "zarso crossings (make crossings)"
BENCHES = ("state1", "state2", "margin")
KEY = "zarso:crossings"
PENDING_SECTION = "# CROSSING MISSES, WRITTEN BY ZARSO CROSSINGS"

# LINES THAT SIGNOFF SIM PRINTS
FIGURE = re.compile(rf"(\w+)=({runner.NUMBER})(?:\.\.({runner.NUMBER}))?")
VERDICT = re.compile(r"row (\S+), (met|missed): .+")
CLOSING = re.compile(r"Not a sign-off\. (.+?); runs in \S+")
EXTRACTED = "Extracted netlists"


class CrossingsError(Exception):
    pass


# ROWS OF THE LOCKED LIMITS

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str = ""

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def quantity(self):
        return self.figure.partition(".")[2]

    def margin(self, value):
        """How far inside the nearer bound a value lies, negative past it."""
        return min(sign * (value - bound) for sign, bound in ((1, self.minimum), (-1, self.maximum))
                   if bound is not None)

    def worst(self, values):
        if not values:
            raise CrossingsError(f"row {self.name}: no value to judge")
        return min(values, key=self.margin)

    def met(self, values):
        return self.margin(self.worst(values)) >= 0

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.maximum is None:
            return f"at least {self.minimum:g}{unit}"
        if self.minimum is None:
            return f"at most {self.maximum:g}{unit}"
        return f"{self.minimum:g} to {self.maximum:g}{unit}"


def bound(entry, key, path):
    value = entry.get(key)
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
        raise CrossingsError(f"{path}: row {entry.get('name', '?')} has {key} {value!r}, not a number")
    return value


def read_rows(path=trim.LIMITS, benches=BENCHES):
    """The binding rows on the crossing benches, in the file's order.

    Mismatch rows are left out, since each has a nominal twin on the same figure, and so are stretch rows and
    rows held to named corners, which do not bind at the crossings.
    """
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no limits file")
    try:
        entries = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as garbled:
        raise CrossingsError(f"{path}: {garbled}") from None
    rows = []
    for entry in entries:
        if entry.get("samples") or entry.get("stretch") or entry.get("corners"):
            continue
        try:
            row = Row(entry["name"], entry["figure"], bound(entry, "min", path), bound(entry, "max", path),
                      entry.get("unit", ""))
        except KeyError as absent:
            raise CrossingsError(f"{path}: a row lacks {absent}") from None
        if row.minimum is None and row.maximum is None:
            raise CrossingsError(f"{path}: row {row.name} has neither min nor max")
        if row.bench in benches:
            rows.append(row)
    absent = [bench for bench in benches if not any(row.bench == bench for row in rows)]
    if absent:
        raise CrossingsError(f"{path}: no binding row on {', '.join(absent)}")
    return rows


# ONE RUN

def shown(path):
    path = Path(path)
    return path.relative_to(runner.ROOT) if path.is_relative_to(runner.ROOT) else path


def sim_command(bench, corner, out):
    """One bench at one corner on one core. The mismatch rows are left out, since each would run 40 samples."""
    return ["signoff", "sim", str(shown(CONFIGURATION)), bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", str(shown(out))]


@dataclass(frozen=True)
class Run:
    corner: tail_sweep.Corner
    bench: str

    def folder(self, root):
        return Path(root) / self.corner.name / self.bench

    def command(self, root):
        return sim_command(self.bench, self.corner.name, self.folder(root))

    def describe(self):
        return f"{self.bench} at {self.corner.name}"


@dataclass(frozen=True)
class Output:
    figures: dict
    verdicts: dict
    netlists: str


def parse_figures(text, context):
    figures = {}
    for token in text.split(", "):
        match = FIGURE.fullmatch(token)
        if not match:
            raise CrossingsError(f"{context}: unparsed figure {token!r}")
        name, first, last = match.groups()
        if name in figures:
            raise CrossingsError(f"{context}: {name} printed twice")
        figures[name] = [float(first)] + ([float(last)] if last else [])
    return figures


def parse_output(text, bench, corner):
    """The figures, signoff's own row verdicts and the netlists named in one signoff sim run's output.

    Every line must be one of these, so that a failed run, whose figure line names its fault, never passes.
    """
    context = f"{bench} at {corner}"
    label = f"{bench} {corner}: "
    figures = None
    verdicts = {}
    netlists = None
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith(label) and figures is None:
            figures = parse_figures(line[len(label):], context)
        elif match := VERDICT.fullmatch(line):
            verdicts[match.group(1)] = match.group(2) == "met"
        elif (match := CLOSING.fullmatch(line)) and netlists is None:
            netlists = match.group(1)
        else:
            raise CrossingsError(f"{context}: unparsed line {line!r}")
    if figures is None:
        raise CrossingsError(f"{context}: no line of figures")
    if netlists is None:
        raise CrossingsError(f"{context}: no closing line naming the netlists")
    return Output(figures, verdicts, netlists)


def check_output(output, returncode, context):
    """Stop on a run that simulated the schematic, or whose exit code does not follow its row verdicts."""
    if output.netlists != EXTRACTED:
        raise CrossingsError(f"{context}: simulated '{output.netlists}', not the extracted netlist")
    missed = [name for name, met in output.verdicts.items() if not met]
    if returncode == 1 and not missed:
        raise CrossingsError(f"{context}: signoff sim exited 1 with every row met, so a run failed")
    if returncode == 0 and missed:
        raise CrossingsError(f"{context}: signoff sim exited 0 with {', '.join(missed)} missed")


def simulate(run, root, netlist, log=print):
    """One signoff sim run of one bench at one corner, with its output and its wall time in seconds."""
    out = run.folder(root)
    out.parent.mkdir(parents=True, exist_ok=True)
    record = out.parent / f"{run.bench}.log"
    began = time.monotonic()
    result = subprocess.run(run.command(root), cwd=runner.ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - began
    record.write_text(result.stdout + result.stderr)
    context = f"{run.describe()} (log {record})"
    if result.returncode not in (0, 1):
        raise CrossingsError(f"{context}: signoff sim exited {result.returncode}")

    # Lines on stderr are parsed too, so that a warning stops the run rather than pass unread.
    output = parse_output(result.stdout + result.stderr, run.bench, run.corner.name)
    check_output(output, result.returncode, context)
    simulated = out / "netlists" / "dual_osc.spice"
    if not simulated.is_file() or simulated.read_bytes() != Path(netlist).read_bytes():
        raise CrossingsError(f"{context}: the run simulated a netlist other than {netlist}, rerun signoff extract")
    log(f"crossings: {run.describe()} done in {seconds:.0f} s")
    return output, seconds


# JUDGEMENT

@dataclass(frozen=True)
class Judgement:
    corner: tail_sweep.Corner
    row: Row
    value: float
    met: bool


def judge_run(rows, run, output):
    """Each row on the run's bench judged on its worst printed value, where signoff must give the same verdict."""
    context = run.describe()
    judged = []
    for row in rows:
        if row.bench != run.bench:
            continue
        values = output.figures.get(row.quantity)
        if not values:
            raise CrossingsError(f"{context}: no {row.quantity}, the figure of row {row.name}")
        value = row.worst(values)
        met = row.met(values)
        if row.name not in output.verdicts:
            raise CrossingsError(f"{context}: signoff gave no verdict on row {row.name}")
        if output.verdicts[row.name] != met:
            raise CrossingsError(f"{context}: row {row.name} is {'met' if met else 'missed'} at {value:g}, "
                                 f"where signoff has it {'met' if output.verdicts[row.name] else 'missed'}")
        judged.append(Judgement(run.corner, row, value, met))
    unknown = sorted(set(output.verdicts) - {row.name for row in rows})
    if unknown:
        raise CrossingsError(f"{context}: signoff judged rows that the locked limits do not bind here, "
                             f"{', '.join(unknown)}")
    return judged


def describe_corner(corner):
    return f"{corner.die.describe()} at {trim.describe_point(corner.point)}"


def value_text(judgement):
    return f"{judgement.value:.5g} {judgement.row.unit}".strip()


# PENDING

def pending_rows(judgements):
    return [(f"{KEY}:{each.corner.name}:{each.row.name}",
             f"{each.row.figure} is {value_text(each)} against {each.row.limit()} at {each.corner.name}, "
             f"{describe_corner(each.corner)} (make crossings, reports/crossings.md)")
            for each in judgements if not each.met]


def pending_text(text, rows):
    return pending.rewrite(text, rows, KEY, PENDING_SECTION)


# REPORT

def corner_lines(corners, codes):
    lines = ["| Corner | Die | Temperature, C | Supply, V | Tail | Cap 1 | Cap 2 |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner.name} | {corner.die.describe()} | {corner.point[0]:g} | {corner.point[1]:g} | "
                     + " | ".join(str(codes[corner.name][name]) for name in runner.CODE_NAMES) + " |")
    return lines


def figure_lines(judgements):
    lines = ["| Corner | Row | Figure | Value | Limit | Result |", "|---|---|---|---|---|---|"]
    for each in judgements:
        lines.append(f"| {each.corner.name} | {each.row.name} | `{each.row.figure}` | {value_text(each)} | "
                     f"{each.row.limit()} | {'met' if each.met else '**missed**'} |")
    return lines


def bench_times(runs, seconds):
    spans = {}
    for run, taken in zip(runs, seconds):
        kind = "margin" if run.bench == "margin" else "state"
        spans.setdefault(kind, []).append(taken)
    return ", ".join(f"a {kind} run {min(taken):.0f} to {max(taken):.0f} s" for kind, taken in spans.items())


def report_text(corners, codes, runs, judgements, command, commit, cost):
    missed = [each for each in judgements if not each.met]
    lines = [f"<!-- Generated by {GENERATOR}. Do not edit: rerun the command. -->", "", "# Crossings", "",
             "The state and margin benches run at the crossing corners of `signoff/crossings.toml`, each corner "
             "at its die's codes from `trim/dual_osc.csv`. Every run simulates the extracted netlist, the same "
             "one that `signoff extract` wrote to `build/extracted/dual_osc.spice`. Every figure is judged on its "
             "worst printed value against its row of `signoff/dual_osc.limits.toml`, and signoff's own verdict on "
             "each row must agree. The mismatch rows are left out, since each has a nominal twin on the same "
             "figure.", "",
             f"These figures were made by `{command}` on {commit}. Its {len(runs)} runs of `signoff sim` took "
             f"{cost['wall'] / 60:.1f} minutes and {cost['core'] / 60:.1f} core-minutes on {cost['jobs']} jobs, "
             f"{bench_times(runs, cost['seconds'])}. Each run was", "",
             "    " + " ".join(sim_command("BENCH", "CORNER", Path(cost["folder"]) / "CORNER" / "BENCH")), "",
             "## Corners", "", *corner_lines(corners, codes), "", "## Figures", "", *figure_lines(judgements), "",
             "## Misses", ""]
    if not missed:
        lines.append("Every figure meets its row at every crossing.")
    for each in missed:
        lines.append(f"- {each.row.name} at {each.corner.name}, {describe_corner(each.corner)}: "
                     f"{value_text(each)} against {each.row.limit()}.")
    return "\n".join(lines) + "\n"


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.crossings")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="signoff sim runs at a time")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    given = sys.argv[1:] if arguments is None else list(arguments)
    options = parser.parse_args(given)
    command = " ".join(["python3 -m zarso.crossings", *given])
    began = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if options.jobs < 1:
            raise CrossingsError(f"--jobs {options.jobs} is not a positive count")
        if not NETLIST.is_file():
            raise CrossingsError(f"{NETLIST}: no extracted netlist, run signoff extract")
        folder = options.folder.resolve()
        corners = tail_sweep.read_corners(CONFIGURATION)
        rows = read_rows()
        table = runner.CODES.read_text() if runner.CODES.is_file() else None
        codes = {corner.name: tail_sweep.bench_codes(corner) for corner in corners}
        runs = [Run(corner, bench) for corner in corners for bench in BENCHES]
        print(f"crossings: {len(runs)} runs of signoff sim at {len(corners)} corners, {options.jobs} at a time")
        results = runner.run_all(runs, lambda run: simulate(run, folder, NETLIST), options.jobs)

        # The benches read their codes from the trim table themselves, so it must not move under them.
        if (runner.CODES.read_text() if runner.CODES.is_file() else None) != table:
            raise CrossingsError(f"{runner.CODES} changed during the run, rerun it")
        judged = [each for run, (output, _) in zip(runs, results) for each in judge_run(rows, run, output)]
        order = {corner.name: index for index, corner in enumerate(corners)}
        judged.sort(key=lambda each: (order[each.corner.name], rows.index(each.row)))

        # COST AND OUTPUTS
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cost = {"jobs": options.jobs, "wall": time.monotonic() - began, "folder": folder,
                "core": after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime,
                "seconds": [seconds for _, seconds in results]}
        report = report_text(corners, codes, runs, judged, command, calibration.describe_commit(), cost)
        listed = pending_text(PENDING.read_text(), pending_rows(judged))
        REPORT.write_text(report)
        PENDING.write_text(listed)
    except (CrossingsError, tail_sweep.SweepError, runner.SimulationError, OSError) as failure:
        print(f"crossings: {failure}", file=sys.stderr)
        return 1
    missed = [each for each in judged if not each.met]
    for each in missed:
        print(f"crossings: {each.row.name} missed at {each.corner.name}, {value_text(each)} against "
              f"{each.row.limit()}")
    print(f"crossings: {len(judged)} figures, {len(missed)} missed, {cost['wall'] / 60:.1f} minutes and "
          f"{cost['core'] / 60:.1f} core-minutes, written to {REPORT} and {PENDING}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
