import argparse
import math
import sys
from pathlib import Path

from zarso import bench, measure, runner

TESTBENCH = runner.ROOT / "build" / "netlist" / "tb_dac.spice"
BLOCK_NETLIST = runner.ROOT / "build" / "netlist" / "dual_osc.spice"
FOLDER = runner.ROOT / "build" / "dac"
DECK_NAME = "dac"
CURRENTS = "currents.txt"
CODES = 2 ** runner.TAIL_BITS

# SINK is held at the tail node's mean at tt, where the pairs hold the DAC's output in the block.
SINK_VOLTAGE = 0.6
STEP_TOLERANCE = 0.5


# DECK

def dac_deck(environment):
    control = []
    for code in range(CODES):
        if code > 0:
            control += [f"alterparam {name} = {value}" for name, value in runner.tail_parameters(code).items()]
            control.append("reset")
        redirect = ">" if code == 0 else ">>"

        # Each plot is destroyed once its line is written. An op that fails then leaves its code's line
        # without a current, where it would otherwise repeat the code before.
        control += [
            "op",
            "let current = i(vsink)",
            f"echo {code} $&current {redirect} {CURRENTS}",
            "destroy all",
        ]
    return runner.bench_deck("tail DAC codes of dual_osc", environment, TESTBENCH, {"sink_voltage": SINK_VOLTAGE},
                             control, 0, cell="tail_dac")


def run_dac(environment, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / CURRENTS).unlink(missing_ok=True)
    runner.simulate(dac_deck(environment), folder, DECK_NAME, outputs={CURRENTS: ()})
    return read_currents(folder / CURRENTS)


# CURRENTS

def read_currents(path):
    """The DAC current of each code in code order, in A, positive when the DAC sinks it from SINK."""
    path = Path(path)
    if not path.is_file():
        raise bench.BenchError(f"{path}: no currents file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            code, current = int(words[0]), float(words[1])
        except ValueError:
            raise bench.BenchError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not 0 <= code < CODES or not math.isfinite(current):
            raise bench.BenchError(f"{path}:{number}: code {code} or current {current} out of range")
        if code in found:
            raise bench.BenchError(f"{path}:{number}: code {code} repeated")
        found[code] = current
    missing = [str(code) for code in range(CODES) if code not in found]
    if missing:
        raise bench.BenchError(f"{path}: no current for code {', '.join(missing)}")

    # VSINK's positive terminal is SINK, so a sunk current flows out of it and i(vsink) is negative.
    currents = [-found[code] for code in range(CODES)]
    sourced = [str(code) for code, current in enumerate(currents) if current <= 0]
    if sourced:
        raise bench.BenchError(f"{path}: code {', '.join(sourced)} sinks no current from SINK")
    return currents


# STEPS

def checked(currents):
    values = [float(value) for value in currents]
    if len(values) != CODES:
        raise bench.BenchError(f"{len(values)} currents, where the DAC has {CODES} codes")
    if not all(math.isfinite(value) for value in values):
        raise bench.BenchError("a current is not a finite number")
    return values


def lsb(currents):
    values = checked(currents)
    return (values[-1] - values[0]) / (CODES - 1)


def steps(currents):
    """The step into each code from the one below, in LSB, for codes 1 to 15."""
    values = checked(currents)
    size = lsb(values)
    if size <= 0:
        raise bench.BenchError(f"full scale {values[-1]:.6g} A is not above code 0 at {values[0]:.6g} A")
    return [(values[code] - values[code - 1]) / size for code in range(1, CODES)]


def worst_step(currents):
    """The code whose step from the code below is furthest from one LSB, and that step."""
    found = steps(currents)
    index = max(range(len(found)), key=lambda i: abs(found[i] - 1))
    return index + 1, found[index]


def check_steps(currents):
    values = checked(currents)
    failures = [f"code {code} at {values[code] * 1e6:.3f} uA is not above code {code - 1} "
                f"at {values[code - 1] * 1e6:.3f} uA"
                for code in range(1, CODES) if values[code] <= values[code - 1]]
    if lsb(values) <= 0:
        failures.append(f"code {CODES - 1} is not above code 0, so the LSB is not positive")
        return failures
    failures += [f"step into code {code} is {step:.4f} LSB, more than {STEP_TOLERANCE} LSB from one LSB"
                 for code, step in enumerate(steps(values), 1) if abs(step - 1) > STEP_TOLERANCE]
    return failures


# REPORT

def table_lines(currents):
    values = checked(currents)
    found = steps(values) if lsb(values) > 0 else [math.nan] * (CODES - 1)
    lines = ["code  current uA  step LSB"]
    for code, value in enumerate(values):
        step = f"{found[code - 1]:8.4f}" if code > 0 else ""
        lines.append(f"{code:4d}  {value * 1e6:10.3f}  {step}".rstrip())
    return lines


def summary_lines(currents):
    lines = table_lines(currents)
    if lsb(currents) > 0:
        code, step = worst_step(currents)
        lines.append(f"LSB {lsb(currents) * 1e6:.3f} uA, worst step {step:.4f} LSB into code {code}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.dac")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folder")
    options = parser.parse_args(arguments)
    folder = options.folder.resolve()
    named = f"deck {folder / (DECK_NAME + '.spice')}, log {folder / (DECK_NAME + '.log')}"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        currents = run_dac(runner.tt_environment(folder, BLOCK_NETLIST), folder)
        failures = check_steps(currents)
        lines = summary_lines(currents)
    except (runner.SimulationError, measure.MeasureError, OSError) as failure:
        print(f"dac: {failure} ({named})", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if failures:
        print("\n".join(f"dac check: {failure}" for failure in failures))
        return 1
    print("dac check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
