import math
import re

import numpy as np


def read_table(path, failure):
    """Column names and numbers of a table that ngspice's wrdata or print wrote; failure is the
    exception class raised when the file is missing or holds a line that is not numbers."""
    if not path.is_file():
        raise failure(f"{path.name} was not written")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            table = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise failure(f"{path.name} holds a line that is not numbers: {error}") from None
    return names, table


def printed_figures(text, names, source, failure):
    """Numbers that a log prints as 'name = number', each exactly once and finite; failure is the
    exception class raised otherwise."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise failure(f"{source} lacks {name}")
        if len(found) > 1:
            raise failure(f"{source} prints {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise failure(f"{source} gives {name} as {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise failure(f"{source} gives {name} as {value}")
        values[name] = value
    return values

