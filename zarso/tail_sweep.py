import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from zarso import bench, dac, measure, runner, sizing, trim

FOLDER = runner.ROOT / "build" / "tail_sweep"
PATCH = runner.ROOT / "tests" / "faults" / "tail_width_doubled.patch"
LIMITS = runner.ROOT / "signoff" / "dual_osc.limits.toml"
CONFIGURATION = "signoff/dual_osc.toml"
SCHEMATIC = runner.ROOT / "build" / "netlist" / "dual_osc.spice"
GDS = runner.ROOT / "build" / "gds" / "dual_osc.gds"
SCHEMATIC_SOURCES = ("xschem/*.sch", "xschem/*.sym")
LAYOUT_SOURCES = ("layout/*.py", "layout/primitives/*.py", "sizes/dual_osc.toml")

STATE = 2
TT_CODES = tuple(range(0, 2 ** runner.TAIL_BITS - 1, 2))
WIDTHS = ("nominal", "doubled")
MAX_JOBS = 4
FIGURES = ("hold_us", "swing_v", "freq_mhz", "supply_ma", "victim_mv")
HELD_US = bench.WINDOW * 1e6
HOLD_ROW_US = 2.0

# The patched copy leaves out what the build makes, the repository and caches.
COPY_IGNORED = (".git", ".pytest_cache", "__pycache__", "*.egg-info")


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    die: trim.Die
    point: tuple


@dataclass(frozen=True)
class Run:
    view: str
    width: str
    corner: str
    code: int

    @property
    def name(self):
        return f"{self.view}_{self.width}_{self.corner}_code{self.code:02d}"


# INPUTS

def read_corners(path=LIMITS):
    """Each corner of the limits file with its die and its (temp, vdd) point, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no limits file")
    try:
        tables = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as garbled:
        raise SweepError(f"{path}: {garbled}") from None
    corners = []
    for table in tables:
        try:
            parameters = table.get("params", {})
            die = trim.Die(table["process"], table.get("res", "typ"), table.get("cap", "typ"),
                           float(parameters["inductor_scale"]), float(parameters["reference_scale"]))
            corners.append(Corner(table["name"], die, (float(table["temp"]), float(table["vdd"]))))
        except (KeyError, TypeError, ValueError) as garbled:
            raise SweepError(f"{path}: corner {table.get('name', '?')} lacks or garbles {garbled}") from None
    if not corners:
        raise SweepError(f"{path}: no corner")
    return corners


TT_DIE = {"process": "tt", "res": "typ", "cap": "typ", "inductor_scale": 1.0, "reference_scale": 1.0}


def bench_codes(corner):
    die = {"process": corner.die.process, "res": corner.die.res, "cap": corner.die.cap,
           "inductor_scale": corner.die.inductor_scale, "reference_scale": corner.die.reference_scale}
    return runner.codes_for_die(die)


def check_fresh(built, patterns, root=runner.ROOT):
    """Stop when a built file is missing or older than a source it is made from."""
    if not built.is_file():
        raise SweepError(f"{built}: missing, run make netlists gds")
    sources = [path for pattern in patterns for path in root.glob(pattern)]
    newer = [path for path in sources if path.stat().st_mtime > built.stat().st_mtime]
    if newer:
        raise SweepError(f"{built}: older than {newer[0]}, run make netlists gds")


def run_logged(command, folder, log, environment=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"{' '.join(map(str, command))} failed in {folder}, see {log}")


# PATCHED COPY

def copy_project(target):
    if target.exists():
        shutil.rmtree(target)

    def ignored(folder, names):
        skipped = shutil.ignore_patterns(*COPY_IGNORED)(folder, names)
        if Path(folder) == runner.ROOT and "build" in names:
            skipped.add("build")
        return skipped

    shutil.copytree(runner.ROOT, target, ignore=ignored, symlinks=True)


def build_patched(folder):
    """A patched copy of the project with its schematic netlist and its extracted netlist built."""
    if not PATCH.is_file():
        raise SweepError(f"{PATCH}: no patch")
    project = folder / "patched_project"
    copy_project(project)
    run_logged(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(PATCH)], project, folder / "patch.log")
    run_logged(["make", "netlists", "gds", f"PYTHON={sys.executable}"], project, folder / "patched_build.log")
    extracted = extract(project, folder / "extract" / "doubled")
    return project / "build" / "netlist" / "dual_osc.spice", extracted


# Extraction writes its logs to a folder of the sweep, since signoff's default log folder is emptied
# first and may hold a sign-off run of the project in progress.
def extract(project, folder):
    folder.mkdir(parents=True, exist_ok=True)
    run_logged(["signoff", "extract", CONFIGURATION, "--out", str(folder / "log"), "--to", str(folder)],
               project, folder / "extract.log")
    netlist = folder / "dual_osc.spice"
    if not netlist.is_file():
        raise SweepError(f"{netlist}: signoff extract wrote no netlist, see {folder / 'extract.log'}")
    return netlist


# RUNS

def corner_environment(folder, netlist, corner):
    header = folder / "header.spice"
    header.write_text(sizing.point_header(corner.die, corner.point))
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                SIGNOFF_CORNER=corner.name)


def environment_for(folder, netlist, corner):
    """Outside sign-off at tt, or a corner's own header laid out as sign-off lays it out."""
    folder.mkdir(parents=True, exist_ok=True)
    if corner is None:
        return runner.tt_environment(folder, netlist)
    return corner_environment(folder, netlist, corner)


def dac_currents(folder, netlist, corner):
    return dac.run_dac(environment_for(folder, netlist, corner), folder)


def state_run(folder, netlist, corner, code, cap_codes):
    environment = environment_for(folder, netlist, corner)
    deck = bench.state_deck(STATE, environment, code, cap_codes=cap_codes)
    record = runner.simulate(deck, folder, f"state{STATE}", outputs={"record.txt": bench.RECORD_VECTORS})
    try:
        return bench.state_figures(record, STATE)
    except measure.MeasureError as failure:
        raise SweepError(f"{record}: {failure}") from None


def run_all(tasks, jobs):
    """Each (key, function, arguments) task in a pool, returning results by key and every failure as text.

    The first argument of every task is its run folder, and no two tasks may share one.
    """
    folders = [arguments[0] for _, _, arguments in tasks]
    if len(set(folders)) != len(folders):
        raise SweepError("two runs share a run folder")
    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(function, *arguments) for key, function, arguments in tasks}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (SweepError, runner.SimulationError, measure.MeasureError, sizing.SizingError, OSError) as failure:
                failures.append(f"{key}: {failure}")
    return results, failures


# TABLE

def format_figure(figures, name):
    value = figures.get(name)
    if value is None:
        return "-"
    return f"{value:.4g}" if name == "victim_mv" else f"{value:.3f}"


def table_lines(rows):
    lines = ["| Netlist | Width | Corner | Code | Tail, mA | hold_us | swing_v | freq_mhz | supply_ma | victim_mv |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for run, tail, figures in rows:
        cells = [run.view, run.width, run.corner, str(run.code), f"{tail * 1e3:.3f}",
                 *(format_figure(figures, name) for name in FIGURES)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def held(figures):
    return math.isclose(figures["hold_us"], HELD_US, abs_tol=1e-6)


def summary_lines(rows):
    held_runs = [run for run, _, figures in rows if held(figures)]
    short = [(run, figures["hold_us"]) for run, _, figures in rows if not held(figures)]
    failing = [run for run, hold in short if hold < HOLD_ROW_US]
    lines = [f"state {STATE} held for the whole {HELD_US:g} us window in {len(held_runs)} of {len(rows)} runs"]
    lines += [f"  {run.name}: hold {hold:.3f} us" for run, hold in short]
    lines.append(f"hold{STATE} (at least {HOLD_ROW_US:g} us) fails in {len(failing)} of {len(rows)} runs")
    return lines


def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["view", "width", "corner", "code", "tail_ma", *FIGURES])
        for run, tail, figures in rows:
            writer.writerow([run.view, run.width, run.corner, run.code, f"{tail * 1e3:.6g}",
                             *(f"{figures[name]:.6g}" if name in figures else "" for name in FIGURES)])


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.tail_sweep")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at a time, at most {MAX_JOBS}")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be from 1 to {MAX_JOBS}")
    folder = FOLDER
    try:
        folder.mkdir(parents=True, exist_ok=True)
        check_fresh(SCHEMATIC, SCHEMATIC_SOURCES)
        check_fresh(GDS, LAYOUT_SOURCES)
        corners = read_corners()
        codes = {corner.name: bench_codes(corner) for corner in corners}
        tt_banks = runner.bank_codes(runner.codes_for_die(TT_DIE))

        # NETLISTS
        doubled_schematic, doubled_extracted = build_patched(folder)
        netlists = {
            ("schematic", "nominal"): SCHEMATIC,
            ("schematic", "doubled"): doubled_schematic,
            ("extracted", "nominal"): extract(runner.ROOT, folder / "extract" / "nominal"),
            ("extracted", "doubled"): doubled_extracted,
        }
    except (SweepError, runner.SimulationError, sizing.SizingError, OSError) as failure:
        print(f"tail sweep: {failure}", file=sys.stderr)
        return 2

    # DAC CURRENTS
    # The extracted netlist is flat and has no tail_dac to run alone, so each corner's current comes
    # from the DAC's DC run on the schematic netlist of the same width under that corner's header.
    tasks = [((width, None), dac_currents, (folder / "dac" / f"{width}_tt_sweep", netlists["schematic", width], None))
             for width in WIDTHS]
    tasks += [((width, corner.name), dac_currents,
               (folder / "dac" / f"{width}_{corner.name}_corner", netlists["schematic", width], corner))
              for width in WIDTHS for corner in corners]
    currents, failures = run_all(tasks, options.jobs)

    # STATE RUNS
    runs = [(Run("schematic", width, "tt", code), None) for width in WIDTHS for code in TT_CODES]
    runs += [(Run("extracted", width, corner.name, codes[corner.name]["tail"]), corner)
             for width in WIDTHS for corner in corners]
    tasks = [(run, state_run, (folder / "runs" / run.name, netlists[run.view, run.width], corner, run.code,
                               tt_banks if corner is None else runner.bank_codes(codes[corner.name])))
             for run, corner in runs]
    figures, state_failures = run_all(tasks, options.jobs)
    failures += state_failures
    if failures:
        print("\n".join(f"tail sweep: {failure}" for failure in failures), file=sys.stderr)
        return 2

    rows = []
    for run, corner in runs:
        key = (run.width, None if run.view == "schematic" else corner.name)
        rows.append((run, currents[key][run.code], figures[run]))
    write_csv(folder / "sweep.csv", rows)
    print(f"state {STATE}, tail current from the DAC's DC run on the schematic netlist at the run's corner, "
          f"SINK at {dac.SINK_VOLTAGE:g} V")
    print("\n".join(table_lines(rows)))
    print()
    print("\n".join(summary_lines(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
