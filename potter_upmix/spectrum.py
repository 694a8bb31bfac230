# ==============================================================================
#  spectrum.py  --  output lines of one record, in dBc and dBm
# ==============================================================================
"""Read a transient record and print the lines of the frequency plan.

A record is exactly 1000/9 ns long, so every line of the plan falls on a
9 MHz bin of a 2048-point grid. The simulator's own time points are
resampled onto that grid by cubic interpolation, because linear
interpolation leaks about -82 dBc at a 10 ps step.

The chain's sources all lie on an 18 MHz grid, so its record holds two whole
periods and every line of the chain falls on an even bin. The chain is read
through a Hann window: it spreads each line into its two odd neighbours
only, so an even bin still reads its line exactly, and it keeps the
wanted line's slowly settling envelope out of the lines beside it. A
rectangular window leaks that envelope into the carrier bin, one line
away: in a 700 ns run of the chain deck at tt, nominal, a record that
started 40 ns after the start read the carrier 1.35 dB and the lower
sideband 0.7 dB below their levels 500 ns later. The ripple's spurs lie
45 MHz from the wanted line, on odd bins beside other lines, so the ripple
is read through a rectangular window.

    python3 -m potter_upmix.spectrum chain rf_out.txt [rf_out_900.txt]
    python3 -m potter_upmix.spectrum chain_900 rf_out_900.txt [rf_out.txt]
    python3 -m potter_upmix.spectrum ripple rf_out.txt

A second file is the idle band's output of the same run, and adds the
isolation figure.

A relative file name is taken from $SIGNOFF_DIR where that is set. The file
is ngspice ``wrdata`` output: the first two columns are time and the signal.
"""

import math
import sys

import numpy as np

from potter_upmix.records import RecordError, in_run_folder, read_numbers

RECORD_S = 1e-6 / 9
POINTS = 2048
BIN_HZ = 1 / RECORD_S
LOAD_OHM = 50.0

# ------------------------------------------------------------------------------
#  Frequency plans
# ------------------------------------------------------------------------------

WANTED_MHZ = 1818
LINES_MHZ = {
    "lsb": 1782,
    "image": 882,
    "im3": 1746,
    "carrier": 1800,
    "lo2_leak": 1350,
}
SPURS_MHZ = (1773, 1863)
BAND_MHZ = (500, 3000)

PLAN_1818 = {"wanted": WANTED_MHZ, "lines": LINES_MHZ, "spurs": SPURS_MHZ, "band": BAND_MHZ,
             "window": "hann", "grid_mhz": 18}

# The second harmonic of 882 MHz lies inside the band, so it counts in the
# margin and is also printed apart.
PLAN_900 = {
    "wanted": 882,
    "lines": {
        "lsb": 918,
        "usb": 1818,
        "carrier": 900,
        "im3": 954,
        "lo2_leak": 1350,
        "second_harmonic": 1764,
    },
    "spurs": (837, 927),
    "band": (300, 3000),
    "window": "hann",
    "grid_mhz": 18,
}

# The supply ripple puts lines on the odd bins, so the ripple benches read
# every 9 MHz bin through a rectangular window.
RIPPLE_1818 = dict(PLAN_1818, window="rectangular", grid_mhz=9)
RIPPLE_900 = dict(PLAN_900, window="rectangular", grid_mhz=9)

# The idle output is read over the wider of the two bands.
ISOLATION_BAND_MHZ = (300, 3000)


# ------------------------------------------------------------------------------
#  Reading and resampling
# ------------------------------------------------------------------------------

def read_record(path):
    """Return time and value arrays from a wrdata file."""
    rows = read_numbers(path)
    for number, values in rows:
        if len(values) < 2:
            raise RecordError(f"{path}:{number}: {len(values)} column, not time and value")
    if len(rows) < 4:
        raise RecordError(f"{path}: {len(rows)} points, too few for a record")
    times = np.array([values[0] for _, values in rows])
    values = np.array([values[1] for _, values in rows])
    if np.any(np.diff(times) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return times, values


def resample(times, values, start=None):
    """Cubic resampling of the last whole record onto the 2048-point grid."""
    if start is None:
        start = times[-1] - RECORD_S
    grid = start + np.arange(POINTS) * (RECORD_S / POINTS)
    if start < times[0] or grid[-1] > times[-1]:
        raise RecordError(f"the data span {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns "
                          f"does not hold a {RECORD_S * 1e9:.3f} ns record")
    step = np.max(np.diff(times[(times >= start) & (times <= grid[-1])]))
    if step > RECORD_S / POINTS:
        raise RecordError(f"a time step of {step * 1e12:.1f} ps is coarser than the grid")
    index = np.clip(np.searchsorted(times, grid) - 1, 1, len(times) - 3)
    result = np.zeros(POINTS)
    for m in range(-1, 3):
        weight = np.ones(POINTS)
        for n in range(-1, 3):
            if n != m:
                weight *= (grid - times[index + n]) / (times[index + m] - times[index + n])
        result += weight * values[index + m]
    return result


# ------------------------------------------------------------------------------
#  Lines
# ------------------------------------------------------------------------------

def window_weights(window):
    """Weights of a periodic window over the record, and their mean."""
    if window == "rectangular":
        return np.ones(POINTS), 1.0
    if window == "hann":
        return 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(POINTS) / POINTS), 0.5
    raise ValueError(f"no window named {window}")


def amplitudes(samples, window="rectangular"):
    """Peak amplitude of every 9 MHz bin of a record, through a window."""
    if len(samples) != POINTS:
        raise RecordError(f"a record has {POINTS} points, not {len(samples)}")
    weights, mean = window_weights(window)
    spectrum = np.abs(np.fft.rfft(samples * weights)) * 2 / POINTS / mean
    spectrum[0] /= 2
    return spectrum


def record_lines(path, window="rectangular"):
    """Peak amplitude of every bin of the last whole record in a wrdata file."""
    times, values = read_record(path)
    return amplitudes(resample(times, values), window)


def bin_of(megahertz):
    position = megahertz * 1e6 / BIN_HZ
    index = int(round(position))
    if abs(position - index) > 1e-9:
        raise ValueError(f"{megahertz} MHz is not on the {BIN_HZ / 1e6:g} MHz grid")
    return index


def db(ratio):
    return 20 * math.log10(max(ratio, 1e-30))


def dbc(spectrum, megahertz, wanted=WANTED_MHZ):
    return db(spectrum[bin_of(megahertz)] / spectrum[bin_of(wanted)])


def worst_dbc(spectrum, lines, wanted=WANTED_MHZ):
    """Largest of several lines, relative to the wanted line."""
    return max(dbc(spectrum, line, wanted) for line in lines)


def band_bins(band, grid_mhz=9):
    """Bins of the band that lie on the plan's grid (every bin, or every other)."""
    step = bin_of(grid_mhz)
    low = math.ceil(band[0] * 1e6 / BIN_HZ / step - 1e-9) * step
    high = math.floor(band[1] * 1e6 / BIN_HZ / step + 1e-9) * step
    return range(low, high + 1, step)


def wanted_margin_db(spectrum, wanted=WANTED_MHZ, band=BAND_MHZ, grid_mhz=9):
    """Wanted line over the largest other line of the grid in the band."""
    index = bin_of(wanted)
    others = [spectrum[k] for k in band_bins(band, grid_mhz) if k != index]
    return db(spectrum[index] / max(others))


def isolation_db(spectrum, idle, wanted=WANTED_MHZ, grid_mhz=9):
    """Selected output's wanted line over the largest line of the idle output."""
    largest = max(idle[k] for k in band_bins(ISOLATION_BAND_MHZ, grid_mhz))
    return db(spectrum[bin_of(wanted)] / largest)


def power_dbm(amplitude, load=LOAD_OHM):
    return 10 * math.log10(max(amplitude, 1e-30) ** 2 / 2 / load / 1e-3)


def chain_figures(spectrum, plan=PLAN_1818):
    wanted = plan["wanted"]
    figures = {
        "wanted_margin_db": wanted_margin_db(spectrum, wanted, plan["band"], plan["grid_mhz"]),
        "pout_dbm": power_dbm(spectrum[bin_of(wanted)]),
    }
    for name, line in plan["lines"].items():
        figures[f"{name}_dbc"] = dbc(spectrum, line, wanted)
    return figures


def ripple_figures(spectrum, plan=RIPPLE_1818):
    return {
        "spur_dbc": worst_dbc(spectrum, plan["spurs"], plan["wanted"]),
        "ripple_wanted_margin_db": wanted_margin_db(spectrum, plan["wanted"], plan["band"], plan["grid_mhz"]),
    }


FIGURES = {
    "chain": (chain_figures, PLAN_1818),
    "ripple": (ripple_figures, RIPPLE_1818),
    "chain_900": (chain_figures, PLAN_900),
    "ripple_900": (ripple_figures, RIPPLE_900),
}


def main(argv):
    usage = f"usage: python3 -m potter_upmix.spectrum {{{'|'.join(FIGURES)}}} FILE [IDLE_FILE]"
    if len(argv) not in (3, 4) or argv[1] not in FIGURES:
        print(usage, file=sys.stderr)
        return 2
    figures, plan = FIGURES[argv[1]]
    try:
        spectrum = record_lines(in_run_folder(argv[2]), plan["window"])
        results = figures(spectrum, plan)
        if len(argv) == 4:
            idle = record_lines(in_run_folder(argv[3]), plan["window"])
            results["isolation_db"] = isolation_db(spectrum, idle, plan["wanted"], plan["grid_mhz"])
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
