# ==============================================================================
#  test_testmode.py  --  bias shift on synthetic branch currents
# ==============================================================================

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from potter_upmix import testmode

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEGMENT_S = testmode.RECORD_S / testmode.SEGMENTS


def branches(steps, ripple=0.2, start=testmode.RECORD_START_S):
    """Currents with a 450 MHz ripple and a step per segment of the record at
    start; steps[b][k] is a fraction. The other record is quiet."""
    generator = np.random.default_rng(3)
    stop = testmode.RECORD_START_S + testmode.RECORD_S
    time = np.cumsum(np.concatenate(([0.0], 10e-12 * (0.5 + generator.random(int(stop / 5e-12))))))
    time = time[time <= stop + 1e-10]
    inside = (time >= start) & (time < start + testmode.RECORD_S)
    columns = []
    for base, shifts in zip((50e-6, 2e-3, 13e-3), steps):
        segment = np.clip(((time - start) // SEGMENT_S).astype(int), 0, testmode.SEGMENTS - 1)
        level = base * (1 + np.array(shifts)[segment] * inside)
        columns.append(level * (1 + ripple * np.sin(2 * np.pi * 450e6 * time)))
    return time, np.array(columns).T


def write(path, time, currents):
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write("".join(f" {time[row]:.15e} {-value:.15e}" for value in currents[row]) + "\n")
    return str(path)


def run_command(*paths):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "potter_upmix.testmode", *paths],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


QUIET = [0.0] * 7


def test_quiet_branches_read_zero_through_the_ripple():
    shift, _ = testmode.largest_shift_pct(testmode.segment_means(*branches([QUIET, QUIET, QUIET])))
    assert shift < 1e-3


def test_known_step_reads_its_size():
    steps = [QUIET, [0, 0, 0, 0.005, 0, 0, 0], QUIET]
    shift, branch = testmode.largest_shift_pct(testmode.segment_means(*branches(steps)))
    assert shift == pytest.approx(0.5, abs=0.01)
    assert branch == 1


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_worst_branch_in_both_orders(order):
    steps = [QUIET, QUIET, QUIET]
    steps[order[0]] = [0, 0.012, 0, 0, 0, 0, 0]
    steps[order[1]] = [0, 0, 0, 0, 0, -0.004, 0]
    shift, branch = testmode.largest_shift_pct(testmode.segment_means(*branches(steps)))
    assert shift == pytest.approx(1.2, abs=0.01)
    assert branch == order[0]


def test_return_to_normal_mode_is_compared_too():
    steps = [QUIET, QUIET, [0, 0, 0, 0, 0, 0, 0.02]]
    shift, branch = testmode.largest_shift_pct(testmode.segment_means(*branches(steps)))
    assert shift == pytest.approx(2.0, abs=0.01)
    assert branch == 2


def test_command_prints_both_figures(tmp_path):
    path = write(tmp_path / "testmode.txt", *branches([QUIET, [0, 0.01, 0, 0, 0, 0, 0], QUIET]))
    result = run_command(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["bias_shift_pct"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["testmode_control_pct"]) < 1e-3


def test_control_record_is_read_apart_from_the_stepped_one(tmp_path):
    steps = [QUIET, QUIET, [0, 0, 0.003, 0, 0, 0, 0]]
    path = write(tmp_path / "testmode.txt", *branches(steps, start=testmode.CONTROL_START_S))
    result = run_command(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["testmode_control_pct"]) == pytest.approx(0.3, abs=0.01)
    assert float(figures["bias_shift_pct"]) < 1e-3


def test_missing_file_fails(tmp_path):
    result = run_command(str(tmp_path / "absent.txt"))
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "testmode.txt", *branches([QUIET, QUIET, QUIET]))
    lines = open(path).read().splitlines()
    lines[100] = lines[100][:40]
    open(path, "w").write("\n".join(lines) + "\n")
    result = run_command(path)
    assert result.returncode != 0 and result.stdout == ""


def test_short_record_fails(tmp_path):
    time, currents = branches([QUIET, QUIET, QUIET])
    keep = time < testmode.RECORD_START_S + testmode.RECORD_S / 2
    path = write(tmp_path / "testmode.txt", time[keep], currents[keep])
    result = run_command(path)
    assert result.returncode != 0 and result.stdout == ""


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    result = run_command(str(path))
    assert result.returncode != 0 and result.stdout == ""


def test_constant_branch_fails(tmp_path):
    time, currents = branches([QUIET, QUIET, QUIET])
    currents[:, 1] = currents[0, 1]
    path = write(tmp_path / "control.txt", time, currents)
    result = run_command(path)
    assert result.returncode != 0 and result.stdout == ""
    assert "constant" in result.stderr


@pytest.mark.parametrize("bench", ["testmode", "testmode_900"])
def test_records_match_the_bench(bench):
    deck = open(os.path.join(ROOT, "benches", f"{bench}.sp")).read()
    start = re.search(r"^\.param control_start\s*=\s*([0-9.]+)n", deck, re.M)
    stop = re.search(r"^tran \S+ ([0-9.]+)n ", deck, re.M)
    assert start and stop
    assert float(start.group(1)) * 1e-9 == pytest.approx(testmode.CONTROL_START_S, abs=1e-13)
    assert (float(stop.group(1)) - float(start.group(1))) * 1e-9 == pytest.approx(2 * testmode.RECORD_S, abs=5e-12)
