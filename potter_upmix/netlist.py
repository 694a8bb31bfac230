# ==============================================================================
#  netlist.py  --  parallel fingers of an extracted netlist merged
# ==============================================================================
"""Merge the parallel fingers of an extracted netlist into one device each.

    python3 -m potter_upmix.netlist EXTRACTED MERGED

Magic writes every finger of a common-centroid array as a device of its own,
which doubles the chain's simulation time. Fingers with the same drain,
gate, source, bulk, model and length become one device whose width, finger
count, junction areas and perimeters are the sums of theirs. A finger drawn
with drain and source the other way round has its areas swapped first.
Shorted dummies (drain, gate and source on one net) carry no current and
are left out. Every other line, the parasitic capacitors among them, is
kept as it is.
"""

import sys

from potter_upmix.records import RecordError

SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number with an optional scale letter (1.5u, 2.3p, 4)."""
    scale = UNITS.get(text[-1].lower(), None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise RecordError(f"cannot read the number '{text}'") from None


def joined(lines):
    """Lines with their '+' continuations joined."""
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line.rstrip())
    return result


def device(line):
    """Name, nodes, model and parameters of a four-terminal MOS subcircuit call, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or not fields[5].lower().endswith(("nmos", "pmos")):
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise RecordError(f"cannot read '{field}' in '{line}'")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise RecordError(f"no w or l in '{line}'")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """The netlist with parallel fingers merged and shorted dummies left out."""
    result, groups = [], {}
    for line in joined(lines):
        found = device(line)
        if found is None:
            result.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        if drain == gate == source:
            continue
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in SUMMED + ("l",)))
        key = (tuple(sorted((drain, source))), gate, bulk, model, number(parameters["l"]), others)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "l": parameters["l"], "others": others, "sums": dict.fromkeys(SUMMED, 0.0),
                           "given": set()}
            result.append(key)
        group = groups[key]
        flipped = (drain, source) != (group["nodes"][0], group["nodes"][2])
        for field in SUMMED:
            value = parameters.get(field)
            if value is None:
                value = "1" if field == "ng" else None
            if value is None:
                continue
            target = SWAPPED.get(field, field) if flipped else field
            group["sums"][target] += number(value)
            group["given"].add(target)
    merged = []
    for entry in result:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        sums = group["sums"]
        fields = [group["name"], *group["nodes"], group["model"], f"w={sums['w'] * 1e6:.6g}u",
                  f"l={group['l']}", f"ng={int(round(sums['ng']))}"]
        fields += [f"{field}={sums[field] * 1e12:.6g}p" if field in ("ad", "as") else f"{field}={sums[field] * 1e6:.6g}u"
                   for field in ("ad", "as", "pd", "ps") if field in group["given"]]
        fields += [f"{key}={value}" for key, value in group["others"]]
        merged.append(" ".join(fields))
    return merged


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m potter_upmix.netlist EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        merged = merge(lines)
    except (OSError, RecordError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    before = sum(device(line) is not None for line in joined(lines))
    after = sum(device(line) is not None for line in merged)
    if after == 0:
        print(f"netlist: {argv[1]} holds no MOS device", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: generated by potter_upmix/netlist.py from {argv[1]}, parallel fingers merged\n")
        handle.write("\n".join(merged) + "\n")
    print(f"netlist: {before} devices merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
