import argparse
import fnmatch
import sys
from pathlib import Path

NODES = ("TA", "TB")
LIMIT_PERCENT = 2.0

# The nets on the far plate of each node's own tank: TM across C1 or C2, and the switch nodes of its bank.
# Coupling to them lies in parallel with or in series with the designed MIM units, which differ between the
# two tanks by design.
TANK_NETS = {"TA": ("TM", "xbank_x1*"), "TB": ("TM", "xbank_x2*")}

SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class WiringError(Exception):
    pass


# NETLIST

def parse_value(word):
    """A capacitance in F from a SPICE number, with or without a scale letter."""
    try:
        return float(word)
    except ValueError:
        pass
    scale = SCALES.get(word[-1:].lower())
    if scale is None:
        raise ValueError(word)
    return float(word[:-1]) * scale


def read_capacitors(path):
    """Every capacitor of a netlist as (net, net, F)."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no netlist")
    capacitors = []
    after_capacitor = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()

        # Magic ends the line of a floating net's capacitor with a comment
        comment = next((index for index, word in enumerate(words) if index and word[0] in "*$;"), len(words))
        words = words[:comment]
        if words and words[0].startswith("+") and after_capacitor:
            raise WiringError(f"{path}:{number}: unparsed capacitor line: {line.strip()}")
        after_capacitor = False
        if not words or words[0][0] not in "Cc":
            continue
        after_capacitor = True
        try:
            if len(words) != 4:
                raise ValueError(line)
            value = parse_value(words[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: unparsed capacitor line: {line.strip()}") from None
        if value < 0:
            raise WiringError(f"{path}:{number}: negative capacitor: {line.strip()}")
        capacitors.append((words[1], words[2], value))
    return capacitors


# WIRING

def node_wiring(capacitors, node, excluded=()):
    """Sum of the capacitors on one net in F, each to another net, leaving out nets that match excluded.

    A capacitor between TA and TB loads both and is counted on each.
    """
    total = 0.0
    found = False
    for first, second, value in capacitors:
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        if any(fnmatch.fnmatchcase(other, pattern) for pattern in excluded):
            continue
        total += value
        found = True
    if not found:
        raise WiringError(f"no capacitor on {node}")
    return total


def wiring(path):
    """Wiring capacitance of TA and TB in fF, on the whole nets and outside the tanks."""
    capacitors = read_capacitors(path)
    found = {"whole": {}, "outside": {}}
    for node in NODES:
        try:
            found["whole"][node] = node_wiring(capacitors, node) * 1e15
            found["outside"][node] = node_wiring(capacitors, node, TANK_NETS[node]) * 1e15
        except WiringError as error:
            raise WiringError(f"{path}: {error}") from None
    return found


def difference_percent(first, second):
    """The difference as a share of the larger, in percent."""
    return 100 * abs(first - second) / max(first, second)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zarso.wiring", description="TA and TB wiring capacitance of a netlist")
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    try:
        found = wiring(args.netlist)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    # The whole nets hold each tank's own array, which differ by design, so only the part outside the tanks
    # is judged.
    differences = {}
    for part, title in (("whole", "on the whole nets"), ("outside", "outside the tanks")):
        ta, tb = found[part]["TA"], found[part]["TB"]
        differences[part] = difference_percent(ta, tb)
        print(f"TA {ta:.2f} fF, TB {tb:.2f} fF {title}, {differences[part]:.2f}% apart")
    if differences["outside"] > LIMIT_PERCENT:
        print(f"wiring: TA and TB differ by {differences['outside']:.2f}% outside the tanks, over {LIMIT_PERCENT:g}%",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
