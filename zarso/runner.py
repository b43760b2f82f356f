import argparse
import csv
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INDUCTOR_MODEL = ROOT / "models" / "inductor.spice"
CODES = ROOT / "trim" / "fixed_codes.csv"
SIZES = ROOT / "sizes" / "dual_osc.toml"

TONES = (540e6, 660e6)
TAIL_BITS = 4
CODE_NAMES = ("tail", "cap1", "cap2")
BANKS = ("bank1", "bank2")
DIE_KEYS = ("process", "res", "cap", "inductor_scale", "reference_scale")

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?"


class SimulationError(Exception):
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
        raise SimulationError(f"no {missing.args[0]} in the environment") from None
    except ValueError as garbled:
        raise SimulationError(f"a scale in the environment is not a number: {garbled}") from None


def codes_for_die(die, path=None):
    path = Path(path or CODES)
    if not path.is_file():
        raise SimulationError(f"{path}: no codes file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        absent = [key for key in DIE_KEYS if key not in (reader.fieldnames or [])]
        if absent:
            raise SimulationError(f"{path}: no column {', '.join(absent)}")
        matches = []
        for row in reader:
            try:
                same = (all(row[key] == die[key] for key in DIE_KEYS[:3])
                        and all(math.isclose(float(row[key]), die[key], abs_tol=1e-9) for key in DIE_KEYS[3:]))
                codes = {name: int(value) for name, value in row.items() if name not in DIE_KEYS}
            except (TypeError, ValueError):
                raise SimulationError(f"{path}:{reader.line_num}: unparsed row") from None
            if same:
                matches.append(codes)
    if len(matches) != 1:
        described = ", ".join(f"{key}={die[key]}" for key in DIE_KEYS)
        raise SimulationError(f"{path}: {len(matches)} rows for the die {described}, where one is needed")
    return matches[0]


# RUN FOLDER

def folder_and_codes(environment):
    folder = Path(environment.get("SIGNOFF_DIR") or Path.cwd())
    codes = codes_for_die(die_from_environment(environment))
    unknown = sorted(set(codes) - set(CODE_NAMES))
    if unknown:
        raise SimulationError(f"codes {', '.join(unknown)} given, but dual_osc has no such code pins")
    absent = [name for name in CODE_NAMES if name not in codes]
    if absent:
        raise SimulationError(f"no {' or '.join(absent)} code for the die")
    return folder, codes


def bank_codes(codes):
    return codes["cap1"], codes["cap2"]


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
        raise SimulationError(f"{path}: no inductor model")
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.param\s+inductance\s*=\s*(\S+)\s*", line.strip(), re.IGNORECASE)
        if match:
            try:
                return spice_number(match.group(1))
            except argparse.ArgumentTypeError as garbled:
                raise SimulationError(f"{path}: {garbled}") from None
    raise SimulationError(f"{path}: no .param inductance line")


def read_sizes(path=SIZES):
    """The generated sizes file, as nested tables."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no sizes file, run zarso sizing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as garbled:
        raise SimulationError(f"{path}: {garbled}") from None


def ibias_nominal(path=SIZES):
    try:
        value = read_sizes(path)["tail_dac"]["ibias_nominal_ua"]
    except KeyError:
        raise SimulationError(f"{path}: no ibias_nominal_ua under [tail_dac]") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SimulationError(f"{path}: ibias_nominal_ua {value!r} is not a positive number")
    return value * 1e-6


def testbench_lines(path, cell="dual_osc"):
    """The testbench's own lines, without any subcircuit, since the block and its parts come from the netlist."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: testbench netlist missing, run make netlists")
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
        raise SimulationError(f"{path}: no instance x1 of {cell}")
    return kept


def tail_parameters(code):
    """The four bit parameters tail0 to tail3 that drive TAIL[3:0] in every testbench."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** TAIL_BITS:
        raise SimulationError(f"tail code {code!r} is not an integer from 0 to {2 ** TAIL_BITS - 1}")
    return {f"tail{bit}": (code >> bit) & 1 for bit in range(TAIL_BITS)}


def bank_bits(path=SIZES):
    """Bit count of each trim bank, from the sizes file."""
    tables = read_sizes(path)
    counts = []
    for bank in BANKS:
        value = tables.get(bank, {}).get("bits") if isinstance(tables.get(bank), dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SimulationError(f"{path}: [{bank}] bits is {value!r}, not a positive count")
        counts.append(value)
    return tuple(counts)


def cap_parameters(cap_codes):
    """The bit parameters cap1_0 onwards and cap2_0 onwards that drive CAP1 and CAP2 in every testbench."""
    parameters = {}
    for number, (code, bits) in enumerate(zip(cap_codes, bank_bits()), start=1):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** bits:
            raise SimulationError(f"cap{number} code {code!r} is not an integer from 0 to {2 ** bits - 1}")
        parameters.update({f"cap{number}_{bit}": (code >> bit) & 1 for bit in range(bits)})
    return parameters


def bench_deck(title, environment, testbench, parameters, control, tail_code, initial=(), cell="dual_osc",
               cap_codes=(0, 0)):
    try:
        includes = [environment["SIGNOFF_HEADER"], INDUCTOR_MODEL, environment["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        raise SimulationError(f"no {missing.args[0]} in the environment") from None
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


# SIMULATION

def error_lines(output):
    """Log lines that report a failure, by ngspice's own Error prefix or by the words of a failed analysis."""
    return [line for line in output.splitlines()
            if re.match(r"\s*Error", line)
            or re.search(r"\berror\b|timestep too small|singular matrix", line, re.IGNORECASE)]


def missing_outputs(folder, outputs):
    """Each requested wrdata file that is absent, or the requested vectors that its header lacks."""
    missing = []
    for name, vectors in outputs.items():
        path = Path(folder) / name
        if not path.is_file():
            missing.append(f"no {name}")
            continue
        with path.open(errors="replace") as handle:
            header = {word.lower() for word in handle.readline().split()}
        absent = [vector for vector in vectors if vector.lower() not in header]
        if absent:
            missing.append(f"{name} lacks {' '.join(absent)}")
    return missing


def missing_measures(output, measures):
    """Each requested measure that the log does not give as a finite number."""
    missing = []
    for name in measures:
        pattern = rf"\s*{re.escape(name.lower())}\s*=\s*({NUMBER})(?:\s|$)"
        values = [float(match.group(1)) for line in output.lower().splitlines()
                  if (match := re.match(pattern, line))]
        if not any(math.isfinite(value) for value in values):
            missing.append(f"no value of measure {name}")
    return missing


def simulate(deck_text, folder, name, outputs=None, measures=()):
    """Run one deck in batch mode, failing on its exit code, on its log, and on any output or measure it lacks.

    outputs maps each wrdata file the deck writes to the vectors its header must carry, and measures names each
    measure that the log must give as a number.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    outputs = dict(outputs or {})
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    record = folder / "record.txt"

    # Outputs of an earlier run are removed first, since a wrdata that fails leaves the old file in place.
    for path in {record, *(folder / output for output in outputs)}:
        path.unlink(missing_ok=True)

    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)

    errors = error_lines(output)
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck}, see {log}: {first}")
    missing = missing_outputs(folder, outputs) + missing_measures(output, measures)
    if missing:
        raise SimulationError(f"ngspice failed on {deck}, see {log}: {', '.join(missing)}")
    return record


# PARALLEL RUNS

def run_all(tasks, work, jobs):
    """Results of work over tasks in order, stopping at the first error with queued tasks cancelled."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(work, task) for task in tasks]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        return [future.result() for future in futures]
