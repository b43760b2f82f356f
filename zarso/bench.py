import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from zarso import measure

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "build" / "netlist" / "tb_state.spice"
INDUCTOR_MODEL = ROOT / "models" / "inductor.spice"
CODES = ROOT / "trim" / "fixed_codes.csv"

TONES = (540e6, 660e6)
RELEASE = 1.0e-6
WINDOW = 2.2e-6
SETTLED = 200e-9
MAX_STEP = 40e-12
INITIAL_DIFFERENTIAL = 50e-6
KICK_MV = 1.0
SIZES = ROOT / "sizes" / "dual_osc.toml"
TAIL_BITS = 4
CODE_NAMES = ("tail", "cap1", "cap2")
BANKS = ("bank1", "bank2")

# A settled swing under 10 mV is a block that never started, since the seed and the kick are 1 mV at most.
STARTED_SWING = 0.01

DIE_KEYS = ("process", "res", "cap", "inductor_scale", "reference_scale")
RECORD_VECTORS = ("v(ta)", "v(tb)", "i(vsupply)")


class BenchError(Exception):
    pass


# DIE AND CODES

def die_from_environment(environment):
    try:
        return {
            "process": environment["SIGNOFF_PROCESS"],
            "res": environment["SIGNOFF_RES"],
            "cap": environment["SIGNOFF_CAP"],
            "inductor_scale": float(environment["SIGNOFF_INDUCTOR_SCALE"]),
            "reference_scale": float(environment["SIGNOFF_REFERENCE_SCALE"]),
        }
    except KeyError as missing:
        raise BenchError(f"no {missing.args[0]} in the environment") from None
    except ValueError as garbled:
        raise BenchError(f"a scale in the environment is not a number: {garbled}") from None


def codes_for_die(die, path=None):
    path = Path(path or CODES)
    if not path.is_file():
        raise BenchError(f"{path}: no codes file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        absent = [key for key in DIE_KEYS if key not in (reader.fieldnames or [])]
        if absent:
            raise BenchError(f"{path}: no column {', '.join(absent)}")
        matches = []
        for row in reader:
            try:
                same = (all(row[key] == die[key] for key in DIE_KEYS[:3])
                        and all(math.isclose(float(row[key]), die[key], abs_tol=1e-9) for key in DIE_KEYS[3:]))
                codes = {name: int(value) for name, value in row.items() if name not in DIE_KEYS}
            except (TypeError, ValueError):
                raise BenchError(f"{path}:{reader.line_num}: unparsed row") from None
            if same:
                matches.append(codes)
    if len(matches) != 1:
        described = ", ".join(f"{key}={die[key]}" for key in DIE_KEYS)
        raise BenchError(f"{path}: {len(matches)} rows for the die {described}, where one is needed")
    return matches[0]


# ENVIRONMENT OUTSIDE SIGN-OFF

def tt_environment(folder, netlist):
    """Environment of one tt run outside sign-off, with the kit's tt library in place of sign-off's header."""
    folder = Path(folder)
    header = folder / "header.spice"
    header.write_text("\n".join([
        "* tt outside sign-off",
        f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        ".param vdd=3.3 inductor_scale=1.0 reference_scale=1.0",
    ]) + "\n")
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_RES="typ", SIGNOFF_CAP="typ",
                SIGNOFF_INDUCTOR_SCALE="1.0", SIGNOFF_REFERENCE_SCALE="1.0", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")


# DECK

def spice_number(text):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def model_inductance(path=INDUCTOR_MODEL):
    """The bench inductor's nominal inductance, read from the model's .param line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no inductor model")
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.param\s+inductance\s*=\s*(\S+)\s*", line.strip(), re.IGNORECASE)
        if match:
            try:
                return spice_number(match.group(1))
            except argparse.ArgumentTypeError as garbled:
                raise BenchError(f"{path}: {garbled}") from None
    raise BenchError(f"{path}: no .param inductance line")


def read_sizes(path=SIZES):
    """The generated sizes file, as nested tables."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no sizes file, run zarso sizing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as garbled:
        raise BenchError(f"{path}: {garbled}") from None


def ibias_nominal(path=SIZES):
    try:
        value = read_sizes(path)["tail_dac"]["ibias_nominal_ua"]
    except KeyError:
        raise BenchError(f"{path}: no ibias_nominal_ua under [tail_dac]") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise BenchError(f"{path}: ibias_nominal_ua {value!r} is not a positive number")
    return value * 1e-6


def testbench_lines(path=TESTBENCH, cell="dual_osc"):
    """The testbench's own lines, without any subcircuit, since the block and its parts come from the netlist."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: testbench netlist missing, run make netlists")
    kept = []
    inside = False
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif not inside and words[:1] not in ([".end"], [".global"]):
            kept.append(line)
    joined = "\n".join(kept).replace("\n+", " ").splitlines()
    if not any(line.lower().startswith("x1 ") and line.split()[-1] == cell for line in joined):
        raise BenchError(f"{path}: no instance x1 of {cell}")
    return kept


def tail_parameters(code):
    """The four bit parameters tail0 to tail3 that drive TAIL[3:0] in every testbench."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** TAIL_BITS:
        raise BenchError(f"tail code {code!r} is not an integer from 0 to {2 ** TAIL_BITS - 1}")
    return {f"tail{bit}": (code >> bit) & 1 for bit in range(TAIL_BITS)}


def bank_bits(path=SIZES):
    """Bit count of each trim bank, from the sizes file."""
    tables = read_sizes(path)
    counts = []
    for bank in BANKS:
        value = tables.get(bank, {}).get("bits") if isinstance(tables.get(bank), dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise BenchError(f"{path}: [{bank}] bits is {value!r}, not a positive count")
        counts.append(value)
    return tuple(counts)


def cap_parameters(cap_codes):
    """The bit parameters cap1_0 onwards and cap2_0 onwards that drive CAP1 and CAP2 in every testbench."""
    parameters = {}
    for number, (code, bits) in enumerate(zip(cap_codes, bank_bits()), start=1):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** bits:
            raise BenchError(f"cap{number} code {code!r} is not an integer from 0 to {2 ** bits - 1}")
        parameters.update({f"cap{number}_{bit}": (code >> bit) & 1 for bit in range(bits)})
    return parameters


def bench_deck(title, environment, testbench, parameters, control, tail_code, initial=(), cell="dual_osc",
               cap_codes=(0, 0)):
    try:
        includes = [environment["SIGNOFF_HEADER"], INDUCTOR_MODEL, environment["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        raise BenchError(f"no {missing.args[0]} in the environment") from None
    parameters = {"ibias_nominal": ibias_nominal(), **tail_parameters(tail_code), **cap_parameters(cap_codes),
                  **parameters}
    deck = [
        f"{title} at {environment.get('SIGNOFF_CORNER', 'an unnamed corner')}",
        *(f".include {path}" for path in includes),
        ".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items()),
        *testbench_lines(testbench, cell),
        *initial,
        ".options reltol=1e-4",
        "",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def state_deck(state, environment, tail_code, max_step=MAX_STEP, losses=(1.0, 1.0), kick_mv=KICK_MV, cap_codes=(0, 0),
               vectors=RECORD_VECTORS):
    active = state - 1
    victim = 1 - active
    half = INITIAL_DIFFERENTIAL / 2
    seeds = ({"TA": half, "TM": -half, "TB": -half}, {"TA": half, "TM": half, "TB": -half})[active]
    parameters = {
        "release": RELEASE,
        "short1": 1 if victim == 0 else 0,
        "short2": 1 if victim == 1 else 0,
        "kick1": 1 if victim == 0 else 0,
        "kick2": 1 if victim == 1 else 0,
        "kick_mv": kick_mv,
        "victim_tone": TONES[victim],
        "seed_cm": 0,
        "loss1": losses[0],
        "loss2": losses[1],
    }
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* The seed rides on the operating point with EN low.",
        "op",
        "let common = v(TM)",
        "alterparam seed_cm = $&common",
        "reset",
        f"tran {max_step:.6g} {RELEASE + WINDOW:.6g} 0 {max_step:.6g}",
        "wrdata record.txt " + " ".join(vectors),
    ]
    initial = [".ic " + " ".join(f"v({node})={{seed_cm{value:+.6g}}}" for node, value in seeds.items())]
    return bench_deck(f"state {state} bench of dual_osc", environment, TESTBENCH, parameters, control, tail_code,
                      initial, cap_codes=cap_codes)


# SIMULATION

def simulate(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    record = folder / "record.txt"
    record.unlink(missing_ok=True)
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|timestep too small|singular matrix", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {deck}, see {log}: {first}")
    return record


# FIGURES

def state_figures(record_path, state):
    active = state - 1
    victim = 1 - active
    record = measure.read_record(record_path, RECORD_VECTORS)
    time = record["time"]
    differential = record["v(ta)"] - record["v(tb)"]
    stop = RELEASE + WINDOW
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{record_path}: the record ends at {time[-1]:g} s, before {stop:g} s")
    settled_from = stop - SETTLED
    figures = {"supply_ma": -measure.average(time, record["i(vsupply)"], settled_from, stop) * 1e3}
    swing = measure.peak(time, differential, settled_from, stop)
    if swing < STARTED_SWING:
        figures.update(swing_v=0.0, hold_us=0.0)
        return figures
    held, components = measure.hold(time, differential, RELEASE, WINDOW, TONES, active)
    figures.update(
        startup_us=measure.first_reach(time, differential, 0.9 * swing) * 1e6,
        hold_us=held * 1e6,
        freq_mhz=measure.frequency(time, differential, settled_from, stop) / 1e6,
        swing_v=swing,
        victim_mv=components[victim] * 1e3,
    )
    return figures


def folder_and_codes(environment):
    folder = Path(environment.get("SIGNOFF_DIR") or Path.cwd())
    codes = codes_for_die(die_from_environment(environment))
    unknown = sorted(set(codes) - set(CODE_NAMES))
    if unknown:
        raise BenchError(f"codes {', '.join(unknown)} given, but dual_osc has no such code pins")
    absent = [name for name in CODE_NAMES if name not in codes]
    if absent:
        raise BenchError(f"no {' or '.join(absent)} code for the die")
    return folder, codes


def bank_codes(codes):
    return codes["cap1"], codes["cap2"]


def run_state(state, environment, max_step=MAX_STEP):
    folder, codes = folder_and_codes(environment)
    deck = state_deck(state, environment, codes["tail"], max_step, cap_codes=bank_codes(codes))
    record = simulate(deck, folder, f"state{state}")
    return state_figures(record, state)


def run_margin(environment):
    # Imported here, since the margin steps import this module for their decks.
    from zarso import margin, pair, tank

    folder, codes = folder_and_codes(environment)
    voltage, current = pair.run_sweep(environment, folder, codes["tail"])
    network = tank.run_network(environment, folder, cap_codes=bank_codes(codes))
    resistances = margin.Resistances.from_network(network)
    predictions = [margin.predict_state(state, voltage, current, network, resistances) for state in (1, 2)]

    figures = {}
    for prediction in predictions:
        state = prediction.state
        if prediction.margin is None:
            raise BenchError(f"state {state} {prediction.verdict}: {prediction.reason}")
        suffix = "" if state == 1 else "_state2"
        figures[f"margin{state}_ms"] = prediction.margin * 1e3
        figures[f"k1{suffix}_ms"] = prediction.fit.k1 * 1e3
        figures[f"k3{suffix}"] = prediction.fit.k3 * 1e3
        figures[f"window{state}_v"] = prediction.fit.window
        figures[f"residual{state}_ua"] = prediction.fit.residual * 1e6
        figures[f"amplitude{state}_v"] = prediction.amplitude
        figures[f"zero{state}_mhz"] = prediction.zero_phase / 1e6
    figures["k1_start_ms"] = pair.fit_cubic(voltage, current, pair.WINDOW_FLOOR).k1 * 1e3
    figures.update({f"{name}_ohm": value for name, value in vars(resistances).items()})
    return figures


def figure_lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.bench")
    parser.add_argument("bench", choices=["state1", "state2", "margin"])
    parser.add_argument("--max-step", type=spice_number, default=MAX_STEP)
    options = parser.parse_args(arguments)
    try:
        if options.bench == "margin":
            figures = run_margin(os.environ)
        else:
            figures = run_state(int(options.bench[-1]), os.environ, options.max_step)
    except (BenchError, measure.MeasureError) as failure:
        print(f"{options.bench}: {failure}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
