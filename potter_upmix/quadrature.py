# ==============================================================================
#  quadrature.py  --  IF sideband of the first stage's X and Y
# ==============================================================================
"""Read the IF records X and Y of the core bench and print its sideband.

X and Y are resampled onto the 2048-point grid of the spectrum measurement,
and X + jY is transformed as one complex record. The wanted IF is the line
at +468 MHz; the figure is the largest of the lines at -468, +432 and
-432 MHz against it.

    python3 -m potter_upmix.quadrature x.txt y.txt
"""

import sys

import numpy as np

from potter_upmix import spectrum
from potter_upmix.records import RecordError, in_run_folder

WANTED_MHZ = 468
UNWANTED_MHZ = (-468, 432, -432)


def complex_lines(x_samples, y_samples):
    """Amplitude of every 9 MHz bin of X + jY, negative bins at the end."""
    if len(x_samples) != spectrum.POINTS or len(y_samples) != spectrum.POINTS:
        raise RecordError(f"a record has {spectrum.POINTS} points")
    return np.abs(np.fft.fft(np.asarray(x_samples) + 1j * np.asarray(y_samples))) / spectrum.POINTS


def line(lines, megahertz):
    return lines[spectrum.bin_of(megahertz) % spectrum.POINTS]


def sideband_dbc(lines):
    wanted = line(lines, WANTED_MHZ)
    return max(spectrum.db(line(lines, other) / wanted) for other in UNWANTED_MHZ)


def read_pair(x_path, y_path):
    """X and Y on one grid; both records must end at the same time."""
    x_times, x_values = spectrum.read_record(x_path)
    y_times, y_values = spectrum.read_record(y_path)
    if abs(x_times[-1] - y_times[-1]) > 1e-15:
        raise RecordError(f"{x_path} and {y_path} end at different times")
    start = x_times[-1] - spectrum.RECORD_S
    return spectrum.resample(x_times, x_values, start), spectrum.resample(y_times, y_values, start)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m potter_upmix.quadrature X_FILE Y_FILE", file=sys.stderr)
        return 2
    try:
        x_samples, y_samples = read_pair(in_run_folder(argv[1]), in_run_folder(argv[2]))
        lines = complex_lines(x_samples, y_samples)
    except RecordError as error:
        print(f"quadrature: {error}", file=sys.stderr)
        return 1
    print(f"if_sideband_dbc = {sideband_dbc(lines):.3f}")
    print(f"if_wanted_mv = {line(lines, WANTED_MHZ) * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
