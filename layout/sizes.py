import tomllib
from pathlib import Path

SIZES_FILE = Path(__file__).resolve().parents[1] / "sizes" / "dual_osc.toml"

# KEYS THE LAYOUT READS
KEYS = {
    "pair": {"n_fingers": int, "n_width": float, "p_fingers": int, "p_width": float, "length": float},
    "tail_dac": {"unit_width": float, "unit_length": float, "reference_fingers": int, "lsb_fingers": int,
                 "base_lsb": int, "dummy_fingers": int},
}


class SizesError(ValueError):
    pass


def check_sizes(tables, source="sizes"):
    """The tables the layout reads, with every key present, of its type and positive."""
    checked = {}
    for table, keys in KEYS.items():
        if not isinstance(tables.get(table), dict):
            raise SizesError(f"{source}: no [{table}] table")
        checked[table] = {}
        for key, kind in keys.items():
            value = tables[table].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizesError(f"{source}: [{table}] {key} is {value!r}, not a number")
            if kind is int and value != int(value):
                raise SizesError(f"{source}: [{table}] {key} is {value!r}, not a whole number")
            if value <= 0:
                raise SizesError(f"{source}: [{table}] {key} is {value!r}, not positive")
            checked[table][key] = kind(value)
    return checked


def read_sizes(path=SIZES_FILE):
    """The pair and tail DAC tables of the generated sizes file."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no sizes file")
    try:
        tables = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as garbled:
        raise SizesError(f"{path}: {garbled}") from None
    return check_sizes(tables, str(path))
