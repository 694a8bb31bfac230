# ==============================================================================
#  model_bench.py  --  block runs, model figures and the agreement check
# ==============================================================================
"""The model bench: signoff runs it once per corner and sample.

    python3 -m potter_upmix.model_bench

It writes one deck per block run into $SIGNOFF_DIR, each made of
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, its source knobs and a deck of benches/,
runs them in ngspice, and prints the model's figures. A mismatch sample
($SIGNOFF_SEED set) also runs the chain deck and prints the model's error on
the lower sideband against it.
"""

import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

from potter_upmix import gmsk, spectrum
from potter_upmix.model import LO2_MHZ, BlockRun, Model, ModelError
from potter_upmix.records import RecordError

# Offsetting LO2 by five bins moves the three paths onto the lower sideband
# clear of each other, of the carrier and of the LO1 +- 2 BB lines that
# mismatch raises (an offset of three bins put LO1 + 2 BB on both paths).
LO2_OFFSET_MHZ = 45
RIPPLE_V = 0.005

# signoff counts this bench as one core. Its four block runs go at once, so
# that the planted fault's model run, the last job of CI, takes about one
# block run and not two (one thread per ngspice run all the same).
WORKERS = 4

FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such variable",
                   re.IGNORECASE | re.MULTILINE)

RECORDS = {"x": "x.txt", "y": "y.txt", "ef": "ef.txt", "rf": "rf.txt",
           "bbi": "bbi.txt", "bbq": "bbq.txt", "vdd": "vdd.txt"}


def standard_levels(root):
    """Baseband and LO levels of the chain deck, so that both stay the same."""
    levels = {}
    with open(os.path.join(root, "benches", "chain.sp")) as handle:
        for line in handle:
            match = re.match(r"\.param\s+(bb_amplitude|lo_amplitude)\s*=\s*([0-9.eE+-]+)\s*$", line)
            if match:
                levels[match.group(1)] = float(match.group(2))
    if set(levels) != {"bb_amplitude", "lo_amplitude"}:
        raise ModelError("benches/chain.sp does not set bb_amplitude and lo_amplitude")
    return levels["bb_amplitude"], levels["lo_amplitude"]


def block_runs(root, seeded):
    baseband, lo = standard_levels(root)
    standard = {"lo_amplitude": lo, "lo2i_amplitude": lo, "lo2q_amplitude": lo, "ripple_amplitude": 0, "band_select": 0,
                "bbi_amplitude": baseband, "bbq_amplitude": baseband, "lo2_frequency": LO2_MHZ * 1e6}
    knobs = {
        "upper":  {"lo2_frequency": (LO2_MHZ + LO2_OFFSET_MHZ) * 1e6},
        "lower":  {"lo2_frequency": (LO2_MHZ - LO2_OFFSET_MHZ) * 1e6},
        "mirror": {"bbq_amplitude": -baseband},
        "half":   {"bbi_amplitude": baseband / 2, "bbq_amplitude": baseband / 2, "ripple_amplitude": RIPPLE_V},
    }
    decks = {name: ("benches/model_block.sp", {**standard, **change}) for name, change in knobs.items()}
    decks["noise"] = ("benches/noise.sp", {})
    if seeded:
        decks["chain"] = ("benches/chain.sp", {})
    return decks


# ------------------------------------------------------------------------------
#  Decks and ngspice
# ------------------------------------------------------------------------------

def write_deck(root, folder, deck, knobs, header, netlist):
    with open(os.path.join(root, deck)) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value:.9g}" for name, value in knobs.items()]
    lines += [line.replace("$ROOT", root) for line in body]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(folder, root):
    environment = dict(os.environ, OMP_NUM_THREADS="1", ROOT=root)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if result.returncode != 0 or FATAL.search(text):
        raise ModelError(f"ngspice failed in {folder} (exit {result.returncode}); see run.log")
    return text


def read_block(folder, lo2_mhz):
    records, ends = {}, []
    for node, name in RECORDS.items():
        times, values = spectrum.read_record(os.path.join(folder, name))
        records[node] = (times, values)
        ends.append(times[-1])
    if max(ends) - min(ends) > 1e-15:
        raise ModelError(f"the records of {folder} end at different times")
    start = ends[0] - spectrum.RECORD_S
    samples = {node: spectrum.resample(times, values, start) for node, (times, values) in records.items()}
    return BlockRun(samples, start, lo2_mhz)


def printed(text, name):
    """The one value that a deck echoed as 'name = number'."""
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ModelError(f"the noise deck printed {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise ModelError(f"the noise deck printed {name} = {values[0]}")
    return value


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def write_gmsk_spectrum(path, rate, linear, third, span_hz=1e6):
    frequencies, wanted = gmsk.power_spectrum(linear, rate)
    _, unwanted = gmsk.power_spectrum(third, rate)
    peak = wanted.max()
    keep = np.abs(frequencies) <= span_hz
    with open(path, "w") as handle:
        handle.write("# offset_hz wanted_db third_db, against the wanted term's peak bin\n")
        for frequency, a, b in zip(frequencies[keep], wanted[keep], unwanted[keep]):
            handle.write(f"{frequency:.1f} {10 * np.log10(max(a / peak, 1e-30)):.3f} "
                         f"{10 * np.log10(max(b / peak, 1e-30)):.3f}\n")


def run(root, directory, header, netlist, seeded):
    decks = block_runs(root, seeded)
    folders = {}
    for name, (deck, knobs) in decks.items():
        folders[name] = os.path.join(directory, name)
        write_deck(root, folders[name], deck, knobs, header, netlist)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = dict(zip(folders, pool.map(simulate, folders.values(), [root] * len(folders))))

    lo2 = {"upper": LO2_MHZ + LO2_OFFSET_MHZ, "lower": LO2_MHZ - LO2_OFFSET_MHZ, "mirror": LO2_MHZ, "half": LO2_MHZ}
    blocks = {name: read_block(folders[name], megahertz) for name, megahertz in lo2.items()}
    model = Model(blocks["upper"], blocks["lower"], blocks["mirror"], blocks["half"], RIPPLE_V)
    figures = model.figures()

    rate, linear, third = model.gmsk()
    figures["im3_adjacent_dbc"] = gmsk.adjacent_dbc(linear, third, rate)
    write_gmsk_spectrum(os.path.join(directory, "gmsk_spectrum.txt"), rate, linear, third)

    floor = printed(logs["noise"], "noise_floor_dbm_hz")
    figures["noise_floor_dbm_hz"] = floor
    figures["noise_floor_dbc_hz"] = floor - figures["pout_dbm"]

    if seeded:
        # The block runs with LO2 moved by 45 MHz put lines on neighbouring
        # 9 MHz bins, so the model reads every record through the rectangular
        # window, and the chain's record is read the same way here. The
        # chain's own rows read it through the Hann window.
        lines = spectrum.record_lines(os.path.join(folders["chain"], "rf_out.txt"), "rectangular")
        figures["chain_lsb_dbc"] = spectrum.dbc(lines, spectrum.LINES_MHZ["lsb"])
        figures["sideband_error_db"] = abs(figures["lsb_dbc"] - figures["chain_lsb_dbc"])
    return figures


def main():
    try:
        environment = {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR")}
    except KeyError as missing:
        print(f"model_bench: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    seeded = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        figures = run(os.getcwd(), environment["DIR"], environment["HEADER"], environment["NETLIST"], seeded)
    except (ModelError, RecordError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model_bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
