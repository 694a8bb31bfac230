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


def branches(steps, ripple=0.2):
    """Currents with a 450 MHz ripple and a step per segment; steps[b][k] is a fraction."""
    generator = np.random.default_rng(3)
    stop = testmode.RECORD_START_S + testmode.RECORD_S
    time = np.cumsum(np.concatenate(([0.0], 10e-12 * (0.5 + generator.random(int(stop / 5e-12))))))
    time = time[time <= stop + 1e-10]
    columns = []
    for base, shifts in zip((50e-6, 2e-3, 13e-3), steps):
        segment = np.clip(((time - testmode.RECORD_START_S) // SEGMENT_S).astype(int), 0, testmode.SEGMENTS - 1)
        level = base * (1 + np.array(shifts)[segment] * (time >= testmode.RECORD_START_S))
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
    stepped = write(tmp_path / "testmode.txt", *branches([QUIET, [0, 0.01, 0, 0, 0, 0, 0], QUIET]))
    control = write(tmp_path / "control.txt", *branches([QUIET, QUIET, QUIET]))
    result = run_command(stepped, control)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["bias_shift_pct"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["testmode_control_pct"]) < 1e-3


def test_missing_control_file_fails(tmp_path):
    stepped = write(tmp_path / "testmode.txt", *branches([QUIET, QUIET, QUIET]))
    result = run_command(stepped, str(tmp_path / "absent.txt"))
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "testmode.txt", *branches([QUIET, QUIET, QUIET]))
    lines = open(path).read().splitlines()
    lines[100] = lines[100][:40]
    open(path, "w").write("\n".join(lines) + "\n")
    result = run_command(path, path)
    assert result.returncode != 0 and result.stdout == ""


def test_short_record_fails(tmp_path):
    time, currents = branches([QUIET, QUIET, QUIET])
    keep = time < 120e-9
    path = write(tmp_path / "testmode.txt", time[keep], currents[keep])
    result = run_command(path, path)
    assert result.returncode != 0 and result.stdout == ""


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    result = run_command(str(path), str(path))
    assert result.returncode != 0 and result.stdout == ""


def test_constant_branch_fails(tmp_path):
    time, currents = branches([QUIET, QUIET, QUIET])
    currents[:, 1] = currents[0, 1]
    path = write(tmp_path / "control.txt", time, currents)
    result = run_command(path, path)
    assert result.returncode != 0 and result.stdout == ""
    assert "constant" in result.stderr


def test_record_start_matches_the_bench():
    deck = open(os.path.join(ROOT, "benches", "testmode.sp")).read()
    start = re.search(r"^\.param record_start\s*=\s*([0-9.]+)n", deck, re.M)
    stop = re.search(r"^tran \S+ ([0-9.]+)n ", deck, re.M)
    assert start and stop
    assert float(start.group(1)) * 1e-9 == pytest.approx(testmode.RECORD_START_S, abs=1e-13)
    assert (float(stop.group(1)) - float(start.group(1))) * 1e-9 == pytest.approx(testmode.RECORD_S, abs=5e-12)
