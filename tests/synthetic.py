# ==============================================================================
#  synthetic.py  --  simulator-like records for the measurement tests
# ==============================================================================

import numpy as np

from potter_upmix import spectrum

SETTLE_S = 30e-9


def simulator_times(step=10e-12, seed=1):
    """Uneven time points near a 10 ps maximum step, as the transient gives."""
    generator = np.random.default_rng(seed)
    stop = SETTLE_S + spectrum.RECORD_S
    steps = step * (0.4 + 0.6 * generator.random(int(stop / step * 2)))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[: np.searchsorted(times, stop) + 1]


def write_record(path, times, values):
    with open(path, "w") as handle:
        for time, value in zip(times, values):
            handle.write(f" {time:.15e}  {value:.15e}\n")
    return str(path)
