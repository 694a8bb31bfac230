# ==============================================================================
#  detector.py  --  detector error after a one-point calibration
# ==============================================================================
"""Read the detector bench's levels and print the worst error in dB.

The bench prints one line ``detector_level POUT_DBM CURRENT_A`` per step,
where POUT_DBM is the output power measured at the selected output and
CURRENT_A the DC current read at ATEST. The step nearest -13 dBm calibrates
the detector's gain, and every other step is then read as power and compared.

error_db is the worst error over the locked range, -18 to -8 dBm. Steps that
run on to the wide range, -18 to -4 dBm, also give error_wide_db over every
step. Steps beyond the locked range that stop short of the wide one are an
error, not a narrower figure.

    python3 -m potter_upmix.detector run.log
"""

import math
import sys

from potter_upmix.records import RecordError, in_run_folder, read_numbers

CALIBRATION_DBM = -13.0
LOW_DBM = -18.0
HIGH_DBM = -8.0
STEPS = 11
WIDE_LOW_DBM = -18.0
WIDE_HIGH_DBM = -4.0
WIDE_STEPS = 15
TAG = "detector_level"


LevelError = RecordError


def read_levels(path):
    levels = []
    for number, values in read_numbers(path, TAG):
        if len(values) != 2:
            raise LevelError(f"{path}:{number}: {len(values)} values, not power and current")
        levels.append(tuple(values))
    return levels


def check_range(levels, low=LOW_DBM, high=HIGH_DBM, steps=STEPS):
    if len(levels) != steps:
        raise LevelError(f"{len(levels)} levels, not {steps}")
    powers = sorted(power for power, _ in levels)
    if powers[0] > low + 0.5 or powers[-1] < high - 0.5:
        raise LevelError(f"levels span {powers[0]:.2f} to {powers[-1]:.2f} dBm, "
                         f"not {low:g} to {high:g} dBm")
    for lower, upper in zip(powers, powers[1:]):
        if not 0.5 < upper - lower < 1.5:
            raise LevelError(f"levels {lower:.2f} and {upper:.2f} dBm are not 1 dB apart")


def errors_db(levels, low=LOW_DBM, high=HIGH_DBM, steps=STEPS):
    """Error of every level, read as power through the calibrated detector."""
    check_range(levels, low, high, steps)
    if any(current <= 0 for _, current in levels):
        raise LevelError("a detector current is not positive")
    calibration = min(levels, key=lambda level: abs(level[0] - CALIBRATION_DBM))
    power_cal, current_cal = calibration
    return [power_cal + 10 * math.log10(current / current_cal) - power
            for power, current in levels]


def locked_levels(levels):
    """The steps that fall on the locked range's grid."""
    return [level for level in levels if LOW_DBM - 0.5 < level[0] < HIGH_DBM + 0.5]


def figures(levels):
    """error_db, and error_wide_db where the steps cover the wide range."""
    results = {"error_db": max(abs(error) for error in errors_db(locked_levels(levels)))}
    if len(levels) > STEPS or len(locked_levels(levels)) != len(levels):
        wide = errors_db(levels, WIDE_LOW_DBM, WIDE_HIGH_DBM, WIDE_STEPS)
        results["error_wide_db"] = max(abs(error) for error in wide)
    return results


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m potter_upmix.detector FILE", file=sys.stderr)
        return 2
    path = in_run_folder(argv[1])
    try:
        results = figures(read_levels(path))
    except LevelError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
