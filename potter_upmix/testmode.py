# ==============================================================================
#  testmode.py  --  bias shift across the test-mode steps
# ==============================================================================
"""Read the testmode bench's bias branches and print the largest shift.

    python3 -m potter_upmix.testmode testmode.txt

The file is ngspice ``wrdata`` output with one time and one current column
per branch, and holds two records of one run. The control record starts at
CONTROL_START_S with TSEL held low and must read almost nothing. The stepped
record follows it at RECORD_START_S and holds seven equal segments: normal
mode, TSEL0 to TSEL4 in turn, and normal mode again. Each branch is averaged
over five whole LO1 periods in every segment of a record, after SETTLE_S, and
every segment is compared with the first of its record.
"""

import sys

import numpy as np

from potter_upmix.records import RecordError, in_run_folder, read_numbers

CONTROL_START_S = 200.0889e-9
RECORD_S = 1e-6 / 9
RECORD_START_S = CONTROL_START_S + RECORD_S
SEGMENTS = 7
SETTLE_S = 3e-9
WINDOW_S = 5 / 450e6


BranchError = RecordError


def read_branches(path):
    """Return time and a 2-D array of branch currents, one column a branch."""
    rows = read_numbers(path)
    for number, values in rows:
        if len(values) < 2 or len(values) % 2 or len(values) != len(rows[0][1]):
            raise BranchError(f"{path}:{number}: {len(values)} columns")
    if len(rows) < 2:
        raise BranchError(f"{path}: {len(rows)} rows, too few")
    data = np.array([values for _, values in rows])
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BranchError(f"{path}: time does not increase")
    currents = np.abs(data[:, 1::2])
    if np.any(np.ptp(currents, axis=0) == 0):
        raise BranchError(f"{path}: a branch is constant, so it holds no waveform of the run")
    return time, currents


def window_mean(time, values, start, stop):
    if start < time[0] or stop > time[-1]:
        raise BranchError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start)


def segment_means(time, currents, record_start=RECORD_START_S):
    """Mean of every branch in every segment of the record: one row a segment."""
    length = RECORD_S / SEGMENTS
    means = []
    for segment in range(SEGMENTS):
        start = record_start + segment * length + SETTLE_S
        means.append([window_mean(time, column, start, start + WINDOW_S) for column in currents.T])
    return np.array(means)


def largest_shift_pct(means):
    """Largest relative change of any branch from the first segment, and its branch."""
    reference = means[0]
    if np.any(reference <= 0):
        raise BranchError("a branch carries no current in normal mode")
    shifts = np.abs(means[1:] - reference) / reference * 100
    branch = int(np.argmax(np.max(shifts, axis=0)))
    return float(np.max(shifts)), branch


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m potter_upmix.testmode FILE", file=sys.stderr)
        return 2
    try:
        time, currents = read_branches(in_run_folder(argv[1]))
        shift, branch = largest_shift_pct(segment_means(time, currents))
        control, _ = largest_shift_pct(segment_means(time, currents, CONTROL_START_S))
    except BranchError as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    print(f"bias_shift_pct = {shift:.4f}")
    print(f"bias_shift_branch = {branch}")
    print(f"testmode_control_pct = {control:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
