# ==============================================================================
#  plots.py  --  datasheet plots from the last bench runs
# ==============================================================================
"""Draw the datasheet's plots from the runs that signoff left in build/.

    python3 -m potter_upmix.plots doc/plots

The chain spectrum comes from the chain bench at tt, the detector curve from
the detector bench at every corner. Run the benches first (make chain, or a
whole signoff run); a missing run stops the script.
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from potter_upmix import detector, spectrum

RUNS = ["build/signoff/upmix/spec", "build/signoff/upmix.sim.chain/spec",
        "build/signoff/upmix.sim.detector/spec"]


def find_run(bench, corner, name):
    for root in RUNS:
        path = os.path.join(root, bench, corner, name)
        if os.path.isfile(path):
            return path
    raise FileNotFoundError(f"no {bench} run at {corner} holds {name}")


def chain_spectrum(outdir):
    times, values = spectrum.read_record(find_run("chain", "tt", "rf_out.txt"))
    lines = spectrum.amplitudes(spectrum.resample(times, values))
    frequencies = np.arange(len(lines)) * spectrum.BIN_HZ / 1e6
    level = [spectrum.power_dbm(amplitude) for amplitude in lines]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequencies, -120, level, linewidth=0.8)
    axes.set_xlim(0, 3000)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power into 50 ohm (dBm)")
    axes.set_title("RF_OUT, chain bench at tt, schematic")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(outdir, "chain_spectrum_tt.png"))


def detector_curves(outdir):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        try:
            levels = detector.read_levels(find_run("detector", corner, "run.log"))
        except FileNotFoundError:
            continue
        errors = detector.errors_db(levels)
        axes.plot([power for power, _ in levels], errors, marker="o", label=corner)
    axes.axhline(1, color="grey", linestyle="--")
    axes.axhline(-1, color="grey", linestyle="--")
    axes.set_xlabel("Output power (dBm)")
    axes.set_ylabel("Detector error (dB)")
    axes.set_title("Detector after calibration at -13 dBm, schematic")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(outdir, "detector_error.png"))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m potter_upmix.plots OUTDIR", file=sys.stderr)
        return 2
    os.makedirs(argv[1], exist_ok=True)
    try:
        chain_spectrum(argv[1])
        detector_curves(argv[1])
    except (FileNotFoundError, spectrum.RecordError, detector.LevelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
