# ==============================================================================
#  lines.py  --  chosen lines at each stage of the chain
# ==============================================================================
"""Print chosen lines of one or more nodes, in dB below that node's wanted line.

    python3 -m potter_upmix.lines if_i if_q quad rf_out
    python3 -m potter_upmix.lines quad

Each name reads NAME.txt from the run folder, a ``wrdata`` record of that
node. The wanted line is 468 MHz at the IF and 1818 MHz after LO2.
"""

import sys

from potter_upmix.records import RecordError, in_run_folder
from potter_upmix.spectrum import amplitudes, bin_of, db, read_record, resample

IF_LINES_MHZ = {"lo1_less_2bb": 414, "lo1_plus_2bb": 486, "lo1_less_bb": 432,
                "lo1_less_3bb": 396, "lo1": 450, "twice_bb": 36, "twice_if": 936}
RF_LINES_MHZ = {"carrier_less_2bb": 1764, "carrier_plus_2bb": 1836, "lo2_leak": 1350,
                "carrier_less_3bb": 1746, "twice_lo2_less_if": 2232}
NODES = {"if_i": (468, IF_LINES_MHZ), "if_q": (468, IF_LINES_MHZ),
         "quad": (1818, RF_LINES_MHZ), "rf_out": (1818, RF_LINES_MHZ)}


def node_lines(spectrum, node):
    wanted, lines = NODES[node]
    reference = spectrum[bin_of(wanted)]
    return {f"{node}_{name}_dbc": db(spectrum[bin_of(line)] / reference) for name, line in lines.items()}


def main(argv):
    nodes = argv[1:]
    if not nodes or any(node not in NODES for node in nodes):
        print(f"usage: python3 -m potter_upmix.lines {{{'|'.join(NODES)}}} ...", file=sys.stderr)
        return 2
    for node in nodes:
        try:
            times, values = read_record(in_run_folder(f"{node}.txt"))
            figures = node_lines(amplitudes(resample(times, values)), node)
        except RecordError as error:
            print(f"lines: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
