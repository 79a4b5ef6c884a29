import json
import tomllib
from pathlib import Path


def read_toml(path, error, what):
    """A TOML file as a table; a missing file or one that does not parse raises error, naming what it is."""
    return _read(path, error, what, tomllib.loads, tomllib.TOMLDecodeError)


def read_json(path, error, what):
    """A JSON file, raising as read_toml does."""
    return _read(path, error, what, json.loads, json.JSONDecodeError)


def _read(path, error, what, loads, failure):
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    try:
        return loads(path.read_text())
    except failure as problem:
        raise error(f"{what} does not parse ({problem})") from None
