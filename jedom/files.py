import tomllib
from pathlib import Path


def read_toml(path, error, what):
    """A TOML file as a table; a missing file or one that does not parse raises error, naming what it is."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} does not parse ({problem})") from None
