import argparse
import collections
import os
import subprocess
import sys
import time
from pathlib import Path

from zarso import runner

NETLIST = runner.ROOT / "build" / "extracted" / "dual_osc.spice"
FOLDER = runner.ROOT / "build" / "timestep"
STEPS = (40e-12, 20e-12)
TONE_PERCENT = 0.25
SWING_PERCENT = 1.0


def step_agreement(coarse, fine):
    """Tone and swing differences of the coarse run from the fine one, in percent, and whether both are within."""
    try:
        tone = abs(coarse["freq_mhz"] / fine["freq_mhz"] - 1) * 100
        swing = abs(coarse["swing_v"] / fine["swing_v"] - 1) * 100
    except KeyError as missing:
        raise ValueError(f"no figure {missing.args[0]} in a run") from None
    return tone, swing, tone <= TONE_PERCENT and swing <= SWING_PERCENT


def device_count(netlist):
    """Instances of each kit device in a flat netlist, and its parasitic capacitors."""
    counts = collections.Counter()
    for line in Path(netlist).read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx":
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise ValueError(f"{netlist}: no kit device on the line {line.strip()!r}")
            counts[model.removeprefix("sky130_fd_pr__")] += 1
        elif words[0][0] in "Cc":
            counts["parasitic C"] += 1
    if not counts:
        raise ValueError(f"{netlist}: no device instances")
    return counts


def timed_runs(netlist, folder, runs):
    """Run each (state, step) of runs as its own process, all at once, and return its figures and core-seconds.

    Each process is timed by its own CPU time, so the runs must not outnumber the free cores.
    """
    started = []
    for state, step in runs:
        where = Path(folder) / f"state{state}_{step * 1e12:.0f}ps"
        where.mkdir(parents=True, exist_ok=True)
        environment = runner.tt_environment(where, netlist)
        command = [sys.executable, "-m", "zarso.bench", f"state{state}", "--max-step", f"{step:g}"]
        process = subprocess.Popen(command, cwd=runner.ROOT, env=environment, stdout=subprocess.PIPE, text=True)
        started.append((state, step, process, time.monotonic()))

    figures = {}
    failed = []
    for state, step, process, began in started:
        _, status, usage = os.wait4(process.pid, 0)
        output = process.stdout.read()
        if os.waitstatus_to_exitcode(status) != 0:
            failed.append(f"state{state} at {step:g} s")
            continue
        values = dict(line.split(" = ", 1) for line in output.splitlines() if " = " in line)
        figures[state, step] = {name: float(value) for name, value in values.items()}
        figures[state, step]["core_s"] = usage.ru_utime + usage.ru_stime
        figures[state, step]["wall_s"] = time.monotonic() - began
    if failed:
        raise RuntimeError(f"{', '.join(failed)} failed")
    return figures


def table_lines(figures):
    lines = ["| State | Max step | Tone, MHz | Swing, V | Core-seconds |", "|---|---|---|---|---|"]
    for (state, step), values in figures.items():
        lines.append(f"| {state} | {step * 1e12:.0f} ps | {values['freq_mhz']:.3f} | {values['swing_v']:.4f} "
                     f"| {values['core_s']:.1f} |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.timestep")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="extracted netlist of dual_osc")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--cost", action="store_true",
                        help="time one state1 and one state2 run at the benches' step only, and count the devices")
    options = parser.parse_args(arguments)
    if not options.netlist.is_file():
        print(f"{options.netlist}: no extracted netlist, run signoff extract signoff/dual_osc.toml", file=sys.stderr)
        return 1
    steps = STEPS[:1] if options.cost else STEPS
    try:
        counts = device_count(options.netlist)
        runs = [(state, step) for step in steps for state in (1, 2)]
        figures = timed_runs(options.netlist.resolve(), options.folder.resolve(), runs)
    except (ValueError, RuntimeError) as failure:
        print(f"timestep: {failure}", file=sys.stderr)
        return 1

    print("\n".join(table_lines(figures)))
    print()
    print(", ".join(f"{count} {name}" for name, count in counts.items()))
    if options.cost:
        return 0
    coarse, fine = STEPS
    failed = False
    for state in (1, 2):
        tone, swing, within = step_agreement(figures[state, coarse], figures[state, fine])
        failed |= not within
        print(f"state {state}: tone differs by {tone:.3f}% and swing by {swing:.3f}%, "
              f"{'within' if within else 'outside'} {TONE_PERCENT}% and {SWING_PERCENT}%")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
