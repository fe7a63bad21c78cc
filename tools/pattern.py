"""Pattern files: 16 words of four hexadecimal digits, word 0 first, bit 15 in column 15."""

import re
from pathlib import Path

WORDS = 16
BITS = 16
_WORD = re.compile(r"[0-9A-Fa-f]{4}")


class PatternError(ValueError):
    pass


def read_pattern(path):
    """The words of a pattern file. Blank lines and lines starting with # are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PatternError(f"{path}: cannot read the pattern ({error.strerror})") from None
    words = []
    for number, line in enumerate(text.splitlines(), start=1):
        entry = line.strip()
        if not entry or entry.startswith("#"):
            continue
        if not _WORD.fullmatch(entry):
            raise PatternError(f"{path}:{number}: '{entry}' is not a word of four hexadecimal digits")
        if len(words) == WORDS:
            raise PatternError(f"{path}:{number}: word {len(words)} is one more than the {WORDS} a pattern holds")
        words.append(int(entry, 16))
    if len(words) != WORDS:
        last = len(text.splitlines())
        raise PatternError(f"{path}:{last}: the file ends after {len(words)} words, {WORDS} are needed")
    return words


def bit(word, column):
    return (word >> column) & 1
