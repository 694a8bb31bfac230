# ==============================================================================
#  headroom.py  --  least VDS - VDSAT of the signal-path devices
# ==============================================================================
"""Print the least saturation margin of each device group of the headroom bench.

    python3 -m potter_upmix.headroom

Each group file (gm.txt, lo1_switch.txt, transconductor.txt, lo2_switch.txt)
is ngspice ``wrdata`` output with the margin (PSP's vsat, VDS - VDSS) and the
drain current of each device in turn. A transconductor or Gm device's drain
dips for tens of ps at every crossing of the LO above it, while both switches
of its pair are half on, so its margin is averaged over one period of that
LO before the least value is taken; the least instant value is printed
beside it. A switch is judged only while it carries at least half of its
mean current, because an off switch needs no margin.
"""

import sys

import numpy as np

from potter_upmix.records import RecordError, in_run_folder, read_numbers

STEP_S = 10e-12
GROUPS = {"gm": 1 / 450e6, "lo1_switch": None, "transconductor": 1 / 1350e6, "lo2_switch": None}


def read_group(path):
    """Time on a uniform grid, and margin and current arrays, one column a device."""
    rows = read_numbers(path)
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} rows, too few")
    width = len(rows[0][1])
    for number, values in rows:
        if len(values) != width or width % 4:
            raise RecordError(f"{path}:{number}: {len(values)} columns, not a time, margin, time and current a device")
    data = np.array([values for _, values in rows])
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        raise RecordError(f"{path}: time does not increase")
    grid = np.arange(times[0], times[-1], STEP_S)
    margins = np.column_stack([np.interp(grid, times, data[:, column]) for column in range(1, width, 4)])
    currents = np.column_stack([np.interp(grid, times, np.abs(data[:, column])) for column in range(3, width, 4)])
    return grid, margins, currents


def least_margins(margins, currents, period):
    """Least margin of the group, and the least instant margin."""
    instant = margins.min()
    if period is None:
        conducting = currents >= 0.5 * currents.mean(axis=0)
        return float(np.min(np.where(conducting, margins, np.inf))), float(instant)
    points = int(round(period / STEP_S))
    if points > len(margins):
        raise RecordError("the record is shorter than one LO period")
    kernel = np.ones(points) / points
    averaged = [np.convolve(margins[:, device], kernel, mode="valid").min() for device in range(margins.shape[1])]
    return float(min(averaged)), float(instant)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m potter_upmix.headroom", file=sys.stderr)
        return 2
    figures = {}
    try:
        for group, period in GROUPS.items():
            _, margins, currents = read_group(in_run_folder(f"{group}.txt"))
            least, instant = least_margins(margins, currents, period)
            figures[f"headroom_{group}_mv"] = least * 1000
            if period is not None:
                figures[f"headroom_{group}_instant_mv"] = instant * 1000
    except RecordError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
