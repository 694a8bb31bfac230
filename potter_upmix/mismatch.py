# ==============================================================================
#  mismatch.py  --  per-sample chain figures of a long mismatch run
# ==============================================================================
"""Collect the chain figures of every mismatch sample into one record.

    python3 -m potter_upmix.mismatch RUN_FOLDER SIM_OUTPUT STATUS RECORD [BENCH [PREVIOUS]]

RUN_FOLDER is the --out folder of a ``signoff sim`` run of BENCH (chain or
chain_900, chain by default) with samples, SIM_OUTPUT what that command printed after a ``commit`` line and
a ``$`` line with the command, STATUS its exit code. PREVIOUS, an earlier
record of the same bench, is compared with the new one sample by sample.
Each sample's run folder holds run.log (the deck's own lines) and post.log
(the spectrum's lines), both of ``name = number`` lines. A sample whose
figures cannot be read is listed as a failed run; it is never dropped.
"""

import os
import re
import sys

from potter_upmix.records import RecordError

FIGURES = {
    "chain": ["pout_dbm", "lsb_dbc", "image_dbc", "carrier_dbc", "lo2_leak_dbc"],
    "chain_900": ["pout_dbm", "lsb_dbc", "usb_dbc", "carrier_dbc", "lo2_leak_dbc"],
}
TITLES = {"chain": "the chain", "chain_900": "the 882 MHz chain"}
FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------

def read_figures(folder):
    """Every ``name = number`` line of a run's logs."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise RecordError(f"{path}: no such file")
        with open(path) as handle:
            for line in handle:
                match = LINE.match(line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise RecordError(f"{path}: cannot read '{line.strip()}'") from None
    return figures


def collect(bench_folder, names=FIGURES["chain"]):
    """Rows of (corner, sample, figures or None, error) for every sample folder."""
    if not os.path.isdir(bench_folder):
        raise RecordError(f"{bench_folder}: no such folder")
    rows = []
    for name in os.listdir(bench_folder):
        match = FOLDER.match(name)
        if not match:
            continue
        try:
            figures = read_figures(os.path.join(bench_folder, name))
            missing = [figure for figure in names if figure not in figures]
            if missing:
                raise RecordError(f"{name}: no {', '.join(missing)}")
            rows.append((match["corner"], int(match["sample"]), figures, ""))
        except RecordError as error:
            rows.append((match["corner"], int(match["sample"]), None, str(error)))
    if not rows:
        raise RecordError(f"{bench_folder}: no sample folders")
    return sorted(rows, key=lambda row: (row[0], row[1]))


# ------------------------------------------------------------------------------
#  Record
# ------------------------------------------------------------------------------

def read_record(text):
    """Header names and {(corner, sample): {name: value}} of a record's table."""
    lines = text.splitlines()
    try:
        start = lines.index(".. csv-table::")
    except ValueError:
        raise RecordError("the record holds no table") from None
    if start + 1 >= len(lines) or not lines[start + 1].strip().startswith(":header:"):
        raise RecordError("the record's table has no header")
    names = [name.strip() for name in lines[start + 1].split(":header:", 1)[1].split(",")]
    if names[:2] != ["Corner", "Sample"]:
        raise RecordError("the record's table does not start with Corner and Sample")
    samples = {}
    for line in lines[start + 2:]:
        if not line.strip():
            continue
        if not line.startswith("   "):
            break
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(names):
            raise RecordError(f"cannot read the record's row '{line.strip()}'")
        try:
            samples[(fields[0], int(fields[1]))] = dict(zip(names[2:], map(float, fields[2:])))
        except ValueError:
            raise RecordError(f"cannot read the record's row '{line.strip()}'") from None
    if not samples:
        raise RecordError("the record's table is empty")
    return names[2:], samples


def comparison(rows, previous, source, names):
    """Lines of a section that gives every figure's move from an earlier record."""
    old_names, old = previous
    names = [name for name in names if name in old_names]
    if not names:
        raise RecordError(f"{source} shares no figure with this record")
    moves = []
    for corner, sample, figures, _ in rows:
        if figures is not None and (corner, sample) in old:
            moves.append((corner, sample, [figures[name] - old[(corner, sample)][name] for name in names]))
    unmatched = len(old) - len(moves)
    lines = ["", "5. Against an earlier record", "============================", "",
             f"The table gives each figure of this record less that of the same sample in {source}.",
             f"{len(moves)} samples are in both records and {unmatched} of the earlier ones are not compared.", "",
             ".. csv-table::", "   :header: " + ", ".join(["Corner", "Sample"] + names), ""]
    lines += ["   " + ", ".join([corner, str(sample)] + [f"{move:+.2f}" for move in values])
              for corner, sample, values in moves]
    lines += ["", "The largest moves and the worst sample of each figure in both records are below.", "",
              ".. csv-table::", "   :header: Figure, Largest move, Worst before, Worst now", ""]
    for column, name in enumerate(names):
        largest = max((values[column] for _, _, values in moves), key=abs, default=float("nan"))
        pick = min if name.startswith("pout") else max
        before = pick(old[key][name] for key in old)
        now = pick(figures[name] for _, _, figures, _ in rows if figures is not None)
        lines.append(f"   {name}, {largest:+.2f}, {before:.2f}, {now:.2f}")
    return lines


def record(rows, verdicts, status, command, commit, bench="chain", previous=None, source=None):
    names = FIGURES[bench]
    title = f"potter-upmix mismatch record of {TITLES[bench]}"
    lines = ["=" * len(title), title, "=" * len(title), "",
             "1. Run", "======", "",
             "This file is generated by ``make mismatch`` (potter_upmix/mismatch.py) and",
             f"holds the {bench} bench's figures for every fixed-seed mismatch sample, read",
             "from each sample's run logs. The figures are from the netlist that the",
             "bench simulates (the drawn core extracted, every other block on its",
             "schematic).", "",
             f"The run was ``{command}`` on {commit}, and the command exited",
             f"with status {status}.", "",
             "2. Verdicts", "===========", "",
             "The sign-off command printed these lines for the rows over the same",
             "samples.", "", "::", ""]
    lines += [f"   {verdict}" for verdict in verdicts] or ["   (no row lines were printed)"]
    failed = [row for row in rows if row[2] is None]
    lines += ["", "3. Failed runs", "==============", ""]
    if failed:
        lines += ["These samples gave no figures, so they are missing from the table.", ""]
        lines += [f"- {corner} sample {sample}: {error}" for corner, sample, _, error in failed]
    else:
        lines += ["Every sample gave all its figures."]
    header = ["Corner", "Sample"] + names
    lines += ["", "4. Samples", "==========", "",
              "The table gives the figures of each sample.", "",
              ".. csv-table::", "   :header: " + ", ".join(header), ""]
    for corner, sample, figures, _ in rows:
        if figures is not None:
            lines.append("   " + ", ".join([corner, str(sample)] + [f"{figures[name]:.2f}" for name in names]))
    if previous is not None:
        lines += comparison(rows, previous, source, names)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (5, 6, 7) or (len(argv) >= 6 and argv[5] not in FIGURES):
        print(f"usage: python3 -m potter_upmix.mismatch RUN_FOLDER SIM_OUTPUT STATUS RECORD [{'|'.join(FIGURES)} [PREVIOUS]]",
              file=sys.stderr)
        return 2
    folder, output, status, target = argv[1:5]
    bench = argv[5] if len(argv) >= 6 else "chain"
    previous = source = None
    try:
        if len(argv) == 7:
            source = argv[6]
            if not os.path.isfile(source):
                raise RecordError(f"{source}: no such file")
            with open(source) as handle:
                text = handle.read()
            previous = read_record(text)
            commits = re.findall(r"on commit (\w+)", text)
            source = f"the record of commit {commits[0]}" if commits else source
        rows = collect(os.path.join(folder, "spec", bench), FIGURES[bench])
        if not os.path.isfile(output):
            raise RecordError(f"{output}: no such file")
        with open(output) as handle:
            printed = handle.read().splitlines()
    except RecordError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    verdicts = [line for line in printed if line.startswith("row ")]
    commands = [line[2:] for line in printed if line.startswith("$ ")]
    command = commands[0] if commands else "signoff sim (command line not recorded)"
    commits = [line[len("commit "):] for line in printed if line.startswith("commit ")]
    commit = f"commit {commits[0]}" if commits else "a commit that was not recorded"
    with open(target, "w") as handle:
        handle.write(record(rows, verdicts, status, command, commit, bench, previous, source))
    failed = sum(row[2] is None for row in rows)
    print(f"mismatch: {len(rows)} samples, {failed} failed runs, record in {target}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
