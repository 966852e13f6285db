"""Kit model sections"""

import os
from pathlib import Path

from .runner import unquote_path


class ModelSectionError(ValueError):
    """A model library section that can't be loaded by its own lines."""


def _read_lines(library, where):
    """Return the lines of a model library, failing when it can't be read."""
    try:
        return Path(library).read_text().splitlines()
    except FileNotFoundError as error:
        raise ModelSectionError(f"{where}: the library file does not exist") from error
    except (OSError, UnicodeDecodeError) as error:
        raise ModelSectionError(f"{where}: the library file can't be read: {error}") from error


def _include(line, words, library, where):
    """Return an include card of the section with its path made absolute."""
    if len(words) != 2:
        raise ModelSectionError(f"{where}: an include card names one file: {line.strip()}")
    target = unquote_path(words[1])

    # Resolve the path as ngspice does, from the folder of the library file
    path = Path(os.path.abspath(Path(library).absolute().parent / target))
    if not path.is_file():
        raise ModelSectionError(f"{where}: included file {path} does not exist")
    if any(character.isspace() or character == '"' for character in str(path)):
        raise ModelSectionError(f"{where}: included file {path} has a blank or a quote in its path")
    return f'.include "{path}"'


def section_cards(library, section):
    """Return the cards of one section of a model library, which a deck holds in place of `.lib`.

    ngspice-45 reads the includes of every section of the file for one `.lib`
    call, so a deck carries the section's own `.param` lines and its `.include`
    lines with absolute paths instead. Blank and comment lines are skipped, and
    any other card is refused.
    """
    where = f"{library} section {section}"
    lines = _read_lines(library, where)
    start = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            start = number
            break
    if start is None:
        raise ModelSectionError(f"{where}: the file holds no such section")

    # Take the section's cards up to its .endl
    cards = []
    for number, line in enumerate(lines[start:], start=start + 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        at = f"{where}, line {number}"
        if head == ".endl":
            if len(words) > 1 and words[1].lower() != section.lower():
                raise ModelSectionError(f"{at}: the section ends with {line.strip()}")
            return cards
        if head == ".param":
            cards.append(line.strip())
        elif head in (".include", ".inc"):
            cards.append(_include(line, words, library, at))
        elif head == ".lib":
            raise ModelSectionError(f"{at}: a nested .lib is refused: {line.strip()}")
        else:
            raise ModelSectionError(f"{at}: only .param and .include cards are taken: {line.strip()}")
    raise ModelSectionError(f"{where}: the section has no .endl")


def section_text(library, section):
    """Return a section's cards as deck text, under a comment that names the section."""
    cards = section_cards(library, section)
    return "\n".join([f"* Kit models: the lines of section {section} of {library}", *cards])
