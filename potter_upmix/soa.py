# ==============================================================================
#  soa.py  --  devices that the kit's voltage check flags in a transient
# ==============================================================================
"""Judge the kit's own 1.6 V check over the transient of signoff runs.

    python3 -m potter_upmix.soa RUN_FOLDER [RUN_FOLDER ...]

Each folder holds a run made with ``.param SWSOA=1``: its deck run.sp and its
log run.log. The model cards print ``Vds=... has exceeded Vds_max=1.6`` with
no time, and the operating-point iterations print such lines too, some of a
few volts and some absurd. The deck is therefore run again here with its
analysis replaced by ``op``, and as many lines as that run prints, and
MARGIN more, are skipped at the head of the transient's log. A device that
is flagged at least REPEATS times after that is over the bound in the
transient, because a real over-voltage is flagged at every time step.
"""

import collections
import os
import re
import subprocess
import sys

from potter_upmix.records import RecordError

MARGIN = 20
REPEATS = 10
FLAG = re.compile(r"^OSDI\(debug\) n\.(\S+?)\.nsg13_lv_[np]mos:?\s+PSP103VA:?\s+"
                  r"(V[a-z]{2})=(\S+) has exceeded V[a-z]{2}_max=(\S+)\s*$")
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)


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
    if len(CONTROL.findall(deck)) != 1:
        raise RecordError("the deck does not hold exactly one .control block")
    return CONTROL.sub(".control\nop\n.endc", deck)


def transient_flags(run_flags, op_count):
    """Flags counted per device after the operating point's share, with the
    largest plausible value of each."""
    counts = collections.Counter()
    largest = {}
    for device, pair, volts in run_flags[op_count + MARGIN:]:
        counts[device] += 1
        largest[device] = max(largest.get(device, 0.0), abs(volts))
    return {device: (count, largest[device]) for device, count in counts.items() if count >= REPEATS}


def op_count(folder):
    """Flags printed by the folder's deck with only an operating point."""
    deck_path = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck_path):
        raise RecordError(f"{deck_path}: no such file")
    with open(deck_path) as handle:
        deck = op_deck(handle.read())
    op_path = os.path.join(folder, "op.sp")
    with open(op_path, "w") as handle:
        handle.write(deck)
    # signoff keeps the kit's .spiceinit at OUT/spice beside OUT/spec/BENCH/CORNER
    init = os.path.normpath(os.path.join(folder, "..", "..", "..", "spice"))
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise RecordError(f"{init}: no .spiceinit, so the kit's models cannot load")
    environment = dict(os.environ, SPICE_USERINIT_DIR=init)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise RecordError(f"{op_path}: ngspice exited {result.returncode}")
    count = len(flags(result.stdout + result.stderr))
    if count == 0:
        raise RecordError(f"{op_path}: no flag at all, so SWSOA is not on")
    return count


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
    return count, len(run_flags), transient_flags(run_flags, count)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m potter_upmix.soa RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    failed = False
    for folder in argv[1:]:
        try:
            count, total, over = judge(folder)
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
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
