import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from zarso import bench, calibration, existence, measure, runner, sizing, tank, trim

NETLIST = runner.ROOT / "build" / "extracted" / "dual_osc.spice"
FOLDER = runner.ROOT / "build" / "hold_study"
JOBS = 4

DIE = trim.Die("ff", "low", "low", 0.98, 1.1)
POINT = (85.0, 3.0)
CODES = (6, 25, 21)
STATE = 2

CELL_END = ".ends"
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_g5v0d10v5)\s+(.*)$")


class StudyError(Exception):
    pass


# STUDY COPIES OF THE NETLIST

def closed_bits(bank, code):
    return {bit for bit in range(runner.bank_bits()[bank - 1]) if (code >> bit) & 1}


def bank_device(match, bank):
    """The bit of a bank switch or pull device, or None for any other device."""
    gate = re.fullmatch(rf"CAP{bank}\[(\d)\]", match.group(3))
    return int(gate.group(1)) if gate else None


def is_switch(match, bank, bit):
    ends = {match.group(2).lower(), match.group(4).lower()}
    return ends == {f"xbank_x{bank}a{bit}", f"xbank_x{bank}b{bit}"}


def edit_devices(text, edit):
    """The netlist with each MOS line passed through edit, which returns the line to write."""
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        lines.append(edit(line, match) if match else line)
    return "\n".join(lines) + "\n"


def short_closed_switches(text, codes):
    """Each closed bank switch replaced by 1 milliohm, so the closed units keep their MIM capacitance only."""
    shorted = 0

    def edit(line, match):
        nonlocal shorted
        for bank, code in ((1, codes[1]), (2, codes[2])):
            bit = bank_device(match, bank)
            if bit in closed_bits(bank, code) and is_switch(match, bank, bit):
                shorted += 1
                return f"R{match.group(1)} {match.group(2)} {match.group(4)} 1m"
        return line

    edited = edit_devices(text, edit)
    if not shorted:
        raise StudyError("no closed bank switch found in the netlist")
    return edited


def lengthen_open_pulls(text, codes, factor=4):
    """Each pull device of an open bit drawn factor times longer, so that its loss falls about as much."""
    changed = 0

    def edit(line, match):
        nonlocal changed
        for bank, code in ((1, codes[1]), (2, codes[2])):
            bit = bank_device(match, bank)
            if bit is not None and bit not in closed_bits(bank, code) and not is_switch(match, bank, bit):
                length = re.search(r"\bl=([0-9.]+)", line)
                changed += 1
                return line[:length.start(1)] + f"{float(length.group(1)) * factor:g}" + line[length.end(1):]
        return line

    edited = edit_devices(text, edit)
    if not changed:
        raise StudyError("no pull device of an open bit found in the netlist")
    return edited


def scale_devices(text, factor, chosen):
    """The netlist with W and the junction areas and perimeters of each chosen MOS line times factor."""
    scaled = 0

    def edit(line, match):
        nonlocal scaled
        if not chosen(match):
            return line
        scaled += 1
        return re.sub(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)",
                      lambda value: f"{value.group(1)}={float(value.group(2)) * factor:g}", line)

    edited = edit_devices(text, edit)
    if not scaled:
        raise StudyError("no device to scale found in the netlist")
    return edited


def is_bank2_switch(match):
    bit = bank_device(match, 2)
    return bit is not None and is_switch(match, 2, bit)


def is_pair_device(match):
    return match.group(3) in ("TA", "TB") and {match.group(2), match.group(4)} & {"TA", "TB"}


def is_n_pair_device(match):
    return is_pair_device(match) and "nfet" in match.group(6)


def is_p_pair_device(match):
    return is_pair_device(match) and "pfet" in match.group(6)


def both(*edits):
    def edit(text):
        for each in edits:
            text = each(text)
        return text
    return edit


def add_element(text, line):
    """The netlist with one element added inside the cell, before its .ends."""
    position = text.rfind(CELL_END)
    if position < 0:
        raise StudyError("the netlist has no .ends")
    return text[:position] + line + "\n" + text[position:]


@dataclass(frozen=True)
class Variant:
    name: str
    change: str
    edit: object = None
    losses: tuple = (1.0, 1.0)


VARIANTS = (
    Variant("drawn", "none, the extracted block as drawn"),
    Variant("switches", "closed bank switches replaced by 1 milliohm", lambda text: short_closed_switches(text, CODES)),
    Variant("pulls", "pull devices of the open bits four times longer",
            lambda text: lengthen_open_pulls(text, CODES)),
    Variant("pair_plus", "100 fF added across TA and TB", lambda text: add_element(text, "Cstudy TA TB 100f")),
    Variant("pair_minus", "100 fF taken from TA and TB", lambda text: add_element(text, "Cstudy TA TB -100f")),
    Variant("tail_cap", "10 pF from the tail node to VSS", lambda text: add_element(text, "Cstudy sink VSS 10p")),
    Variant("inductor_q", "tank 2's inductor loss times 0.8, Q up by a quarter", losses=(1.0, 0.8)),
)


@dataclass(frozen=True)
class Attempt:
    name: str
    change: str
    edit: object = None
    tail_code: int = CODES[0]


ATTEMPTS = (
    Attempt("drawn", "none, the extracted block as drawn"),
    Attempt("wide_switches", "bank 2 switches twice as wide", lambda text: scale_devices(text, 2.0, is_bank2_switch)),
    Attempt("narrow_switches", "bank 2 switches half as wide", lambda text: scale_devices(text, 0.5, is_bank2_switch)),
    Attempt("small_pair", "pair devices three quarters as wide", lambda text: scale_devices(text, 0.75, is_pair_device)),
    Attempt("large_pair", "pair devices one and a half times as wide",
            lambda text: scale_devices(text, 1.5, is_pair_device)),
    Attempt("n_heavy_pair", "n pair one and a half times as wide, p pair half as wide",
            both(lambda text: scale_devices(text, 1.5, is_n_pair_device),
                 lambda text: scale_devices(text, 0.5, is_p_pair_device))),
    Attempt("p_heavy_pair", "n pair half as wide, p pair one and a half times as wide",
            both(lambda text: scale_devices(text, 0.5, is_n_pair_device),
                 lambda text: scale_devices(text, 1.5, is_p_pair_device))),
    Attempt("top_tail", "tail code 15", tail_code=15),
)

# The hot point loses the state, the cold point sets the other end of the tone's spread.
ATTEMPT_POINTS = ((85.0, 3.0), (-40.0, 3.6))
ATTEMPT_CODES = range(8, 32)


# RUNS

def run_variant(variant, netlist, folder):
    folder = Path(folder) / variant.name
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    study = folder / "dual_osc.spice"
    study.write_text(variant.edit(text) if variant.edit else text)

    # STATE BENCH
    where = folder / f"state{STATE}"
    environment = sizing.point_environment(where, study, DIE, POINT)
    deck = bench.state_deck(STATE, environment, CODES[0], losses=variant.losses, cap_codes=CODES[1:])
    record = runner.simulate(deck, where, f"state{STATE}", outputs={"record.txt": bench.RECORD_VECTORS})
    figures = bench.state_figures(record, STATE)

    # NETWORK WITH THE PAIR ON AND OFF
    networks = {}
    for enabled, tail_code in (("on", CODES[0]), ("off", None)):
        where = folder / f"network_{enabled}"
        environment = sizing.point_environment(where, study, DIE, POINT)
        networks[enabled] = tank.run_network(environment, where, variant.losses, CODES[1:], tail_code)
    tones = calibration.held_tones(folder / "network_on" / "network.txt")
    found = existence.block_margin(networks["off"], networks["on"], STATE)
    off = networks["off"]
    points = (existence.resonance(off.frequency, off.tank(STATE)), calibration.held_tones_of(off)[STATE - 1])
    return variant, figures, tones, found, points


def run_attempt_point(attempt, study, point, enable, folder):
    where = Path(folder) / f"t{point[0]:g}_v{point[1]:g}_{'on' if enable else 'off'}"
    environment = sizing.point_environment(where, study, DIE, point)
    pairs = [(CODES[1], code) for code in ATTEMPT_CODES]
    outputs = {f"tones_{index}.txt": tank.NODES for index in range(len(pairs))}
    runner.simulate(calibration.tone_deck(environment, point, attempt.tail_code, pairs, enable=enable), where,
                    "networks", outputs=outputs)
    return [tank.read_network(where / f"tones_{index}.txt") for index in range(len(pairs))]


def attempt_rows(attempt, networks):
    """Each bank 2 code's state 2 tone and existence margin at both points, from the networks with the pair on."""
    rows = []
    for index, code in enumerate(ATTEMPT_CODES):
        cells = []
        for point in ATTEMPT_POINTS:
            off, on = networks[(point, 0)][index], networks[(point, 1)][index]
            cells.append((calibration.held_tones_of(on)[STATE - 1], existence.block_margin(off, on, STATE),
                          existence.small_signal_k1(on, off, STATE)))
        rows.append((code, cells))
    return rows


def best_row(rows):
    """The code with the largest least existence margin over both points, the lower code on a tie."""
    return max(rows, key=lambda row: (min(found.factor for _, found, _ in row[1]), -row[0]))


def run_attempts(netlist, folder, jobs):
    text = netlist.read_text()
    tasks = []
    for attempt in ATTEMPTS:
        where = Path(folder) / "attempts" / attempt.name
        where.mkdir(parents=True, exist_ok=True)
        study = where / "dual_osc.spice"
        study.write_text(attempt.edit(text) if attempt.edit else text)
        tasks += [(attempt, study, point, enable, where) for point in ATTEMPT_POINTS for enable in (0, 1)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda task: run_attempt_point(*task), tasks))
    networks = {}
    for (attempt, _, point, enable, _), result in zip(tasks, found):
        networks.setdefault(attempt, {})[(point, enable)] = result
    return [(attempt, attempt_rows(attempt, networks[attempt])) for attempt in ATTEMPTS]


def describe_attempt(attempt, rows):
    code, cells = best_row(rows)
    text = [f"| {attempt.change} | {attempt.tail_code} | {code} |"]
    for tone, found, k1 in cells:
        text.append(f" {megahertz(tone)} | {found.factor:.3f} ({found.bound}) | {k1 * 1e3:.2f} |")
    return "".join(text)


def megahertz(frequency):
    return "none" if frequency is None else f"{frequency / 1e6:.2f}"


def describe(variant, figures, tones, found, points):
    held = trim.is_held(figures, bench.WINDOW * 1e6)
    tone = figures.get("freq_mhz")
    return (f"| {variant.change} | {figures.get('hold_us', 0.0):.3f} | {tone:.2f} | {'yes' if held else 'no'} | "
            f"{megahertz(points[0])} | {megahertz(points[1])} | {megahertz(tones[STATE - 1])} | "
            f"{found.factor:.3f} ({found.bound}) |")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.hold_study")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="extracted netlist of dual_osc")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--attempts", action="store_true",
                        help="sweep bank 2 at both ends of the range for each mend attempt, AC runs only")
    options = parser.parse_args(arguments)
    if not options.netlist.is_file():
        print(f"hold study: {options.netlist}: no extracted netlist, run signoff extract", file=sys.stderr)
        return 1
    if options.attempts:
        try:
            attempts = run_attempts(options.netlist.resolve(), options.folder.resolve(), options.jobs)
        except (StudyError, runner.SimulationError, measure.MeasureError, existence.ExistenceError) as failure:
            print(f"hold study: {failure}", file=sys.stderr)
            return 1
        print(f"State 2 at {DIE.describe()}, bank 1 at code {CODES[1]}, the bank 2 code with the largest least "
              f"existence margin over {' and '.join(trim.describe_point(point) for point in ATTEMPT_POINTS)}")
        print("| Change | Tail | Bank 2 | Tone hot, MHz | Existence hot | k1 hot, mS | Tone cold, MHz | Existence cold "
              "| k1 cold, mS |")
        print("|---|---|---|---|---|---|---|---|---|")
        for attempt, rows in attempts:
            print(describe_attempt(attempt, rows))
        return 0
    try:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            results = list(pool.map(lambda variant: run_variant(variant, options.netlist.resolve(),
                                                                options.folder.resolve()), VARIANTS))
    except (StudyError, runner.SimulationError, measure.MeasureError, existence.ExistenceError) as failure:
        print(f"hold study: {failure}", file=sys.stderr)
        return 1
    print(f"State {STATE} at {DIE.describe()}, {trim.describe_point(POINT)}, codes {' '.join(map(str, CODES))}")
    print(f"| Change | Hold, us | Tone, MHz | Held | Tank {STATE} alone, MHz | Zero-phase point with the pair off, MHz "
          "| With the pair on, MHz | Existence margin |")
    print("|---|---|---|---|---|---|---|---|")
    for result in results:
        print(describe(*result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
