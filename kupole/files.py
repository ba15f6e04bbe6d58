"""Reading the project's TOML inputs, and checking where its outputs go."""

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


def output_file(path, option, error):
    """`path`, given for the output `option`, as a Path, or None where none is given; `error` unless its
    folder exists and it is no folder itself."""
    if path is None:
        return None
    path = Path(path)
    if path.is_dir():
        raise error(f"{option} {path} is a folder, not a file")
    if not path.parent.is_dir():
        raise error(f"{option} {path}: there is no folder {path.parent}")
    return path


def output_folder(path, option, error):
    """`path`, given for the output folder `option`, as a Path, or None where none is given; `error` where
    it or a folder above it is a file."""
    if path is None:
        return None
    path = Path(path)
    for part in (path, *path.parents):
        if part.exists() and not part.is_dir():
            raise error(f"{option} {path}: {part} is a file, not a folder")
    return path
