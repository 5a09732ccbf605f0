import sys
from pathlib import Path

import numpy as np

from model.linearity import CODES, transfer_errors, worst

DNL_LIMIT = 0.8
INL_LIMIT = 2.0


def read_levels(path):
    """The model's output voltage at every code, from the model bench's levels file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    levels = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            code, level = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number} is not a code and a level: {line.strip()[:60]}") from None
        if code in levels or not 0 <= code < CODES or not np.isfinite(level):
            raise ValueError(f"{path}:{number} repeats a code, or holds one out of range or not finite")
        levels[code] = level
    if len(levels) != CODES:
        raise ValueError(f"{path} holds {len(levels)} codes, not {CODES}")
    return np.array([levels[code] for code in range(CODES)])


def misses(levels):
    """Lines that say where the model's transfer misses the specification's dnl or inl."""
    _, dnl, inl = transfer_errors(levels)
    found = []
    if worst(dnl) > DNL_LIMIT:
        found.append(f"model dnl {worst(dnl):.3f} lsb at code {int(np.argmax(np.abs(dnl)))} misses the specification's {DNL_LIMIT} lsb")
    if worst(inl) > INL_LIMIT:
        found.append(f"model inl {worst(inl):.3f} lsb at code {int(np.argmax(np.abs(inl)))} misses the specification's {INL_LIMIT} lsb")
    return found


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.check LEVELS")
    try:
        found = misses(read_levels(sys.argv[1]))
    except ValueError as error:
        sys.exit(f"model check: {error}")
    for line in found:
        print(line)
    if found:
        sys.exit(1)
    print(f"model within the specification's {DNL_LIMIT} lsb of dnl and {INL_LIMIT} lsb of inl")
