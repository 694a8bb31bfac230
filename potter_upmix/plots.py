# ==============================================================================
#  plots.py  --  datasheet plots from one sign-off run
# ==============================================================================
"""Draw the datasheet's plots from one run folder.

    python3 -m potter_upmix.plots RUN_FOLDER LABEL OUTDIR [--mismatch SOURCE]

RUN_FOLDER is the spec folder of a signoff run (build/signoff/upmix/spec, or
X/spec after ``signoff sim ... --out X``), and LABEL names that run in the
title of every plot drawn from it. SOURCE is the folder made by ``make
mismatch`` (build/mismatch, the default) or the mismatch record
doc/mismatch.rst, and that plot names the commit of its own run. A plot
whose input is missing or unreadable is not drawn, and the script then
exits with 1.
"""

import argparse
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from potter_upmix import detector, spectrum
from potter_upmix.records import RecordError, read_numbers

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
GMSK_SPAN_HZ = 800e3
CHANNEL_HZ = 200e3
SIZE = (6, 3.2)
DPI = 100


# ------------------------------------------------------------------------------
#  Readers
# ------------------------------------------------------------------------------

def netlist_kind(folder):
    """'extracted core' when the bench simulated the drawn core's extraction."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file, so the netlist is unknown")
    with open(path) as handle:
        extracted = any(line.startswith("* upconverter, extracted") for line in handle)
    return "extracted core" if extracted else "schematic"


def record_spectrum(folder):
    """Lines of the chain's record, read as the chain's rows read them."""
    return spectrum.record_lines(os.path.join(folder, "rf_out.txt"), spectrum.PLAN_1818["window"])


def chain_runs(run, corner):
    """Chain figures of one corner: the nominal run, then every sample in order."""
    nominal = os.path.join(run, "chain", corner)
    if not os.path.isdir(nominal):
        raise RecordError(f"{nominal}: no such folder")
    samples = []
    for folder in glob.glob(os.path.join(run, "chain", f"{corner}_sample_*")):
        match = SAMPLE.match(os.path.basename(folder))
        if match and match["corner"] == corner:
            samples.append((int(match["sample"]), folder))
    runs = [(None, nominal)] + sorted(samples)
    return [(sample, spectrum.chain_figures(record_spectrum(folder))) for sample, folder in runs]


def mismatch_from_runs(folder):
    """Lower sideband of every sample of a ``make mismatch`` folder, and its commit."""
    chain = os.path.join(folder, "spec", "chain")
    if not os.path.isdir(chain):
        raise RecordError(f"{chain}: no such folder; run make mismatch first, "
                          "or draw from the record with MISMATCH=doc/mismatch.rst")
    log = folder.rstrip("/") + ".log"
    if not os.path.isfile(log):
        raise RecordError(f"{log}: no such file, so the run's commit is unknown")
    with open(log) as handle:
        commits = re.findall(r"^commit (.+)$", handle.read(), re.MULTILINE)
    if not commits:
        raise RecordError(f"{log}: no commit line")
    values = {}
    for name in sorted(os.listdir(chain)):
        match = SAMPLE.match(name)
        if match:
            figures = spectrum.chain_figures(record_spectrum(os.path.join(chain, name)))
            values.setdefault(match["corner"], []).append((int(match["sample"]), figures["lsb_dbc"]))
    if not values:
        raise RecordError(f"{chain}: no sample folders")
    return {corner: sorted(rows) for corner, rows in values.items()}, commits[0]


def mismatch_from_record(path):
    """Lower sideband of every sample in the mismatch record, which must hold them all."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    run = re.search(r"``(signoff sim [^`]*)`` on commit (\w+)", text)
    header = re.search(r"^\s*:header: (.*)$", text, re.MULTILINE)
    if not run or not header:
        raise RecordError(f"{path}: no run line or no sample table")
    command, commit = run.groups()
    corners = re.search(r"--corner (\S+)", command)
    count = re.search(r"--samples (\d+)", command)
    if not corners or not count:
        raise RecordError(f"{path}: the run line names no corners or sample count")
    columns = [name.strip() for name in header.group(1).split(",")]
    if "Every sample gave all its figures." not in text:
        raise RecordError(f"{path}: the record lists failed runs, so it does not hold every sample")
    values = {}
    for line in text[header.end():].splitlines():
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(columns):
            if line.strip():
                break
            continue
        try:
            row = dict(zip(columns, fields))
            values.setdefault(row["Corner"], []).append((int(row["Sample"]), float(row["lsb_dbc"])))
        except (KeyError, ValueError):
            raise RecordError(f"{path}: cannot read '{line.strip()}'") from None
    expected = list(range(1, int(count.group(1)) + 1))
    for corner in corners.group(1).split(","):
        found = sorted(sample for sample, _ in values.get(corner, []))
        if found != expected:
            raise RecordError(f"{path}: {corner} holds {len(found)} of samples 1 to {expected[-1]}")
    return {corner: sorted(rows) for corner, rows in values.items()}, commit


def detector_runs(run):
    """Detector levels at every corner; a missing corner is an error."""
    return {corner: detector.read_levels(os.path.join(run, "detector", corner, "run.log"))
            for corner in CORNERS}


def detector_errors(levels):
    """Error of every step, over the wide range where the steps cover it."""
    if len(levels) == detector.WIDE_STEPS:
        return detector.errors_db(levels, detector.WIDE_LOW_DBM, detector.WIDE_HIGH_DBM, detector.WIDE_STEPS)
    return detector.errors_db(levels)


def read_gmsk(path):
    """The model's GMSK spectrum as offset, wanted term and third-order term.

    Each row holds the offset in Hz and the two terms' power in dB, both
    relative to the wanted term's peak bin. The model bench heads the file
    with one comment line that names the columns.
    """
    with open(path) as handle:
        header = handle.readline().startswith("#")
    rows = read_numbers(path, skip=1 if header else 0)
    for number, values in rows:
        if len(values) != 3:
            raise RecordError(f"{path}:{number}: {len(values)} columns, not offset, wanted and third order")
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} rows, too few for a spectrum")
    table = np.array([values for _, values in rows])
    offsets = table[:, 0]
    if np.any(np.diff(offsets) <= 0):
        raise RecordError(f"{path}: offset does not increase")
    if offsets[0] > -GMSK_SPAN_HZ or offsets[-1] < GMSK_SPAN_HZ:
        raise RecordError(f"{path}: offsets span {offsets[0] / 1e3:g} to {offsets[-1] / 1e3:g} kHz, "
                          f"not +-{GMSK_SPAN_HZ / 1e3:g} kHz")
    return offsets, table[:, 1], table[:, 2]


# ------------------------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------------------------

def new_figure(columns=1):
    return plt.subplots(1, columns, figsize=SIZE, dpi=DPI)


def save(fig, axes_list, title, path):
    for axes in np.atleast_1d(axes_list):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def draw_spectrum(run, label, outdir):
    folder = os.path.join(run, "chain", "tt")
    # Every line of the chain is on the 18 MHz grid; the odd bins hold only
    # the window's spread of the lines beside them.
    lines = record_spectrum(folder)[::spectrum.bin_of(spectrum.PLAN_1818["grid_mhz"])]
    frequencies = np.arange(len(lines)) * spectrum.PLAN_1818["grid_mhz"]
    levels = [spectrum.power_dbm(amplitude) for amplitude in lines]
    fig, axes = new_figure()
    axes.vlines(frequencies, -120, levels, linewidth=0.8)
    axes.set_xlim(0, 3000)
    axes.set_ylim(-100, 10)
    axes.set_xlabel("Frequency (MHz)", fontsize=8)
    axes.set_ylabel("Power into 50 ohm (dBm)", fontsize=8)
    save(fig, axes, f"RF_OUT at tt, nominal, {netlist_kind(folder)}\n{label}",
         os.path.join(outdir, "chain_spectrum_tt.png"))


def draw_corners(run, label, outdir):
    runs = {corner: chain_runs(run, corner) for corner in CORNERS}
    fig, (power, sideband) = new_figure(2)
    for axes, name, limit in ((power, "pout_dbm", -8), (sideband, "lsb_dbc", -30)):
        for position, corner in enumerate(CORNERS):
            nominal = [figures[name] for sample, figures in runs[corner] if sample is None]
            samples = [figures[name] for sample, figures in runs[corner] if sample is not None]
            axes.plot([position] * len(samples), samples, "o", markersize=4, fillstyle="none", color="C1",
                      label="mismatch sample" if position == 0 else None)
            axes.plot([position], nominal, "s", markersize=5, color="C0", label="nominal" if position == 0 else None)
        axes.axhline(limit, color="grey", linestyle="--")
        axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    power.set_ylabel("Output at 1818 MHz (dBm)", fontsize=8)
    sideband.set_ylabel("Lower sideband (dBc)", fontsize=8)
    sideband.axhline(-40, color="grey", linestyle=":")
    power.legend(fontsize=7)
    kind = netlist_kind(os.path.join(run, "chain", "tt"))
    save(fig, (power, sideband), f"Output and lower sideband over the corners, {kind}\n{label}",
         os.path.join(outdir, "chain_corners.png"))


def draw_mismatch(source, outdir):
    if source.endswith(".rst"):
        values, commit = mismatch_from_record(source)
        origin = "as printed in the mismatch record"
    else:
        values, commit = mismatch_from_runs(source)
        origin = "computed from the sample records"
    fig, axes = new_figure()
    for corner, rows in sorted(values.items()):
        axes.plot([sample for sample, _ in rows], [value for _, value in rows], "o", markersize=4, label=corner)
    axes.axhline(-30, color="grey", linestyle="--")
    axes.axhline(-40, color="grey", linestyle=":")
    axes.set_xlabel("Mismatch sample", fontsize=8)
    axes.set_ylabel("Lower sideband (dBc)", fontsize=8)
    axes.legend(fontsize=7)
    samples = max(len(rows) for rows in values.values())
    save(fig, axes, f"Lower sideband, {samples}-seed mismatch run of commit {commit}, extracted core\n"
         f"{origin}", os.path.join(outdir, "mismatch_lsb.png"))


def draw_detector(run, label, outdir):
    runs = detector_runs(run)
    fig, (transfer, error) = new_figure(2)
    for corner, levels in runs.items():
        powers = [power for power, _ in levels]
        transfer.semilogy(powers, [current * 1e6 for _, current in levels], marker="o", markersize=3, label=corner)
        error.plot(powers, detector_errors(levels), marker="o", markersize=3, label=corner)
    for limit in (-1, 1):
        error.axhline(limit, color="grey", linestyle="--")
    transfer.set_xlabel("Power at RF_OUT (dBm)", fontsize=8)
    transfer.set_ylabel("DET current at ATEST (uA)", fontsize=8)
    error.set_xlabel("Power at RF_OUT (dBm)", fontsize=8)
    error.set_ylabel("Error after calibration (dB)", fontsize=8)
    transfer.legend(fontsize=7)
    kind = netlist_kind(os.path.join(run, "detector", "tt"))
    save(fig, (transfer, error), f"Detector, calibrated at -13 dBm at each corner, {kind}\n{label}",
         os.path.join(outdir, "detector_error.png"))


def draw_gmsk(run, label, outdir):
    path = os.path.join(run, "model", "tt", "gmsk_spectrum.txt")
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file; the model bench writes it with its GMSK run")
    offsets, wanted, third = read_gmsk(path)
    fig, axes = new_figure()
    for centre in (-CHANNEL_HZ, CHANNEL_HZ):
        axes.axvspan((centre - CHANNEL_HZ / 2) / 1e3, (centre + CHANNEL_HZ / 2) / 1e3, color="grey", alpha=0.2)
    axes.plot(offsets / 1e3, wanted, label="wanted term")
    axes.plot(offsets / 1e3, third, label="third-order term")
    axes.set_xlim(-GMSK_SPAN_HZ / 1e3, GMSK_SPAN_HZ / 1e3)
    axes.set_xlabel("Frequency offset (kHz)", fontsize=8)
    axes.set_ylabel("Power (dB, wanted peak = 0)", fontsize=8)
    axes.legend(fontsize=7)
    save(fig, axes, f"GMSK output spectrum at tt, adjacent channels shaded, model\n{label}",
         os.path.join(outdir, "gmsk_spectrum.png"))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m potter_upmix.plots")
    parser.add_argument("run")
    parser.add_argument("label")
    parser.add_argument("outdir")
    parser.add_argument("--mismatch", default="build/mismatch")
    arguments = parser.parse_args(argv[1:])
    if not os.path.isdir(arguments.run):
        print(f"plots: {arguments.run}: no such run folder", file=sys.stderr)
        return 1
    os.makedirs(arguments.outdir, exist_ok=True)

    plots = [
        lambda: draw_spectrum(arguments.run, arguments.label, arguments.outdir),
        lambda: draw_corners(arguments.run, arguments.label, arguments.outdir),
        lambda: draw_mismatch(arguments.mismatch, arguments.outdir),
        lambda: draw_detector(arguments.run, arguments.label, arguments.outdir),
        lambda: draw_gmsk(arguments.run, arguments.label, arguments.outdir),
    ]
    failed = 0
    for plot in plots:
        try:
            plot()
        except RecordError as error:
            print(f"plots: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
