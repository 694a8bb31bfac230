# ==============================================================================
#  detector.py  --  detector error after a one-point calibration
# ==============================================================================
"""Read the detector bench's levels and print the worst error in dB.

The bench prints one line ``detector_level POUT_DBM CURRENT_A`` per step,
where POUT_DBM is the output power measured at RF_OUT and CURRENT_A the DC
current read at ATEST. The step nearest -13 dBm calibrates the detector's
gain; every other step is then read as power and compared.

    python3 -m potter_upmix.detector run.log
"""

import math
import sys

from potter_upmix.records import RecordError, in_run_folder, read_numbers

CALIBRATION_DBM = -13.0
LOW_DBM = -18.0
HIGH_DBM = -8.0
STEPS = 11
TAG = "detector_level"


LevelError = RecordError


def read_levels(path):
    levels = []
    for number, values in read_numbers(path, TAG):
        if len(values) != 2:
            raise LevelError(f"{path}:{number}: {len(values)} values, not power and current")
        levels.append(tuple(values))
    return levels


def check_range(levels):
    if len(levels) != STEPS:
        raise LevelError(f"{len(levels)} levels, not {STEPS}")
    powers = sorted(power for power, _ in levels)
    if powers[0] > LOW_DBM + 0.5 or powers[-1] < HIGH_DBM - 0.5:
        raise LevelError(f"levels span {powers[0]:.2f} to {powers[-1]:.2f} dBm, "
                         f"not {LOW_DBM:g} to {HIGH_DBM:g} dBm")
    for low, high in zip(powers, powers[1:]):
        if not 0.5 < high - low < 1.5:
            raise LevelError(f"levels {low:.2f} and {high:.2f} dBm are not 1 dB apart")


def errors_db(levels):
    """Error of every level, read as power through the calibrated detector."""
    check_range(levels)
    if any(current <= 0 for _, current in levels):
        raise LevelError("a detector current is not positive")
    calibration = min(levels, key=lambda level: abs(level[0] - CALIBRATION_DBM))
    power_cal, current_cal = calibration
    return [power_cal + 10 * math.log10(current / current_cal) - power
            for power, current in levels]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m potter_upmix.detector FILE", file=sys.stderr)
        return 2
    path = in_run_folder(argv[1])
    try:
        errors = errors_db(read_levels(path))
    except LevelError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    print(f"error_db = {max(abs(error) for error in errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
