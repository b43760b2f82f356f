import argparse
import sys
from pathlib import Path

# Half the LEF grid of 5 nm, so that a pin drawn on the edge stays inside.
TOLERANCE_UM = 0.0025


class LefError(Exception):
    pass


# MACRO

def read_macro(path):
    """The placement box (left, bottom, right, top) in um and every pin's rectangles as (name, rect)."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no LEF")
    macros = 0
    origin = (0.0, 0.0)
    size = None
    pins = []
    pin = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "MACRO":
                macros += 1
            elif words[0] == "ORIGIN":
                if len(words) != 4 or words[3] != ";":
                    raise ValueError(line)
                origin = (float(words[1]), float(words[2]))
            elif words[0] == "SIZE":
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise ValueError(line)
                size = (float(words[1]), float(words[3]))
            elif words[0] == "PIN":
                pin = words[1]
            elif words[0] == "END" and len(words) > 1 and words[1] == pin:
                pin = None
            elif pin and words[0] == "RECT":
                values = [float(word) for word in words[1:5]]
                if len(words) != 6 or words[5] != ";":
                    raise ValueError(line)
                pins.append((pin, tuple(values)))
            elif pin and words[0] == "POLYGON":
                raise ValueError(line)
        except (IndexError, ValueError):
            raise LefError(f"{path}:{number}: unparsed line: {line.strip()}") from None
    if macros != 1:
        raise LefError(f"{path}: {macros} macros, where one is read")
    if size is None:
        raise LefError(f"{path}: no SIZE")
    if not pins:
        raise LefError(f"{path}: no pin rectangle")
    box = (-origin[0], -origin[1], -origin[0] + size[0], -origin[1] + size[1])
    return box, pins


def pins_outside(box, pins):
    """The pins with a rectangle past the placement box, each with the rectangle."""
    left, bottom, right, top = box
    outside = []
    for name, (x1, y1, x2, y2) in pins:
        if (min(x1, x2) < left - TOLERANCE_UM or min(y1, y2) < bottom - TOLERANCE_UM
                or max(x1, x2) > right + TOLERANCE_UM or max(y1, y2) > top + TOLERANCE_UM):
            outside.append((name, (x1, y1, x2, y2)))
    return outside


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zarso.lef", description="pins of a LEF macro inside its SIZE")
    parser.add_argument("lef", type=Path)
    args = parser.parse_args(argv)
    try:
        box, pins = read_macro(args.lef)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    outside = pins_outside(box, pins)
    for name, rect in outside:
        print(f"lef: PIN {name} at {' '.join(f'{value:g}' for value in rect)} lies outside SIZE", file=sys.stderr)
    if outside:
        return 1
    print(f"{len(pins)} pin rectangles inside {box[2] - box[0]:.3f} by {box[3] - box[1]:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
