# ==============================================================================
#  terminals.py  --  largest terminal-pair voltage of the output devices
# ==============================================================================
"""Print the largest voltage across any terminal pair of the output stages'
devices and of both modulators' quads over a chain record.

    python3 -m potter_upmix.terminals terminals.txt

The file is ngspice ``wrdata`` output written with ``wr_vecnames`` and
``wr_singlescale``, one column a node voltage, named as ngspice names them
(``v(xdut.e9)``). The kit's lv MOS bound every pair at 1.6 V.
"""

import itertools
import sys

import numpy as np

from potter_upmix.records import RecordError, in_run_folder, read_named

# drain, gate, source, bulk
OUTPUT_STAGES = {
    "buffer.XMD": ("xdut.ib_buf", "xdut.ib_buf", "vss", "vss"),
    "buffer.XM1": ("xdut.xbuffer.drain", "xdut.buf_in", "vss", "vss"),
    "buffer.XMT1": ("xdut.xbuffer.tail", "xdut.ib_buf", "vss", "vss"),
    "buffer.XMT2": ("xdut.it_buf", "xdut.xbuffer.vcas", "xdut.xbuffer.tail", "vss"),
    "buffer.XMA": ("xdut.xbuffer.vcas", "xdut.xbuffer.tail", "vss", "vss"),
    "buffer_900.XMD": ("xdut.ib_buf9", "xdut.ib_buf9", "vss", "vss"),
    "buffer_900.XM1": ("xdut.xbuffer_900.drain", "xdut.buf9_in", "vss", "vss"),
    "buffer_900.XMT1": ("xdut.xbuffer_900.tail", "xdut.ib_buf9", "vss", "vss"),
    "buffer_900.XMT2": ("xdut.it_buf", "xdut.xbuffer_900.vcas", "xdut.xbuffer_900.tail", "vss"),
    "buffer_900.XMA": ("xdut.xbuffer_900.vcas", "xdut.xbuffer_900.tail", "xdut.xbuffer_900.source", "vss"),
    "buffer_900.XMS": ("xdut.xbuffer_900.source", "xdut.ib_buf9", "vss", "vss"),
}


def quads(mixer, e, f):
    """The eight switches of one ssb_mixer instance."""
    gate = {name: f"xdut.{mixer}.{name}" for name in ("gip", "gin", "gqp", "gqn")}
    wiring = (("XM1", e, "gip", "si_p"), ("XM2", f, "gin", "si_p"),
              ("XM3", f, "gip", "si_n"), ("XM4", e, "gin", "si_n"),
              ("XM5", f, "gqp", "sq_p"), ("XM6", e, "gqn", "sq_p"),
              ("XM7", e, "gqp", "sq_n"), ("XM8", f, "gqn", "sq_n"))
    return {f"{mixer}.{device}": (f"xdut.{drain}", gate[g], f"xdut.{source}", "vss")
            for device, drain, g, source in wiring}


QUADS = {**quads("xssb_mixer", "e", "f"), **quads("xssb_mixer_900", "e9", "f9")}


def read_nodes(path):
    """A dict of node voltages keyed by node name, without the v( )."""
    header, data = read_named(path)
    nodes = {}
    for column, name in enumerate(header[1:], 1):
        if not (name.startswith("v(") and name.endswith(")")):
            raise RecordError(f"{path}: '{name}' is not a node voltage")
        nodes[name[2:-1].lower()] = data[:, column]
    return nodes


def device_pair_v(nodes, device, terminals):
    """Largest absolute voltage across two terminals of one device, and the pair."""
    missing = [node for node in terminals if node not in nodes]
    if missing:
        raise RecordError(f"{device}: node {missing[0]} is not in the record")
    largest = (-1.0, None)
    for (one, a), (two, b) in itertools.combinations(zip("dgsb", terminals), 2):
        if a != b:
            value = float(np.max(np.abs(nodes[a] - nodes[b])))
            if value > largest[0]:
                largest = (value, f"v{one}{two}")
    return largest


def largest_pair_v(nodes, devices):
    """Largest absolute voltage across any two terminals of any device, and where."""
    worst = (-1.0, None)
    for device, terminals in devices.items():
        value, pair = device_pair_v(nodes, device, terminals)
        if value > worst[0]:
            worst = (value, f"{device} {pair}")
    return worst


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m potter_upmix.terminals FILE", file=sys.stderr)
        return 2
    try:
        nodes = read_nodes(in_run_folder(argv[1]))
        output, output_at = largest_pair_v(nodes, OUTPUT_STAGES)
        quad, quad_at = largest_pair_v(nodes, QUADS)
    except RecordError as error:
        print(f"terminals: {error}", file=sys.stderr)
        return 1
    print(f"terminals: output stages worst at {output_at}, quads at {quad_at}", file=sys.stderr)
    print(f"output_vmax_v = {output:.4f}")
    print(f"quad_vmax_v = {quad:.4f}")
    print(f"device_vmax_v = {max(output, quad):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
