import tomllib
from pathlib import Path

SIZES_FILE = Path(__file__).resolve().parents[1] / "sizes" / "dual_osc.toml"

# Kinds of key besides int and float
WIDTHS = "list of numbers"
ODD_COUNTS = "list of odd whole numbers"

# KEYS THE LAYOUT READS
BANK_KEYS = {"bits": int, "unit_side": float, "switch_widths": WIDTHS, "switch_fingers": ODD_COUNTS,
             "switch_length": float, "pull_width": float, "pull_length": float, "fixed_units": int,
             "fixed_side": float}
KEYS = {
    "pair": {"n_fingers": int, "n_width": float, "p_fingers": int, "p_width": float, "length": float},
    "tail_dac": {"unit_width": float, "unit_length": float, "reference_fingers": int, "lsb_fingers": int,
                 "base_lsb": int, "dummy_fingers": int},
    "bank1": BANK_KEYS,
    "bank2": BANK_KEYS,
}


class SizesError(ValueError):
    pass


def check_number(value, kind, where):
    """One value of its type and positive."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{where} is {value!r}, not a number")
    if kind is int and value != int(value):
        raise SizesError(f"{where} is {value!r}, not a whole number")
    if value <= 0:
        raise SizesError(f"{where} is {value!r}, not positive")
    return kind(value)


def check_list(value, kind, where):
    """A list of positive numbers, whole and odd for finger counts."""
    if not isinstance(value, list) or not value:
        raise SizesError(f"{where} is {value!r}, not a list of numbers")
    item_kind = int if kind == ODD_COUNTS else float
    checked = [check_number(item, item_kind, f"{where}[{index}]") for index, item in enumerate(value)]
    if kind == ODD_COUNTS:
        for index, item in enumerate(checked):
            if item % 2 == 0:
                raise SizesError(f"{where}[{index}] is {item}, not odd")
    return checked


def check_sizes(tables, source="sizes"):
    """The tables the layout reads, with every key present, of its type and positive."""
    checked = {}
    for table, keys in KEYS.items():
        if not isinstance(tables.get(table), dict):
            raise SizesError(f"{source}: no [{table}] table")
        checked[table] = {}
        for key, kind in keys.items():
            where = f"{source}: [{table}] {key}"
            value = tables[table].get(key)
            if kind in (WIDTHS, ODD_COUNTS):
                checked[table][key] = check_list(value, kind, where)
            else:
                checked[table][key] = check_number(value, kind, where)

        # Each bank lists one switch width and finger count for every bit.
        if keys is BANK_KEYS:
            bits = checked[table]["bits"]
            for key in ("switch_widths", "switch_fingers"):
                count = len(checked[table][key])
                if count != bits:
                    raise SizesError(f"{source}: [{table}] {key} has {count} entries for {bits} bits")
    return checked


def read_sizes(path=SIZES_FILE):
    """The pair, tail DAC and bank tables of the generated sizes file."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no sizes file")
    try:
        tables = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as garbled:
        raise SizesError(f"{path}: {garbled}") from None
    return check_sizes(tables, str(path))
