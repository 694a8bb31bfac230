# ==============================================================================
#  test_terminals.py  --  terminal-pair voltages on synthetic records
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from potter_upmix import terminals
from potter_upmix.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.32


def record(drain_peak=0.3, gate_swing=0.24, lo2=1350e6, band_900=False):
    """Node voltages of a chain record: buffer drains at VDD less 0.29 V with
    a swing, idle quads' drains at VDD and their gates at VSS with LO2 on top."""
    time = np.arange(0, 20e-9, 5e-12)
    wave = np.sin(2 * np.pi * 1818e6 * time)
    lo = np.sin(2 * np.pi * lo2 * time)
    nodes = {node: np.full_like(time, 0.6) for node in
             {n for devices in (terminals.OUTPUT_STAGES, terminals.QUADS) for t in devices.values() for n in t}}
    nodes["vss"] = np.zeros_like(time)
    nodes["xdut.xbuffer.drain"] = VDD - 0.29 + drain_peak * wave
    nodes["xdut.buf_in"] = 0.8 + 0.1 * wave
    nodes["xdut.xbuffer_900.drain"] = np.full_like(time, VDD)
    idle, drains = ("xssb_mixer", ("e", "f")) if band_900 else ("xssb_mixer_900", ("e9", "f9"))
    for drain in drains:
        nodes[f"xdut.{drain}"] = np.full_like(time, VDD)
    for gate in ("gip", "gin", "gqp", "gqn"):
        nodes[f"xdut.{idle}.{gate}"] = gate_swing * lo
    return time, nodes


def write(path, time, nodes, order=None):
    names = order or sorted(nodes)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(f"v({name})" for name in names) + "\n")
        for row in range(len(time)):
            handle.write(f" {time[row]:.9e} " + " ".join(f"{nodes[name][row]:.9e}" for name in names) + "\n")
    return str(path)


def run_command(path):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "potter_upmix.terminals", path],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_drain_peak_is_read_against_source_and_bulk():
    time, nodes = record(drain_peak=0.45)
    value, where = terminals.largest_pair_v(nodes, terminals.OUTPUT_STAGES)
    assert value == pytest.approx(VDD - 0.29 + 0.45, abs=1e-3)
    assert where.startswith("buffer.XM1 v") and where[-2:] in ("ds", "db")


def test_idle_quad_gate_below_vss_is_read_against_the_held_drain():
    time, nodes = record(gate_swing=0.32)
    value, where = terminals.largest_pair_v(nodes, terminals.QUADS)
    assert value == pytest.approx(VDD + 0.32, abs=1e-3)
    assert where.startswith("xssb_mixer_900.") and where.endswith("dg")


@pytest.mark.parametrize("band_900", [False, True])
def test_worst_of_two_unequal_devices_in_both_orders(band_900, tmp_path):
    time, nodes = record(drain_peak=0.45, gate_swing=0.32, band_900=band_900)
    forward = figures(run_command(write(tmp_path / "a.txt", time, nodes)))
    backward = figures(run_command(write(tmp_path / "b.txt", time, nodes, sorted(nodes, reverse=True))))
    for result in (forward, backward):
        assert result["quad_vmax_v"] == pytest.approx(VDD + 0.32, abs=1e-3)
        assert result["output_vmax_v"] == pytest.approx(VDD - 0.29 + 0.45, abs=1e-3)
        assert result["device_vmax_v"] == result["quad_vmax_v"]


def test_a_factor_of_two_in_the_swing_is_seen(tmp_path):
    time, nodes = record(drain_peak=0.35)
    single = figures(run_command(write(tmp_path / "a.txt", time, nodes)))["output_vmax_v"]
    time, nodes = record(drain_peak=0.7)
    double = figures(run_command(write(tmp_path / "b.txt", time, nodes)))["output_vmax_v"]
    assert double - single == pytest.approx(0.35, abs=1e-3)


def test_missing_node_fails(tmp_path):
    time, nodes = record()
    del nodes["xdut.xbuffer.drain"]
    result = run_command(write(tmp_path / "a.txt", time, nodes))
    assert result.returncode != 0 and result.stdout == ""
    assert "xdut.xbuffer.drain" in result.stderr


def test_garbled_line_fails(tmp_path):
    time, nodes = record()
    path = write(tmp_path / "a.txt", time, nodes)
    lines = open(path).read().splitlines()
    lines[50] = lines[50][:30]
    open(path, "w").write("\n".join(lines) + "\n")
    result = run_command(path)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_file_and_a_current_column_fail(tmp_path):
    assert run_command(str(tmp_path / "absent.txt")).returncode != 0
    path = tmp_path / "a.txt"
    path.write_text(" time i(vsupply)\n 0 1\n 1e-12 2\n")
    with pytest.raises(RecordError):
        terminals.read_nodes(str(path))


def test_every_node_of_the_table_is_saved_by_both_chains():
    needed = {n for devices in (terminals.OUTPUT_STAGES, terminals.QUADS) for t in devices.values() for n in t}
    for bench in ("chain", "chain_900"):
        deck = open(os.path.join(ROOT, "benches", f"{bench}.sp")).read().lower()
        saved = {line.split("v(", 1)[1] for line in deck.replace(")", "\n").split("\n") if "v(" in line}
        assert needed <= saved, f"{bench} does not save {sorted(needed - saved)}"
