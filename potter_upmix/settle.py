# ==============================================================================
#  settle.py  --  selected path settling after BAND edges
# ==============================================================================
"""Print the longest settling time of the selected path after each BAND edge.

    python3 -m potter_upmix.settle settle.txt

The file is ngspice ``wrdata`` output written with ``wr_vecnames`` and
``wr_singlescale``: a header of names, then one time column and one column a
quantity. The column ``band`` is the BAND source. Every other name ends in
``_1818_a``, ``_900_a``, ``_1818_v`` or ``_900_v``, which gives the band whose
path it belongs to and its unit. A current must settle within 1 % of its
final value and a voltage within 10 mV.

After each BAND edge the quantities of the band that the edge selects are
judged up to GUARD_S before the next edge, or to the end of the record. The
final value is the mean over the last FINAL_S of that window, which must be
steady to half the tolerance. A quantity that is still outside its tolerance
there, or already inside it at the edge, fails the run.
"""

import sys

import numpy as np

from potter_upmix.records import RecordError, in_run_folder, read_named

CURRENT_TOLERANCE = 0.01
VOLTAGE_TOLERANCE_V = 10e-3
FINAL_S = 200e-9
GUARD_S = 10e-9
LEAST_CURRENT_A = 1e-6
LEAST_BAND_SWING_V = 0.5
UNITS = ("a", "v")
BANDS = ("1818", "900")


class SettleError(RecordError):
    """A quantity does not settle, or the record cannot judge it."""


# ------------------------------------------------------------------------------
#  Record
# ------------------------------------------------------------------------------

def read_record(path):
    """Time, the BAND column and a dict of quantities, each keyed by name."""
    header, data = read_named(path)
    if len(header) < 3 or header[1] != "band":
        raise RecordError(f"{path}: the header does not name time, band and the quantities")
    time = data[:, 0]
    quantities = {}
    for column, name in enumerate(header[2:], 2):
        parts = name.rsplit("_", 2)
        if len(parts) != 3 or parts[1] not in BANDS or parts[2] not in UNITS:
            raise RecordError(f"{path}: '{name}' does not end in a band and a unit")
        quantities[name] = data[:, column]
    for band in BANDS:
        if not any(name.rsplit("_", 2)[1] == band for name in quantities):
            raise RecordError(f"{path}: no quantity of the {band} MHz path")
    return time, data[:, 1], quantities


def band_edges(time, band):
    """Times at which BAND crosses its midpoint, and whether it is high after each."""
    low, high = band.min(), band.max()
    if high - low < LEAST_BAND_SWING_V:
        raise SettleError(f"BAND swings {high - low:.3f} V, so the record holds no band change")
    above = band > (low + high) / 2
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = ((low + high) / 2 - band[index]) / (band[index + 1] - band[index])
        edges.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return edges


# ------------------------------------------------------------------------------
#  Settling
# ------------------------------------------------------------------------------

def final_value(time, values, stop):
    """Time-weighted mean over the last FINAL_S before stop."""
    start = stop - FINAL_S
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / FINAL_S


def settling_time(time, values, edge, stop, name):
    """Time from the edge after which the quantity stays within its tolerance."""
    final = final_value(time, values, stop)
    if name.endswith("_a"):
        if abs(final) < LEAST_CURRENT_A:
            raise SettleError(f"{name} ends at {final * 1e6:.3f} uA after the edge at {edge * 1e9:.1f} ns, so its path did not turn on")
        tolerance = CURRENT_TOLERANCE * abs(final)
    else:
        tolerance = VOLTAGE_TOLERANCE_V
    inside = np.flatnonzero((time >= edge) & (time <= stop))
    error = np.abs(values[inside] - final)
    outside = np.flatnonzero(error > tolerance)
    if len(outside) == 0:
        raise SettleError(f"{name} is already within its tolerance at the edge at {edge * 1e9:.1f} ns, so it did not start from its disabled level")
    last = outside[-1]
    if last == len(inside) - 1 or time[inside[last]] >= stop - FINAL_S:
        raise SettleError(f"{name} never settles after the edge at {edge * 1e9:.1f} ns: it is still outside its tolerance at {time[inside[last]] * 1e9:.1f} ns")
    span = values[inside][time[inside] >= stop - FINAL_S]
    if np.ptp(span) > tolerance / 2:
        raise SettleError(f"{name} never settles after the edge at {edge * 1e9:.1f} ns: it still moves {np.ptp(span) / tolerance:.2f} tolerances in the last {FINAL_S * 1e9:.0f} ns")
    before, after = inside[last], inside[last + 1]
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return time[before] + fraction * (time[after] - time[before]) - edge


def settling_times(time, band, quantities):
    """Settling time of each judged quantity, keyed by (edge time, name)."""
    edges = band_edges(time, band)
    if len(edges) < 2:
        raise SettleError(f"{len(edges)} BAND edge in the record, where one each way is needed")
    if {high for _, high in edges} != {True, False}:
        raise SettleError("the BAND edges select only one band")
    times = {}
    for index, (edge, high) in enumerate(edges):
        stop = edges[index + 1][0] - GUARD_S if index + 1 < len(edges) else time[-1]
        if stop - edge < 2 * FINAL_S:
            raise SettleError(f"the window after the edge at {edge * 1e9:.1f} ns is shorter than {2 * FINAL_S * 1e9:.0f} ns")
        selected = "900" if high else "1818"
        for name, values in quantities.items():
            if name.rsplit("_", 2)[1] == selected:
                times[(edge, name)] = settling_time(time, values, edge, stop, name)
    return times


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m potter_upmix.settle settle.txt", file=sys.stderr)
        return 2
    try:
        times = settling_times(*read_record(in_run_folder(argv[1])))
    except RecordError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for (edge, name), seconds in sorted(times.items()):
        print(f"{name} settles {seconds * 1e9:.1f} ns after the edge at {edge * 1e9:.1f} ns")
    (edge, slowest), worst = max(times.items(), key=lambda item: item[1])
    print(f"slowest: {slowest} after the edge at {edge * 1e9:.1f} ns")
    for band in BANDS:
        band_worst = max(seconds for (_, name), seconds in times.items() if name.rsplit("_", 2)[1] == band)
        print(f"settle_{band}_ns = {band_worst * 1e9:.1f}")
    print(f"settle_ns = {worst * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
