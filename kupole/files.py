"""Reading the project's TOML inputs."""

import tomllib
from pathlib import Path


def read_toml(path, error, missing):
    """The tables of the TOML file at `path`: `error(missing)` when it is absent, and an `error` naming
    the file when it does not parse."""
    path = Path(path)
    if not path.exists():
        raise error(missing)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from problem
