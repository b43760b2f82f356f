import os
import subprocess
import sys
import time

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


def main():
    if not NETLIST.is_file():
        print(f"{NETLIST}: no extracted netlist, run signoff extract signoff/dual_osc.toml", file=sys.stderr)
        return 1

    # One process a run, all started together, so that each is timed on its own core.
    runs = []
    for step in STEPS:
        for state in (1, 2):
            folder = FOLDER / f"state{state}_{step * 1e12:.0f}ps"
            folder.mkdir(parents=True, exist_ok=True)
            environment = runner.tt_environment(folder, NETLIST)
            command = [sys.executable, "-m", "zarso.bench", f"state{state}", "--max-step", f"{step:g}"]
            process = subprocess.Popen(command, cwd=runner.ROOT, env=environment, stdout=subprocess.PIPE, text=True)
            runs.append((state, step, process, time.monotonic()))

    figures = {}
    for state, step, process, started in runs:
        _, status, usage = os.wait4(process.pid, 0)
        output = process.stdout.read()
        if os.waitstatus_to_exitcode(status) != 0:
            print(f"state{state} at {step:g} s failed", file=sys.stderr)
            return 1
        values = dict(line.split(" = ", 1) for line in output.splitlines() if " = " in line)
        figures[state, step] = {name: float(value) for name, value in values.items()}
        figures[state, step]["core_s"] = usage.ru_utime + usage.ru_stime
        figures[state, step]["wall_s"] = time.monotonic() - started

    print("| State | Max step | Tone, MHz | Swing, V | Core-seconds |")
    print("|---|---|---|---|---|")
    for (state, step), values in figures.items():
        print(f"| {state} | {step * 1e12:.0f} ps | {values['freq_mhz']:.3f} | {values['swing_v']:.4f} "
              f"| {values['core_s']:.1f} |")
    print()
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
