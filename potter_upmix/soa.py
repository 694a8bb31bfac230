# ==============================================================================
#  soa.py  --  devices that the kit's voltage check flags in a transient
# ==============================================================================
"""Judge the kit's own 1.6 V check over the transient of signoff runs, and
give the largest terminal-pair voltage of every block.

    python3 -m potter_upmix.soa RUN_FOLDER [RUN_FOLDER ...]

Each folder holds a run made with ``.param SWSOA=1``: its deck run.sp and its
log run.log. The model cards print ``Vds=... has exceeded Vds_max=1.6`` with
no time, and the operating-point iterations print such lines too, some of a
few volts and some absurd. The deck is therefore run again here with its
analysis replaced by ``op``, and as many lines as that run prints, and
MARGIN more, are skipped at the head of the transient's log. A device that
is flagged at least REPEATS times after that is over the bound in the
transient, because a real over-voltage is flagged at every time step.

The deck is then run once more with every node saved, and each lv MOS of the
top is found in the flattened netlist (the deck and its cells.spice), so the
largest voltage across any two of its terminals over the record is read per
block. That table is printed, and judges nothing.
"""

import collections
import os
import re
import subprocess
import sys

import numpy as np

from potter_upmix.netlist import joined
from potter_upmix.records import RecordError
from potter_upmix.terminals import device_pair_v

MARGIN = 20
REPEATS = 10
FLAG = re.compile(r"^OSDI\(debug\) n\.(\S+?)\.nsg13_lv_[np]mos:?\s+PSP103VA:?\s+"
                  r"(V[a-z]{2})=(\S+) has exceeded V[a-z]{2}_max=(\S+)\s*$")
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)
TRAN = re.compile(r"^tran\s.*$", re.IGNORECASE | re.MULTILINE)
OPTION = re.compile(r"^option\s.*$", re.IGNORECASE | re.MULTILINE)
SWSOA = re.compile(r"^\.param\s+SWSOA\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TOP = "xdut"


def flags(text):
    """(device, pair, volts) of every flag line, in order. A line that
    speaks of an exceeded bound but cannot be read fails."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if "has exceeded" not in line:
            continue
        match = FLAG.match(line)
        if not match:
            raise RecordError(f"line {number}: cannot read '{line.strip()}'")
        try:
            volts = float(match.group(3))
        except ValueError:
            raise RecordError(f"line {number}: '{match.group(3)}' is not a number") from None
        found.append((match.group(1), match.group(2), volts))
    return found


def op_deck(deck):
    """The deck with its control block replaced by one operating point."""
    return control_deck(deck, "op")


def saved_deck(deck):
    """The deck with its transient alone and every node saved to soa.raw. The
    control block's option lines (the integration method) stay before it."""
    block = CONTROL.findall(deck)
    transients = TRAN.findall(block[0]) if len(block) == 1 else []
    if len(transients) != 1:
        raise RecordError("the deck's control block does not hold exactly one tran")
    options = "".join(f"{line}\n" for line in OPTION.findall(block[0]))
    return control_deck(deck, f"{options}{transients[0]}\nwrite soa.raw")


# ------------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    kept = [raw.split(";", 1)[0].rstrip() for raw in text.splitlines()]
    return joined([line for line in kept if line.strip() and not line.lstrip().startswith("*")])


def instance(line):
    """Name, nodes and subcircuit of an X line."""
    fields = [field for field in line.split() if "=" not in field]
    return fields[0].lower(), [node.lower() for node in fields[1:-1]], fields[-1].lower()


def subcircuits(text):
    """Subcircuit name to (ports, instances), and the top level's instances."""
    found, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1].lower(), [port.lower() for port in words[2:] if "=" not in port], [])
            found.setdefault(current[0], current[1:])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (current[2] if current else top).append(instance(line))
    return found, top


def devices(text):
    """Every lv MOS under the top instance: (block, device, (d, g, s, b))."""
    found, top = subcircuits(text)
    tops = [entry for entry in top if entry[0] == TOP]
    if len(tops) != 1 or tops[0][2] not in found:
        raise RecordError(f"the deck does not instantiate its top as {TOP}")
    result = []

    def walk(subckt, nets, path, block):
        ports, instances = found[subckt]
        for name, nodes, child in instances:
            mapped = [nets.get(node, node if node == "0" else f"{path}.{node}") for node in nodes]
            if child in MOS:
                if len(mapped) != 4:
                    raise RecordError(f"{path}.{name}: {len(mapped)} terminals")
                result.append((block or "top", f"{path}.{name}", tuple(mapped)))
            elif child in found:
                child_ports = found[child][0]
                if len(child_ports) != len(mapped):
                    raise RecordError(f"{path}.{name}: {len(mapped)} nodes against {len(child_ports)} ports of {child}")
                walk(child, dict(zip(child_ports, mapped)), f"{path}.{name}", block or name)

    name, nodes, subckt = tops[0]
    if len(found[subckt][0]) != len(nodes):
        raise RecordError(f"{TOP}: {len(nodes)} nodes against {len(found[subckt][0])} ports")
    walk(subckt, dict(zip(found[subckt][0], nodes)), TOP, None)
    if not result:
        raise RecordError("no lv MOS under the top")
    return result


# ------------------------------------------------------------------------------
#  Waveforms
# ------------------------------------------------------------------------------

def read_raw(path):
    """Node voltages of an ngspice binary rawfile of real data, keyed by node."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError:
        raise RecordError(f"{path}: no such file") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise RecordError(f"{path}: not a binary rawfile")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RecordError(f"{path}: no variable or point count") from None
    if fields.get("Flags", "").strip() != "real":
        raise RecordError(f"{path}: the data is not real")
    names = [line.split()[1].lower() for line in header[header.index("Variables:") + 1:] if line.strip()]
    data = content[marker + len(b"Binary:\n"):]
    if len(names) != count or len(data) != 8 * count * points or points < 2:
        raise RecordError(f"{path}: {len(names)} names and {len(data)} bytes for {count} variables of {points} points")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    nodes = {name[2:-1]: values[:, column] for column, name in enumerate(names)
             if name.startswith("v(") and name.endswith(")")}
    nodes["0"] = np.zeros(points)
    return nodes


def block_maxima(nodes, mos):
    """Largest terminal-pair voltage of each block, with its device and pair."""
    maxima = {}
    for block, device, terminals in mos:
        value, pair = device_pair_v(nodes, device, terminals)
        if value > maxima.get(block, (-1.0,))[0]:
            maxima[block] = (value, device, pair)
    return maxima


def run_saved(folder, deck):
    """Run the deck with every node saved and return its rawfile's nodes."""
    with open(os.path.join(folder, "soa.sp"), "w") as handle:
        handle.write(saved_deck(deck))
    result = run_ngspice(folder, "soa.sp")
    if result.returncode != 0 or "No. of Data Rows" not in result.stdout:
        raise RecordError(f"{folder}/soa.sp: ngspice exited {result.returncode} or ran no transient")
    return read_raw(os.path.join(folder, "soa.raw"))




def control_deck(deck, body):
    """The deck with its control block replaced by body."""
    if len(CONTROL.findall(deck)) != 1:
        raise RecordError("the deck does not hold exactly one .control block")
    return CONTROL.sub(lambda match: f".control\n{body}\n.endc", deck)


def transient_flags(run_flags, op_count):
    """Flags counted per device after the operating point's share, with the
    largest plausible value of each."""
    counts = collections.Counter()
    largest = {}
    for device, pair, volts in run_flags[op_count + MARGIN:]:
        counts[device] += 1
        largest[device] = max(largest.get(device, 0.0), abs(volts))
    return {device: (count, largest[device]) for device, count in counts.items() if count >= REPEATS}


def run_ngspice(folder, deck):
    # signoff keeps the kit's .spiceinit at OUT/spice beside OUT/spec/BENCH/CORNER
    init = os.path.abspath(os.path.join(folder, "..", "..", "..", "spice"))
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise RecordError(f"{init}: no .spiceinit, so the kit's models cannot load")
    environment = dict(os.environ, SPICE_USERINIT_DIR=init)
    return subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=environment)


def op_count(folder):
    """Flags printed by the folder's deck with only an operating point."""
    deck_path = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck_path):
        raise RecordError(f"{deck_path}: no such file")
    with open(deck_path) as handle:
        deck = handle.read()
    settings = SWSOA.findall(deck)
    if not settings or float(settings[-1]) != 1:
        raise RecordError(f"{deck_path}: SWSOA is not set to 1 last, so the kit's check is off")
    deck = op_deck(deck)
    op_path = os.path.join(folder, "op.sp")
    with open(op_path, "w") as handle:
        handle.write(deck)
    result = run_ngspice(folder, "op.sp")
    if result.returncode != 0:
        raise RecordError(f"{op_path}: ngspice exited {result.returncode}")
    return len(flags(result.stdout + result.stderr))


def judge(folder):
    log_path = os.path.join(folder, "run.log")
    if not os.path.isfile(log_path):
        raise RecordError(f"{log_path}: no such file")
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    if "No. of Data Rows" not in text or "simulation(s) aborted" in text:
        raise RecordError(f"{log_path}: the transient did not run to its end")
    count = op_count(folder)
    run_flags = flags(text)
    if len(run_flags) < count:
        raise RecordError(f"{log_path}: {len(run_flags)} flags, fewer than the operating point's {count}")
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(folder, "cells.spice")) as handle:
        mos = devices(deck + "\n" + handle.read())
    maxima = block_maxima(run_saved(folder, deck), mos)
    return count, len(run_flags), transient_flags(run_flags, count), maxima


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m potter_upmix.soa RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    failed = False
    for folder in argv[1:]:
        try:
            count, total, over, maxima = judge(folder)
        except RecordError as error:
            print(f"soa: {folder}: {error}", file=sys.stderr)
            return 1
        print(f"{folder}: {total} flags, {count} from the operating point skipped with {MARGIN} more")
        for device, (times, volts) in sorted(over.items()):
            print(f"  {device}: flagged {times} times in the transient, up to {volts:.3f} V")
        if over:
            failed = True
        else:
            print("  no device flagged in the transient")
        print("  largest terminal-pair voltage of each block over the record:")
        for block, (volts, device, pair) in sorted(maxima.items(), key=lambda item: -item[1][0]):
            print(f"    {block:<16} {volts:6.3f} V  {device} {pair}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
