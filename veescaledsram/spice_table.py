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
