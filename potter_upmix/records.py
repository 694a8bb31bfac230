# ==============================================================================
#  records.py  --  numeric rows of a bench's output file
# ==============================================================================

import math
import os

import numpy as np


class RecordError(Exception):
    """A bench's output cannot be read, or does not hold what a figure needs."""


def read_numbers(path, tag=None, skip=0):
    """Rows of finite numbers, one list a line, after the first skip lines.

    With a tag, only lines that start with it are read.
    """
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if number <= skip:
                continue
            if tag is not None:
                if not line.startswith(tag):
                    continue
                line = line[len(tag):]
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            if not all(map(math.isfinite, values)):
                raise RecordError(f"{path}:{number}: value is not finite")
            rows.append((number, values))
    return rows


def read_named(path):
    """Names and a 2-D array of a wrdata file written with wr_vecnames and
    wr_singlescale: a header of names, then a time column and one column a name.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError:
        raise RecordError(f"{path}: no such file") from None
    if len(header) < 2:
        raise RecordError(f"{path}: the header names no quantity")
    if len(set(header)) != len(header):
        raise RecordError(f"{path}: a name appears twice in the header")
    rows = read_numbers(path, skip=1)
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} rows, too few")
    for number, values in rows:
        if len(values) != len(header):
            raise RecordError(f"{path}:{number}: {len(values)} columns against {len(header)} names")
    data = np.array([values for _, values in rows])
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return header, data


def in_run_folder(path):
    """A relative name is taken from $SIGNOFF_DIR where that is set."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path
