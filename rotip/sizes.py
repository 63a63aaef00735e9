"""Reading a block's sizes file, with no fallback to any default."""

import tomllib
from pathlib import Path


class SizesError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: sizes file is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: cannot be read as TOML ({error})") from None


def number(sizes, path, key, kind=float, low=None):
    """sizes[table][name] for key 'table.name', as a positive number of kind."""
    value = sizes
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise SizesError(f"{path}: key {key} is missing")
        value = value[part]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{path}: key {key} is not a number ({value!r})")
    if kind is int and value != int(value):
        raise SizesError(f"{path}: key {key} must be a whole number, got {value}")
    value = kind(value)
    if value <= 0 or (low is not None and value < low):
        raise SizesError(f"{path}: key {key} is out of range ({value})")
    return value
