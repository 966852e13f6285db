"""Project file reading"""

import json
import tomllib
from pathlib import Path


def read_text(path, error):
    """Read a file as UTF-8 text, refusing it with the caller's error type."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} does not exist")
    try:
        data = path.read_bytes()
    except OSError as problem:
        raise error(f"{path}: can't be read ({problem.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as problem:
        raise error(f"{path}: not UTF-8 text at byte {problem.start}") from None


def read_toml(path, error):
    """Read a TOML file as a table, refusing it with the caller's error type."""
    text = read_text(path, error)

    # Both parsers recurse once per bracket, so deep nesting ends in RecursionError. An
    # integer of over 4300 digits ends in a plain ValueError, not a TOMLDecodeError.
    try:
        return tomllib.loads(text)
    except ValueError as problem:
        raise error(f"{path}: {problem}") from None
    except RecursionError:
        raise error(f"{path}: brackets nest too deeply to read") from None


def read_json(path, error, kind="a JSON object"):
    """Read a JSON file whose top is an object, refusing it with the caller's error type."""
    text = read_text(path, error)
    try:
        data = json.loads(text)
    except ValueError as problem:
        raise error(f"{path}: not {kind} ({problem})") from None
    except RecursionError:
        raise error(f"{path}: not {kind} (brackets nest too deeply to read)") from None
    if not isinstance(data, dict):
        raise error(f"{path}: not {kind} (the top is {type(data).__name__}, not an object)")
    return data
